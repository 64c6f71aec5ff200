"""A row of SiGe HBTs (npn13G2 or npn13G2v) with emitter, collector and base straps sized from current."""

import math

from .. import kit, pcell, route
from ..cell import Cell, CellError

GAP = 1.0  # between device outlines in the row


def _terminal_boxes(device):
    """Collector bar, base bar (Metal1) and emitter plate (Metal2) of one PCell, found from its C, B, E texts."""
    marks = {label.text: label.origin for label in device.get_labels() if label.text in ("C", "B", "E")}
    if set(marks) != {"C", "B", "E"}:
        raise CellError(f"{device.name} has no C, B and E texts")
    boxes = {}
    for name, layer in (("C", kit.METAL1), ("B", kit.METAL1), ("E", kit.METAL2)):
        y = marks[name][1]
        found = [polygon.bounding_box() for polygon in device.polygons
                 if (polygon.layer, polygon.datatype) == layer
                 and polygon.bounding_box()[0][1] <= y <= polygon.bounding_box()[1][1]]
        if not found:
            raise CellError(f"{device.name}: no terminal metal under {name}")
        boxes[name] = ((min(b[0][0] for b in found), min(b[0][1] for b in found)),
                       (max(b[1][0] for b in found), max(b[1][1] for b in found)))
    return boxes


def _space(metals_a, metals_b):
    common = set(metals_a) & set(metals_b)
    if not common:
        return 0.0
    return max(kit.METAL_SPACE[m] if m.startswith("Top") else kit.WIDE_METAL_SPACE for m in common)


def _levels(bottom, top):
    return kit.METALS[kit.METALS.index(bottom):kit.METALS.index(top) + 1]


def _stack_width(bottom, top):
    """Least box that holds one via of every level from BOTTOM to TOP and meets each metal's width."""
    levels = _levels(bottom, top)
    need = max(kit.METAL_WIDTH[m] for m in levels)
    for index in range(kit.METALS.index(bottom), kit.METALS.index(top)):
        via = kit.VIAS[index]
        need = max(need, kit.VIA_SIZE[via] + 2 * max(kit.VIA_ENCLOSURE[via]))
    return need


def _via1_rows(box, current_ma):
    """Height of a Via1 band across BOX that holds enough vias for CURRENT_MA."""
    (x0, _), (x1, _) = box
    size, space = kit.VIA_SIZE["Via1"], kit.VIA_SPACE["Via1"]
    enclosure = max(kit.VIA_ENCLOSURE["Via1"])
    per_row = int(math.floor((x1 - x0 - 2 * enclosure + space) / (size + space) + 1e-9))
    if per_row < 1:
        raise CellError(f"no Via1 fits across {box}")
    rows = math.ceil(route.vias_needed(current_ma, "Via1") / per_row)
    return kit.snap(2 * enclosure + rows * size + (rows - 1) * space)


def check_parameters(device, nx, count, le, current_ma, base_current_ma, metals):
    if device not in kit.HBT_DEVICES:
        raise CellError(f"unknown device {device!r}; choose one of {', '.join(kit.HBT_DEVICES)}")
    if not isinstance(nx, int) or not kit.HBT_NX[0] <= nx <= kit.HBT_NX[1]:
        raise CellError(f"nx {nx!r} is outside {kit.HBT_NX[0]} to {kit.HBT_NX[1]}")
    if not isinstance(count, int) or not kit.HBT_COUNT[0] <= count <= kit.HBT_COUNT[1]:
        raise CellError(f"count {count!r} is outside {kit.HBT_COUNT[0]} to {kit.HBT_COUNT[1]}")
    low, high = kit.HBT_LE_UM[device]
    if not low - 1e-9 <= le <= high + 1e-9:
        raise CellError(f"le {le} um is outside {low} to {high} um for {device}")
    if not kit.on_grid(le):
        raise CellError(f"le {le} um is off the {kit.GRID} um grid")
    for value, what in ((current_ma, "current"), (base_current_ma, "base current")):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise CellError(f"{what} {value!r} mA must be a positive number")
    for role, metal in metals.items():
        if metal not in kit.METALS[1:]:
            raise CellError(f"{role} strap metal {metal!r} must be one of {', '.join(kit.METALS[1:])}")


def hbt_array(device="npn13G2v", nx=4, count=4, le=5.0, current_ma=50.0, base_current_ma=None,
              emitter_metal="TopMetal1", collector_metal="TopMetal2", base_metal="Metal2", name=None):
    """COUNT devices in a row, each Nx NX with emitter length LE um.

    CURRENT_MA is the whole array's emitter (and collector) current; BASE_CURRENT_MA defaults to
    a tenth of it. Each strap runs along the row and is sized as if the whole current left at one end.
    Ports: C B E SUB, where SUB is the substrate, tied by the ring or block around the array.
    """
    if base_current_ma is None and isinstance(current_ma, (int, float)):
        base_current_ma = current_ma / 10
    metals = {"emitter": emitter_metal, "collector": collector_metal, "base": base_metal}
    check_parameters(device, nx, count, le, current_ma, base_current_ma, metals)
    we = kit.HBT_WE_UM[device]
    name = name or f"hbt_{device}_nx{nx}_n{count}"
    cell = Cell(name, ["C", "B", "E", "SUB"])
    cell.unpinned.add("SUB")

    device_cell = pcell.load(kit.HBT_DEVICES[device], {"Nx": nx, "le": f"{le:g}u", "we": f"{we:g}u"})
    (dx0, dy0), (dx1, dy1) = device_cell.bounding_box()
    pitch = kit.snap(dx1 - dx0 + GAP)
    bars = _terminal_boxes(device_cell)
    per_device = current_ma / count
    base_per_device = base_current_ma / count

    # EMITTER STRAP, centred on the emitter plate
    (ex0, ey0), (ex1, ey1) = bars["E"]
    emitter_height = max(ey1 - ey0, route.strap_width(current_ma, emitter_metal),
                         _stack_width("Metal2", emitter_metal))
    emitter_height = kit.snap(emitter_height)
    e_mid = (ey0 + ey1) / 2
    strap_e = (kit.snap(e_mid - emitter_height / 2), kit.snap(e_mid + emitter_height / 2))
    emitter_levels = _levels("Metal2", emitter_metal)

    # COLLECTOR: Via1 band over the bar, Metal2 up to a channel above the row
    (cx0, cy0), (cx1, cy1) = bars["C"]
    c_band = max(cy1 - cy0, _via1_rows(bars["C"], per_device))
    c_band_top = kit.snap(cy0 + c_band)
    collector_levels = _levels("Metal2", collector_metal)
    channel_height = kit.snap(max(route.strap_width(current_ma, collector_metal),
                                  _stack_width("Metal2", collector_metal)))
    c0 = max(c_band_top, ey1 + _space(emitter_levels[1:], collector_levels[1:]),
             strap_e[1] + _space([emitter_metal], collector_levels[1:]))
    c0 = kit.snap(c0)
    c1 = kit.snap(c0 + channel_height)

    # BASE: Via1 band under the bar, Metal2 down to a channel below the row
    (bx0, by0), (bx1, by1) = bars["B"]
    b_band = max(by1 - by0, _via1_rows(bars["B"], base_per_device))
    b_band_bottom = kit.snap(by1 - b_band)
    base_levels = _levels("Metal2", base_metal)
    base_height = kit.snap(max(route.strap_width(base_current_ma, base_metal),
                               _stack_width("Metal2", base_metal)))
    b1 = min(b_band_bottom, ey0 - _space(emitter_levels[1:], base_levels[1:]) if len(base_levels) > 1 else b_band_bottom,
             strap_e[0] - _space([emitter_metal], base_levels[1:]))
    b1 = kit.snap(b1)
    b0 = kit.snap(b1 - base_height)
    if by1 + kit.METAL_SPACE["Metal2"] > ey0:
        raise CellError(f"{device}: base and emitter Metal2 would be closer than the rule")

    vias = {"E": {}, "C": {}, "B": {}}
    for index in range(count):
        x = kit.snap(index * pitch - dx0)
        y = kit.snap(-dy0)
        cell.instance_layout(device_cell, (x, y))
        xmodel = f"XQ{index + 1} C B E SUB {device} Nx={nx} le={le:g}e-6 we={we:g}e-6"
        cell.device(xmodel)

        def box(b, dy_low=None, dy_high=None):
            (u0, v0), (u1, v1) = b
            return ((x + u0, y + (v0 if dy_low is None else dy_low)), (x + u1, y + (v1 if dy_high is None else dy_high)))

        # emitter plate up to the strap metal
        for via, n in route.via_stack(cell, box(bars["E"]), "Metal2", emitter_metal, per_device).items():
            vias["E"][via] = vias["E"].get(via, 0) + n

        # collector: Metal1 band, Via1, Metal2 column to the channel
        band = box(bars["C"], cy0, c_band_top)
        cell.rect(kit.METAL1, band)
        n = route.via_array(cell, "Via1", band)
        route.check_vias(per_device, "Via1", n)
        vias["C"]["Via1"] = vias["C"].get("Via1", 0) + n
        cell.rect(kit.METAL2, box(bars["C"], cy0, c1))
        if len(collector_levels) > 1:
            for via, n in route.via_stack(cell, box(bars["C"], c0, c1), "Metal2", collector_metal,
                                          per_device).items():
                vias["C"][via] = vias["C"].get(via, 0) + n

        # base: Metal1 band, Via1, Metal2 column to the channel
        band = box(bars["B"], b_band_bottom, by1)
        cell.rect(kit.METAL1, band)
        n = route.via_array(cell, "Via1", band)
        route.check_vias(base_per_device, "Via1", n)
        vias["B"]["Via1"] = vias["B"].get("Via1", 0) + n
        cell.rect(kit.METAL2, box(bars["B"], b0, by1))
        if len(base_levels) > 1:
            for via, n in route.via_stack(cell, box(bars["B"], b0, b1), "Metal2", base_metal,
                                          base_per_device).items():
                vias["B"][via] = vias["B"].get(via, 0) + n

    # STRAPS along the row
    first = kit.snap(min(ex0, cx0, bx0) - dx0)
    last = kit.snap((count - 1) * pitch + max(ex1, cx1, bx1) - dx0)
    y = -dy0
    strap_emitter = ((first, y + strap_e[0]), (last, y + strap_e[1]))
    strap_collector = ((first, y + c0), (last, y + c1))
    strap_base = ((first, y + b0), (last, y + b1))
    cell.rect(kit.METAL_LAYER[emitter_metal], strap_emitter)
    for metal in collector_levels:
        cell.rect(kit.METAL_LAYER[metal], strap_collector)
    for metal in base_levels:
        cell.rect(kit.METAL_LAYER[metal], strap_base)
    route.check_strap(current_ma, emitter_metal, strap_e[1] - strap_e[0])
    route.check_strap(current_ma, collector_metal, c1 - c0)
    route.check_strap(base_current_ma, base_metal, b1 - b0)

    cell.pin("E", emitter_metal, strap_emitter)
    cell.pin("C", collector_metal, strap_collector)
    cell.pin("B", base_metal, strap_base)
    cell.straps = {"E": (emitter_metal, strap_emitter), "C": (collector_metal, strap_collector),
                   "B": (base_metal, strap_base)}
    cell.vias = vias
    cell.devices = {"device": device, "nx": nx, "count": count, "le": le,
                    "emitter_area_um2": count * nx * le * we}
    return cell
