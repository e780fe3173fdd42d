"""Transistor-level calibration: the whole mixer at one corner and mismatch sample, calibrated by mixer_cal in d_cosim."""

import argparse
import json
import os
import resource
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.waveform import MeasurementError  # noqa: E402
from benches import calibration, mixer_deck  # noqa: E402
from benches.comparator_threshold import extract_thresholds  # noqa: E402
from benches.mixer_deck import (EDGE, ROOT, SimulationError, bench_common, echoed, header,  # noqa: E402
                                mixer_instance, pwl_source, select_nets)
from model.mixer_model import Mixer  # noqa: E402

FLAGS = ["rfen", "swap", "cmpen", "busy", "done"]
DRIVEN_FLAGS = ["rfen", "swap", "cmpen", "done"]
SELECTS = select_nets(1) + select_nets(2)
STDCELLS = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# environment of the draw run, kept for the decks that run after it
RECORD = "draw.json"
RECORDED = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_SEED",
            "SIGNOFF_VDD", "SIGNOFF_TEMP", "SPICE_USERINIT_DIR", "PDK")

# search order of mixer_cal, as (dac, swap)
SEARCHES = {(2, "0"): "direct2", (2, "1"): "swapped2", (1, "0"): "direct1", (1, "1"): "swapped1"}

NS = 1e-9
PERIOD = 50
FIRST_EDGE = 25
RESET_RELEASE = 112.5     # in a low phase, clear of both edges
CAL_START = 262.5
END = 7500                # done comes near 6.6 us at the RTL's defaults
OFFSET_WINDOW = 100
MARGIN = 20
STEP = "5p"
MAX_STEP = "6.64p"        # 1/64 of the LO period

# VCD time units in seconds
TIME_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


def deck(library, end):
    digital_flags = " ".join(f"{net}_d" for net in FLAGS)
    digital_selects = " ".join(f"{net}_d" for net in SELECTS)
    driven = DRIVEN_FLAGS + SELECTS
    buffers = "\n".join(f"Xbuf_{net} {net} {net}_l vdd 0 sg13g2_buf_1" for net in driven)
    stdcells = os.path.join(os.environ["PDK_ROOT"], STDCELLS)
    return f"""* cal_long: whole mixer calibrated by mixer_cal in d_cosim
{header()}
{mixer_instance()}

* bench
{bench_common()}
Rrf rf 0 50
Vclk clks 0 pulse(0 {{vdd}} {FIRST_EDGE}n {EDGE:g} {EDGE:g} {PERIOD / 2 - EDGE / NS:g}n {PERIOD}n)
Rclk clks clk 50
{pwl_source("rst", "rsts", [(0, 0), (RESET_RELEASE * NS, 1)])}
Rrst rsts rst 50
{pwl_source("calen", "calens", [(0, 0), (CAL_START * NS, 1)])}
Rcalen calens calen 50

* standard cells
* They come after the mixer, which then draws the same mismatch as in the calibration bench's decks.
.include {stdcells}

* calibration logic
* The d_cosim outputs read 0 until the model first runs and keep Verilator's zero state until a
* clock edge meets reset, so reset is held over two clock edges before the codes are trusted.
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=100p fall_delay=100p
Ain [clk rst calen cmpout] [clk_d rst_d calen_d cmp_d] to_digital
.model calibration d_cosim simulation="{library}"
Acal [clk_d rst_d calen_d cmp_d] [{digital_flags} {digital_selects}] calibration
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p
Aflags [{" ".join(f"{net}_d" for net in DRIVEN_FLAGS)}] [{" ".join(f"{net}_l" for net in DRIVEN_FLAGS)}] to_analog
Aselects [{digital_selects}] [{" ".join(f"{net}_l" for net in SELECTS)}] to_analog

* output buffers
{buffers}

* comparator clock
Xgate cmpclk clk cmpen vdd 0 sg13g2_and2_1

* KLU: the extracted core's floating resistor bodies give the default solver a poor pivot order
.options method=gear klu
.control
set num_threads=1
save v(outp) v(outm) v(done)

* Stop at done, then resume for the offset window.
stop when v(done) > 0.6
tran {STEP} {end}n 0 {MAX_STEP}
let last = time[length(time) - 1]
if last < {end - MARGIN}n
  let window_end = last + {OFFSET_WINDOW + MARGIN}n
  delete all
  stop when time > $&window_end
  resume
end
let last = time[length(time) - 1]
echo "last_time $&last"

eprvcd clk_d rst_d calen_d cmp_d {digital_flags} {digital_selects} > cal_long.vcd

if vecmax(v(done)) > 0.6
  meas tran done_time when v(done)=0.6 rise=1
  echo "done_s $&done_time"
  let window_end = done_time + {OFFSET_WINDOW}n
  let output = v(outp) - v(outm)
  if last >= window_end
    meas tran offset avg output from=$&done_time to=$&window_end
    echo "offset_v $&offset"
  end
end
echo "bench done"
.endc
.end
"""


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def vcd_timescale(tokens):
    """Seconds per time step from the words of a $timescale statement, such as ['1', 'ps'] or ['10fs']."""
    text = "".join(tokens)
    number = text.rstrip("munpfs")
    unit = text[len(number):]
    if number not in ("1", "10", "100") or unit not in TIME_UNITS:
        raise SimulationError(f"VCD timescale '{' '.join(tokens)}' not understood")
    return int(number) * TIME_UNITS[unit]


def read_vcd(path):
    """Changes of every signal as (time in s, {name: level}) with the levels after each time."""
    names = {}
    levels = {}
    changes = []
    time = None
    scale = None
    timescale = None
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if not fields:
                continue
            if timescale is not None or fields[0] == "$timescale":
                # the statement may spread over several lines
                timescale = (timescale or []) + [field for field in fields if field != "$timescale"]
                if "$end" in timescale:
                    scale = vcd_timescale(timescale[:timescale.index("$end")])
                    timescale = None
            elif fields[0] == "$var":
                names[fields[3]] = fields[4]
            elif fields[0].startswith("#"):
                if scale is None:
                    raise SimulationError(f"{path} has no $timescale ahead of its first time")
                if time is not None:
                    changes.append((time, dict(levels)))
                time = int(fields[0][1:]) * scale
            elif fields[0][0] in "01xXzZ" and fields[0][1:] in names:
                levels[names[fields[0][1:]]] = fields[0][0]
    if time is not None:
        changes.append((time, dict(levels)))
    if not changes:
        raise SimulationError(f"{path} holds no events")
    return changes


def code_of(levels, dac):
    """The code of one DAC from its active-low one-hot selects, or None if a group is not one-hot."""
    nets = select_nets(dac)
    coarse = [7 - index for index, net in enumerate(nets[:8]) if levels.get(f"{net}_d") == "0"]
    fine = [7 - index for index, net in enumerate(nets[8:]) if levels.get(f"{net}_d") == "0"]
    if len(coarse) != 1 or len(fine) != 1 or any(levels.get(f"{net}_d", "x") not in "01" for net in nets):
        return None
    return 8 * coarse[0] + fine[0]


def clock_samples(changes):
    """Levels held just ahead of each rising clock edge, as the logic sees them."""
    samples = []
    previous = changes[0][1]
    for time, levels in changes[1:]:
        if previous.get("clk_d") == "0" and levels.get("clk_d") == "1":
            samples.append((time, previous))
        previous = levels
    return samples


def history(changes):
    """Trial codes of each search and the code it decided, in the order of the searches."""
    searches = []
    for time, levels in clock_samples(changes):
        # cmp_en follows busy half a cycle later, so it is still high at the edge after the last read.
        if levels.get("rst_d", "1") == "0" or levels.get("busy_d") != "1":
            continue
        code1, code2 = code_of(levels, 1), code_of(levels, 2)
        if code1 is None or code2 is None:
            raise SimulationError(f"selects not one-hot at {time / NS:.1f} ns")
        dac = 1 if levels["rfen_d"] == "1" else 2
        key = (dac, levels["swap_d"])
        if not searches or searches[-1]["key"] != key:
            searches.append({"key": key, "trials": [], "edges": []})
        search = searches[-1]
        code = code1 if dac == 1 else code2
        if not search["trials"] or search["trials"][-1] != code:
            search["trials"].append(code)
        search["edges"].append(levels)
    for search in searches:
        # The last edge of a search reads the decision on its least significant bit.
        last = search["edges"][-1]
        keep = last["cmp_d"] == last["swap_d"]
        search["result"] = search["trials"][-1] if keep else search["trials"][-1] & ~1
    return searches


def stored_codes(searches, final):
    """Codes of the four searches and the two that the logic stored, named as the model names them."""
    order = [search["key"] for search in searches]
    if order != list(SEARCHES):
        found = ", ".join(f"lo_dc{dac} {'swapped' if swap == '1' else 'direct'}" for dac, swap in order)
        raise SimulationError(f"searches ran as [{found}], not lo_dc2 then lo_dc1, each direct then swapped")
    if final.get("done_d") != "1":
        raise SimulationError("done is not high at the end")
    codes = {SEARCHES[search["key"]]: search["result"] for search in searches}
    for dac in (1, 2):
        code = code_of(final, dac)
        if code is None:
            raise SimulationError(f"lo_dc{dac}: the final selects are not one-hot")
        if (codes[f"direct{dac}"] + codes[f"swapped{dac}"] + 1) >> 1 != code:
            raise SimulationError(f"lo_dc{dac}: the searches do not give the stored code {code}")
        codes[f"code{dac}"] = code
    return codes


def record():
    """Keep the draw run's environment in its folder, for the decks that follow outside the sign-off."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder or not os.path.isdir(folder):
        raise SimulationError("SIGNOFF_DIR does not name a folder")
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(variable)
        if not path or not os.path.isfile(path):
            raise SimulationError(f"{variable} does not name a file")
        with open(path) as handle:
            if not handle.read().strip():
                raise SimulationError(f"{path} is empty")
    missing = [name for name in RECORDED if name not in os.environ]
    if missing:
        raise SimulationError(f"not set: {', '.join(missing)}")
    with open(os.path.join(folder, RECORD), "w") as handle:
        json.dump({name: os.environ[name] for name in RECORDED}, handle, indent=1)


def find_run(runs, corner, sample):
    """Folder and environment of the draw run at this corner and sample (0: nominal devices)."""
    seed = str(sample) if sample else ""
    try:
        names = sorted(os.listdir(runs))
    except OSError as error:
        raise SimulationError(f"no draw runs: {error}")
    found = []
    for name in names:
        path = os.path.join(runs, name, RECORD)
        try:
            with open(path) as handle:
                environment = json.load(handle)
        except OSError:
            raise SimulationError(f"{path} is missing")
        except ValueError:
            raise SimulationError(f"{path} is not JSON")
        if not isinstance(environment, dict) or sorted(environment) != sorted(RECORDED) \
                or not all(isinstance(value, str) for value in environment.values()):
            raise SimulationError(f"{path} does not hold the recorded variables")
        if environment["SIGNOFF_CORNER"] == corner and environment["SIGNOFF_SEED"] == seed:
            found.append((os.path.join(runs, name), environment))
    if len(found) != 1:
        raise SimulationError(f"{len(found)} draw runs at {corner}, sample {sample}, in {runs}")
    return found[0]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", action="store_true", help="keep the draw run's environment (the draw bench)")
    parser.add_argument("--runs", default=os.path.join(ROOT, "build", "cal_long", "spec", "draw"),
                        help="folder of the draw runs")
    parser.add_argument("--corner", default="slow_cold")
    parser.add_argument("--sample", type=int, default=1, help="mismatch sample, 0 for nominal devices")
    parser.add_argument("--end", type=float, default=END, help="bound of the transient in ns")
    arguments = parser.parse_args()
    if arguments.record:
        try:
            record()
        except (SimulationError, OSError) as error:
            print(f"cal_long: {error}", file=sys.stderr)
            return 1
        return 0

    library = os.path.join(ROOT, "build", "cosim", "mixer_cal_cosim.so")
    start = cpu_seconds()
    try:
        if "PDK_ROOT" not in os.environ:
            raise SimulationError("PDK_ROOT is not set")
        if not os.path.isfile(library):
            raise SimulationError(f"{library} is missing")
        folder, environment = find_run(arguments.runs, arguments.corner, arguments.sample)
        os.environ.update(environment)
        for stale in ("cal_long.log", "cal_long.vcd"):
            if os.path.exists(os.path.join(folder, stale)):
                os.remove(os.path.join(folder, stale))

        # the model's search, from the calibration bench's decks on the same draw
        parameters, _ = calibration.extract_parameters(folder, float(environment["SIGNOFF_VDD"]))
        parameters.thresholds = extract_thresholds(folder)
        model = Mixer(parameters).calibrate()
        model_cpu = cpu_seconds() - start

        # the logic on transistors
        log = mixer_deck.run(deck(library, arguments.end), "cal_long", folder, own_stops=True)
        cosim_cpu = cpu_seconds() - start - model_cpu
        last = echoed(log, "last_time")[0][0]
        changes = read_vcd(os.path.join(folder, "cal_long.vcd"))
        searches = history(changes)
        for search in searches:
            dac, swap = search["key"]
            trials = " ".join(str(code) for code in search["trials"])
            print(f"lo_dc{dac} {'swapped' if swap == '1' else 'direct'}: {trials} -> {search['result']}")
        codes = stored_codes(searches, changes[-1][1])
        done = echoed(log, "done_s")[0][0]
        offset = echoed(log, "offset_v")[0][0]

        # two-tone at the stored codes, as the calibration bench measures it, and at the model's if they differ
        figures = calibration.transistor_figures(folder, codes["code1"], codes["code2"])
        at_model = None
        if (model["code1"], model["code2"]) != (codes["code1"], codes["code2"]):
            model_folder = os.path.join(folder, "model_codes")
            os.makedirs(model_folder, exist_ok=True)
            at_model = calibration.transistor_figures(model_folder, model["code1"], model["code2"])
    except (SimulationError, MeasurementError, OSError, KeyError, IndexError, ZeroDivisionError) as error:
        print(f"cal_long: {error}", file=sys.stderr)
        print(f"cal_long: ngspice used {(cpu_seconds() - start) / 60:.1f} CPU-minutes", file=sys.stderr)
        return 1

    print(f"run = {folder}")
    print(f"{'search':<18}{'transistors':>12}{'model':>8}")
    for name in ("direct2", "swapped2", "code2", "direct1", "swapped1", "code1"):
        print(f"{name:<18}{codes[name]:>12}{model[name]:>8}")
    print(f"simulated_us = {last / 1e-6:.3f}")
    print(f"done_us = {done / 1e-6:.4g}")
    print(f"offset_after_done_mv = {1e3 * offset:.4g}")
    print(f"offset_at_codes_mv = {figures['offset_mv']:.4g}")
    print(f"iip2_at_codes_dbm = {figures['iip2_tr_dbm']:.4g}")
    print(f"gain_at_codes_db = {figures['gain_db']:.4g}")
    if at_model:
        print(f"offset_at_model_codes_mv = {at_model['offset_mv']:.4g}")
        print(f"iip2_at_model_codes_dbm = {at_model['iip2_tr_dbm']:.4g}")
    print(f"cpu_minutes_model = {model_cpu / 60:.1f}")
    print(f"cpu_minutes_cosim = {cosim_cpu / 60:.1f}")
    print(f"cpu_minutes = {(cpu_seconds() - start) / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
