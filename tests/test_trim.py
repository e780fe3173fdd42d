import numpy as np
import pytest

from analysis.waveform import MeasurementError
from benches import trim
from benches.trim import END, NS, STATES, trim_figures

STEP = 0.05e-9
LO_PERIOD = 1 / 2.35e9


def write(path, levels, ripple=5e-3):
    """V(OUTP) - V(OUTM) held at one level a state, with LO ripple on top, split over both outputs."""
    time = np.arange(0, END * NS + STEP / 2, STEP)
    output = np.zeros_like(time)
    for (start, *_), level in zip(STATES, levels):
        output[time >= start * NS] = level
    output += ripple * np.sin(2 * np.pi * 2 / LO_PERIOD * time)
    outp = 0.8 + output / 2
    outm = 0.8 - output / 2
    with open(path, "w") as handle:
        handle.write("time v(outp) v(outm)\n")
        for row in zip(time, outp, outm):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")
    return path


def test_step_of_each_dac(tmp_path):
    # LO_DC1 from 28 to 36 raises the output by 8 mV, LO_DC2 by 4 mV
    figures = trim_figures(write(tmp_path / "trim.txt", [-3e-3, 5e-3, 10e-3, 14e-3]))
    assert figures["trim_step1_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["trim_step2_mv"] == pytest.approx(0.5, abs=0.01)
    assert figures["offset_phase1_mv"] == pytest.approx(1.0, abs=0.01)
    assert figures["offset_phase2_mv"] == pytest.approx(12.0, abs=0.01)


def test_a_falling_output_gives_a_negative_step(tmp_path):
    figures = trim_figures(write(tmp_path / "trim.txt", [5e-3, -3e-3, 14e-3, 10e-3]))
    assert figures["trim_step1_mv"] == pytest.approx(-1.0, abs=0.01)
    assert figures["trim_step2_mv"] == pytest.approx(-0.5, abs=0.01)


def test_states_step_one_dac_at_a_time():
    for low, high, column in trim.STEPS.values():
        other = 3 - column
        assert STATES[low][other] == STATES[high][other] == trim.MID
        assert STATES[high][column] > STATES[low][column]
        assert STATES[low][3] == STATES[high][3]
    assert [STATES[low][3] for low, _, _ in (trim.STEPS["trim_step1_mv"], trim.STEPS["trim_step2_mv"])] == [1, 0]


def test_windows_lie_inside_their_states():
    for index, (start, *_, (first, last)) in enumerate(STATES):
        stop = STATES[index + 1][0] if index + 1 < len(STATES) else END
        assert start < first < last <= stop
        assert (last - first) * NS / LO_PERIOD == pytest.approx(round((last - first) * NS / LO_PERIOD), abs=0.01)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(MeasurementError):
        trim_figures(tmp_path / "trim.txt")


def test_garbled_waveform_fails(tmp_path):
    path = write(tmp_path / "trim.txt", [0, 1e-3, 2e-3, 3e-3])
    text = path.read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(MeasurementError):
        trim_figures(path)


def test_short_run_fails(tmp_path):
    path = write(tmp_path / "trim.txt", [0, 1e-3, 2e-3, 3e-3])
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        trim_figures(path)
