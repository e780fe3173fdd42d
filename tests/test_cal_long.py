import json

import pytest

from benches import cal_long
from benches.mixer_deck import SimulationError, select_levels, select_nets


# a VCD as ngspice's eprvcd writes it, from clock cycles of the logic

NAMES = ["clk_d", "rst_d", "calen_d", "cmp_d"] + [f"{net}_d" for net in cal_long.FLAGS] \
    + [f"{net}_d" for net in cal_long.SELECTS]


def levels(code1, code2, rfen=1, swap=0, cmpen=1, done=0, cmp=0, busy=None):
    busy = cmpen if busy is None else busy
    held = {"rst_d": "1", "calen_d": "1", "cmp_d": str(cmp), "rfen_d": str(rfen), "swap_d": str(swap),
            "cmpen_d": str(cmpen), "busy_d": str(busy), "done_d": str(done)}
    for dac, code in ((1, code1), (2, code2)):
        for net, level in zip(select_nets(dac), select_levels(code)):
            held[f"{net}_d"] = str(level)
    return held


def search_cycles(dac, swap, below, other, settle=1):
    """Cycles of one successive approximation; below(code) is the comparator's 'offset negative'.

    Each trial holds for settle cycles with a stale decision, then one with the decision that is read.
    """
    cycles = []
    code = 0
    for bit in range(5, -1, -1):
        trial = code | (1 << bit)
        keep = below(trial)
        cmp = swap if keep else 1 - swap
        codes = (trial, other) if dac == 1 else (other, trial)
        rfen = 1 if dac == 1 else 0
        cycles += [levels(*codes, rfen=rfen, swap=swap, cmp=1 - cmp) for _ in range(settle)]
        cycles.append(levels(*codes, rfen=rfen, swap=swap, cmp=cmp))
        if keep:
            code = trial
    return cycles, code


def calibration_cycles(zero2, zero1, comparator_offset=2, settle=1, late_cmp_en=False):
    """Codes searched against offsets that cross zero at zero2 and zero1, direct and swapped.

    With late_cmp_en, cmp_en falls half a cycle after busy, as the falling-edge flop of mixer_control does.
    """
    cycles = [levels(32, 32, cmpen=0, done=0)]
    results = {}
    code2 = 32
    for swap in (0, 1):
        shift = comparator_offset if swap else -comparator_offset
        found, result = search_cycles(2, swap, lambda code: code <= zero2 + shift, 32, settle)
        cycles += found
        results[f"{'swapped' if swap else 'direct'}2"] = result
    code2 = (results["direct2"] + results["swapped2"] + 1) >> 1
    for swap in (0, 1):
        shift = comparator_offset if swap else -comparator_offset
        found, result = search_cycles(1, swap, lambda code: code <= zero1 + shift, code2, settle)
        cycles += found
        results[f"{'swapped' if swap else 'direct'}1"] = result
    code1 = (results["direct1"] + results["swapped1"] + 1) >> 1
    if late_cmp_en:
        cycles.append(levels(code1, code2, cmpen=1, busy=0, done=1))
    cycles.append(levels(code1, code2, cmpen=0, done=1))
    results.update(code1=code1, code2=code2)
    return cycles, results


def write_vcd(path, cycles, period=50_000_000, timescale="$timescale 1 fs $end"):
    identifiers = {name: f"n{index}" for index, name in enumerate(NAMES)}
    lines = timescale.split("\n") if timescale else []
    lines += [f"$var wire 1 {identifiers[name]} {name} $end" for name in NAMES]
    lines.append("$enddefinitions $end")
    for index, held in enumerate(cycles):
        # low phase, then the rising edge that samples these levels
        lines.append(f"#{index * period}")
        lines += [f"{value}{identifiers[name]}" for name, value in held.items()] + [f"0{identifiers['clk_d']}"]
        lines.append(f"#{index * period + period // 2}")
        lines.append(f"1{identifiers['clk_d']}")
    path.write_text("\n".join(lines) + "\n")


def run_history(tmp_path, cycles):
    path = tmp_path / "cal_long.vcd"
    write_vcd(path, cycles)
    changes = cal_long.read_vcd(path)
    return cal_long.history(changes), changes[-1][1]


def test_known_searches_and_stored_codes(tmp_path):
    cycles, expected = calibration_cycles(zero2=40, zero1=21)
    searches, final = run_history(tmp_path, cycles)
    codes = cal_long.stored_codes(searches, final)
    assert codes == expected
    assert (codes["direct2"], codes["swapped2"], codes["code2"]) == (38, 42, 40)
    assert (codes["direct1"], codes["swapped1"], codes["code1"]) == (19, 23, 21)
    assert searches[0]["trials"] == [32, 48, 40, 36, 38, 39]


def test_settle_cycles_and_late_cmp_en(tmp_path):
    cycles, expected = calibration_cycles(zero2=40, zero1=21, settle=3, late_cmp_en=True)
    searches, final = run_history(tmp_path, cycles)
    assert cal_long.stored_codes(searches, final) == expected
    assert [len(search["edges"]) for search in searches] == [24] * 4
    assert searches[0]["trials"] == [32, 48, 40, 36, 38, 39]


def test_timescale_is_read(tmp_path):
    cycles, expected = calibration_cycles(zero2=40, zero1=21)
    path = tmp_path / "cal_long.vcd"
    write_vcd(path, cycles, period=50_000, timescale="$timescale\n 1ps\n$end")
    changes = cal_long.read_vcd(path)
    assert changes[1][0] == pytest.approx(25e-9)
    assert cal_long.stored_codes(cal_long.history(changes), changes[-1][1]) == expected
    write_vcd(path, cycles, timescale="")
    with pytest.raises(SimulationError, match="timescale"):
        cal_long.read_vcd(path)
    write_vcd(path, cycles, timescale="$timescale 3 ps $end")
    with pytest.raises(SimulationError, match="timescale"):
        cal_long.read_vcd(path)


def test_codes_are_not_swapped_between_searches(tmp_path):
    cycles, expected = calibration_cycles(zero2=12, zero1=50, comparator_offset=-3)
    codes = cal_long.stored_codes(*run_history(tmp_path, cycles))
    assert codes == expected
    assert codes["direct2"] > codes["swapped2"] and codes["direct1"] > codes["swapped1"]
    assert codes["code2"] == 12 and codes["code1"] == 50


def test_missing_search_fails(tmp_path):
    cycles, _ = calibration_cycles(zero2=40, zero1=21)
    searches, final = run_history(tmp_path, cycles[:1] + cycles[13:])
    with pytest.raises(SimulationError, match="searches ran"):
        cal_long.stored_codes(searches, final)


def test_no_done_fails(tmp_path):
    cycles, _ = calibration_cycles(zero2=40, zero1=21)
    with pytest.raises(SimulationError, match="done"):
        cal_long.stored_codes(*run_history(tmp_path, cycles[:-1]))


def test_stored_code_must_follow_from_the_searches(tmp_path):
    cycles, results = calibration_cycles(zero2=40, zero1=21)
    cycles[-1] = levels(results["code1"] + 1, results["code2"], cmpen=0, done=1)
    with pytest.raises(SimulationError, match="lo_dc1"):
        cal_long.stored_codes(*run_history(tmp_path, cycles))


def test_garbled_selects_fail(tmp_path):
    cycles, _ = calibration_cycles(zero2=40, zero1=21)
    cycles[5]["s2f3_d"] = "0"
    cycles[5]["s2f4_d"] = "0"
    with pytest.raises(SimulationError, match="one-hot"):
        run_history(tmp_path, cycles)


# draw runs

def draw(folder, corner, seed):
    folder.mkdir(parents=True)
    environment = {name: "x" for name in cal_long.RECORDED}
    environment.update(SIGNOFF_CORNER=corner, SIGNOFF_SEED=seed, SIGNOFF_DIR=str(folder))
    (folder / cal_long.RECORD).write_text(json.dumps(environment))


def test_the_asked_sample_is_found(tmp_path):
    draw(tmp_path / "slow_cold_sample_1", "slow_cold", "1")
    draw(tmp_path / "slow_cold_sample_2", "slow_cold", "2")
    folder, environment = cal_long.find_run(tmp_path, "slow_cold", 1)
    assert folder.endswith("slow_cold_sample_1") and environment["SIGNOFF_SEED"] == "1"
    folder, _ = cal_long.find_run(tmp_path, "slow_cold", 2)
    assert folder.endswith("slow_cold_sample_2")


def test_sample_zero_is_the_nominal_run(tmp_path):
    draw(tmp_path / "typ", "typ", "")
    folder, _ = cal_long.find_run(tmp_path, "typ", 0)
    assert folder.endswith("typ")
    with pytest.raises(SimulationError):
        cal_long.find_run(tmp_path, "typ", 1)


def test_other_corner_is_not_taken(tmp_path):
    draw(tmp_path / "typ_sample_1", "typ", "1")
    with pytest.raises(SimulationError, match="0 draw runs"):
        cal_long.find_run(tmp_path, "slow_cold", 1)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(SimulationError):
        cal_long.find_run(tmp_path / "absent", "slow_cold", 1)
    (tmp_path / "slow_cold_sample_1").mkdir()
    with pytest.raises(SimulationError, match="missing"):
        cal_long.find_run(tmp_path, "slow_cold", 1)
    (tmp_path / "slow_cold_sample_1" / cal_long.RECORD).write_text('{"SIGNOFF_SEED": "1"')
    with pytest.raises(SimulationError, match="JSON"):
        cal_long.find_run(tmp_path, "slow_cold", 1)
    (tmp_path / "slow_cold_sample_1" / cal_long.RECORD).write_text('{"SIGNOFF_SEED": "1"}')
    with pytest.raises(SimulationError, match="recorded"):
        cal_long.find_run(tmp_path, "slow_cold", 1)


def test_record_keeps_the_environment_and_needs_the_files(tmp_path, monkeypatch):
    for name in cal_long.RECORDED:
        monkeypatch.setenv(name, "x")
    run = tmp_path / "slow_cold_sample_1"
    run.mkdir()
    header, cells = run / "header.spice", run / "cells.spice"
    header.write_text(".option seed=1\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(run))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_cold")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    with pytest.raises(SimulationError, match="SIGNOFF_NETLIST"):
        cal_long.record()
    cells.write_text(".subckt mixer_core\n.ends\n")
    cal_long.record()
    folder, environment = cal_long.find_run(tmp_path, "slow_cold", 1)
    assert environment["SIGNOFF_HEADER"] == str(header) and folder == str(run)
