"""Waveforms written by ngspice's wrdata, and the window measurements taken on them."""

import math
import os

import numpy as np


class MeasurementError(RuntimeError):
    pass


def read_wrdata(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames set.

    Returns the time column and one array for each of `names`, in that order.
    """
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file {path}")
    with open(path) as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number in {line.strip()!r}")
    if not header or not rows:
        raise MeasurementError(f"{path}: empty waveform file")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise MeasurementError(f"{path}: rows do not match the {width} columns of the header")
    data = np.array(rows)
    columns = [name.lower() for name in header]
    result = [data[:, 0]]
    for name in names:
        if name.lower() not in columns:
            raise MeasurementError(f"{path}: no column {name}")
        result.append(data[:, columns.index(name.lower())])
    return result


def window(time, values, start, stop):
    """Samples of a uniformly sampled waveform in [start, stop)."""
    if stop <= start:
        raise MeasurementError(f"empty window {start} to {stop}")
    if time[0] > start + 1e-15 or time[-1] < stop - _step(time) * 1.01:
        raise MeasurementError(f"window {start} to {stop} lies outside the run ({time[0]} to {time[-1]})")
    step = _step(time)
    steps = np.diff(time)
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise MeasurementError("waveform is not uniformly sampled; linearize it first")
    first = int(round((start - time[0]) / step))
    count = int(round((stop - start) / step))
    if first + count > len(time):
        raise MeasurementError(f"window {start} to {stop} runs past the last sample")
    return values[first:first + count], step


def mean(time, values, start, stop):
    samples, _ = window(time, values, start, stop)
    return float(np.mean(samples))


def phasor(time, values, frequency, start, stop):
    """Complex amplitude A of a tone, so that the waveform holds Re(A exp(j 2 pi f t)).

    The window must hold a whole number of periods of the tone, which keeps
    every other tone on the same grid out of the result.
    """
    _whole_periods(frequency, start, stop)
    samples, step = window(time, values, start, stop)
    instants = start + step * np.arange(len(samples))
    return complex(2.0 * np.mean(samples * np.exp(-2j * math.pi * frequency * instants)))


def _whole_periods(frequency, start, stop):
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise MeasurementError(f"window of {stop - start:g} s holds {periods:g} periods of {frequency:g} Hz")


def _step(time):
    if len(time) < 2:
        raise MeasurementError("waveform has fewer than two samples")
    return (time[-1] - time[0]) / (len(time) - 1)



# settling time constants tried by phasor_on_tail, 2 to 100 ns
TAIL_TIME_CONSTANTS = np.geomspace(2e-9, 100e-9, 60)


def phasor_on_tail(time, values, frequency, start, stop):
    """Complex amplitude of a tone riding on the settling tail of a step before the window.

    The window is fitted by least squares with the tone, a straight line and one decaying
    exponential, whose time constant is the one of TAIL_TIME_CONSTANTS that leaves the least
    residual. A plain phasor would take part of the tail for the tone.
    """
    _whole_periods(frequency, start, stop)
    samples, step = window(time, values, start, stop)
    elapsed = step * np.arange(len(samples))
    angle = 2 * math.pi * frequency * (start + elapsed)
    fixed = [np.cos(angle), np.sin(angle), np.ones_like(elapsed), elapsed / (stop - start)]
    best = None
    for constant in TAIL_TIME_CONSTANTS:
        basis = np.column_stack(fixed + [np.exp(-elapsed / constant)])
        solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
        residual = float(np.sum((basis @ solution - samples) ** 2))
        if best is None or residual < best[0]:
            best = (residual, complex(solution[0], -solution[1]))
    return best[1]
