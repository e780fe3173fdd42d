import re

import pytest

from benches import calibration
from benches.calibration import GATE_HOLD, GATE_RELEASE, gate_hold, gate_hold_levels, hold_starts
from model.parameter_runs import COPY_LEAD, STATES, TRANSFER_WINDOW

GATES = ("xmix.xcore.grf", "xmix.xcore.gmm")


@pytest.fixture
def decks(bench_env):
    return {"parameters": calibration.parameter_deck(), "transfer": calibration.transfer_deck(42, 40),
            "final": calibration.final_deck(42, 40)}


def hold_source(deck):
    found = re.findall(r"^Vhold hold 0 pwl\((.*)\)$", deck, re.MULTILINE)
    assert len(found) == 1
    values = found[0].replace("n", "").split()
    return [(float(time), float(level)) for time, level in zip(values[::2], values[1::2])]


# control of the hold

def flat(corners):
    return [value for corner in corners for value in corner]


def test_hold_from_the_start():
    assert gate_hold_levels([0]) == [(0, 1), (GATE_HOLD, 1), (GATE_HOLD + GATE_RELEASE, 0)]


def test_later_holds_in_either_order():
    expected = [(0, 1), (20, 1), (21, 0), (90, 0), (90.2, 1), (110, 1), (111, 0)]
    for starts in ([0, 90], [90, 0]):
        assert flat(gate_hold_levels(starts)) == pytest.approx(flat(expected))


def test_late_first_hold_starts_off():
    assert flat(gate_hold_levels([50])) == pytest.approx(flat([(0, 0), (50, 0), (50.2, 1), (70, 1), (71, 0)]))


@pytest.mark.parametrize("starts", [[], [-5], [0, 10], [40, 30]])
def test_bad_starts_fail(starts):
    with pytest.raises(ValueError):
        gate_hold_levels(starts)


# the hold's current

def hold_current(line, gate, gate_voltage, control, iref):
    expression = line.split("I=", 1)[1]
    for name, value in ((f"v({gate})", gate_voltage), ("v(hold)", control), ("v(iref)", iref)):
        expression = expression.replace(name, repr(value))
    assert "v(" not in expression
    return eval(expression)


@pytest.mark.parametrize("gate_voltage,expected", [(0.3883, 5.5e-6), (0.3861, -5.5e-6)])
def test_hold_pulls_each_gate_to_iref(gate_voltage, expected):
    # a positive current leaves the gate for ground
    lines = gate_hold([0]).splitlines()
    for gate in GATES:
        line, = (line for line in lines if line.startswith("Bhold") and f" {gate} 0 " in line)
        assert hold_current(line, gate, gate_voltage, 1.0, 0.3872) == pytest.approx(expected, rel=1e-6)
        assert hold_current(line, gate, gate_voltage, 0.0, 0.3872) == 0


# the decks

def test_every_deck_holds_from_the_start(decks):
    for name, deck in decks.items():
        corners = hold_source(deck)
        assert corners[0] == (0, 1), name
        for gate in GATES:
            assert re.search(rf"^Bhold\w+ {re.escape(gate)} 0 I=.*v\(iref\)", deck, re.MULTILINE), name


def test_holds_at_new_codes_or_rf_en_high(monkeypatch):
    schedule = {
        "a": (0, 10, 32, 1, (40, 90)),
        "b": (90, 10, 32, 1, (130, 180)),
        "c": (180, 32, 32, 0, (220, 270)),
        "d": (270, 32, 32, 1, (310, 360)),
        "e": (360, 50, 32, 1, (400, 450)),
    }
    monkeypatch.setattr(calibration, "STATES", dict(reversed(schedule.items())))
    assert hold_starts() == [0, 270, 360]


def test_parameter_deck_holds_at_its_steps(decks):
    starts = hold_starts()
    assert 0 in starts and STATES["tones"][0] in starts
    assert STATES["switching"][0] not in starts
    assert len(hold_source(decks["parameters"])) == 4 * len(starts) - 1


def test_holds_end_before_every_window():
    for name, (start, _, _, enable, span) in STATES.items():
        if start in hold_starts():
            assert enable, name
            assert start + GATE_HOLD + GATE_RELEASE <= span[0], name
    tones = STATES["tones"]
    assert tones[0] + GATE_HOLD + GATE_RELEASE <= tones[4][0] - COPY_LEAD
    assert GATE_HOLD + GATE_RELEASE <= calibration.OFFSET_WINDOW[0]
    assert GATE_HOLD + GATE_RELEASE <= TRANSFER_WINDOW[0]
