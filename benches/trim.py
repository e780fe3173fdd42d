"""Trim bench: offset step per code of each LO DAC on the whole mixer, LO running, RF port quiet."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from analysis.waveform import MeasurementError, mean, read_wrdata  # noqa: E402
from benches.mixer_deck import (SimulationError, bench_common, code_sources, header, mixer_instance,  # noqa: E402
                                pwl_source, run, transient_control)

NS = 1e-9
STEP = "5p"
MAX_STEP = "13.28p"      # 1/32 of the LO period
MID = 32

# (start, LO_DC1, LO_DC2, RF_EN, window) in ns
# Each window holds 47 LO periods. Phase 1 comes first, from the operating point with RF_EN
# high, because M_P's bias takes hundreds of nanoseconds to settle after RF_EN rises. The first
# phase-2 window waits 60 ns for the outputs' 0.3 V step when RF_EN falls.
STATES = [
    (0, 28, MID, 1, (60, 80)),
    (80, 36, MID, 1, (120, 140)),
    (140, MID, 28, 0, (200, 220)),
    (220, MID, 36, 0, (260, 280)),
]
END = 280

# figure: (state at the lower code, state at the higher code, column of the stepped code)
STEPS = {
    "trim_step1_mv": (0, 1, 1),
    "trim_step2_mv": (2, 3, 2),
}


def trim_deck():
    schedule1 = [(start * NS, code1) for start, code1, _, _, _ in STATES]
    schedule2 = [(start * NS, code2) for start, _, code2, _, _ in STATES]
    rf_en = [(start * NS, enable) for start, _, _, enable, _ in STATES]
    return f"""* trim: offset of the whole mixer at two codes of each DAC, LO running
{header()}
{mixer_instance()}
{code_sources(schedule1, schedule2)}
{pwl_source("rfen", "rfen", rf_en)}
Vswap swap 0 0
Vclk cmpclk 0 0
{bench_common()}
Rrf rf 0 50
{transient_control(STEP, END, MAX_STEP, ["v(outp)", "v(outm)"], "trim.txt")}"""


def trim_figures(path):
    """Offset step per code (mV), signed so that a step is positive when a higher code raises V(OUTP) - V(OUTM)."""
    time, outp, outm = read_wrdata(path, ["v(outp)", "v(outm)"])
    output = outp - outm
    levels = [mean(time, output, start * NS, stop * NS) for _, _, _, _, (start, stop) in STATES]
    figures = {}
    for name, (low, high, column) in STEPS.items():
        codes = [STATES[index][column] for index in (low, high)]
        figures[name] = 1e3 * (levels[high] - levels[low]) / (codes[1] - codes[0])
    figures["offset_phase1_mv"] = 1e3 * (levels[0] + levels[1]) / 2
    figures["offset_phase2_mv"] = 1e3 * (levels[2] + levels[3]) / 2
    return figures


def main():
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(os.getcwd(), "build", "trim")
    os.makedirs(folder, exist_ok=True)
    try:
        run(trim_deck(), "trim", folder)
        figures = trim_figures(os.path.join(folder, "trim.txt"))
    except (SimulationError, MeasurementError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
