"""Model parameters from a run folder of the calibration bench's static and parameter decks."""

import os

from analysis.logs import SimulationError, echoed
from analysis.tones import F1, IF1
from analysis.waveform import mean, phasor, read_wrdata
from model.mixer_model import CODES, HIGH, LOW, MID, Parameters

NS = 1e-9

# parameter transient: (start, code1, code2, rf_en, window) in ns
STATES = {
    "phase1_low": (0, LOW, MID, 1, (40, 80)),
    "phase1_pair2": (80, LOW, HIGH, 1, (120, 160)),
    "phase1_high": (160, HIGH, MID, 1, (200, 240)),
    "tones": (240, MID, MID, 1, (280, 380)),
    "phase2_low": (380, MID, LOW, 0, (420, 440)),
    "phase2_high": (440, MID, HIGH, 0, (480, 500)),
}
PARAMETER_END = 500
TONE_START = 240

# values after the key on each line that the static deck echoes
WIDTHS = {
    "dac": 5,
    "mirror_low": 3,
    "mirror_mid": 3,
    "mirror_high": 3,
    "phase2": 1,
    "loadp": 4,
    "loadm": 4,
    "gate": 2,
}


def window(span):
    return span[0] * NS, span[1] * NS


def lines(log, key):
    rows = echoed(log, key)
    for row in rows:
        if len(row) != WIDTHS[key]:
            raise SimulationError(f"'{key}' line holds {len(row)} values instead of {WIDTHS[key]}")
    return rows


def read_parameters(folder, vdd):
    """Parameters and the bench's extra figures from static.log and parameters.txt in a run folder."""
    path = os.path.join(folder, "static.log")
    if not os.path.isfile(path):
        raise SimulationError(f"no log {path}")
    with open(path) as handle:
        log = handle.read()

    # operating points and small-signal runs
    dac = {int(row[0]): row[1:] for row in lines(log, "dac")}
    if sorted(dac) != list(range(CODES)):
        raise SimulationError("DAC sweep is incomplete")
    gm_low, gate_low, _ = lines(log, "mirror_low")[0]
    gm_high, gate_high, _ = lines(log, "mirror_high")[0]
    _, _, i_m_phase1 = lines(log, "mirror_mid")[0]
    i_m_phase2 = lines(log, "phase2")[0][0]
    load_p = lines(log, "loadp")[0]
    load_m = lines(log, "loadm")[0]
    gate_ratio = tuple(lines(log, "gate")[0])

    # output levels and gain from the parameter transient
    time, outp, outm, rf = read_wrdata(os.path.join(folder, "parameters.txt"), ["v(outp)", "v(outm)", "v(rf)"])
    levels = {name: (mean(time, outp, *window(state[4])), mean(time, outm, *window(state[4])))
              for name, state in STATES.items()}
    span = window(STATES["tones"][4])
    gain = abs(phasor(time, outp - outm, IF1, *span)) / abs(phasor(time, rf, F1, *span))

    parameters = Parameters(
        vdd=vdd,
        dac1=[dac[code][0] for code in range(CODES)],
        dac2=[dac[code][1] for code in range(CODES)],
        r_p=load_p[0], r_m=load_m[0],
        z_p=complex(load_p[2], load_p[3]), z_m=complex(load_m[2], load_m[3]),
        phase2={LOW: levels["phase2_low"], HIGH: levels["phase2_high"]},
        phase1={(LOW, MID): levels["phase1_low"], (HIGH, MID): levels["phase1_high"],
                (LOW, HIGH): levels["phase1_pair2"]},
        k2=0.5 * (gm_high - gm_low) / (gate_high - gate_low),
        gain=gain,
        gate_ratio=gate_ratio,
    )
    extras = {
        "i_m_shift_pct": 100.0 * (i_m_phase1 / i_m_phase2 - 1.0),
        "i_m_shift_abs_pct": 100.0 * abs(i_m_phase1 / i_m_phase2 - 1.0),
        "load_imbalance_pct": 100.0 * (load_p[0] - load_m[0]) / (0.5 * (load_p[0] + load_m[0])),
        "vmid1_mv": 1e3 * dac[MID][2], "vmid2_mv": 1e3 * dac[MID][3],
    }
    return parameters, extras
