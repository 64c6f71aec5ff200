import math
from typing import NamedTuple

from . import real

SENSES = ("min", "max")


class TimeStepError(ValueError):
    pass


class Held(NamedTuple):
    coarse: float      # f(T/200)
    fine: float        # f(T/400)
    estimate: float    # f* = 2 f(T/200) - f(T/400)
    correction: float  # |f(T/200) - f(T/400)|
    held: float        # f* moved by the correction towards the limit


def _sense(sense):
    if sense not in SENSES:
        raise TimeStepError(f"limit sense {sense!r} is neither 'min' nor 'max'")
    return sense


# LINEAR FIGURES
# The HBT transient departs from the model's own solution by an error proportional to 1/step, so the
# coarser step is the better one and the extrapolation runs towards a larger step, not a smaller one.
def estimate(coarse, fine):
    """f* from f(T/200) and f(T/400), both in a linear unit (mW, mA, V, %)."""
    return 2 * real(coarse, "f(T/200)", TimeStepError) - real(fine, "f(T/400)", TimeStepError)


def correction(coarse, fine):
    return abs(real(coarse, "f(T/200)", TimeStepError) - real(fine, "f(T/400)", TimeStepError))


def hold(coarse, fine, sense):
    """The figure held against a limit: f* moved by the correction downwards for a 'min' limit and
    upwards for a 'max' limit."""
    sense = _sense(sense)
    centre, margin = estimate(coarse, fine), correction(coarse, fine)
    held = centre - margin if sense == "min" else centre + margin
    return Held(float(coarse), float(fine), centre, margin, held)


# DB FIGURES
def to_linear(db):
    return 10 ** (real(db, "dB figure", TimeStepError) / 10)


def to_db(linear, name="figure"):
    linear = real(linear, name, TimeStepError)
    if linear <= 0:
        raise TimeStepError(f"{name} {linear:.6g} is not positive, so it has no value in dB")
    return 10 * math.log10(linear)


def hold_db(coarse, fine, sense):
    """hold() for a power figure in dB (dBm, dBc): the rule runs on the power (mW, or the power ratio)
    and the results are given in dB again, the correction as the dB distance of the held figure from f*."""
    sense = _sense(sense)
    linear = hold(to_linear(coarse), to_linear(fine), sense)
    centre = to_db(linear.estimate, "f*")
    held = to_db(linear.held, "held figure")
    return Held(float(coarse), float(fine), centre, abs(centre - held), held)


def meets(value, limit, sense):
    value, limit = real(value, "figure", TimeStepError), real(limit, "limit", TimeStepError)
    return value >= limit if _sense(sense) == "min" else value <= limit
