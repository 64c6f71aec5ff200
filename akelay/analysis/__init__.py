import math
import numbers


def real(value, name, error):
    """VALUE as a finite float, or ERROR naming it; a bool is refused although Python counts it as a number."""
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise error(f"{name} {value!r} is not a number")
    value = float(value)
    if not math.isfinite(value):
        raise error(f"{name} {value} is not finite")
    return value
