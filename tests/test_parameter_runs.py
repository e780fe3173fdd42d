import ast
import math
import pathlib

import numpy as np
import pytest

from analysis.logs import SimulationError, echoed
from analysis.tones import F1, F2, IF1, LO
from analysis.waveform import MeasurementError
from model.mixer_model import HIGH, LOW, MID
from model.parameter_runs import (COPY_LEAD, INJECTION, NS, PARAMETER_END, RF_INJECTION, STATES, SWITCHING_TONES,
                                  TRANSFER_END, read_parameters, read_transfer)

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = 0.1e-9

# V(OUTP), V(OUTM) held through each state of the parameter transient
LEVELS = {
    "phase1_low": (0.70, 0.73),
    "phase1_pair2": (0.74, 0.71),
    "phase1_high": (0.76, 0.72),
    "tones": (0.75, 0.75),
    "switching": (0.75, 0.75),
    "phase2_low": (0.98, 0.99),
    "phase2_high": (0.99, 0.97),
}
GAIN = 4.0

# DP to output at f2 - f1 in each injected state (ohm), and a settling tail after each step
TRANSFERS = {"phase1_low": complex(8, -3), "phase1_pair2": complex(5, 1), "phase1_high": complex(-7, 2)}
TAIL = 2e-3

# M_P at the tones, and the switches' own product per conj(I1) I2 of RF current into DP
GATES = (complex(0.012, -0.004), complex(0.011, -0.005))
IF_OUTPUTS = (complex(0.03, 0.02), complex(-0.01, 0.025))    # V(OUTP) - V(OUTM) at the two IFs, tones
IF_TRANSFER = (complex(120.0, -60.0), complex(100.0, -70.0))  # the same per RF current into DP (ohm)
K2 = complex(0.07, 0.01)
SWITCHING = complex(600.0, -300.0)


def tone(phasor_value, frequency, time):
    return np.real(phasor_value * np.exp(2j * math.pi * frequency * time))


RF_AMPLITUDE = 15e-3


def static_log():
    lines = ["Circuit: * calibration: operating points and small-signal runs of the whole mixer",
             "Note: Starting dynamic gmin stepping"]
    for code in range(64):
        lines.append(f"dac {code} {0.8 + 2e-3 * code:.6g} {0.7 + 3e-3 * code:.6g} 0.864 0.866")
    lines += [
        "mirror_mid 1.1e-3",
        "phase2 1e-3",
        "loadp 510",
        "loadm 490",
        "bench done",
    ]
    return "\n".join(lines) + "\n"


def waveform():
    time = STEP * np.arange(int(round(PARAMETER_END * NS / STEP)) + 1)
    outp = np.zeros_like(time)
    outm = np.zeros_like(time)
    rf = np.zeros_like(time)
    index = np.arange(len(time))
    for name, state in STATES.items():
        held = index >= int(round(state[0] * NS / STEP))
        outp[held], outm[held] = LEVELS[name]
    tones = ((index >= int(round(STATES["tones"][0] * NS / STEP)))
             & (index < int(round(STATES["switching"][0] * NS / STEP))))
    for name, transfer in TRANSFERS.items():
        start = STATES[name][0] * NS
        held = (time >= start) & (time < start + 90 * NS)
        response = tone(transfer * -1j * INJECTION, F2 - F1, time[held])
        tail = TAIL * np.exp(-(time[held] - start) / 12e-9)
        outp[held] += 0.5 * response + tail
        outm[held] -= 0.5 * response
    rf[tones] = RF_AMPLITUDE * np.cos(2 * math.pi * F1 * time[tones])
    swing = 0.5 * GAIN * RF_AMPLITUDE * np.cos(2 * math.pi * IF1 * time[tones] + 0.7)
    outp[tones] += swing + tone(IF_OUTPUTS[1], F2 - LO, time[tones])
    outm[tones] -= swing

    # M_P's gate and drain current at the tones
    gate = np.zeros_like(time)
    drain = np.zeros_like(time)
    at = time[tones]
    for voltage, frequency in zip(GATES, (F1, F2)):
        gate[tones] += tone(voltage, frequency, at)
        drain[tones] += tone(0.015 * voltage, frequency, at)
    drain[tones] += tone(K2 * GATES[0].conjugate() * GATES[1], F2 - F1, at)

    # RF test currents into DP, with their product and their IF outputs
    start = STATES["switching"][0] * NS
    currents = [-1j * RF_INJECTION * np.exp(-2j * math.pi * frequency * start) for frequency in SWITCHING_TONES]
    span = STATES["switching"][4]
    held = (time >= span[0] * NS - 1e-15) & (time < span[1] * NS)
    outp[held] += tone(SWITCHING * currents[0].conjugate() * currents[1], F2 - F1, time[held])
    for transfer, current, frequency in zip(IF_TRANSFER, currents, SWITCHING_TONES):
        outp[held] += tone(transfer * current, frequency - LO, time[held])
    rows = [" time v(outp) v(outm) v(rf) v(xmix.xcore.grf) v(xmix.xcore.dp)"]
    rows += [f" {t:.12e} {p:.12e} {m:.12e} {r:.12e} {g:.12e} 0.3"
             for t, p, m, r, g in zip(time, outp, outm, rf, gate)]

    # the replayed copy of M_P starts COPY_LEAD before the tones window, at its own time zero
    origin = STATES["tones"][4][0] * NS - COPY_LEAD * NS
    replayed = (time >= origin - 1e-15) & (time <= STATES["tones"][4][1] * NS + 1e-15)
    copy = [" time drain"]
    copy += [f" {t - origin:.12e} {d:.12e}" for t, d in zip(time[replayed], drain[replayed])]
    return "\n".join(rows) + "\n", "\n".join(copy) + "\n"


@pytest.fixture(scope="module")
def parameters_text():
    return waveform()


@pytest.fixture
def run_folder(tmp_path, parameters_text):
    (tmp_path / "static.log").write_text(static_log())
    (tmp_path / "parameters.txt").write_text(parameters_text[0])
    (tmp_path / "copy.txt").write_text(parameters_text[1])
    return tmp_path


def edit_log(folder, old, new):
    path = folder / "static.log"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# known run folder

def test_known_run_gives_known_parameters(run_folder):
    parameters, extras = read_parameters(str(run_folder), 1.2)
    assert parameters.vdd == 1.2
    assert parameters.dac1[10] == pytest.approx(0.82, abs=1e-9)
    assert parameters.dac2[10] == pytest.approx(0.73, abs=1e-9)
    assert parameters.dac1[63] == pytest.approx(0.926, abs=1e-9)
    assert (parameters.r_p, parameters.r_m) == (510.0, 490.0)
    for name, transfer in TRANSFERS.items():
        codes = STATES[name][1:3]
        assert abs(parameters.transfer[codes] - transfer) < 0.05, name
    # the tails leave about 20 uV in the phase-1 windows
    assert parameters.phase1[(LOW, MID)] == pytest.approx(LEVELS["phase1_low"], abs=1e-4)
    assert parameters.phase1[(HIGH, MID)] == pytest.approx(LEVELS["phase1_high"], abs=1e-4)
    assert parameters.phase1[(LOW, HIGH)] == pytest.approx(LEVELS["phase1_pair2"], abs=1e-4)
    assert parameters.phase2[LOW] == pytest.approx(LEVELS["phase2_low"], abs=1e-9)
    assert parameters.phase2[HIGH] == pytest.approx(LEVELS["phase2_high"], abs=1e-9)
    assert parameters.k2 == pytest.approx(K2, rel=1e-6)
    assert parameters.gain == pytest.approx(GAIN, rel=1e-6)
    assert parameters.tone == pytest.approx(RF_AMPLITUDE, rel=1e-6)
    assert parameters.gates == pytest.approx(GATES, rel=1e-6)
    # M_P's drain current at the tones, scaled by the IF output at f2 - LO against the test current's
    drains = [0.015 * voltage for voltage in GATES]
    scale = IF_OUTPUTS[1] / drains[1] / IF_TRANSFER[0]
    expected = tuple(scale * drain for drain in drains)
    assert parameters.rf_currents == pytest.approx(expected, rel=1e-6)
    assert parameters.switching == pytest.approx(SWITCHING, rel=1e-6)
    assert parameters.thresholds == {}
    assert extras["i_m_shift_pct"] == pytest.approx(10.0, rel=1e-9)
    assert extras["i_m_shift_abs_pct"] == pytest.approx(10.0, rel=1e-9)
    assert extras["load_imbalance_pct"] == pytest.approx(4.0, rel=1e-9)
    assert (extras["vmid1_mv"], extras["vmid2_mv"]) == pytest.approx((864.0, 866.0), abs=1e-9)


def test_current_shift_keeps_its_sign(run_folder):
    edit_log(run_folder, "mirror_mid 1.1e-3", "mirror_mid 0.9e-3")
    edit_log(run_folder, "loadp 510", "loadp 470")
    _, extras = read_parameters(str(run_folder), 1.2)
    assert extras["i_m_shift_pct"] == pytest.approx(-10.0, rel=1e-9)
    assert extras["i_m_shift_abs_pct"] == pytest.approx(10.0, rel=1e-9)
    assert extras["load_imbalance_pct"] == pytest.approx(-100 * 20 / 480, rel=1e-9)


# broken run folders

def test_missing_files_fail(run_folder):
    (run_folder / "parameters.txt").unlink()
    with pytest.raises(MeasurementError):
        read_parameters(str(run_folder), 1.2)
    (run_folder / "static.log").unlink()
    with pytest.raises(SimulationError, match="no log"):
        read_parameters(str(run_folder), 1.2)


@pytest.mark.parametrize("key", ["mirror_mid", "phase2", "loadp", "loadm"])
def test_missing_echoed_key_fails(run_folder, key):
    text = (run_folder / "static.log").read_text()
    kept = [line for line in text.splitlines() if line.split()[0] != key]
    (run_folder / "static.log").write_text("\n".join(kept) + "\n")
    with pytest.raises(SimulationError, match=key):
        read_parameters(str(run_folder), 1.2)


def test_incomplete_dac_sweep_fails(run_folder):
    edit_log(run_folder, "dac 63 ", "dac_63 ")
    with pytest.raises(SimulationError, match="incomplete"):
        read_parameters(str(run_folder), 1.2)


@pytest.mark.parametrize("old, new", [
    ("mirror_mid 1.1e-3", "mirror_mid 1.1Note:e-3"),
    ("loadp 510", "loadp 510 -0.01"),
    ("dac 24 ", "dac 24 0.5 "),
])
def test_garbled_line_fails(run_folder, old, new):
    edit_log(run_folder, old, new)
    with pytest.raises(SimulationError):
        read_parameters(str(run_folder), 1.2)


def test_garbled_waveform_fails(run_folder):
    path = run_folder / "parameters.txt"
    lines = path.read_text().splitlines()
    lines[3000] = lines[3000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_parameters(str(run_folder), 1.2)


def test_short_waveform_fails(run_folder):
    path = run_folder / "parameters.txt"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:4500]) + "\n")
    with pytest.raises(MeasurementError):
        read_parameters(str(run_folder), 1.2)


# echoed lines

def test_echoed_values_and_missing_key():
    log = "dac 3 0.77 0.78\nother 1\ndac 4 0.79 0.80\n"
    assert echoed(log, "dac") == [[3.0, 0.77, 0.78], [4.0, 0.79, 0.80]]
    with pytest.raises(SimulationError):
        echoed(log, "mirror")
    with pytest.raises(SimulationError):
        echoed("dac 3 nan? 1\n", "dac")


# the model reads run folders without the benches

def test_model_imports_no_bench():
    for path in sorted((ROOT / "model").glob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom):
                names = [node.module or ""]
            else:
                continue
            assert not any(name == "benches" or name.startswith("benches.") for name in names), path.name


def test_benches_share_the_error_and_schedule():
    from benches import calibration, mixer_deck
    assert mixer_deck.SimulationError is SimulationError
    assert calibration.STATES is STATES


def test_missing_copy_current_fails(run_folder):
    path = run_folder / "copy.txt"
    path.write_text(path.read_text().replace("drain", "source", 1))
    with pytest.raises(MeasurementError, match="drain"):
        read_parameters(str(run_folder), 1.2)
    path.unlink()
    with pytest.raises(MeasurementError):
        read_parameters(str(run_folder), 1.2)


# Z_DP alone at held codes

def transfer_waveform(path, transfer, tail=TAIL):
    time = STEP * np.arange(int(round(TRANSFER_END * NS / STEP)) + 1)
    response = tone(transfer * -1j * INJECTION, F2 - F1, time)
    outp = 0.75 + 0.5 * response + tail * np.exp(-time / 12e-9)
    outm = 0.72 - 0.5 * response
    rows = [" time v(outp) v(outm)"] + [f" {t:.12e} {p:.12e} {m:.12e}" for t, p, m in zip(time, outp, outm)]
    path.write_text("\n".join(rows) + "\n")
    return path


@pytest.mark.parametrize("transfer", [complex(2.25, -0.95), complex(-4.2, 0.5)])
def test_transfer_run_known_answer(tmp_path, transfer):
    value = read_transfer(transfer_waveform(tmp_path / "transfer.txt", transfer))
    assert value == pytest.approx(transfer, abs=0.02)


def test_transfer_run_missing_or_short_fails(tmp_path):
    with pytest.raises(MeasurementError):
        read_transfer(tmp_path / "transfer.txt")
    path = transfer_waveform(tmp_path / "transfer.txt", complex(2.0, 1.0))
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError):
        read_transfer(path)
