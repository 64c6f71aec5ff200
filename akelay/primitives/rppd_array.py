"""rppd segments in a row, wired in series or in parallel, with shorted dummy segments at both ends."""

import math

from .. import kit, pcell, route
from ..cell import Cell, CellError, default_name
from ..checks import current as paths

# Poly to poly between neighbours, at least rppd_minPS (0.18 um). At 0.3 um their pSD, EXTBlock and
# SalBlock overlap, while any gap from 0.36 to 0.82 um breaks pSD.b, EXTB.b or Sal.b.
GAP = 0.3
STACK_ABOVE = 2.0         # Metal1 strap width (um) past which Metal2 is stacked on the strap
POLY_OVER_CONTACT = 0.07  # Cnt.d
HEAD_CUT_REACH = 0.1

# A stacked strap shares its current by the sheet conductance of each level
_CONDUCTANCE = {metal: 1 / kit.SHEET_OHM[metal] for metal in ("Metal1", "Metal2")}
STACK_SHARE = {metal: value / sum(_CONDUCTANCE.values()) for metal, value in _CONDUCTANCE.items()}


def head_contacts(w):
    """Contacts that the kit counts across one head of a segment W um wide."""
    pitch = kit.CONTACT_SIZE + kit.CONTACT_SPACE
    return max(1, math.floor((w - 2 * POLY_OVER_CONTACT + kit.CONTACT_SPACE) / pitch + 1e-9))


def segment_limit_ma(w):
    """Largest DC current of one segment, and what sets it (its width or its head contacts)."""
    by_width = kit.RPPD_CURRENT_PER_WIDTH_MA_UM * w
    contacts = head_contacts(w)
    by_contacts = kit.RPPD_CURRENT_PER_CONTACT_MA * contacts
    if by_width <= by_contacts:
        return round(by_width, 6), f"{kit.RPPD_CURRENT_PER_WIDTH_MA_UM:g} mA/um of a {w:g} um wide segment"
    noun = "contact" if contacts == 1 else "contacts"
    return round(by_contacts, 6), f"{contacts} {noun} of {kit.RPPD_CURRENT_PER_CONTACT_MA:g} mA on each head"


def segment_resistance_ohm(w, l):
    """Resistance of one segment at the typical corner of the kit's model, both heads included."""
    body = kit.RPPD_SHEET_OHM * l / (w + kit.RPPD_WIDTH_GAIN_UM)
    return body + 2 * kit.RPPD_HEAD_OHM_UM / w


def _length(value, what, low, high=None):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CellError(f"{what} {value!r} um is not a length")
    if value < low - 1e-9 or (high is not None and value > high + 1e-9):
        bound = f"{low:g} to {high:g} um" if high is not None else f"{low:g} um or more"
        raise CellError(f"{what} {value!r} um is outside {bound}")
    if not kit.on_grid(value):
        raise CellError(f"{what} {value!r} um is off the {kit.GRID} um grid")


def _count(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, int) or not low <= value <= high:
        raise CellError(f"{what} {value!r} must be a whole number from {low} to {high}")


def check_parameters(w, l, segments, mode, dummies, current_ma):
    _length(w, "w", *kit.RPPD_W_UM)
    _length(l, "l", kit.RPPD_MIN_L_UM)
    _count(segments, "segments", *kit.RPPD_SEGMENTS)
    if mode not in kit.RPPD_MODES:
        raise CellError(f"mode {mode!r} is not one of {', '.join(kit.RPPD_MODES)}")
    _count(dummies, "dummies", *kit.RPPD_DUMMIES)
    if current_ma is None:
        return
    if isinstance(current_ma, bool) or not isinstance(current_ma, (int, float)) \
            or not math.isfinite(current_ma) or current_ma <= 0:
        raise CellError(f"current {current_ma!r} mA must be a positive number")
    per_segment = current_ma / segments if mode == "parallel" else current_ma
    limit, reason = segment_limit_ma(w)
    if per_segment > limit + 1e-9:
        where = f"{current_ma:g} mA over {segments} segments in parallel is {per_segment:.4g} mA each" \
            if mode == "parallel" else f"{current_ma:g} mA through each segment in series"
        raise CellError(f"current {where}, more than the {limit:g} mA of the kit's rppd limit "
                        f"({reason}); at most {limit * (segments if mode == 'parallel' else 1):g} mA")


def _heads(device):
    """Lower and upper Metal1 heads of the PCell, and the contact bar inside each."""
    metal = sorted((polygon.bounding_box() for polygon in device.polygons
                    if (polygon.layer, polygon.datatype) == kit.METAL1), key=lambda box: box[0][1])
    bars = sorted((polygon.bounding_box() for polygon in device.polygons
                   if (polygon.layer, polygon.datatype) == kit.CONT), key=lambda box: box[0][1])
    if len(metal) != 2 or len(bars) != 2:
        raise CellError(f"{device.name} has {len(metal)} Metal1 heads and {len(bars)} contact bars, not 2 and 2")
    return [tuple(tuple(kit.snap(v) for v in point) for point in box) for box in metal], bars


def _strap_levels(current_ma):
    """Metal levels of a strap that carries CURRENT_MA along it, their shares and the strap's width."""
    row = kit.snap(kit.VIA_SIZE["Via1"] + 2 * max(kit.VIA_ENCLOSURE["Via1"]))
    # never narrower than one Via1 row, so that a block can land on the pin
    alone = max(route.strap_width(current_ma, "Metal1"), row)
    if alone <= STACK_ABOVE + 1e-9:
        return ["Metal1"], {"Metal1": 1.0}, alone
    width = max(max(route.strap_width(current_ma * STACK_SHARE[metal], metal) for metal in STACK_SHARE), row)
    return ["Metal1", "Metal2"], dict(STACK_SHARE), kit.snap(width)


def listed(box):
    return [list(point) for point in box]


def rppd_array(w=4.0, l=3.0, segments=2, mode="parallel", dummies=1, current_ma=None, name=None):
    """SEGMENTS rppd segments of W by L um (b=0), wired in MODE, with DUMMIES shorted segments at each end.

    CURRENT_MA is the DC current between PLUS and MINUS. It defaults to the kit's own limit of the
    segments, and a current that a segment's width or its head contacts cannot carry is refused.
    The straps run along the row on Metal1, with Metal2 stacked on them when Metal1 alone would be
    wider than STACK_ABOVE, and are sized as if the whole current left at one end.

    Ports: PLUS, MINUS and SUB, the bulk of every segment, which has no pin and is tied by the ring
    or block around the array. PLUS is the lower head of the first segment, MINUS the free head of
    the last one. The dummies on the PLUS side are tied to PLUS and the ones on the far side to MINUS,
    so that each is joined to the strap beside it and no wire crosses the row. Each dummy has both
    heads on one net, so LVS drops it. It adds its poly's capacitance to the substrate to that port,
    about 1.8 fF for a 4 by 3 um segment in the kit's model.
    """
    check_parameters(w, l, segments, mode, dummies, current_ma)
    limit, _ = segment_limit_ma(w)
    if current_ma is None:
        current_ma = round(limit * (segments if mode == "parallel" else 1), 6)
    name = name or default_name("rppd", w=w, l=l, n=segments, mode=mode, d=dummies, i=current_ma)
    cell = Cell(name, ["PLUS", "MINUS", "SUB"])
    cell.unpinned.add("SUB")

    device = pcell.load("rppd", {"w": f"{w:g}u", "l": f"{l:g}u", "b": 0})
    (lower, upper), (lower_bar, upper_bar) = _heads(device)
    pitch = kit.snap(w + GAP)
    slots = segments + 2 * dummies
    first, last = dummies, dummies + segments - 1

    # SEGMENTS AND DUMMIES
    size = f"w={w:g}e-6 l={l:g}e-6 b=0"
    for slot in range(slots):
        cell.instance_layout(device, (kit.snap(slot * pitch), 0))
    for number in range(dummies):
        cell.device(f"XD{number + 1} PLUS PLUS SUB rppd {size}")
    for index in range(segments):
        if mode == "parallel":
            ends = ("PLUS", "MINUS")
        else:
            ends = ("PLUS" if index == 0 else f"N{index}", "MINUS" if index == segments - 1 else f"N{index + 1}")
        cell.device(f"XR{index + 1} {ends[0]} {ends[1]} SUB rppd {size}")
    for number in range(dummies):
        cell.device(f"XD{dummies + number + 1} MINUS MINUS SUB rppd {size}")

    def head(slot, side):
        (x0, y0), (x1, y1) = lower if side == "lower" else upper
        x = kit.snap(slot * pitch)
        return ((kit.snap(x + x0), y0), (kit.snap(x + x1), y1))

    for slot in list(range(first)) + list(range(last + 1, slots)):
        (x0, y0), _ = head(slot, "lower")
        _, (x1, y1) = head(slot, "upper")
        cell.rect(kit.METAL1, ((x0, y0), (x1, y1)))

    # STRAPS
    levels, shares, height = _strap_levels(current_ma)
    items = []

    def strap(label, terminal, group, low_slot, high_slot, side):
        (x0, y0), _ = head(low_slot, side)
        _, (x1, y1) = head(high_slot, side)
        box = ((x0, kit.snap(y0 - height)), (x1, y0)) if side == "lower" else ((x0, y1), (x1, kit.snap(y1 + height)))
        if len(levels) > 1:
            route.via_stack(cell, box, levels[0], levels[-1], current_ma=current_ma * shares["Metal2"])
            items.append(paths.item("vias", f"{label} Via1", terminal, shares["Metal2"], group, "sized",
                                    layer="Via1", boxes=[listed(box)]))
        else:
            cell.rect(kit.METAL1, box)
        for metal in levels:
            items.append(paths.item("run", f"{label} {metal}", terminal, shares[metal], group, "sized",
                                    metal=metal, box=listed(box), axis="x"))
        return box

    if mode == "parallel":
        plus = strap("PLUS strap", "PLUS", "plus_strap", 0, last, "lower")
        minus = strap("MINUS strap", "MINUS", "minus_strap", first, slots - 1, "upper")
    else:
        plus = strap("PLUS pad", "PLUS", "plus_strap", 0, first, "lower")
        for index in range(segments - 1):
            side = "upper" if index % 2 == 0 else "lower"
            strap(f"link {index + 1}", "PLUS", "links", first + index, first + index + 1, side)
        minus = strap("MINUS pad", "MINUS", "minus_strap", last, slots - 1, "upper" if segments % 2 else "lower")

    # HEADS
    # The PCell's contact bar and the Metal1 between it and the strap are both held to the current
    share = 1 / segments if mode == "parallel" else 1.0
    for index in range(segments):
        slot = first + index
        for side, bar in (("lower", lower_bar), ("upper", upper_bar)):
            if mode == "parallel":
                terminal = "PLUS" if side == "lower" else "MINUS"
            else:
                terminal = "MINUS" if index == segments - 1 and side == ("upper" if segments % 2 else "lower") \
                    else "PLUS"
            box = head(slot, side)
            (x0, y0), (x1, y1) = box
            cut_y = (y0 + bar[0][1]) / 2 if side == "lower" else (y1 + bar[1][1]) / 2
            extra = {"device": index} if mode == "parallel" else {}
            items.append(dict(paths.item("vias", f"segment {index + 1} {side} contacts", terminal, share, "contacts",
                                         "pcell", layer="Cont", boxes=[listed(box)]), **extra))
            items.append(dict(paths.item("cut", f"segment {index + 1} {side} head", terminal, share, "heads",
                                         "pcell", metal="Metal1",
                                         segment=[[x0 - HEAD_CUT_REACH, cut_y], [x1 + HEAD_CUT_REACH, cut_y]]),
                              **extra))

    cell.pin("PLUS", levels[-1], plus)
    cell.pin("MINUS", levels[-1], minus)
    cell.straps = {"PLUS": (levels, plus), "MINUS": (levels, minus)}
    cell.paths = items
    cell.currents = {"PLUS": current_ma, "MINUS": current_ma}
    one = segment_resistance_ohm(w, l)
    cell.resistance_ohm = one * segments if mode == "series" else one / segments
    cell.devices = {"w": w, "l": l, "segments": segments, "mode": mode, "dummies": dummies, "pitch": pitch,
                    "segment_limit_ma": limit}
    # Every level refuses the cell, the PCell's head contacts included
    return cell.hold()
