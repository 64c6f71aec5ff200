"""Common-centroid pair of sg13_hv MOS halves with a shared source."""

from .. import kit
from ..cell import default_name
from .mos_row import check_count, check_device, check_length, mos_row

HALVES = {"A": ("D1", "G1"), "B": ("D2", "G2")}
# Layers added outside the odd-count core, one letter on each side
OUTER = "BAAB"


def check_parameters(device, w, l, fingers):
    check_device(device)
    check_length(w, "w", *kit.MOS_W_UM)
    check_length(l, "l", *kit.MOS_L_UM)
    check_count(fingers, "fingers", *kit.PAIR_FINGERS)


def pair_order(fingers):
    """Halves of the units from left to right, with None for a dummy in the middle.

    An even count repeats ABBA. An odd count cannot share one centroid on an even number of
    equally spaced slots, so a dummy takes the centre and the core reads ABB.AAB.
    """
    if fingers % 2 == 0:
        return list("ABBA" * (fingers // 2))
    right, left = list("AAB"), list("BBA")
    for layer in range(fingers - 3):
        letter = OUTER[layer % len(OUTER)]
        right.append(letter)
        left.append(letter)
    return left[::-1] + [None] + right


def mos_pair(device="nmos", w=2.0, l=0.5, fingers=2, name=None):
    """Halves A (D1, G1) and B (D2, G2) of FINGERS fingers of W by L um each, sources on S.

    Ports: D1 G1 D2 G2 S B. B is the body, the substrate of nmos (no pin, tied by the ring around
    the pair) or the NWell of pmos, which is pinned on its tap. Every dummy has all four terminals on B.
    """
    check_parameters(device, w, l, fingers)
    name = name or default_name("pair", device=device, w=w, l=l, f=fingers)
    order = pair_order(fingers)
    middle = len(order) / 2
    slots = [None]
    for index, half in enumerate(order):
        if half is None:
            slots.append(None)
            continue
        drain, gate = HALVES[half]
        slots.append({"drain": drain, "gate": gate, "half": half, "mirrored": index + 0.5 > middle})
    slots.append(None)
    return mos_row(name, ["D1", "G1", "D2", "G2", "S", "B"], device, w, l, 1, slots,
                   gates=["G1", "G2"], drains=["D1", "D2"])
