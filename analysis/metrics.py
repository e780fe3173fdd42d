"""Figures of the mixer derived from measured amplitudes and phasors."""

import math

from .waveform import MeasurementError


def dbm(amplitude, resistance=50.0):
    """Power in dBm of a sine of the given peak amplitude across a resistance."""
    if amplitude <= 0:
        raise MeasurementError(f"amplitude {amplitude} is not positive")
    return 10.0 * math.log10(amplitude ** 2 / (2.0 * resistance) / 1e-3)


def db(ratio):
    if ratio <= 0:
        raise MeasurementError(f"ratio {ratio} is not positive")
    return 20.0 * math.log10(ratio)


def split_imd2(phasor_0, phasor_180):
    """Separate the f2 - f1 product from the 2(f1 - fLO) product on one output bin.

    Tone 2 is at 0 degrees in the first window and at 180 degrees in the second.
    The f2 - f1 product follows tone 2's sign and the 2(f1 - fLO) product does not.
    Returns (imd2, other) as phasors.
    """
    return (phasor_0 - phasor_180) / 2.0, (phasor_0 + phasor_180) / 2.0


def iip2_dbm(input_dbm, fundamental, imd2):
    """Input-referred second-order intercept from one tone's input power and output amplitudes."""
    if abs(imd2) == 0:
        raise MeasurementError("IMD2 amplitude is zero")
    return input_dbm + db(abs(fundamental) / abs(imd2))


def bandwidth_3db(frequencies, gains):
    """Frequency where the gain first falls 3 dB below its value at the first frequency.

    Interpolates linearly in dB against frequency between the two grid points
    around the crossing. Fails where the gain never falls that far.
    """
    if len(frequencies) != len(gains) or len(frequencies) < 2:
        raise MeasurementError("need at least two frequencies with one gain each")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise MeasurementError("frequencies must rise")
    levels = [db(gain) for gain in gains]
    target = levels[0] - 20.0 * math.log10(math.sqrt(2.0))
    for index in range(1, len(levels)):
        if levels[index] <= target:
            f_low, f_high = frequencies[index - 1], frequencies[index]
            l_low, l_high = levels[index - 1], levels[index]
            return f_low + (f_high - f_low) * (l_low - target) / (l_low - l_high)
    raise MeasurementError(f"gain stays within 3 dB up to {frequencies[-1]:g} Hz")


def worst(values, lowest=True):
    """The lowest (or highest) of several figures; fails on an empty list."""
    values = list(values)
    if not values:
        raise MeasurementError("no values to pick from")
    return min(values) if lowest else max(values)
