"""Write doc/datasheet.md and its plots from the last signoff run of signoff/mixer.toml."""

import argparse
import csv
import io
import json
import math
import os
import re
import shutil
import sys
import tempfile
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from analysis import metrics  # noqa: E402
from analysis.logs import SimulationError  # noqa: E402
from analysis.tones import F1, F2, LO, TONE_AMPLITUDE  # noqa: E402
from analysis.waveform import MeasurementError, mean, phasor, read_wrdata  # noqa: E402
from benches.conversion_post import IF_GRID, WINDOW  # noqa: E402
from benches.mixer_deck import lo_amplitude  # noqa: E402

CONFIG = "signoff/mixer.toml"
RUN = os.path.join(ROOT, "build", "signoff", "mixer")
SWEEP = os.path.join(ROOT, "build", "signoff", "sweep.sim.imd2", "spec", "imd2", "typ")
CAL_LONG = os.path.join(ROOT, "build", "cal_long", "records.txt")
CAL_LONG_SEARCHES = ["direct2", "swapped2", "code2", "direct1", "swapped1", "code1"]
CAL_LONG_FIGURES = ["done_us", "offset_after_done_mv", "iip2_at_codes_dbm", "gain_at_codes_db", "cpu_minutes"]
LAYOUT_IMAGE = "img/mixer_core_layout.png"
LARGEST_IMAGE = 60_000

CODE_FIGURES = ["code_direct1", "code_swapped1", "lo_dc1", "code_direct2", "code_swapped2", "lo_dc2"]
IIP2_FIGURES = ["iip2_cal_dbm", "iip2_tr_dbm", "tone_in_dbm"]
SWEEP_COLUMNS = ["code1", "code2", "offset_mv", "iip2_tr_dbm"]
SWEEP_MODEL = {"iip2": "model_iip2_dbm", "offset": "model_offset_mv"}

# cap_cmim in the kit's typical corner
CMIM_AREA_F_PER_UM2 = 1.5e-15
CMIM_EDGE_F_PER_UM = 40e-18

# mixer_cal: two synchroniser flops, then the edge that IDLE acts on
SYNC_CYCLES = 3

# figure (or bench) -> what produced it
SOURCES = {
    "calibration.iip2_cal_dbm": "model",
    "twotone": "model and transistors",
    "conversion": "transistors",
    "calibration": "transistors",
    "threshold": "transistors",
    "trim": "transistors",
    "noise": "transistors, .noise estimate",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenROAD flow",
}
NETLIST_FREE = {"logic", "flow"}

PINS = [
    ("RF", "input", "RF signal, 2.3 to 2.4 GHz, coupled to M_P's gate through 8 pF",
     "{rf_level}"),
    ("LOP, LOM", "input", "LO, differential, 2.35 GHz, coupled to the switch gates by lo_bias",
     "{lo_level}"),
    ("IREF", "input", "bias reference of the gm pair's 2:25 mirror",
     "100 uA into the pin"),
    ("OUTP, OUTM", "output", "differential baseband output",
     "{output_level}"),
    ("LO1_CN7..LO1_CN0", "input", "coarse selects of the LO_DC1 DAC (pair 1), one-hot, active low",
     "CMOS, 0 or VDD"),
    ("LO1_FN7..LO1_FN0", "input", "fine selects of the LO_DC1 DAC, one-hot, active low",
     "CMOS, 0 or VDD"),
    ("LO2_CN7..LO2_CN0", "input", "coarse selects of the LO_DC2 DAC (pair 2), one-hot, active low",
     "CMOS, 0 or VDD"),
    ("LO2_FN7..LO2_FN0", "input", "fine selects of the LO_DC2 DAC, one-hot, active low",
     "CMOS, 0 or VDD"),
    ("RF_EN", "input", "high biases M_P, low opens its bias path and pulls its gate down",
     "CMOS, high in operation"),
    ("SWAP", "input", "exchanges the comparator's inputs", "CMOS, low in operation"),
    ("CMP_CLK", "input", "comparator clock, high evaluates", "CMOS, 20 MHz during calibration, else low"),
    ("CMP_OUT", "output", "comparator decision, high when V(OUTP) > V(OUTM) with SWAP low",
     "{comparator_level}"),
    ("VDD", "supply", "supply", "{supply_level}"),
    ("VSS", "supply", "ground", "0 V"),
]


class DatasheetError(RuntimeError):
    pass


# readers
def require(path, what):
    if not os.path.isfile(path):
        raise DatasheetError(f"no {what} at {path}")
    return path


def read_text(path, what):
    with open(require(path, what)) as handle:
        return handle.read()


def read_figures(path):
    """'name = number' lines of a bench's printed output."""
    figures = {}
    for number, line in enumerate(read_text(path, "bench output").splitlines(), start=1):
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: {name} is not a number: {text!r}")
        if name in figures:
            raise DatasheetError(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def need(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise DatasheetError(f"{where}: no figure {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_table(path):
    """Rows of signoff's spec/table.md, as lists of eight cells."""
    lines = read_text(path, "specification table").strip().splitlines()
    if len(lines) < 3 or cells(lines[0]) != ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]:
        raise DatasheetError(f"{path}: not a specification table")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        row = cells(line)
        if len(row) != 8:
            raise DatasheetError(f"{path}:{number}: {len(row)} cells, not 8")
        rows.append(row)
    return rows


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def read_values(path):
    """signoff's spec/values.csv as row name -> [(value, where)]."""
    values = {}
    with open(require(path, "values table"), newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: not a signoff values table")
        for number, row in enumerate(reader, start=2):
            if len(row) != 5:
                raise DatasheetError(f"{path}:{number}: {len(row)} fields, not 5")
            try:
                value = float(row[2])
            except ValueError:
                raise DatasheetError(f"{path}:{number}: value {row[2]!r} is not a number")
            values.setdefault(row[0], []).append((value, row[1]))
    return values


def read_config(root):
    """Rows, corners and leaf cells of the sign-off configuration and its limits."""
    specs, corners = [], {}
    layout_cells, cell_names = set(), []
    for name in (CONFIG, "signoff/mixer.limits.toml"):
        try:
            with open(os.path.join(root, name), "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {name}: {error}")
        own = name == CONFIG
        specs += [dict(spec, own=own) for spec in data.get("spec", [])]
        corners.update({corner["name"]: corner for corner in data.get("corner", [])})
        layout_cells |= {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
        cell_names += data.get("library", {}).get("cells", [])
    if not specs or not corners or not cell_names:
        raise DatasheetError(f"{CONFIG} and its limits name no rows, corners or cells")
    return specs, corners, [cell for cell in cell_names if cell not in layout_cells]


def read_pending(path):
    items = []
    for number, line in enumerate(read_text(path, "pending list").splitlines(), start=1):
        if not line.strip():
            continue
        parts = re.split(r"\s{2,}", line.strip(), maxsplit=1)
        if len(parts) != 2 or " " in parts[0]:
            raise DatasheetError(f"{path}:{number}: not 'key  text'")
        items.append(tuple(parts))
    return items


def netlist_kind(folder):
    """'extracted core' or 'schematic', from the mixer_core line of a run's cells.spice."""
    path = os.path.join(folder, "cells.spice")
    for line in read_text(path, "cell netlist").splitlines():
        if re.match(r"\*\s*mixer_core\b", line):
            return "extracted core" if "extracted" in line else "schematic"
    raise DatasheetError(f"{path}: no mixer_core in the cells")


def folder_of(where):
    """signoff's 'fast_hot sample 2' names the run folder fast_hot_sample_2."""
    return where.replace(" ", "_")


def seed_name(where):
    return where.replace(" sample ", " seed ")


def run_name(folder):
    """'typ_sample_2' -> 'typ seed 2', 'typ' -> 'typ, nominal devices'."""
    name = os.path.basename(os.path.normpath(folder))
    corner, _, sample = name.partition("_sample_")
    return f"{corner} seed {sample}" if sample else f"{corner}, nominal devices"


def words(items):
    items = sorted(items) if isinstance(items, set) else list(items)
    return ", ".join(items[:-1]) + " and " + items[-1] if len(items) > 1 else "".join(items)


# numbers
def pick_worst(values, lowest):
    """(value, where) with the lowest or highest value; the first of equal values."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to pick a worst from")
    best = values[0]
    for value, where in values[1:]:
        if (value < best[0]) if lowest else (value > best[0]):
            best = (value, where)
    return best


def conversion_run(path, vdd):
    """Gain against IF, supply current and output levels of one conversion run."""
    try:
        time, outp, outm, rf, supply = read_wrdata(path, ["v(outp)", "v(outm)", "v(rf)", "i(vdd)"])
        gains = [abs(phasor(time, outp - outm, frequency, *WINDOW)) / abs(phasor(time, rf, LO + frequency, *WINDOW))
                 for frequency in IF_GRID]
        current = -mean(time, supply, *WINDOW)
        levels = (mean(time, outp, *WINDOW), mean(time, outm, *WINDOW))
    except (MeasurementError, ZeroDivisionError) as error:
        raise DatasheetError(f"{path}: {error}")
    if not all(math.isfinite(value) and value > 0 for value in gains + [current]):
        raise DatasheetError(f"{path}: a gain or the supply current is not a positive number")
    return {"gain_db": [metrics.db(gain) for gain in gains], "current_ma": 1e3 * current,
            "power_mw": 1e3 * vdd * current, "levels_v": levels}


def lo_gate_amplitude(path):
    found = re.findall(r"^lo_gate_amp\s*=\s*(\S+)\s*$", read_text(path, "conversion log"), re.MULTILINE)
    if len(found) != 1:
        raise DatasheetError(f"{path}: {len(found)} lo_gate_amp lines, not 1")
    try:
        return float(found[0])
    except ValueError:
        raise DatasheetError(f"{path}: lo_gate_amp {found[0]!r} is not a number")


def available_dbm(amplitude=TONE_AMPLITUDE):
    # a matched 50 ohm load sees half the source's open voltage
    return metrics.dbm(amplitude / 2.0)


def to_available(iip2_dbm, tone_in_dbm, amplitude=TONE_AMPLITUDE):
    """An IIP2 referred to the RF pin, moved to the available power of the 50 ohm source.

    Both output products stay where they are, so the intercept moves by the
    difference of the two input powers.
    """
    return iip2_dbm + available_dbm(amplitude) - tone_in_dbm


def cmim_farad(width_um, length_um):
    return CMIM_AREA_F_PER_UM2 * width_um * length_um + CMIM_EDGE_F_PER_UM * 2 * (width_um + length_um)


def bench_loads(path):
    """Capacitors of the next stage in a deck: net -> farad."""
    loads = {}
    for line in read_text(path, "bench deck").splitlines():
        match = re.fullmatch(r"XC\w+\s+(\w+)\s+0\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=1\s*", line.strip())
        if match:
            net, width, length = match.groups()
            loads[net] = cmim_farad(float(width) * 1e6, float(length) * 1e6)
    if not {"outp", "outm", "cmpout"} <= loads.keys():
        raise DatasheetError(f"{path}: no cap_cmim load on outp, outm and cmpout")
    return loads


def calibration_schedule(rtl_path, bench_path):
    """Phases of mixer_cal as (name, rf_en, swap, cycles), the clock period (s) and the settle cycles of a decision."""
    rtl = read_text(rtl_path, "calibration RTL")
    parameters = dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", rtl))
    width = re.search(r"output\s+logic\s+\[(\d+):0\]\s+lo_dc1\b", rtl)
    period = re.search(r"localparam\s+real\s+CLOCK_PERIOD\s*=\s*([\d.]+)\s*;", read_text(bench_path, "logic testbench"))
    names = ("SETTLE_CYCLES", "SWAP_SETTLE_CYCLES", "RF_SETTLE_CYCLES", "DECISION_SETTLE_CYCLES")
    if not width or not period or any(name not in parameters for name in names):
        raise DatasheetError(f"cannot read {', '.join(names)}, the code width or the clock period "
                             f"from {rtl_path} and {bench_path}")
    settle, swap_settle, rf_settle, decision_settle = (int(parameters[name]) for name in names)
    # a decision is DECISION_SETTLE_CYCLES in SETTLE and one in COMPARE
    search = (decision_settle + 1) * (int(width.group(1)) + 1)
    phases = [
        ("cal_en synchronised, codes set to 32", 0, 0, SYNC_CYCLES),
        ("settle with M_P off", 0, 0, settle),
        ("LO_DC2 search, direct", 0, 0, search),
        ("settle after the swap", 0, 1, swap_settle),
        ("LO_DC2 search, swapped", 0, 1, search),
        ("settle with M_P biased, LO_DC2 stored", 1, 0, rf_settle),
        ("LO_DC1 search, direct", 1, 0, search),
        ("settle after the swap", 1, 1, swap_settle),
        ("LO_DC1 search, swapped; LO_DC1 stored, done", 1, 1, search),
    ]
    return phases, float(period.group(1)) * 1e-9, decision_settle


def check_cal_time(cycles, period, cal_time_us):
    """The logic bench raises cal_en inside a cycle, so done follows it by less than cycles periods."""
    total = cycles * period * 1e6
    if not total - period * 1e6 < cal_time_us <= total:
        raise DatasheetError(f"the RTL's {cycles} cycles ({total:.3f} us) do not match the logic bench's "
                             f"cal_time_us of {cal_time_us}")
    return total


def read_sweep(folder):
    path = os.path.join(folder, "imd2_sweep.csv")
    with open(require(path, "IMD2 sweep (make imd2-sweep)"), newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        if any(column not in header for column in SWEEP_COLUMNS):
            raise DatasheetError(f"{path}: header lacks {', '.join(c for c in SWEEP_COLUMNS if c not in header)}")
        columns = SWEEP_COLUMNS + [column for column in SWEEP_MODEL.values() if column in header]
        rows = []
        for number, row in enumerate(reader, start=2):
            try:
                rows.append({column: float(row[column]) for column in columns})
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: a field is missing or not a number")
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two points")
    return rows, [column for column in SWEEP_MODEL.values() if column in columns]


def read_cal_long(path):
    """Records that `make cal-long` printed: the run folder, the codes of each search and its figures."""
    text = read_text(require(path, "cal-long records (make cal-long)"), "cal-long records")
    folder = re.search(r"^run = (\S+)$", text, re.MULTILINE)
    searches = {}
    for name in CAL_LONG_SEARCHES:
        found = re.search(rf"^{name}\s+(\d+)\s+(\d+)$", text, re.MULTILINE)
        if found:
            searches[name] = (int(found.group(1)), int(found.group(2)))
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (-?[\d.]+(?:e[-+]?\d+)?)$", text, re.MULTILINE)}
    missing = [name for name in CAL_LONG_SEARCHES if name not in searches]
    missing += [name for name in CAL_LONG_FIGURES if name not in figures]
    if not folder or missing:
        raise DatasheetError(f"{path}: no {', '.join(missing) or 'run folder'}")
    trials = dict(re.findall(r"^(lo_dc[12] (?:direct|swapped)): ([\d ]+) -> \d+$", text, re.MULTILINE))
    return {"folder": folder.group(1), "searches": searches, "figures": figures, "trials": trials}


# gathering
class Run:
    def __init__(self, run, root=ROOT, sweep=SWEEP, cal_long=CAL_LONG):
        self.root, self.run = root, run
        self.specs, self.corners, self.schematic_cells = read_config(root)
        report_path = os.path.join(run, "report.json")
        try:
            self.report = json.loads(read_text(report_path, "signoff report"))
            self.verdict, self.version = self.report["verdict"], self.report["version"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"{report_path}: unreadable report ({error})")
        if "spec" in self.report.get("not_run", []):
            raise DatasheetError(f"{report_path}: the spec check did not run")
        self.table = read_table(os.path.join(run, "spec", "table.md"))
        self.values = read_values(os.path.join(run, "spec", "values.csv"))
        self.pending = read_pending(os.path.join(root, "signoff", "pending"))
        self.rows = self.match_rows()
        self.conversion = self.read_conversion()
        self.calibration = self.read_calibration()
        self.twotone = self.read_twotone()
        self.sweep_folder = sweep
        self.sweep, self.sweep_model = read_sweep(sweep)
        self.sweep_kind = netlist_kind(sweep)
        self.cal_long = read_cal_long(cal_long)
        self.cal_long_kind = netlist_kind(self.cal_long["folder"])
        self.phases, self.period, self.decision_settle = calibration_schedule(
            os.path.join(root, "rtl", "mixer_cal.sv"), os.path.join(root, "tb", "mixer_cal_tb.sv"))
        self.cal_time_us, _ = self.single("cal_time")
        self.cal_total_us = check_cal_time(sum(phase[3] for phase in self.phases), self.period, self.cal_time_us)
        self.loads = bench_loads(os.path.join(root, "benches", "conversion.sp"))
        self.lo_source = lo_amplitude(os.path.join(root, "benches", "lo_drive.inc"))
        if not os.path.isfile(os.path.join(root, "doc", LAYOUT_IMAGE)):
            raise DatasheetError(f"no doc/{LAYOUT_IMAGE}; run make layout-png")

    def row_values(self, name):
        if name not in self.values:
            raise DatasheetError(f"row {name} has no values in {self.run}/spec/values.csv")
        return self.values[name]

    def single(self, name):
        values = self.row_values(name)
        if len(values) != 1:
            raise DatasheetError(f"row {name} has {len(values)} values, not 1")
        return values[0]

    def match_rows(self):
        by_about = {spec.get("about", spec["name"]): spec for spec in self.specs}
        rows = []
        for row in self.table:
            if row[0] not in by_about:
                raise DatasheetError(f"table row {row[0]!r} matches no row of {CONFIG}")
            rows.append((by_about[row[0]], row))
        missing = {spec["name"] for spec in self.specs} - {spec["name"] for spec, _ in rows}
        if missing:
            raise DatasheetError(f"rows {', '.join(sorted(missing))} are not in the run's table")
        return rows

    def corner_order(self, where):
        corner, _, sample = where.partition(" sample ")
        if corner not in self.corners:
            raise DatasheetError(f"unknown corner in {where!r}")
        return list(self.corners).index(corner), int(sample or 0)

    def read_conversion(self):
        results = {}
        for value, corner in sorted(self.row_values("gain"), key=lambda item: self.corner_order(item[1])):
            folder = os.path.join(self.run, "spec", "conversion", folder_of(corner))
            result = conversion_run(os.path.join(folder, "conversion.txt"), float(self.corners[corner]["vdd"]))
            if abs(result["gain_db"][0] - value) > 0.01:
                raise DatasheetError(f"{folder}: gain {result['gain_db'][0]:.4f} dB, the run says {value} dB")
            result["lo_gate_v"] = lo_gate_amplitude(os.path.join(folder, "run.log"))
            result["kind"] = netlist_kind(folder)
            results[corner] = result
        if len(results) < 3:
            raise DatasheetError("conversion ran at fewer than three corners")
        for value, corner in self.row_values("power"):
            if corner not in results or abs(results[corner]["power_mw"] - value) > 0.005:
                raise DatasheetError(f"power at {corner} does not match the run's {value} mW")
        return results

    def read_calibration(self):
        wheres = {where for spec in self.specs if spec["figure"].startswith("calibration.")
                  for _, where in self.values.get(spec["name"], [])}
        if not wheres:
            raise DatasheetError("no calibration run in the values table")
        runs = {}
        for where in sorted(wheres, key=self.corner_order):
            folder = os.path.join(self.run, "spec", "calibration", folder_of(where))
            figures = read_figures(os.path.join(folder, "command.log"))
            runs[where] = need(figures, CODE_FIGURES + IIP2_FIGURES, folder)
            runs[where]["kind"] = netlist_kind(folder)
        for name, figure in (("iip2_cal", "iip2_cal_dbm"), ("function_corners", "iip2_tr_dbm")):
            for value, where in self.row_values(name):
                if abs(runs[where][figure] - value) > 1e-3 * max(1.0, abs(value)):
                    raise DatasheetError(f"{where}: {figure} is {runs[where][figure]} in command.log, "
                                         f"{value} in the values table")
        return runs

    def read_twotone(self):
        _, where = self.single("iip2_agreement")
        folder = os.path.join(self.run, "spec", "twotone", folder_of(where))
        figures = need(read_figures(os.path.join(folder, "command.log")),
                       ["iip2_model_dbm", "iip2_tr_dbm", "tone_in_dbm", "iip2_delta_db"], folder)
        figures["where"], figures["kind"] = where, netlist_kind(folder)
        return figures

    def source(self, spec, wheres):
        figure = spec["figure"]
        bench = figure.split(".")[0]
        kind = SOURCES.get(figure, SOURCES.get(bench))
        if kind is None:
            raise DatasheetError(f"no source known for {figure}")
        if bench in NETLIST_FREE:
            return kind
        if not wheres:
            return "not measured"
        netlists = {netlist_kind(os.path.join(self.run, "spec", bench, folder_of(where))) for where in wheres}
        return f"{kind}, {words(netlists)}"


# plots
def save(figure, path):
    from PIL import Image
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100)
    # A 64-colour palette keeps the antialiased lines and cuts the file to about a quarter.
    Image.open(buffer).convert("RGB").quantize(colors=64).save(path, optimize=True)
    if os.path.getsize(path) > LARGEST_IMAGE:
        raise DatasheetError(f"{path} is {os.path.getsize(path)} bytes, over {LARGEST_IMAGE}")


def plot_gain(data, path):
    import matplotlib.pyplot as plt
    figure, axes = plt.subplots(figsize=(5.6, 3.3))
    for corner, result in data.conversion.items():
        axes.plot([f / 1e6 for f in IF_GRID], result["gain_db"], marker="o", markersize=3, label=corner)
    kinds = {result["kind"] for result in data.conversion.values()}
    axes.set_xlabel("IF (MHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Conversion gain at codes 32 and 32, transistors, {words(kinds)}\n"
                   f"signoff run {CONFIG}, conversion bench", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_sweep(data, path):
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator
    figure, (iip2, offset) = plt.subplots(1, 2, figsize=(7.0, 3.2))
    for code2 in sorted({row["code2"] for row in data.sweep}):
        rows = sorted((row for row in data.sweep if row["code2"] == code2), key=lambda row: row["code1"])
        codes = [row["code1"] for row in rows]
        line, = iip2.plot(codes, [row["iip2_tr_dbm"] for row in rows], marker="o", markersize=3,
                          label=f"transistors, LO_DC2 = {code2:.0f}")
        offset.plot(codes, [row["offset_mv"] for row in rows], marker="o", markersize=3, color=line.get_color())
        if SWEEP_MODEL["iip2"] in data.sweep_model:
            iip2.plot(codes, [row[SWEEP_MODEL["iip2"]] for row in rows], linestyle="--", color=line.get_color(),
                      label=f"model, LO_DC2 = {code2:.0f}")
        if SWEEP_MODEL["offset"] in data.sweep_model:
            offset.plot(codes, [row[SWEEP_MODEL["offset"]] for row in rows], linestyle="--", color=line.get_color())
    iip2.set_ylabel("IIP2 at the RF pin (dBm)")
    offset.set_ylabel("output offset (mV)")
    offset.axhline(0, color="grey", linewidth=0.6)
    for axes in (iip2, offset):
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_xlabel("LO_DC1 code")
        axes.grid(True, alpha=0.3)
    iip2.legend(fontsize=7)
    sources = "transistors and model" if data.sweep_model else "transistors"
    figure.suptitle(f"IIP2 and offset against LO_DC1, {sources}, {data.sweep_kind}\n"
                    f"make imd2-sweep, {run_name(data.sweep_folder)}", fontsize=9)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


def plot_codes(data, path):
    import matplotlib.pyplot as plt
    from matplotlib.ticker import MaxNLocator
    wheres = list(data.calibration)
    figure, panels = plt.subplots(2, 1, figsize=(6.4, 4.4), sharex=True)
    positions = range(len(wheres))
    for axes, pair in zip(panels, (2, 1)):
        for name, marker, label in (("code_direct", "v", "direct"), ("code_swapped", "^", "swapped"),
                                    ("lo_dc", "o", "stored")):
            axes.plot(positions, [data.calibration[where][f"{name}{pair}"] for where in wheres],
                      linestyle="none", marker=marker, markersize=5 if marker == "o" else 4,
                      fillstyle="none" if marker == "o" else "full", label=label)
        axes.set_ylabel(f"LO_DC{pair}")
        axes.yaxis.set_major_locator(MaxNLocator(integer=True))
        axes.grid(True, alpha=0.3)
    panels[0].legend(fontsize=7, ncol=3)
    panels[1].set_xticks(list(positions))
    panels[1].set_xticklabels([seed_name(where).replace(" seed ", " s") for where in wheres], rotation=60, fontsize=7)
    kinds = {run["kind"] for run in data.calibration.values()}
    panels[0].set_title(f"Calibration codes, the model's search on transistor runs, {words(kinds)}\n"
                        f"signoff run {CONFIG}, calibration bench", fontsize=9)
    figure.tight_layout()
    save(figure, path)
    plt.close(figure)


# text
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def spec_section(data):
    pending = {key.split(":spec:")[1] for key, _ in data.pending if ":spec:" in key}
    rows = []
    for spec, (about, limit, worst, unit, where, _, _, status) in data.rows:
        wheres = [where for _, where in data.values.get(spec["name"], [])]
        figure = f"{worst} {unit}".strip() if worst else "not measured"
        kind = " (project row)" if spec["own"] else ""
        note = ", pending" if spec["name"] in pending else ""
        status = status.replace(" on the schematic", "")
        rows.append([f"{about}{kind}", f"{limit} {unit}".strip(), figure, seed_name(where),
                     data.source(spec, wheres), f"{status}{note}"])
    return table(["Row", "Limit", "Worst", "Where", "Source", "Status"], rows)


def iip2_section(data):
    runs = data.calibration
    rows = []
    for figure, source, names in (("iip2_cal_dbm", "model", ["iip2_cal"]),
                                  ("iip2_tr_dbm", "transistors", ["function_typ", "function_corners"])):
        wheres = [where for name in names for _, where in data.row_values(name)]
        pin = pick_worst([(runs[where][figure], where) for where in wheres], lowest=True)
        moved = pick_worst([(to_available(runs[where][figure], runs[where]["tone_in_dbm"]), where) for where in wheres],
                           lowest=True)
        rows.append(["IIP2 after calibration", source, f"{pin[0]:+.1f} dBm, {seed_name(pin[1])}",
                     f"{moved[0]:+.1f} dBm, {seed_name(moved[1])}"])
    twotone = data.twotone
    for figure, source in (("iip2_model_dbm", "model"), ("iip2_tr_dbm", "transistors")):
        rows.append(["IIP2 at codes 32 and 32", source, f"{twotone[figure]:+.1f} dBm, {twotone['where']}",
                     f"{to_available(twotone[figure], twotone['tone_in_dbm']):+.1f} dBm, {twotone['where']}"])
    levels = [run["tone_in_dbm"] for run in runs.values()] + [twotone["tone_in_dbm"]]
    ratios = [10 ** ((level - metrics.dbm(TONE_AMPLITUDE)) / 20) for level in levels]
    return table(["Figure", "Source", "At the RF pin: worst, where", "At the source's available power: worst, where"],
                 rows), min(levels), max(levels), min(ratios), max(ratios)


def pins_section(data):
    netlist = read_text(os.path.join(data.root, "spice", "mixer.spice"), "top-level netlist")
    joined = re.sub(r"\n\+", " ", netlist)
    match = re.search(r"^\.subckt\s+mixer\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise DatasheetError("spice/mixer.spice has no .subckt mixer line")
    ports = match.group(1).split()
    listed = []
    for names, *_ in PINS:
        for name in names.split(", "):
            bus = re.fullmatch(r"(\w+?)(\d+)\.\.(\w+?)(\d+)", name)
            if bus:
                first, last = int(bus.group(2)), int(bus.group(4))
                listed += [f"{bus.group(1)}{bit}" for bit in range(first, last - 1, -1)]
            else:
                listed.append(name)
    if sorted(listed) != sorted(ports):
        raise DatasheetError(f"the pin table does not match .subckt mixer: "
                             f"{sorted(set(ports) ^ set(listed))}")
    conversion = data.conversion.values()
    output_low = min(min(result["levels_v"]) for result in conversion)
    output_high = max(max(result["levels_v"]) for result in conversion)
    gates = [result["lo_gate_v"] for result in conversion]
    supplies = [float(corner["vdd"]) for corner in data.corners.values()]
    levels = {
        "rf_level": f"AC coupled, {1e3 * TONE_AMPLITUDE:.2f} mV peak a tone at the 50 ohm source in the benches",
        "lo_level": f"{data.lo_source:.3f} V peak at each 50 ohm source, {min(gates):.3f} to {max(gates):.3f} V "
                    f"at the switch gates",
        "output_level": f"{output_low:.2f} to {output_high:.2f} V DC at codes 32 and 32, "
                        f"{1e15 * data.loads['outp']:.0f} fF each in the benches",
        "supply_level": f"{min(supplies):.2f} to {max(supplies):.2f} V",
        "comparator_level": f"CMOS, {1e15 * data.loads['cmpout']:.0f} fF in the benches",
    }
    rows = [[f"`{names}`", direction, meaning, level.format(**levels)] for names, direction, meaning, level in PINS]
    return table(["Pin", "Direction", "Function", "Level"], rows)


def supply_section(data):
    rows = []
    for corner, result in data.conversion.items():
        settings = data.corners[corner]
        passives = sorted({settings.get(part, "typ") for part in ("res", "cap", "hbt")})
        rows.append([corner, settings["process"], ", ".join(passives), f"{float(settings['vdd']):.2f} V",
                     f"{settings['temp']} C", f"{result['current_ma']:.2f} mA", f"{result['power_mw']:.2f} mW"])
    return table(["Corner", "MOS", "R, C, HBT", "VDD", "Temperature", "Supply current", "Power"], rows)


def calibration_section(data):
    rows = []
    start = 0
    for name, rf_en, swap, cycles in data.phases:
        start += cycles
        rows.append([name, rf_en, swap, cycles, f"{start * data.period * 1e6:.2f} us"])
    total = sum(phase[3] for phase in data.phases)
    return table(["Phase", "rf_en", "swap", "Cycles", "Ends at"], rows), total


def codes_table(data):
    rows = []
    names = ("code_direct2", "code_swapped2", "lo_dc2", "code_direct1", "code_swapped1", "lo_dc1")
    for where, run in data.calibration.items():
        rows.append([seed_name(where)] + [f"{run[name]:.0f}" for name in names])
    return table(["Run", "LO_DC2 direct", "swapped", "stored", "LO_DC1 direct", "swapped", "stored"], rows)


def pending_section(data):
    rows = []
    for key, text in data.pending:
        rows.append([f"`{key}`", text])
    return table(["Item", "State"], rows)


def render(data, images):
    specification = spec_section(data)
    iip2, pin_low, pin_high, ratio_low, ratio_high = iip2_section(data)
    sequence, cycles = calibration_section(data)
    clock_mhz = 1e-6 / data.period
    schematic_cells = words(data.schematic_cells)
    loads = data.loads
    temperatures = [float(corner["temp"]) for corner in data.corners.values()]
    supplies = [float(corner["vdd"]) for corner in data.corners.values()]
    seeds = max(int(spec.get("samples", 0)) for spec in data.specs)
    lo_available = metrics.dbm(data.lo_source, resistance=100.0)
    shift_low, shift_high = pin_low - available_dbm(), pin_high - available_dbm()
    if data.sweep_model:
        sweep_words = "The dashed lines are the model's prediction at the same codes."
    else:
        sweep_words = "The sweep's output holds no model columns yet, so only the transistors are shown."
    return f"""# Self-calibrating down-conversion mixer: datasheet

Generated by `make datasheet` (`doc/make_datasheet.py`) from the last `signoff run {CONFIG}`
(signoff {data.version}, verdict {data.verdict}). Edits made here are lost at the next run.

## Design

The mixer is the I-path down-converter of a 2.3 to 2.4 GHz direct-conversion receiver on IHP SG13G2
at 1.2 V. One driven RF transistor (M_P) and a partner that carries bias only (M_M) feed a
double-balanced switching quad with resistive loads, which are drawn 5% apart. At start-up the
calibration logic (mixer_cal, {clock_mhz:.0f} MHz) trims the gate DC level of one switch in each pair
through a 6-bit rppd DAC. This nulls the output offset, and with it the IMD2 of the RF side, by the
duty-cycle cancellation of Jung et al., "Cancellation Method of Second-Order Distortion and DC Offset in a
Down-Conversion Mixer for Wireless Receivers" (translated title), Journal of the IEEK, 2006, Section III.

"Extracted core" below means that mixer_core was simulated from its layout with its wiring
capacitance, while {schematic_cells} were simulated from their schematics. "Model" marks a figure
of the calibration model, whose parameters come from transistor runs of the whole mixer at the same
corner and seed. A seed is one draw of device mismatch.

## Specification

Each row gives the worst figure over the corners and seeds that it names, as the sign-off run judged
it. signoff words its statuses "on the schematic" because {schematic_cells} have no layout, so that
phrase is left out here and the Source column names the netlist instead.

{specification}

![Conversion gain against IF at the locked corners]({images['gain']})

*Conversion gain from the RF pin to the differential output at codes 32 and 32, transistors on the
extracted core, conversion runs of `signoff run {CONFIG}`. The 15 tones are 3.16 mV each at the source.*

## IIP2 referred to the source

The specification refers IIP2 to the power at the RF pin in 50 ohm, a^2 / (2 x 50 ohm) with a the tone's
amplitude at the pin. Every calibration and twotone run prints that power as `tone_in_dbm`, which read
{pin_low:.2f} to {pin_high:.2f} dBm in this run. The available power of the 50 ohm source,
V_s^2 / (8 x 50 ohm), is {available_dbm():.2f} dBm for the {1e3 * TONE_AMPLITUDE:.2f} mV tone (V_s) of the benches.
The output products do not depend on how the input power is counted, so the intercept moves by the
difference of the two input powers, run by run:

    IIP2_available = IIP2_pin + P_available - tone_in_dbm

The RF pin is not matched to 50 ohm. It sees mostly M_P's gate capacitance through the 8 pF coupling cap,
so it carries {ratio_low:.2f} to {ratio_high:.2f} of the source's open voltage instead of half, and the
figures referred to the source read {shift_low:.1f} to {shift_high:.1f} dB lower.

{iip2}

## Pins

The pins are those of `.subckt mixer` in `spice/mixer.spice`. The DAC selects are decoded from LO_DC1 and
LO_DC2 by `rtl/lo_select.sv`, and exactly one line of each group of eight is low.

{pins_section(data)}

## Supply

Current and power are averages over the conversion bench's 100 ns window with the LO and 15 RF tones
running, at codes 32 and 32. They include IREF's 100 uA, which the benches draw from VDD, and both DAC
strings.

{supply_section(data)}

## Operating conditions

| Condition | Value |
|---|---|
| Supply | {min(supplies):.2f} to {max(supplies):.2f} V |
| Temperature | {min(temperatures):.0f} to {max(temperatures):.0f} C |
| LO | {LO / 1e9:.2f} GHz, differential from 50 ohm on each side, {data.lo_source:.3f} V peak at each source ({lo_available:.1f} dBm available from the pair) |
| RF | 2.3 to 2.4 GHz from 50 ohm, two-tone benches at {F1 / 1e9:.2f} and {F2 / 1e9:.2f} GHz |
| IREF | 100 uA |
| Next stage | {1e15 * loads['outp']:.0f} fF on OUTP and on OUTM, {1e15 * loads['cmpout']:.0f} fF on CMP_OUT (cap_cmim, as in the benches) |

## Calibration

A rising edge of cal_en starts the calibration, which runs on the {clock_mhz:.0f} MHz clock. mixer_cal
sets both codes to 32 and lowers rf_en, so M_P carries no current, and searches LO_DC2 by successive
approximation, once direct and once with the comparator's inputs swapped. Each of the six decisions of a
search gives the new code {data.decision_settle} cycles to settle before the comparator is read. The stored code is the
average of the two searches rounded half up, which cancels the comparator's own offset. rf_en then rises,
and after M_P's bias has settled LO_DC1 is searched the same way. done rises with the stored LO_DC1. Later
levels of cal_en are ignored, and the codes hold until the next rising edge or a reset. The codes null the
offset at the supply and temperature at which the calibration ran, so run it again (a rising edge of cal_en)
after either changes.

{sequence}

The phases follow the parameters of `rtl/mixer_cal.sv`. The {cycles} cycles take {data.cal_total_us:.2f} us,
and the logic bench measured {data.cal_time_us:.3f} us from the cal_en edge to done because its cal_en
rises inside a clock cycle.

The codes below come from the model's search, which reads the comparator thresholds taken on the
transistors at each corner and seed. The offset and the transistor IIP2 rows above are measured at these
codes.

![Calibration codes over corners and seeds]({images['codes']})

{codes_table(data)}

The next plot holds the whole mixer at fixed codes and steps LO_DC1 at two LO_DC2 codes (`make
imd2-sweep`, {run_name(data.sweep_folder)}, {data.sweep_kind}). {sweep_words}

![IIP2 and offset against LO_DC1]({images['sweep']})

## Calibration on transistors

`make cal-long` runs the whole calibration once on transistors, with mixer_control inside ngspice
(d_cosim) and its outputs reaching the mixer through kit standard cells, at {run_name(data.cal_long['folder'])}
({data.cal_long_kind}). The model's search runs on the same draw. This record does not gate CI.

{cal_long_table(data)}

## Layout

![mixer_core layout]({LAYOUT_IMAGE})

*mixer_core as drawn by `layout/mixer_core.py` (`make layout-png`).*

## Limitations

- ngspice has no periodic noise analysis. The noise figure is an estimate from .noise runs with the quad
  held in one state, and it runs on the schematic only.
- The extraction holds capacitance only. Neither the resistance nor the inductance of the wiring is
  simulated, which matters most on the RF and LO paths at {LO / 1e9:.2f} GHz.
- {schematic_cells} have no layout and are simulated from their schematics.
- The calibration codes are the model's. The mixer_cal logic is not simulated together with the
  transistors in the sign-off run.
- Only {seeds} mismatch seeds a corner were run, which shows the spread but gives no yield.

The open items below are copied from `signoff/pending`, with the best figures reached so far.

{pending_section(data)}
"""


def write(data, out):
    import matplotlib
    matplotlib.use("Agg")
    images = {"gain": "img/conversion_gain.png", "codes": "img/calibration_codes.png", "sweep": "img/imd2_sweep.png"}
    os.makedirs(os.path.join(out, "img"), exist_ok=True)
    scratch = tempfile.mkdtemp(prefix=".datasheet-", dir=out)
    try:
        plot_gain(data, os.path.join(scratch, "conversion_gain.png"))
        plot_codes(data, os.path.join(scratch, "calibration_codes.png"))
        plot_sweep(data, os.path.join(scratch, "imd2_sweep.png"))
        with open(os.path.join(scratch, "datasheet.md"), "w") as handle:
            handle.write(render(data, images))
        for name in images.values():
            os.replace(os.path.join(scratch, os.path.basename(name)), os.path.join(out, name))
        os.replace(os.path.join(scratch, "datasheet.md"), os.path.join(out, "datasheet.md"))
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def cal_long_table(data):
    record = data.cal_long
    names = {"direct2": "LO_DC2 direct", "swapped2": "LO_DC2 swapped", "code2": "LO_DC2 stored",
             "direct1": "LO_DC1 direct", "swapped1": "LO_DC1 swapped", "code1": "LO_DC1 stored"}
    trial_keys = {"direct2": "lo_dc2 direct", "swapped2": "lo_dc2 swapped",
                  "direct1": "lo_dc1 direct", "swapped1": "lo_dc1 swapped"}
    lines = ["| Search | Transistors, logic in d_cosim | Trials | Model, same draw |", "|---|---|---|---|"]
    for name in CAL_LONG_SEARCHES:
        transistors, model = record["searches"][name]
        trials = record["trials"].get(trial_keys.get(name, ""), "")
        lines.append(f"| {names[name]} | {transistors} | {trials} | {model} |")
    figures = record["figures"]
    lines.append("")
    lines.append(f"done rose {figures['done_us']:.2f} us after the start of the transient. At the stored codes the "
                 f"offset after done was {figures['offset_after_done_mv']:.2f} mV, the IIP2 "
                 f"{figures['iip2_at_codes_dbm']:+.1f} dBm and the gain {figures['gain_at_codes_db']:.2f} dB.")
    if "iip2_at_model_codes_dbm" in figures:
        lines[-1] += f" At the model's codes the IIP2 was {figures['iip2_at_model_codes_dbm']:+.1f} dBm."
    lines[-1] += f" The run took {figures['cpu_minutes']:.0f} CPU-minutes."
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", default=RUN, help="signoff run folder of signoff/mixer.toml")
    parser.add_argument("--sweep", default=SWEEP, help="folder holding imd2_sweep.csv")
    parser.add_argument("--cal-long", default=CAL_LONG, help="records that make cal-long printed")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc"), help="folder for datasheet.md and img/")
    arguments = parser.parse_args(argv)
    try:
        data = Run(arguments.run, ROOT, arguments.sweep, arguments.cal_long)
        write(data, arguments.out)
    except (DatasheetError, SimulationError, MeasurementError, UnicodeDecodeError, csv.Error) as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {os.path.join(arguments.out, 'datasheet.md')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
