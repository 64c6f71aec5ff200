import math
from typing import NamedTuple

import numpy as np

SETTLED_SHARE = 0.05      # last share of the record whose mean is the settled value
SETTLE_SHARE = 0.20       # last share of the record that must stay inside the settle band
SETTLE_BAND = 0.02        # of the largest deviation
SETTLE_FLOOR = 10e-6      # V, a band that always passes
CROSSING_BAND = 0.001     # of the largest deviation, to keep numerical noise from counting as a crossing
TAU_LEVELS = (0.30, 0.05)


class ResponseError(ValueError):
    pass


class Step(NamedTuple):
    instant: float        # s
    final: float          # settled value
    deviation: float      # largest deviation from the settled value after the step
    overshoot: float      # share of the deviation, 0 when the response never crosses
    tau: float            # s


# WAVEFORM
def waveform(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise ResponseError(f"the waveform needs at least two time points, it has {time.size}")
    if values.shape != time.shape:
        raise ResponseError(f"{values.size} values against {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ResponseError("the waveform holds a NaN or infinite value")
    if np.any(np.diff(time) <= 0):
        raise ResponseError("time does not increase")
    return time, values


def value_at(time, values, when):
    time, values = waveform(time, values)
    if not (math.isfinite(when) and time[0] <= when <= time[-1]):
        raise ResponseError(f"{when:.9g} s is outside the record, {time[0]:.9g} to {time[-1]:.9g} s")
    return float(np.interp(when, time, values))


def _from(time, values, start):
    """The waveform from START on, with a point interpolated at START."""
    inside = time > start
    return (np.concatenate(([start], time[inside])),
            np.concatenate(([np.interp(start, time, values)], values[inside])))


def _tail(time, values, share):
    return _from(time, values, time[-1] - share * (time[-1] - time[0]))


def last_time_outside(time, values, target, band):
    """Last time |values - target| is at least BAND, interpolated, or the first time point when it never is."""
    time, values = waveform(time, values)
    error = values - target
    outside = np.flatnonzero(abs(error) >= band)
    if outside.size == 0:
        return float(time[0])
    i = outside[-1]
    if i == time.size - 1:
        return float(time[-1])
    s = (math.copysign(band, error[i]) - error[i]) / (error[i + 1] - error[i])
    return float(time[i] + s * (time[i + 1] - time[i]))


# STEP MEASUREMENTS
def step_instant(time, stimulus):
    """First time the stimulus moves past half of its total change."""
    time, stimulus = waveform(time, stimulus)
    change = stimulus[-1] - stimulus[0]
    if change == 0:
        raise ResponseError("the stimulus ends where it starts, so there is no step")
    half = stimulus[0] + change / 2
    past = np.flatnonzero(math.copysign(1, change) * (stimulus - half) > 0)
    i = past[0]
    s = (half - stimulus[i - 1]) / (stimulus[i] - stimulus[i - 1])
    return float(time[i - 1] + s * (time[i] - time[i - 1]))


def settled_value(time, values):
    """Mean over the last 5 % of the record, by the trapezoidal rule on the simulator's own points."""
    time, values = waveform(time, values)
    t, v = _tail(time, values, SETTLED_SHARE)
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def settles(time, values, final, deviation):
    """Whether the last 20 % of the record stays within 2 % of DEVIATION of FINAL, or within 10 uV."""
    time, values = waveform(time, values)
    _, v = _tail(time, values, SETTLE_SHARE)
    return float(np.max(abs(v - final))) <= max(SETTLE_BAND * deviation, SETTLE_FLOOR)


def overshoot(time, values, start, final):
    """(largest deviation from FINAL after START, overshoot as a share of it).

    The initial deviation is taken as the largest one, and crossings of FINAL are counted after it. A
    regulated node whose settled value sits a little off its value before the step would otherwise
    cross FINAL at the start of its own dip and read that dip as an overshoot.
    """
    time, values = waveform(time, values)
    _, v = _from(time, values, start)
    error = v - final
    peak = int(np.argmax(abs(error)))
    deviation = float(abs(error[peak]))
    if deviation == 0:
        return 0.0, 0.0

    beyond = -math.copysign(1, error[peak]) * error[peak:]
    band = CROSSING_BAND * deviation
    first = np.flatnonzero(beyond > band)
    if first.size == 0:
        return deviation, 0.0
    swing = beyond[first[0]:]
    second = np.flatnonzero(swing < -band)
    if second.size:
        swing = swing[:second[0]]
    return deviation, float(np.max(swing)) / deviation


def time_constant(time, values, start, final, deviation):
    """(t5 - t30) / ln 6, from the last times |v - FINAL| is at least 30 % and 5 % of DEVIATION."""
    if deviation == 0:
        return 0.0
    time, values = waveform(time, values)
    t, v = _from(time, values, start)
    t30, t5 = (last_time_outside(t, v, final, level * deviation) for level in TAU_LEVELS)
    return (t5 - t30) / math.log(TAU_LEVELS[0] / TAU_LEVELS[1])


def step_response(time, stimulus, values, name="the response"):
    """Step instant, settled value, deviation, overshoot and time constant; a response that does not
    settle is refused."""
    time, stimulus = waveform(time, stimulus)
    time, values = waveform(time, values)
    instant = step_instant(time, stimulus)
    settle_start = time[-1] - SETTLE_SHARE * (time[-1] - time[0])
    if instant >= settle_start:
        raise ResponseError(f"the step at {instant:.9g} s falls in the last {SETTLE_SHARE:.0%} of the record, "
                            f"which must hold the settled response")

    final = settled_value(time, values)
    deviation, share = overshoot(time, values, instant, final)
    if not settles(time, values, final, deviation):
        _, tail = _tail(time, values, SETTLE_SHARE)
        raise ResponseError(f"{name} does not settle: it moves {np.max(abs(tail - final)):.4g} V from its settled "
                            f"value {final:.9g} V over the last {SETTLE_SHARE:.0%} of the record, against "
                            f"{max(SETTLE_BAND * deviation, SETTLE_FLOOR):.4g} V allowed")
    return Step(instant, final, deviation, share, time_constant(time, values, instant, final, deviation))
