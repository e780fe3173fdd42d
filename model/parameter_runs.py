"""Model parameters from a run folder of the calibration bench's static and parameter decks."""

import cmath
import math
import os

from analysis.logs import SimulationError, echoed
from analysis.tones import F1, F2, IF1, LO
from analysis.waveform import mean, phasor, phasor_on_tail, read_wrdata
from model.mixer_model import CODES, HIGH, LOW, MID, Parameters

NS = 1e-9

# parameter transient: (start, code1, code2, rf_en, window) in ns
# A 20 MHz test current goes into DP through the three phase-1 states, whose windows hold one
# period of it, and stops at a zero crossing as the tones start. In the switching state the RF
# port is quiet and two RF test currents go into DP instead, at 2.38 and 2.40 GHz: their product
# falls on f2 - f1 and their IF outputs at 30 and 50 MHz stay off the IF products of the tones.
STATES = {
    "phase1_low": (0, LOW, MID, 1, (40, 90)),
    "phase1_pair2": (90, LOW, HIGH, 1, (130, 180)),
    "phase1_high": (180, HIGH, MID, 1, (220, 270)),
    "tones": (270, MID, MID, 1, (315, 415)),
    "switching": (415, MID, MID, 1, (455, 555)),
    "phase2_low": (555, MID, LOW, 0, (595, 615)),
    "phase2_high": (615, MID, HIGH, 0, (655, 675)),
}
PARAMETER_END = 675
TONE_START = 275
TONE_END = STATES["switching"][0]
INJECTION = 50e-6          # amplitude of the 20 MHz current into DP (A)
INJECTION_END = TONE_START
INJECTED = ("phase1_low", "phase1_pair2", "phase1_high")
RF_INJECTION = 300e-6      # amplitude of each RF current into DP, near M_P's own (A)
SWITCHING_TONES = (F2, F2 + (F2 - F1))
COPY_LEAD = 20             # the replayed copy of M_P starts this long before the tones window (ns)

# Z_DP alone at the codes where the model is judged: the 20 MHz test current with the codes held
TRANSFER_END = 90
TRANSFER_WINDOW = (40, 90)

# values after the key on each line that the static deck echoes
WIDTHS = {
    "dac": 5,
    "mirror_mid": 1,
    "phase2": 1,
    "loadp": 1,
    "loadm": 1,
}


def window(span):
    return span[0] * NS, span[1] * NS


def lines(log, key):
    rows = echoed(log, key)
    for row in rows:
        if len(row) != WIDTHS[key]:
            raise SimulationError(f"'{key}' line holds {len(row)} values instead of {WIDTHS[key]}")
    return rows


def transfer_on_tail(time, output, span):
    """DP to V(OUTP) - V(OUTM) at f2 - f1 (ohm) over a window in ns; the test current is INJECTION sin(2 pi f t)."""
    return phasor_on_tail(time, output, F2 - F1, *window(span)) / (-1j * INJECTION)


def read_transfer(path):
    """Z_DP from the waveform of one transfer run."""
    time, outp, outm = read_wrdata(path, ["v(outp)", "v(outm)"])
    return transfer_on_tail(time, outp - outm, TRANSFER_WINDOW)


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
    i_m_phase1 = lines(log, "mirror_mid")[0][0]
    i_m_phase2 = lines(log, "phase2")[0][0]
    load_p = lines(log, "loadp")[0]
    load_m = lines(log, "loadm")[0]

    # output levels from the parameter transient
    time, outp, outm, rf, gate = read_wrdata(os.path.join(folder, "parameters.txt"),
                                             ["v(outp)", "v(outm)", "v(rf)", "v(xmix.xcore.grf)"])
    output = outp - outm
    levels = {name: (mean(time, outp, *window(state[4])), mean(time, outm, *window(state[4])))
              for name, state in STATES.items()}

    # DP to the differential output at f2 - f1
    transfer = {}
    for name in INJECTED:
        _, code1, code2, _, span = STATES[name]
        transfer[(code1, code2)] = transfer_on_tail(time, output, span)

    # M_P at the tones: gate voltages and its own f2 - f1 current
    span = window(STATES["tones"][4])
    tone = abs(phasor(time, rf, F1, *span))
    gain = abs(phasor(time, output, IF1, *span)) / tone
    gates = tuple(phasor(time, gate, frequency, *span) for frequency in (F1, F2))
    copy_time, drain = read_wrdata(os.path.join(folder, "copy.txt"), ["drain"])
    copy_time = copy_time + span[0] - COPY_LEAD * NS
    k2 = phasor(copy_time, drain, F2 - F1, *span) / (gates[0].conjugate() * gates[1])

    # RF currents into DP with the RF port quiet: the switches' own f2 - f1 product, and the RF
    # current at DP that the tones' IF outputs imply. The IF output at f2 - LO per DP current, with
    # the tones against the test current, scales M_P's drain current at both tones.
    start = STATES["switching"][0] * NS
    test = window(STATES["switching"][4])
    injected = [-1j * RF_INJECTION * cmath.exp(-2j * math.pi * frequency * start) for frequency in SWITCHING_TONES]
    product = phasor(time, output, SWITCHING_TONES[1] - SWITCHING_TONES[0], *test)
    switching = product / (injected[0].conjugate() * injected[1])
    currents = [phasor(copy_time, drain, frequency, *span) for frequency in (F1, F2)]
    scale = ((phasor(time, output, F2 - LO, *span) / currents[1])
             / (phasor(time, output, SWITCHING_TONES[0] - LO, *test) / injected[0]))
    rf_currents = tuple(scale * current for current in currents)

    parameters = Parameters(
        vdd=vdd,
        dac1=[dac[code][0] for code in range(CODES)],
        dac2=[dac[code][1] for code in range(CODES)],
        r_p=load_p[0], r_m=load_m[0],
        phase2={LOW: levels["phase2_low"], HIGH: levels["phase2_high"]},
        phase1={(LOW, MID): levels["phase1_low"], (HIGH, MID): levels["phase1_high"],
                (LOW, HIGH): levels["phase1_pair2"]},
        k2=k2,
        gain=gain,
        tone=tone,
        gates=gates,
        rf_currents=rf_currents,
        transfer=transfer,
        switching=switching,
    )
    extras = {
        "i_m_shift_pct": 100.0 * (i_m_phase1 / i_m_phase2 - 1.0),
        "i_m_shift_abs_pct": 100.0 * abs(i_m_phase1 / i_m_phase2 - 1.0),
        "load_imbalance_pct": 100.0 * (load_p[0] - load_m[0]) / (0.5 * (load_p[0] + load_m[0])),
        "vmid1_mv": 1e3 * dac[MID][2], "vmid2_mv": 1e3 * dac[MID][3],
    }
    return parameters, extras
