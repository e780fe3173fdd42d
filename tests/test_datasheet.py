import json
import math
import os

import numpy as np
import pytest

from analysis import metrics
from analysis.tones import LO, TONE_AMPLITUDE
from benches.conversion_post import IF_GRID
from doc import make_datasheet as sheet
from doc.make_datasheet import DatasheetError

ROOT = sheet.ROOT
STEP = 10e-12
END = 200e-9


def if_gain(frequency):
    return 3.0 / math.sqrt(1 + (frequency / 60e6) ** 2)


def write_conversion(path, scale=1.0, current=2.5e-3, levels=(0.60, 0.62)):
    """A conversion window with a known gain at every IF, a steady supply current and output levels."""
    time = np.arange(0, END + STEP / 2, STEP)
    rf = np.zeros_like(time)
    output = np.zeros_like(time)
    for index, frequency in enumerate(IF_GRID):
        amplitude = 3.16e-3 * (1 + 0.1 * index)
        rf += amplitude * np.sin(2 * np.pi * (LO + frequency) * time + index)
        output += scale * if_gain(frequency) * amplitude * np.cos(2 * np.pi * frequency * time)
    columns = [time, levels[0] + output / 2, levels[1] - output / 2, rf, np.full_like(time, -current)]
    with open(path, "w") as handle:
        handle.write(" time v(outp) v(outm) v(rf) i(vdd)\n")
        np.savetxt(handle, np.column_stack(columns), fmt="%.10e")


# conversion
def test_gain_current_and_levels_known_answer(tmp_path):
    path = tmp_path / "conversion.txt"
    write_conversion(path, current=2.5e-3, levels=(0.60, 0.62))
    result = sheet.conversion_run(str(path), 1.2)
    expected = [20 * math.log10(if_gain(frequency)) for frequency in IF_GRID]
    assert result["gain_db"] == pytest.approx(expected, abs=1e-4)
    assert result["current_ma"] == pytest.approx(2.5, rel=1e-6)
    assert result["power_mw"] == pytest.approx(3.0, rel=1e-6)
    assert result["levels_v"] == pytest.approx((0.60, 0.62), abs=1e-6)


def test_gain_doubles_with_the_output(tmp_path):
    write_conversion(tmp_path / "one.txt")
    write_conversion(tmp_path / "two.txt", scale=2.0)
    one = sheet.conversion_run(str(tmp_path / "one.txt"), 1.2)["gain_db"]
    two = sheet.conversion_run(str(tmp_path / "two.txt"), 1.2)["gain_db"]
    assert np.array(two) - np.array(one) == pytest.approx([20 * math.log10(2)] * len(IF_GRID), abs=1e-6)


def test_conversion_missing_or_garbled_fails(tmp_path):
    with pytest.raises(DatasheetError):
        sheet.conversion_run(str(tmp_path / "absent.txt"), 1.2)
    path = tmp_path / "conversion.txt"
    write_conversion(path)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(DatasheetError):
        sheet.conversion_run(str(path), 1.2)


def test_lo_gate_amplitude(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("lo_gate_pp = 5.0e-01\nlo_gate_amp = 2.5066590000e-01\n")
    assert sheet.lo_gate_amplitude(str(path)) == pytest.approx(0.250666)
    path.write_text("lo_gate_amp = 2.5e-01\nlo_gate_amp = 2.4e-01\n")
    with pytest.raises(DatasheetError):
        sheet.lo_gate_amplitude(str(path))


# worst, IIP2 and loads
@pytest.mark.parametrize("values", [[(1.0, "a"), (2.0, "b")], [(2.0, "b"), (1.0, "a")]])
def test_pick_worst_both_orders(values):
    assert sheet.pick_worst(values, lowest=True) == (1.0, "a")
    assert sheet.pick_worst(values, lowest=False) == (2.0, "b")


def test_pick_worst_of_nothing_fails():
    with pytest.raises(DatasheetError):
        sheet.pick_worst([], lowest=True)


def test_available_power_of_the_source():
    assert sheet.available_dbm(TONE_AMPLITUDE) == pytest.approx(-31.02, abs=0.01)
    # a pin at the whole open voltage reads 6 dB above the available power
    assert sheet.to_available(40.0, metrics.dbm(TONE_AMPLITUDE)) == pytest.approx(40 - 20 * math.log10(2))
    assert sheet.to_available(40.0, sheet.available_dbm()) == pytest.approx(40.0)
    assert sheet.to_available(40.0, -26.0) < sheet.to_available(40.0, -27.0)


def test_cmim_load():
    assert sheet.cmim_farad(12.9, 12.9) == pytest.approx(1.5e-15 * 12.9 ** 2 + 40e-18 * 4 * 12.9)
    loads = sheet.bench_loads(os.path.join(ROOT, "benches", "conversion.sp"))
    assert loads["outp"] == pytest.approx(251.7e-15, rel=1e-3)


# calibration timing
RTL = """module mixer_cal #(
    parameter int SETTLE_CYCLES      = 8,
    parameter int SWAP_SETTLE_CYCLES = 2,
    parameter int RF_SETTLE_CYCLES   = 16,
    parameter int DECISION_SETTLE_CYCLES = 3
) (
    output logic [5:0] lo_dc1,
"""
BENCH = "    localparam real CLOCK_PERIOD   = 50.0;\n"


def test_schedule_known_answer(tmp_path):
    (tmp_path / "rtl.sv").write_text(RTL)
    (tmp_path / "tb.sv").write_text(BENCH)
    phases, period, decision_settle = sheet.calibration_schedule(str(tmp_path / "rtl.sv"), str(tmp_path / "tb.sv"))
    assert period == pytest.approx(50e-9)
    assert decision_settle == 3
    assert [phase[3] for phase in phases] == [3, 8, 24, 2, 24, 16, 24, 2, 24]
    assert sheet.check_cal_time(127, period, 6.337) == pytest.approx(6.35)
    for wrong in (6.25, 6.36, 12.7):
        with pytest.raises(DatasheetError):
            sheet.check_cal_time(127, period, wrong)


def test_schedule_garbled_fails(tmp_path):
    (tmp_path / "rtl.sv").write_text(RTL.replace("RF_SETTLE_CYCLES   = 16", "RF_SETTLE_CYCLES = SIXTEEN"))
    (tmp_path / "tb.sv").write_text(BENCH)
    with pytest.raises(DatasheetError):
        sheet.calibration_schedule(str(tmp_path / "rtl.sv"), str(tmp_path / "tb.sv"))


# readers
def test_figures_garbled_or_repeated_fail(tmp_path):
    path = tmp_path / "command.log"
    path.write_text("pass  typical  3.94 us\nlo_dc1 = 42\ngain_db = 10.5\n")
    assert sheet.read_figures(str(path)) == {"lo_dc1": 42.0, "gain_db": 10.5}
    path.write_text("lo_dc1 = forty\n")
    with pytest.raises(DatasheetError):
        sheet.read_figures(str(path))
    path.write_text("lo_dc1 = 42\nlo_dc1 = 43\n")
    with pytest.raises(DatasheetError):
        sheet.read_figures(str(path))


def test_table_garbled_or_missing_fails(tmp_path):
    path = tmp_path / "table.md"
    with pytest.raises(DatasheetError):
        sheet.read_table(str(path))
    path.write_text("| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|\n| a | b | c |\n")
    with pytest.raises(DatasheetError):
        sheet.read_table(str(path))


def test_values_garbled_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\ngain,typ,ten,dB,layout\n")
    with pytest.raises(DatasheetError):
        sheet.read_values(str(path))


def test_sweep_columns(tmp_path):
    header = "code1,code2,offset_mv,imd2_re_uv,imd2_im_uv,iip2_tr_dbm,product_2f1_dbc"
    rows = ["36,42,-12.5,-107.9,17.9,28.7,-69.1", "45,42,0.7,18.5,0.4,44.1,-64.6"]
    (tmp_path / "imd2_sweep.csv").write_text("\n".join([header] + rows) + "\n")
    points, model = sheet.read_sweep(str(tmp_path))
    assert model == [] and points[1]["iip2_tr_dbm"] == pytest.approx(44.1)
    (tmp_path / "imd2_sweep.csv").write_text("\n".join([header + ",model_iip2_dbm"] + [row + ",40" for row in rows]) + "\n")
    assert sheet.read_sweep(str(tmp_path))[1] == ["model_iip2_dbm"]
    (tmp_path / "imd2_sweep.csv").write_text("\n".join([header.replace("offset_mv", "offset")] + rows) + "\n")
    with pytest.raises(DatasheetError):
        sheet.read_sweep(str(tmp_path))


# the whole datasheet from a synthetic run
def wheres_of(spec, corners):
    names = spec.get("corners") or list(corners)
    if spec.get("samples"):
        return [f"{corner} sample {k}" for corner in names for k in range(1, int(spec["samples"]) + 1)]
    return names


def make_run(folder):
    specs, corners, _ = sheet.read_config(ROOT)
    phases, period, _ = sheet.calibration_schedule(os.path.join(ROOT, "rtl", "mixer_cal.sv"),
                                                os.path.join(ROOT, "tb", "mixer_cal_tb.sv"))
    cal_time = sum(phase[3] for phase in phases) * period * 1e6 - 0.013
    spec_dir = folder / "spec"
    spec_dir.mkdir(parents=True)
    (folder / "report.json").write_text(json.dumps({"version": "test", "verdict": "OPEN", "not_run": []}))

    calibration = {}
    for spec in specs:
        if spec["figure"].startswith("calibration."):
            for where in wheres_of(spec, corners):
                calibration.setdefault(where, len(calibration))
    # the worst IIP2 at the pin and at the source fall on different runs
    runs = {}
    for where, index in calibration.items():
        runs[where] = {"code_direct1": 40, "code_swapped1": 42, "lo_dc1": 41, "code_direct2": 43,
                       "code_swapped2": 44, "lo_dc2": 44, "iip2_cal_dbm": 45.0 + index, "iip2_tr_dbm": 36.0 + index,
                       "tone_in_dbm": -26.8, "gain_db": 10.0}
    first, second = list(runs)[:2]
    runs[first].update(iip2_tr_dbm=33.0, tone_in_dbm=-26.0)
    runs[second].update(iip2_tr_dbm=33.5, tone_in_dbm=-25.0)

    gains = {}
    for corner, settings in corners.items():
        run_dir = spec_dir / "conversion" / corner
        run_dir.mkdir(parents=True)
        write_conversion(run_dir / "conversion.txt", current=2.5e-3)
        gains[corner] = metrics.db(if_gain(IF_GRID[0]))
        (run_dir / "run.log").write_text("lo_gate_amp = 2.5e-01\n")

    values = ["row,where,value,unit,netlist"]
    table = ["| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |", "|---" * 8 + "|"]
    for spec in specs:
        bench, _, figure = spec["figure"].partition(".")
        numbers = []
        for where in wheres_of(spec, corners):
            if bench == "conversion" and figure == "gain_db":
                value = gains[where]
            elif bench == "conversion" and figure == "power_mw":
                value = 2.5 * float(corners[where]["vdd"])
            elif bench == "calibration" and figure in ("iip2_cal_dbm", "iip2_tr_dbm"):
                value = runs[where][figure]
            elif bench == "logic" and figure == "cal_time_us":
                value = cal_time
            else:
                value = 1.0
            numbers.append((value, where))
            values.append(f"{spec['name']},{where},{value},{spec.get('unit', '')},schematic")
            if bench not in sheet.NETLIST_FREE:
                run_dir = spec_dir / bench / sheet.folder_of(where)
                run_dir.mkdir(parents=True, exist_ok=True)
                (run_dir / "cells.spice").write_text("* The cells of bench x\n* mixer_core, extracted by Magic\n")
        worst = min(numbers)
        table.append(f"| {spec['about']} | at least 1 | {worst[0]:.5g} | {spec.get('unit', '')} | {worst[1]} "
                     f"| {worst[0]:.5g} | {max(numbers)[0]:.5g} | met on the schematic |")
    (spec_dir / "values.csv").write_text("\n".join(values) + "\n")
    (spec_dir / "table.md").write_text("\n".join(table) + "\n")

    for where, figures in runs.items():
        lines = [f"{name} = {value}" for name, value in figures.items()]
        (spec_dir / "calibration" / sheet.folder_of(where) / "command.log").write_text("\n".join(lines) + "\n")
    twotone = spec_dir / "twotone" / "typ"
    (twotone / "command.log").write_text("iip2_model_dbm = 19.4\niip2_tr_dbm = 32.4\ntone_in_dbm = -26.8\n"
                                         "iip2_delta_db = 13.0\n")

    sweep = folder / "sweep" / "typ"
    sweep.mkdir(parents=True)
    header = "code1,code2,offset_mv,imd2_re_uv,imd2_im_uv,iip2_tr_dbm,product_2f1_dbc,model_offset_mv,model_iip2_dbm"
    rows = [f"{code},{code2},{code - 44},{code - 44},1,{40 - abs(code - 44)},-65,{code - 43},{41 - abs(code - 44)}"
            for code2 in (32, 42) for code in (36, 42, 48)]
    (sweep / "imd2_sweep.csv").write_text("\n".join([header] + rows) + "\n")
    (sweep / "cells.spice").write_text("* The cells of bench imd2\n* mixer_core\n")

    draw = folder / "cal_long" / "slow_cold_sample_1"
    draw.mkdir(parents=True)
    (draw / "cells.spice").write_text("* The cells of bench draw\n* mixer_core, extracted from its layout\n")
    (folder / "cal_long" / "records.txt").write_text(CAL_LONG.format(draw=draw))
    return runs, first, second


CAL_LONG = """lo_dc2 direct: 32 48 40 44 46 45 -> 45
lo_dc2 swapped: 32 48 40 44 46 45 -> 45
lo_dc1 direct: 32 48 40 44 46 47 -> 46
lo_dc1 swapped: 32 48 40 44 46 47 -> 47
run = {draw}
search             transistors   model
direct2                     45      45
swapped2                    45      44
code2                       45      45
direct1                     46      46
swapped1                    47      46
code1                       47      46
simulated_us = 6.700
done_us = 6.58
offset_after_done_mv = -0.04
offset_at_codes_mv = -0.05
iip2_at_codes_dbm = 34.8
gain_at_codes_db = 12.13
offset_at_model_codes_mv = 0.6
iip2_at_model_codes_dbm = 33.4
cpu_minutes_model = 9.5
cpu_minutes_cosim = 60.2
cpu_minutes = 71.3
"""


def arguments(folder):
    return ["--run", str(folder), "--sweep", str(folder / "sweep" / "typ"),
            "--cal-long", str(folder / "cal_long" / "records.txt"), "--out", str(folder / "doc")]


def test_datasheet_from_a_whole_run(tmp_path):
    runs, first, second = make_run(tmp_path)
    assert sheet.main(arguments(tmp_path)) == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "Generated by `make datasheet`" in text
    assert f"| IIP2 after calibration | transistors | +33.0 dBm, {sheet.seed_name(first)} | " \
           f"+27.5 dBm, {sheet.seed_name(second)} |" in text
    assert "| typ | tt | typ | 1.20 V | 27 C | 2.50 mA | 3.00 mW |" in text
    assert "0.60 to 0.62 V DC" in text
    assert "The 127 cycles take 6.35 us" in text
    assert "transistors, extracted core | met |" in text
    assert "The dashed lines are the model's prediction" in text
    assert "at slow_cold seed 1\n(extracted core)" in text
    assert "| LO_DC1 swapped | 47 | 32 48 40 44 46 47 | 46 |" in text
    assert "| LO_DC2 stored | 45 |  | 45 |" in text
    assert "the IIP2 +34.8 dBm and the gain 12.13 dB. At the model's codes the IIP2 was +33.4 dBm." in text
    for name in ("conversion_gain.png", "calibration_codes.png", "imd2_sweep.png"):
        assert 0 < (tmp_path / "doc" / "img" / name).stat().st_size < sheet.LARGEST_IMAGE


@pytest.mark.parametrize("damage", ["missing run", "garbled figure", "missing figure", "stale table", "no sweep",
                                    "no cal-long", "cal-long search missing", "cal-long garbled"])
def test_no_partial_datasheet(tmp_path, damage):
    runs, first, _ = make_run(tmp_path)
    command = tmp_path / "spec" / "calibration" / sheet.folder_of(first) / "command.log"
    if damage == "missing run":
        (tmp_path / "report.json").unlink()
    elif damage == "garbled figure":
        command.write_text(command.read_text().replace("lo_dc1 = 41", "lo_dc1 = 4l"))
    elif damage == "missing figure":
        command.write_text(command.read_text().replace("tone_in_dbm", "tone_dbm"))
    elif damage == "stale table":
        table = tmp_path / "spec" / "table.md"
        table.write_text("\n".join(table.read_text().splitlines()[:-1]) + "\n")
    elif damage == "no sweep":
        (tmp_path / "sweep" / "typ" / "imd2_sweep.csv").unlink()
    elif damage == "no cal-long":
        (tmp_path / "cal_long" / "records.txt").unlink()
    else:
        records = tmp_path / "cal_long" / "records.txt"
        old = "swapped1                    47      46" if damage == "cal-long search missing" else "done_us = 6.58"
        new = "" if damage == "cal-long search missing" else "done_us = 6,58"
        records.write_text(records.read_text().replace(old, new))
    assert sheet.main(arguments(tmp_path)) == 1
    assert not (tmp_path / "doc" / "datasheet.md").exists()
    assert not list((tmp_path / "doc").glob("img/*.png"))


def test_pin_table_must_match_the_netlist(tmp_path, monkeypatch):
    make_run(tmp_path)
    monkeypatch.setattr(sheet, "PINS", [pin for pin in sheet.PINS if pin[0] != "SWAP"])
    assert sheet.main(arguments(tmp_path)) == 1
    assert not (tmp_path / "doc" / "datasheet.md").exists()
