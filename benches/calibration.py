"""Calibration bench: parameter runs on the whole mixer, the model's search, then
one transient of the whole mixer at the codes that the model returns.

With --codes 32,32 it is the two-tone bench instead: model and transistors at the
mid codes, before calibration.
"""

import argparse
import math
import os
import sys
import textwrap

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis import metrics  # noqa: E402
from analysis.tones import F1, F2, IF1, TONE_AMPLITUDE  # noqa: E402
from analysis.waveform import MeasurementError, mean, phasor, read_wrdata  # noqa: E402
from benches.comparator_threshold import NAMES, extract_thresholds  # noqa: E402
from benches.mixer_deck import (EDGE, RF_COPIES, SimulationError, bench_common, code_sources,  # noqa: E402
                                header, mixer_instance, pwl_source, run, transient_control)
from model.mixer_model import HIGH, LOW, MID, Mixer  # noqa: E402
from model.parameter_runs import (COPY_LEAD, INJECTION, INJECTION_END, NS, PARAMETER_END, RF_INJECTION, STATES,  # noqa: E402
                                  SWITCHING_TONES, TONE_END, TONE_START, TRANSFER_END, read_parameters,
                                  read_transfer, window)

IMD2 = F2 - F1
STEP = "5p"
MAX_STEP = "13.28p"      # 1/32 of the LO period

# replayed copy of M_P: every other sample
COPY_DECIMATION = 2

# gates of M_P and M_M held to V(IREF) after the LO starts and after each code step
GATE_HOLD = 20               # ns
GATE_HOLD_CONDUCTANCE = 5e-3  # S, 1.7 ns against the 8 pF caps
GATE_RELEASE = 1             # ns

# final transient, ns: the output settles to 1 uV of its offset in 120 ns, whose window holds
# 47 LO periods; each tone window follows 50 ns of settling
OFFSET_WINDOW = (120, 140)
FINAL_TONE_START = 140
FLIP = 290
WINDOW_0 = (190, 290)
WINDOW_180 = (340, 440)
FINAL_END = 440


def static_deck():
    # The code is a swept voltage, so one DC sweep gives all 64 DAC levels.
    selects = []
    for dac in (1, 2):
        for bit in range(7, -1, -1):
            selects.append(f"Bs{dac}c{bit} s{dac}c{bit} 0 V=(floor(floor(v(code)+0.5)/8)=={bit}) ? 0 : {{vdd}}")
        for bit in range(7, -1, -1):
            selects.append(f"Bs{dac}f{bit} s{dac}f{bit} 0 V=(floor(v(code)+0.5)-8*floor(floor(v(code)+0.5)/8)=={bit}) ? 0 : {{vdd}}")
    return f"""* calibration: operating points and small-signal runs of the whole mixer
{header()}
{mixer_instance()}
.param enable=1 iref=100u acp=0 acm=0
Vcode code 0 32
{chr(10).join(selects)}
Vrfen rfen 0 {{enable*vdd}}
Vswap swap 0 0
Vclk cmpclk 0 0
{bench_common(iref="{iref}")}
Rrf rf 0 50
Iacp 0 outp dc 0 ac {{acp}}
Iacm 0 outm dc 0 ac {{acm}}

* copies of M_P and M_M, for I_M
.include {RF_COPIES}
.options klu
.control
set num_threads=1

* DAC outputs against code
dc Vcode 0 63 1
let vdc1 = v(xmix.vdc1)
let vdc2 = v(xmix.vdc2)
let vmid1 = v(xmix.vmid1)
let vmid2 = v(xmix.vmid2)
let k = 0
while k < 64
  let level1 = vdc1[k]
  let level2 = vdc2[k]
  let middle1 = vmid1[k]
  let middle2 = vmid2[k]
  echo "dac $&k $&level1 $&level2 $&middle1 $&middle2"
  let k = k + 1
end

* I_M in both phases
reset
op
let im = @n.xmrfm_copy.nsg13_lv_nmos[ids]
echo "mirror_mid $&im"
alterparam enable = 0
reset
op
let im = @n.xmrfm_copy.nsg13_lv_nmos[ids]
echo "phase2 $&im"
alterparam enable = 1

* loads with the bias off, so that no switch shunts them, and a test current into each output in turn
alterparam iref = 0
alterparam acp = 1
reset
ac lin 1 1k 1k
let z = real(v(outp))
echo "loadp $&z"
alterparam acp = 0
alterparam acm = 1
reset
ac lin 1 1k 1k
let z = real(v(outm))
echo "loadm $&z"
alterparam acm = 0
alterparam iref = 100u

echo "bench done"
.endc
.end
"""


def tone_sources(start, flip=None, stop=None):
    gate = f"u(time-{start}n)"
    if stop is not None:
        gate = f"(u(time-{start}n)-u(time-{stop}n))"
    gate2 = gate if flip is None else f"(u(time-{start}n)-2*u(time-{flip}n))"
    return f"""Bt1 rft1 0 V={TONE_AMPLITUDE}*sin(2*pi*{F1:.6g}*(time-{start}n))*{gate}
Bt2 rfs rft1 V={TONE_AMPLITUDE}*sin(2*pi*{F2:.6g}*(time-{start}n))*{gate2}
Rrf rfs rf 50"""


def gate_hold_levels(starts):
    """(time in ns, level) corners of the hold's control, on for GATE_HOLD ns from each start."""
    ordered = sorted(starts)
    if not ordered or ordered[0] < 0:
        raise ValueError(f"hold starts must be at or after 0: {starts}")
    for earlier, later in zip(ordered, ordered[1:]):
        if later < earlier + GATE_HOLD + GATE_RELEASE + EDGE / NS:
            raise ValueError(f"holds at {earlier} and {later} ns overlap")
    points = []
    for start in ordered:
        if start > 0:
            points += [(start, 0), (start + EDGE / NS, 1)]
        else:
            points.append((0, 1))
        points += [(start + GATE_HOLD, 1), (start + GATE_HOLD + GATE_RELEASE, 0)]
    if ordered[0] > 0:
        points.insert(0, (0, 0))
    return points


def gate_hold(starts):
    """Hold the gates of M_P and M_M to V(IREF) for GATE_HOLD ns from each start (ns).

    The LO's start and each code step move DP and DM by up to 63 mV, and C_gd carries about
    1 mV of that onto the gates. Through RB and RBM into the 8 pF caps they would take some
    100 ns to return to V(IREF), where they sit while the LO runs, so the hold returns them at
    once. It draws nothing from IREF and nothing in the operating point.
    """
    corners = " ".join(f"{time:g}n {level}" for time, level in gate_hold_levels(starts))
    lines = [f"Vhold hold 0 pwl({corners})"]
    for name, gate in (("p", "xmix.xcore.grf"), ("m", "xmix.xcore.gmm")):
        lines.append(f"Bhold{name} {gate} 0 I={GATE_HOLD_CONDUCTANCE:g}*v(hold)*(v({gate})-v(iref))")
    return "\n".join(lines)


def hold_starts():
    """Starts (ns) of the parameter transient's states with RF_EN high and new codes or a new RF_EN."""
    starts = []
    previous = None
    for start, code1, code2, enable, _ in sorted(STATES.values()):
        if enable and (code1, code2, enable) != previous:
            starts.append(start)
        previous = (code1, code2, enable)
    return starts


def injection_sources():
    """Test currents into DP: 20 MHz through phase 1, then two RF tones with the RF port quiet."""
    start = STATES["switching"][0]
    stop = STATES["phase2_low"][0]
    lines = [f"Binj 0 xmix.xcore.dp I={INJECTION:g}*sin(2*pi*{IMD2:.6g}*time)*(1-u(time-{INJECTION_END}n))"]
    for number, frequency in enumerate(SWITCHING_TONES, start=1):
        lines.append(f"Brf{number} 0 xmix.xcore.dp I={RF_INJECTION:g}*sin(2*pi*{frequency:.6g}*(time-{start}n))"
                     f"*(u(time-{start}n)-u(time-{stop}n))")
    return "\n".join(lines)


PARAMETER_VECTORS = ["v(outp)", "v(outm)", "v(rf)", "v(xmix.xcore.grf)", "v(xmix.xcore.dp)"]


def parameter_deck():
    ordered = sorted(STATES.values())
    schedule1 = [(start * NS, code1) for start, code1, _, _, _ in ordered]
    schedule2 = [(start * NS, code2) for start, _, code2, _, _ in ordered]
    rf_en = [(start * NS, enable) for start, _, _, enable, _ in ordered]
    return f"""* calibration: duty, gain and currents of the whole mixer, LO running
{header()}
{mixer_instance()}
{code_sources(schedule1, schedule2)}
{pwl_source("rfen", "rfen", rf_en)}
Vswap swap 0 0
Vclk cmpclk 0 0
{bench_common()}
{tone_sources(TONE_START, stop=TONE_END)}
{injection_sources()}
{gate_hold(hold_starts())}
{transient_control(STEP, PARAMETER_END, MAX_STEP, PARAMETER_VECTORS, "parameters.txt")}"""


def pwl_points(time, values, origin):
    pairs = " ".join(f"{instant - origin:.6e} {value:.9g}" for instant, value in zip(time, values))
    return "\n+ ".join(textwrap.wrap(pairs, 100))


def copy_deck(folder):
    """M_P's copy alone, its gate and drain replayed from the tones of the parameter transient.

    A copy inside the parameter transient cost it 70% more time points, so it runs apart.
    """
    time, gate, drain = read_wrdata(os.path.join(folder, "parameters.txt"), ["v(xmix.xcore.grf)", "v(xmix.xcore.dp)"])
    start, stop = (edge * NS for edge in STATES["tones"][4])
    origin = start - COPY_LEAD * NS
    kept = (time >= origin - 1e-15) & (time <= stop + 1e-15) & (np.arange(len(time)) % COPY_DECIMATION == 0)
    return f"""* calibration: M_P's drain current at the tones, gate and drain replayed
{header()}
Vgate xmix.xcore.grf 0 pwl({pwl_points(time[kept], gate[kept], origin)})
Vdrain xmix.xcore.dp 0 pwl({pwl_points(time[kept], drain[kept], origin)})
Vgmm xmix.xcore.gmm 0 0
Vdm xmix.xcore.dm 0 0
.include {RF_COPIES}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran {STEP} {(stop - origin) / NS:g}n 0 {STEP}
let drain = -i(edp)
linearize drain
wrdata copy.txt drain
echo "bench done"
.endc
.end
"""


def held_codes_bench(code1, code2):
    """The whole mixer at fixed codes with RF_EN high and the comparator idle."""
    return f"""{header()}
{mixer_instance()}
{code_sources([(0, code1)], [(0, code2)])}
Vrfen rfen 0 {{vdd}}
Vswap swap 0 0
Vclk cmpclk 0 0
{bench_common()}
{gate_hold([0])}"""


def transfer_deck(code1, code2):
    return f"""* calibration: Z_DP of the whole mixer at LO_DC1 = {code1}, LO_DC2 = {code2}
{held_codes_bench(code1, code2)}
Rrf rf 0 50
Binj 0 xmix.xcore.dp I={INJECTION:g}*sin(2*pi*{IMD2:.6g}*time)
{transient_control(STEP, TRANSFER_END, MAX_STEP, ["v(outp)", "v(outm)"], "transfer.txt")}"""


def measure_transfer(folder, code1, code2):
    """Z_DP of the whole mixer at fixed codes, from a transfer run in the folder."""
    run(transfer_deck(code1, code2), "transfer", folder)
    return read_transfer(os.path.join(folder, "transfer.txt"))


def final_deck(code1, code2):
    return f"""* calibration: whole mixer at LO_DC1 = {code1}, LO_DC2 = {code2}
{held_codes_bench(code1, code2)}
{tone_sources(FINAL_TONE_START, FLIP)}
{transient_control(STEP, FINAL_END, MAX_STEP, ["v(outp)", "v(outm)", "v(rf)"], "final.txt")}"""


def extract_parameters(folder, vdd):
    """Run the static and parameter decks in the run folder, then read them."""
    run(static_deck(), "static", folder)
    run(parameter_deck(), "parameters", folder)
    run(copy_deck(folder), "copy", folder)
    return read_parameters(folder, vdd)


def transistor_figures(folder, code1, code2):
    """Offset and IIP2 of the whole mixer at fixed codes; "imd2" is the f2 - f1 phasor (V)."""
    run(final_deck(code1, code2), "final", folder)
    time, outp, outm, rf = read_wrdata(os.path.join(folder, "final.txt"), ["v(outp)", "v(outm)", "v(rf)"])
    output = outp - outm
    offset = mean(time, output, *window(OFFSET_WINDOW))
    spans = [window(WINDOW_0), window(WINDOW_180)]
    fundamental = sum(abs(phasor(time, output, IF1, *span)) for span in spans) / 2
    tone_in = sum(abs(phasor(time, rf, F1, *span)) for span in spans) / 2
    imd2, other = metrics.split_imd2(*(phasor(time, output, IMD2, *span) for span in spans))
    return {
        "offset_abs_mv": 1e3 * abs(offset),
        "offset_mv": 1e3 * offset,
        "iip2_tr_dbm": metrics.iip2_dbm(metrics.dbm(tone_in), fundamental, imd2),
        "product_2f1_dbc": metrics.db(abs(other) / fundamental),
        "tone_in_dbm": metrics.dbm(tone_in),
        "gain_db": metrics.db(fundamental / tone_in),
        "imd2": imd2,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--codes", help="fixed LO_DC1,LO_DC2 instead of the model's search")
    arguments = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(os.getcwd(), "build", "calibration")
    os.makedirs(folder, exist_ok=True)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))

    try:
        parameters, extras = extract_parameters(folder, vdd)
        mixer = Mixer(parameters)
        figures = dict(extras)
        if arguments.codes:
            code1, code2 = (int(part) for part in arguments.codes.split(","))
        else:
            # The search sees the comparator's own thresholds at this corner and seed, taken
            # with the LO held; the threshold bench measures the shift that the LO adds.
            parameters.thresholds = extract_thresholds(folder)
            figures.update({f"threshold_{NAMES[state]}_mv": 1e3 * value
                            for state, value in parameters.thresholds.items()})
            result = mixer.calibrate()
            code1, code2 = result["code1"], result["code2"]
            figures.update({f"code_{name}": value for name, value in result.items() if name.startswith(("direct", "swapped"))})
            figures["iip2_uncal_model_dbm"] = mixer.iip2_dbm(MID, MID)
            figures["iip2_cal_plane_dbm"] = mixer.iip2_dbm(code1, code2)
            figures["offset_model_mv"] = 1e3 * mixer.offset(code1, code2)

        # the model is judged with Z_DP measured at its codes
        figures["transfer_plane_ohm"] = abs(mixer.transfer_plane(code1, code2))
        parameters.transfer[(code1, code2)] = measure_transfer(folder, code1, code2)
        figures["transfer_ohm"] = abs(mixer.transfer(code1, code2))
        figures["iip2_model_dbm" if arguments.codes else "iip2_cal_dbm"] = mixer.iip2_dbm(code1, code2)
        figures["lo_dc1"] = code1
        figures["lo_dc2"] = code2
        figures["i_p_ma"] = 1e3 * mixer.i_p
        figures["i_m_ma"] = 1e3 * mixer.i_m
        figures["kappa"] = mixer.kappa
        figures["duty_step1_pct"] = 100 * (mixer.eta_m1(HIGH) - mixer.eta_m1(LOW)) / (HIGH - LOW)
        figures["duty_step2_pct"] = 100 * (mixer.eta_p2(HIGH) - mixer.eta_p2(LOW)) / (HIGH - LOW)
        figures["gain_model_db"] = metrics.db(parameters.gain)
        measured = transistor_figures(folder, code1, code2)
        measured.pop("imd2")
        figures.update(measured)
        if arguments.codes:
            figures["iip2_delta_db"] = abs(figures["iip2_model_dbm"] - figures["iip2_tr_dbm"])
        else:
            figures["iip2_cal_delta_db"] = abs(figures["iip2_cal_dbm"] - figures["iip2_tr_dbm"])
    except (SimulationError, MeasurementError, KeyError, ZeroDivisionError) as error:
        print(f"calibration: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
