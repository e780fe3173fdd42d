import cmath
import math

import numpy as np
import pytest

from analysis import metrics
from analysis.waveform import MeasurementError, mean, phasor, phasor_on_tail, read_wrdata


def write_waves(path, time, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for index, instant in enumerate(time):
            values = [f"{columns[name][index]:.12e}" for name in columns]
            handle.write(" ".join([f"{instant:.12e}"] + values) + "\n")


@pytest.fixture
def tones(tmp_path):
    time = np.arange(0, 200e-9, 200e-9 / 8000)
    out = 0.02 + 0.3 * np.cos(2 * math.pi * 10e6 * time + 0.5) - 0.1 * np.cos(2 * math.pi * 20e6 * time)
    path = tmp_path / "waves.txt"
    write_waves(path, time, {"v(out)": out, "v(other)": -out})
    return path


# phasor and mean

def test_phasor_of_known_tones(tones):
    time, out = read_wrdata(tones, ["v(out)"])
    first = phasor(time, out, 10e6, 100e-9, 200e-9)
    second = phasor(time, out, 20e6, 100e-9, 200e-9)
    assert abs(first - 0.3 * cmath.exp(0.5j)) < 1e-6
    assert abs(second - (-0.1)) < 1e-6
    assert mean(time, out, 100e-9, 200e-9) == pytest.approx(0.02, abs=1e-9)


def test_phasor_on_tail_ignores_settling_tail():
    time = np.arange(0, 100e-9, 5e-12)
    tone = 2e-4 * np.cos(2 * math.pi * 20e6 * time - 1.2)
    tail = 3e-3 * np.exp(-time / 11e-9) + 1e-3 * np.exp(-time / 30e-9)
    plain = phasor(time, tone + tail, 20e6, 40e-9, 90e-9)
    fitted = phasor_on_tail(time, tone + tail, 20e6, 40e-9, 90e-9)
    assert abs(fitted - 2e-4 * cmath.exp(-1.2j)) < 2e-6
    assert abs(plain - 2e-4 * cmath.exp(-1.2j)) > 1e-5


def test_phasor_on_tail_needs_whole_periods(tones):
    time, out = read_wrdata(tones, ["v(out)"])
    with pytest.raises(MeasurementError):
        phasor_on_tail(time, out, 20e6, 100e-9, 140e-9)


def test_phasor_needs_whole_periods(tones):
    time, out = read_wrdata(tones, ["v(out)"])
    with pytest.raises(MeasurementError):
        phasor(time, out, 10e6, 100e-9, 150e-9)


def test_window_outside_run_fails(tones):
    time, out = read_wrdata(tones, ["v(out)"])
    with pytest.raises(MeasurementError):
        mean(time, out, 150e-9, 300e-9)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_wrdata(tmp_path / "none.txt", ["v(out)"])


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text("time v(out)\n0 1\n1e-9 nan?\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["v(out)"])


def test_missing_column_fails(tones):
    with pytest.raises(MeasurementError):
        read_wrdata(tones, ["v(outp)"])


# IMD2 split and intercept

def test_split_imd2_follows_tone_two():
    imd2 = 3e-5 * cmath.exp(1.0j)
    other = 2e-5 * cmath.exp(-0.3j)
    found_imd2, found_other = metrics.split_imd2(imd2 + other, -imd2 + other)
    assert abs(found_imd2 - imd2) < 1e-12
    assert abs(found_other - other) < 1e-12


def test_dbm_of_25_dbm_tone():
    amplitude = math.sqrt(2 * 50 * 1e-3 * 10 ** (-25 / 10))
    assert metrics.dbm(amplitude) == pytest.approx(-25.0, abs=1e-9)
    assert metrics.dbm(2 * amplitude) == pytest.approx(-25.0 + 6.0206, abs=1e-3)


def test_iip2_from_60_db_below():
    assert metrics.iip2_dbm(-25.0, 0.05, 0.05e-3) == pytest.approx(35.0, abs=1e-9)
    assert metrics.iip2_dbm(-25.0, 0.05, 0.1e-3) == pytest.approx(35.0 - 6.0206, abs=1e-3)


def test_zero_amplitude_fails():
    with pytest.raises(MeasurementError):
        metrics.iip2_dbm(-25.0, 0.05, 0.0)


# -3 dB bandwidth

def single_pole(frequencies, pole):
    return [1.0 / math.sqrt(1.0 + (f / pole) ** 2) for f in frequencies]


def test_bandwidth_of_single_pole():
    grid = [10e6 * k for k in range(1, 16)]
    expected = 60e6 * math.sqrt(1.0 + 2.0 * (10e6 / 60e6) ** 2)
    found = metrics.bandwidth_3db(grid, single_pole(grid, 60e6))
    assert found == pytest.approx(expected, rel=0.01)


def test_bandwidth_without_crossing_fails():
    grid = [10e6 * k for k in range(1, 8)]
    with pytest.raises(MeasurementError):
        metrics.bandwidth_3db(grid, single_pole(grid, 74e6))


def test_worst_in_both_orders():
    assert metrics.worst([9.5, 11.2]) == 9.5
    assert metrics.worst([11.2, 9.5]) == 9.5
    assert metrics.worst([9.5, 11.2], lowest=False) == 11.2
    assert metrics.worst([11.2, 9.5], lowest=False) == 11.2
    with pytest.raises(MeasurementError):
        metrics.worst([])
