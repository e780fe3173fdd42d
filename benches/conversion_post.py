"""Gain, -3 dB bandwidth and supply power from the conversion bench's window."""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from analysis import metrics  # noqa: E402
from analysis.tones import LO  # noqa: E402
from analysis.waveform import MeasurementError, mean, phasor, read_wrdata  # noqa: E402

IF_GRID = [10e6 * k for k in range(1, 16)]
WINDOW = (80e-9, 180e-9)      # after the bias settles; one period of the 10 MHz tone spacing


def figures(path, vdd):
    time, outp, outm, rf, supply = read_wrdata(path, ["v(outp)", "v(outm)", "v(rf)", "i(vdd)"])
    output = outp - outm
    gains = []
    for frequency in IF_GRID:
        tone_in = abs(phasor(time, rf, LO + frequency, *WINDOW))
        tone_out = abs(phasor(time, output, frequency, *WINDOW))
        gains.append(tone_out / tone_in)
    return {
        "gain_db": metrics.db(gains[0]),
        "bw_mhz": metrics.bandwidth_3db(IF_GRID, gains) / 1e6,
        "power_mw": -vdd * mean(time, supply, *WINDOW) * 1e3,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else float(sys.argv[1])
    try:
        results = figures(os.path.join(folder, "conversion.txt"), vdd)
    except MeasurementError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
