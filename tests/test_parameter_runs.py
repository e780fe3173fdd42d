import ast
import math
import pathlib

import numpy as np
import pytest

from analysis.logs import SimulationError, echoed
from analysis.tones import F1, IF1
from analysis.waveform import MeasurementError
from model.mixer_model import HIGH, LOW, MID
from model.parameter_runs import NS, PARAMETER_END, STATES, read_parameters

ROOT = pathlib.Path(__file__).resolve().parents[1]
STEP = 0.1e-9

# V(OUTP), V(OUTM) held through each state of the parameter transient
LEVELS = {
    "phase1_low": (0.70, 0.73),
    "phase1_pair2": (0.74, 0.71),
    "phase1_high": (0.76, 0.72),
    "tones": (0.75, 0.75),
    "phase2_low": (0.98, 0.99),
    "phase2_high": (0.99, 0.97),
}
GAIN = 4.0
RF_AMPLITUDE = 15e-3


def static_log():
    lines = ["Circuit: * calibration: operating points and small-signal runs of the whole mixer",
             "Note: Starting dynamic gmin stepping"]
    for code in range(64):
        lines.append(f"dac {code} {0.8 + 2e-3 * code:.6g} {0.7 + 3e-3 * code:.6g} 0.864 0.866")
    lines += [
        "mirror_low 0.018 0.415 1.07e-3",
        "mirror_mid 0.0185 0.416 1.1e-3",
        "mirror_high 0.019 0.417 1.09e-3",
        "phase2 1e-3",
        "loadp 510 -0.01 460 -170",
        "loadm 490 -0.01 440 -160",
        "gate 0.86 0.87",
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
             & (index < int(round(STATES["phase2_low"][0] * NS / STEP))))
    rf[tones] = RF_AMPLITUDE * np.cos(2 * math.pi * F1 * time[tones])
    swing = 0.5 * GAIN * RF_AMPLITUDE * np.cos(2 * math.pi * IF1 * time[tones] + 0.7)
    outp[tones] += swing
    outm[tones] -= swing
    rows = [" time v(outp) v(outm) v(rf)"]
    rows += [f" {t:.12e} {p:.12e} {m:.12e} {r:.12e}" for t, p, m, r in zip(time, outp, outm, rf)]
    return "\n".join(rows) + "\n"


@pytest.fixture(scope="module")
def parameters_text():
    return waveform()


@pytest.fixture
def run_folder(tmp_path, parameters_text):
    (tmp_path / "static.log").write_text(static_log())
    (tmp_path / "parameters.txt").write_text(parameters_text)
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
    assert parameters.z_p == complex(460, -170)
    assert parameters.z_m == complex(440, -160)
    assert parameters.phase1[(LOW, MID)] == pytest.approx(LEVELS["phase1_low"], abs=1e-9)
    assert parameters.phase1[(HIGH, MID)] == pytest.approx(LEVELS["phase1_high"], abs=1e-9)
    assert parameters.phase1[(LOW, HIGH)] == pytest.approx(LEVELS["phase1_pair2"], abs=1e-9)
    assert parameters.phase2[LOW] == pytest.approx(LEVELS["phase2_low"], abs=1e-9)
    assert parameters.phase2[HIGH] == pytest.approx(LEVELS["phase2_high"], abs=1e-9)
    assert parameters.k2 == pytest.approx(0.25, rel=1e-9)
    assert parameters.gain == pytest.approx(GAIN, rel=1e-6)
    assert parameters.gate_ratio == (0.86, 0.87)
    assert parameters.thresholds == {}
    assert extras["i_m_shift_pct"] == pytest.approx(10.0, rel=1e-9)
    assert extras["i_m_shift_abs_pct"] == pytest.approx(10.0, rel=1e-9)
    assert extras["load_imbalance_pct"] == pytest.approx(4.0, rel=1e-9)
    assert (extras["vmid1_mv"], extras["vmid2_mv"]) == pytest.approx((864.0, 866.0), abs=1e-9)


def test_current_shift_keeps_its_sign(run_folder):
    edit_log(run_folder, "mirror_mid 0.0185 0.416 1.1e-3", "mirror_mid 0.0185 0.416 0.9e-3")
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


@pytest.mark.parametrize("key", ["mirror_low", "mirror_mid", "mirror_high", "phase2", "loadp", "loadm", "gate"])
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
    ("mirror_low 0.018 0.415", "mirror_low 0.018 0.41Note:5"),
    ("loadp 510 -0.01 460 -170", "loadp 510 -0.01 460"),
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
