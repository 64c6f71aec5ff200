import math
import numbers
from typing import NamedTuple

import numpy as np

from . import wrdata

WHOLE_PERIODS = 1e-6  # tolerance on the number of periods in a window


class SpectrumError(ValueError):
    pass


class Spectrum(NamedTuple):
    mean: float
    rms: float
    amplitudes: tuple  # peak amplitude of harmonic 1, 2, ... in the unit of the waveform


# NGSPICE WRDATA TABLE
def read_table(path):
    """(time, {vector name: values}) from a transient table written by wrdata with wr_singlescale and
    wr_vecnames set. Lines starting with '*' ahead of the header are comments."""
    header_number, names, table = wrdata.read(path, "time", "s", SpectrumError, comments=True)
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise SpectrumError(f"{path}:{header_number}: {', '.join(duplicates)} written more than once "
                            "(wrdata needs wr_singlescale set)")
    if len(names) < 2:
        raise SpectrumError(f"{path}:{header_number}: no vector after time")
    if len(table) < 2:
        raise SpectrumError(f"{path} holds {len(table)} data rows, at least 2 are needed")
    return table[:, 0], {name: table[:, index] for index, name in enumerate(names[1:], 1)}


# WINDOW
def _waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise SpectrumError("the waveform needs at least two time points")
    if values.shape != time.shape:
        raise SpectrumError(f"{values.size} values against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SpectrumError("the waveform holds a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise SpectrumError("time does not increase")
    return time, values


def window(time, values, start, stop):
    """The waveform from start to stop, with both ends interpolated linearly between time points."""
    time, values = _waveform(time, values)
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise SpectrumError(f"window {start:.15g} to {stop:.15g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise SpectrumError(f"window {start:.15g} to {stop:.15g} s is longer than the data, "
                            f"{time[0]:.15g} to {time[-1]:.15g} s")
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, values)
    return (np.concatenate(([start], time[inside], [stop])),
            np.concatenate(([ends[0]], values[inside], [ends[1]])))


def last_periods(time, frequency, periods):
    """(start, stop) of the last whole periods of a run, ending on its last time point."""
    if not (frequency > 0 and math.isfinite(frequency)):
        raise SpectrumError(f"frequency {frequency} Hz is not positive")
    if periods < 1 or int(periods) != periods:
        raise SpectrumError(f"{periods} is not a whole number of periods")
    stop = float(np.asarray(time, dtype=float)[-1])
    return stop - periods / frequency, stop


def _periods(start, stop, frequency):
    count = (stop - start) * frequency
    if round(count) < 1 or abs(count - round(count)) > WHOLE_PERIODS:
        raise SpectrumError(f"window {start:.15g} to {stop:.15g} s holds {count:.9g} periods of "
                            f"{frequency:.9g} Hz, not a whole number")
    return round(count)


# FIGURES
# Every integral is the trapezoidal rule on ngspice's own time points, the harmonics included (a DFT
# by the trapezoidal rule), so no interpolation onto a regular grid is needed.
def mean(time, values, start, stop):
    t, x = window(time, values, start, stop)
    return float(np.trapezoid(x, t) / (stop - start))


def rms(time, values, start, stop):
    t, x = window(time, values, start, stop)
    return float(math.sqrt(np.trapezoid(x * x, t) / (stop - start)))


def _order(n):
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise SpectrumError(f"harmonic {n} is not a whole number of 1 or more")


def phasor(time, values, frequency, n, start, stop):
    """Complex peak amplitude of harmonic n over a window of whole periods, with its phase taken from start,
    so the waveform holds Re(phasor * exp(j n w (t - start))) and 0.5 Re(V conj(I)) is the power of the
    harmonic."""
    _order(n)
    _periods(start, stop, frequency)
    t, x = window(time, values, start, stop)
    phase = 2 * math.pi * n * frequency * (t - start)
    cosine = np.trapezoid(x * np.cos(phase), t)
    sine = np.trapezoid(x * np.sin(phase), t)
    return complex(cosine, -sine) * 2 / (stop - start)


def harmonic(time, values, frequency, n, start, stop):
    """Peak amplitude of harmonic n of the waveform over a window of whole periods."""
    return abs(phasor(time, values, frequency, n, start, stop))


def spectrum(time, values, frequency, start, stop, harmonics=3):
    return Spectrum(mean(time, values, start, stop), rms(time, values, start, stop),
                    tuple(harmonic(time, values, frequency, n, start, stop) for n in range(1, harmonics + 1)))


# CONDUCTION ANGLE
def _fraction(fraction):
    if isinstance(fraction, bool) or not isinstance(fraction, numbers.Real) or not 0 < fraction < 1:
        raise SpectrumError(f"fraction {fraction!r} of the peak lies outside (0, 1)")
    return float(fraction)


def conduction_angle(time, values, frequency, start, stop, fraction):
    """Degrees of each period in which the waveform exceeds fraction times its peak over the window, averaged
    over the whole periods of the window.

    Every crossing of the threshold is placed by linear interpolation between time points. The time above
    the threshold is summed over the window and shared out over its periods, so a pulse across a period
    boundary, or cut by the window ends, counts in full.

    A waveform that stays above the threshold throughout reads 360. It is refused when it also varies by no
    more than the threshold, because a current that never turns off cannot then be told from a constant
    without any drive."""
    fraction = _fraction(fraction)
    _periods(start, stop, frequency)
    t, x = window(time, values, start, stop)
    peak = float(x.max())
    if not peak > 0:
        raise SpectrumError(f"the peak over the window is {peak:.6g}, not positive")
    threshold = fraction * peak

    if np.all(x > threshold):
        if peak - x.min() <= threshold:
            raise SpectrumError(f"the waveform stays within {peak - x.min():.6g} of its peak {peak:.6g}, "
                                f"under the threshold {threshold:.6g}, so it holds no pulse")
        return 360.0

    # Time above the threshold in each segment
    x = x - threshold
    step = np.diff(t)
    left, right = x[:-1], x[1:]
    above = np.zeros_like(step)
    both = (left > 0) & (right > 0)
    above[both] = step[both]
    falling = (left > 0) & (right <= 0)
    above[falling] = step[falling] * left[falling] / (left[falling] - right[falling])
    rising = (left <= 0) & (right > 0)
    above[rising] = step[rising] * right[rising] / (right[rising] - left[rising])
    return min(360 * float(above.sum()) / (stop - start), 360.0)
