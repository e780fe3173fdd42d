import pytest

from analysis.logs import echoed
from benches import cal_long
from benches.mixer_deck import SimulationError, log_errors, select_levels, select_nets


# ngspice log checks

def test_clean_log_has_no_errors():
    assert log_errors(["Circuit: x", "bench done"]) == []


def test_error_and_failed_measure_void_the_run():
    assert log_errors(["Error: unknown subckt"]) == ["Error: unknown subckt"]
    assert log_errors(["measure failed"]) == ["measure failed"]


def test_interruption_fails_unless_the_deck_stopped_itself():
    stopped = ["Note: condition met: stop when v(done) > 0.6", "Simulation interrupted at 4.2e-06"]
    assert log_errors(stopped) == [stopped[1]]
    assert log_errors(stopped, own_stops=True) == []
    unexpected = ["Simulation interrupted at 1e-06"]
    assert log_errors(unexpected, own_stops=True) == unexpected


# one-hot selects, written by the benches and read back by cal-long

def levels_for(code1, code2):
    levels = {}
    for dac, code in ((1, code1), (2, code2)):
        for net, level in zip(select_nets(dac), select_levels(code)):
            levels[f"{net}_d"] = str(level)
    return levels


def test_every_code_round_trips():
    for code in range(64):
        assert cal_long.code_of(levels_for(code, 63 - code), 1) == code
        assert cal_long.code_of(levels_for(code, 63 - code), 2) == 63 - code


def test_coarse_and_fine_are_not_swapped():
    assert cal_long.code_of(levels_for(8, 1), 1) == 8
    assert cal_long.code_of(levels_for(8, 1), 2) == 1


def test_two_low_lines_are_not_a_code():
    levels = levels_for(20, 20)
    levels["s1f7_d"] = "0"
    assert cal_long.code_of(levels, 1) is None
    levels = levels_for(20, 20)
    levels["s2c0_d"] = "x"
    assert cal_long.code_of(levels, 2) is None


def test_vcd_without_events_fails(tmp_path):
    path = tmp_path / "empty.vcd"
    path.write_text("$var wire 1 ! clk_d $end\n$enddefinitions $end\n")
    with pytest.raises(SimulationError):
        cal_long.read_vcd(path)


def test_notes_on_stderr_keep_echoed_lines_whole(tmp_path, monkeypatch):
    import subprocess
    from benches import mixer_deck

    def fake(*args, **kwargs):
        return subprocess.CompletedProcess(args, 0, stdout="dac 24 0.81 0.82\nbench done\n",
                                           stderr="Note: Starting dynamic gmin stepping\n")
    monkeypatch.setattr(mixer_deck.subprocess, "run", fake)
    log = mixer_deck.run("* deck\n", "fake", str(tmp_path))
    assert echoed(log, "dac") == [[24.0, 0.81, 0.82]]
