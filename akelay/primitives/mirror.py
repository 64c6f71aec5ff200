"""Matched sg13_hv MOS units on one gate, source and body, with one drain per output."""

import numbers

from .. import kit
from ..cell import CellError, default_name
from .mos_row import check_count, check_device, check_length, mos_row


def check_parameters(device, w, l, units, fingers):
    check_device(device)
    check_length(w, "w", *kit.MOS_W_UM)
    check_length(l, "l", *kit.MOS_L_UM)
    check_count(fingers, "fingers", *kit.MIRROR_FINGERS)
    if isinstance(units, (str, bytes)) or not hasattr(units, "__len__"):
        raise CellError(f"units {units!r} must be a list of unit counts, the reference first")
    low, high = kit.MIRROR_DRAINS
    if not low <= len(units) <= high:
        raise CellError(f"units {tuple(units)!r} names {len(units)} drains; {low} to {high} are allowed")
    for count in units:
        if isinstance(count, bool) or not isinstance(count, numbers.Integral) or count < 1:
            raise CellError(f"units {tuple(units)!r}: {count!r} is not a whole number of units")
    low, high = kit.MIRROR_RATIO
    for count in units[1:]:
        if count % units[0] or not low <= count // units[0] <= high:
            raise CellError(f"units {tuple(units)!r}: ratio {count}/{units[0]} must be a whole number "
                            f"from {low} to {high}")
    if sum(units) > kit.MIRROR_UNITS:
        raise CellError(f"units {tuple(units)!r} add up to {sum(units)}, more than {kit.MIRROR_UNITS}")


def mirror_order(units):
    """Drain index of every unit from left to right.

    Odd counts leave one unit each in the middle, the reference at the centre. Pairs are then
    added on both ends, the drain with the most pairs left first, so each drain sits symmetric
    about the middle wherever its count is even.
    """
    row = []
    for number, drain in enumerate(index for index, count in enumerate(units) if count % 2):
        if number % 2:
            row.append(drain)
        else:
            row.insert(0, drain)
    left = {index: count // 2 for index, count in enumerate(units)}
    while any(left.values()):
        drain = max(left, key=lambda index: (left[index], -index))
        left[drain] -= 1
        row = [drain] + row + [drain]
    return row


def mirror(device="nmos", w=2.0, l=1.0, units=(1, 1), fingers=1, name=None):
    """Units of FINGERS fingers of W by L um on gate G, source S and body B, UNITS[i] of them on drain Di.

    Ports: G D0 ... Dn S B. D0 is the reference, which the block ties to G. B is as in mos_pair.
    """
    check_parameters(device, w, l, units, fingers)
    units = tuple(int(count) for count in units)
    drains = [f"D{index}" for index in range(len(units))]
    name = name or default_name("mirror", device=device, w=w, l=l, units="x".join(map(str, units)), f=fingers)
    order = mirror_order(units)
    middle = (len(order) - 1) / 2
    slots = [None]
    slots += [{"drain": drains[drain], "gate": "G", "mirrored": index > middle} for index, drain in enumerate(order)]
    slots.append(None)
    return mos_row(name, ["G", *drains, "S", "B"], device, w, l, fingers, slots, gates=["G"], drains=drains)
