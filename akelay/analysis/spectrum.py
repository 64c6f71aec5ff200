import math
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


def harmonic(time, values, frequency, n, start, stop):
    """Peak amplitude of harmonic n of the waveform over a window of whole periods."""
    if isinstance(n, bool) or int(n) != n or n < 1:
        raise SpectrumError(f"harmonic {n} is not a whole number of 1 or more")
    _periods(start, stop, frequency)
    t, x = window(time, values, start, stop)
    phase = 2 * math.pi * n * frequency * (t - start)
    cosine = np.trapezoid(x * np.cos(phase), t)
    sine = np.trapezoid(x * np.sin(phase), t)
    return float(2 * math.hypot(cosine, sine) / (stop - start))


def spectrum(time, values, frequency, start, stop, harmonics=3):
    return Spectrum(mean(time, values, start, stop), rms(time, values, start, stop),
                    tuple(harmonic(time, values, frequency, n, start, stop) for n in range(1, harmonics + 1)))
