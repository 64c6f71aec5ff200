"""A row of sg13_hv MOS units with dummies, gate straps above the row, source and drain straps below it."""

import math
import numbers

from .. import kit, pcell, route
from ..cell import Cell, CellError
from ..checks import current as paths

GAP = kit.snap(kit.ACTIV_SPACE + 0.05)  # Activ to Activ, so that widened columns of neighbours keep M1.e
COLUMN = 0.29       # source and drain Metal1 below the row, wide enough for one Via1
ROW_TO_STRAP = 0.3  # Metal1 of the PCell to the first strap below
STRAP_ROW = kit.VIA_SIZE["Via1"] + 2 * max(kit.VIA_ENCLOSURE["Via1"])
M1_SPACE = kit.WIDE_LINE_SPACE["Metal1"]
M2_SPACE = kit.METAL2_WIDE_SPACE
CONTACT_PITCH = kit.CONTACT_SIZE + kit.CONTACT_SPACE


# PARAMETERS
def check_device(device):
    if not isinstance(device, str) or device not in kit.MOS_DEVICES:
        raise CellError(f"unknown device {device!r}; choose one of {', '.join(kit.MOS_DEVICES)}")


def check_length(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise CellError(f"{what} {value!r} um is not a length")
    if not low - 1e-9 <= value <= high + 1e-9:
        raise CellError(f"{what} {value!r} um is outside {low:g} to {high:g} um")
    if not kit.on_grid(value):
        raise CellError(f"{what} {value!r} um is off the {kit.GRID} um grid")


def check_count(value, what, low, high):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not low <= value <= high:
        raise CellError(f"{what} {value!r} must be a whole number from {low} to {high}")


def si(value_um):
    return f"{value_um * 1e-6:.6g}"


# PCELL OUTLINE
def _boxes(device, layer):
    return sorted(((tuple(polygon.bounding_box()[0]), tuple(polygon.bounding_box()[1]))
                   for polygon in device.polygons if (polygon.layer, polygon.datatype) == layer),
                  key=lambda box: box[0][0])


def _hull(boxes):
    return ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))


def outline(device, ng):
    """Activ, Metal1 columns, gate poly and well layers of one PCell, in its own coordinates."""
    columns = _boxes(device, kit.METAL1)
    gates = _boxes(device, kit.GATPOLY)
    if len(columns) != ng + 1 or len(gates) != ng:
        raise CellError(f"{device.name} has {len(columns)} Metal1 columns and {len(gates)} gates, "
                        f"not {ng + 1} and {ng}")
    found = {"activ": _hull(_boxes(device, kit.ACTIV)), "columns": columns, "gates": gates}
    for key, layer in (("tgo", kit.THICKGATEOX), ("nwell", kit.NWELL), ("psd", kit.PSD)):
        boxes = _boxes(device, layer)
        found[key] = _hull(boxes) if boxes else None
    return found


def _placed(box, origin, mirrored):
    (x0, y0), (x1, y1) = box
    if mirrored:
        return ((kit.snap(origin - x1), y0), (kit.snap(origin - x0), y1))
    return ((kit.snap(origin + x0), y0), (kit.snap(origin + x1), y1))


def _widened(box, width):
    (x0, y0), (x1, y1) = box
    middle = (x0 + x1) / 2
    return ((kit.snap(middle - width / 2), y0), (kit.snap(middle + width / 2), y1))


def _long_enough(box):
    """BOX grown along x about its middle until it holds the least Metal2 area."""
    (x0, y0), (x1, y1) = box
    need = kit.METAL2_MIN_AREA / (y1 - y0)
    if x1 - x0 >= need - 1e-9:
        return box
    grow = math.ceil(round((need - (x1 - x0)) / 2 / kit.GRID, 6)) * kit.GRID
    return ((kit.snap(x0 - grow), y0), (kit.snap(x1 + grow), y1))


def listed(box):
    return [list(point) for point in box]


# ROW
def mos_row(name, ports, device, w, l, ng, slots, gates, drains):
    """Draw SLOTS left to right: a dict with drain and gate nets for a unit, None for a dummy.

    Every unit and dummy is one PCell with NG fingers of W um. The gate straps GATES run above
    the row, lowest first, and the source strap S with the drain straps DRAINS below it.
    B is the body: the substrate for nmos, which has no pin, or the NWell for pmos.
    """
    model, pcell_name = kit.MOS_DEVICES[device]
    cell = Cell(name, ports)
    if device == "nmos":
        cell.unpinned.add("B")
    total_w = kit.snap(w * ng)
    unit = pcell.load(pcell_name, {"w": f"{total_w:g}u", "l": f"{l:g}u", "ng": ng})
    shape = outline(unit, ng)
    (ax0, ay0), (ax1, ay1) = shape["activ"]
    m1_bottom = min(box[0][1] for box in shape["columns"])
    m1_top = max(box[1][1] for box in shape["columns"])
    pitch = kit.snap(ax1 - ax0 + GAP)

    # GATE CONTACTS
    pad_y0 = kit.snap(max(m1_top + M1_SPACE, ay1 + kit.POLY_CONTACT_TO_ACTIV - kit.METAL1_ENDCAP))
    contact_y0 = kit.snap(pad_y0 + kit.METAL1_ENDCAP)
    contact_y1 = kit.snap(contact_y0 + kit.CONTACT_SIZE)
    pad_y1 = kit.snap(contact_y1 + kit.METAL1_ENDCAP)
    poly_top = kit.snap(contact_y1 + kit.CONTACT_POLY_ENCLOSURE)
    per_gate = math.floor((l - 2 * kit.CONTACT_POLY_ENCLOSURE + kit.CONTACT_SPACE) / CONTACT_PITCH + 1e-9)
    if per_gate < 1:
        raise CellError(f"no gate contact fits on l {l} um")

    # PLACEMENT AND NETLIST
    size = f"w={si(total_w)} l={si(l)} ng={ng}"
    columns, risers, dummies, every_column = [], [], [], []
    fingers = {}
    for index, slot in enumerate(slots):
        x = kit.snap(index * pitch)
        mirrored = bool(slot and slot.get("mirrored"))
        origin = kit.snap(x + ax1) if mirrored else kit.snap(x - ax0)
        if mirrored:
            cell.instance_layout(unit, (origin, 0), rotation=math.pi, x_reflection=True)
        else:
            cell.instance_layout(unit, (origin, 0))
        placed_columns = [_placed(box, origin, mirrored) for box in shape["columns"]]
        placed_gates = [_placed(box, origin, mirrored) for box in shape["gates"]]
        every_column += [_widened(box, COLUMN) for box in placed_columns]

        for (gx0, gy0), (gx1, gy1) in placed_gates:
            cell.rect(kit.GATPOLY, ((gx0, gy1 - 0.05), (gx1, poly_top)))
            start = kit.snap((gx0 + gx1) / 2 - (per_gate * CONTACT_PITCH - kit.CONTACT_SPACE) / 2)
            for number in range(per_gate):
                cx = kit.snap(start + number * CONTACT_PITCH)
                cell.rect(kit.CONT, ((cx, contact_y0), (cx + kit.CONTACT_SIZE, contact_y1)))
            cell.rect(kit.METAL1, ((gx0, pad_y0), (gx1, pad_y1)))

        if slot is None:
            dummies.append((index, placed_columns))
            cell.device(f"XD{len(dummies)} B B B B {model} {size}")
            continue
        units = sum(1 for earlier in slots[:index] if earlier is not None) + 1
        cell.device(f"XM{units} {slot['drain']} {slot['gate']} S B {model} {size}")
        order = placed_columns[::-1] if mirrored else placed_columns
        for number, box in enumerate(order):
            net = "S" if number % 2 == 0 else slot["drain"]
            adjacent = (number > 0) + (number < ng)
            columns.append({"net": net, "box": box, "fingers": adjacent, "slot": index})
            fingers[net] = fingers.get(net, 0) + adjacent
        for box in placed_gates:
            risers.append({"net": slot["gate"], "box": box})
    row_x0 = min(box[0][0] for box in every_column)
    row_x1 = max(box[1][0] for box in every_column)

    # OWN METAL OF THE UNITS
    # The PCell's contacts and Metal1 columns set the current of each terminal, and the straps are
    # sized for it, with the current split over the columns by the fingers beside each one.
    items = []
    cut_y = kit.snap(m1_bottom + 0.02) + paths.OFF_GRID
    for entry in columns:
        share = entry["fingers"] / fingers[entry["net"]]
        (x0, _), (x1, _) = entry["box"]
        label = f"slot {entry['slot'] + 1} column at {x0:g}"
        items.append(paths.item("vias", f"{label} contacts", entry["net"], share, "contacts", "pcell",
                                layer="Cont", boxes=[listed(entry["box"])]))
        items.append(paths.item("cut", f"{label} Metal1", entry["net"], share, "columns", "pcell",
                                metal="Metal1", segment=[[x0 - 0.05, cut_y], [x1 + 0.05, cut_y]]))
    carried = paths.largest(paths.evaluate(paths.Shapes(cell.layout), items))
    currents = {}
    for net in ["S"] + list(drains):
        value = math.floor(round(carried[net][0] * 100, 6)) / 100
        if value <= 0:
            raise CellError(f"{name}: the PCell's own metal carries no current on {net}")
        currents[net] = value

    # STRAPS BELOW: source, then each drain
    straps = {}
    top = kit.snap(m1_bottom - ROW_TO_STRAP)
    for net in ["S"] + list(drains):
        height = kit.snap(max(STRAP_ROW, route.strap_width(currents[net], "Metal2")))
        owned = [entry["box"] for entry in columns if entry["net"] == net]
        x0 = min(_widened(box, COLUMN)[0][0] for box in owned)
        x1 = max(_widened(box, COLUMN)[1][0] for box in owned)
        straps[net] = _long_enough(((x0, kit.snap(top - height)), (x1, top)))
        top = kit.snap(top - height - M2_SPACE)
    lowest = min(box[0][1] for box in straps.values())

    for entry in columns:
        (sx0, sy0), (sx1, sy1) = straps[entry["net"]]
        (cx0, _), (cx1, _) = _widened(entry["box"], COLUMN)
        cell.rect(kit.METAL1, ((cx0, sy0), (cx1, m1_bottom)))
        landing = ((cx0, sy0), (cx1, sy1))
        if route.via_array(cell, "Via1", landing) < 1:
            raise CellError(f"{name}: no Via1 fits where a column meets the {entry['net']} strap")
        share = entry["fingers"] / fingers[entry["net"]]
        items.append(paths.item("vias", f"slot {entry['slot'] + 1} column at {cx0:g} Via1", entry["net"], share,
                                "vias", "sized", layer="Via1", boxes=[listed(landing)]))
    for net, box in straps.items():
        cell.rect(kit.METAL2, box)
        items.append(paths.item("run", f"{net} strap", net, 1.0, "straps", "sized", metal="Metal2",
                                box=listed(box), axis="x"))

    # STRAPS ABOVE: gates
    bottom = kit.snap(pad_y1 + M2_SPACE)
    for net in gates:
        owned = [entry["box"] for entry in risers if entry["net"] == net]
        box = _long_enough(((min(b[0][0] for b in owned), bottom),
                            (max(b[1][0] for b in owned), kit.snap(bottom + STRAP_ROW))))
        straps[net] = box
        cell.rect(kit.METAL2, box)
        bottom = kit.snap(bottom + STRAP_ROW + M2_SPACE)
    for entry in risers:
        (gx0, _), (gx1, _) = entry["box"]
        (_, sy0), (_, sy1) = straps[entry["net"]]
        cell.rect(kit.METAL1, ((gx0, pad_y0), (gx1, sy1)))
        if route.via_array(cell, "Via1", ((gx0, sy0), (gx1, sy1))) < 1:
            raise CellError(f"{name}: no Via1 fits on the gate riser at {gx0:g} um")

    # BODY TAPS
    # A tap row below the source and drain straps and one above the gate straps tie the dummies
    # on Metal1, so that they need no net of their own, and keep every device within the 20 um
    # of LU.a and LU.b when the straps below are tall.
    tap_height = kit.NTAP_MIN_UM if device == "pmos" else kit.TAP_MIN_UM
    tap_top = kit.snap(lowest - ROW_TO_STRAP)
    upper_bottom = kit.snap(bottom - M2_SPACE + ROW_TO_STRAP)
    taps = [((row_x0, kit.snap(tap_top - tap_height)), (row_x1, tap_top)),
            ((row_x0, upper_bottom), (row_x1, kit.snap(upper_bottom + tap_height)))]
    tap_cell = pcell.load("ntap1" if device == "pmos" else "ptap1",
                          {"w": f"{kit.snap(row_x1 - row_x0):g}u", "l": f"{tap_height:g}u"})
    for tap in taps:
        cell.instance_layout(tap_cell, tap[0])
        cell.rect(kit.ACTIV, tap)
        cell.rect(kit.METAL1, tap)
    for index, placed_columns in dummies:
        (x0, _), _ = _widened(placed_columns[0], COLUMN)
        _, (x1, _) = _widened(placed_columns[-1], COLUMN)
        cell.rect(kit.METAL1, ((min(x0, x1), tap_top), (max(x0, x1), upper_bottom)))

    # WELLS AND IMPLANTS over the whole row, so that the PCells' own boxes leave no notch
    placed_boxes = {}
    for key in ("tgo", "nwell", "psd"):
        if shape[key] is None:
            continue
        (bx0, by0), (bx1, by1) = shape[key]
        left = kit.snap(bx0 - ax0)
        right = kit.snap((len(slots) - 1) * pitch + bx1 - ax0)
        placed_boxes[key] = ((left, by0), (right, by1))
    cell.rect(kit.THICKGATEOX, placed_boxes["tgo"])
    if device == "pmos":
        cell.rect(kit.PSD, placed_boxes["psd"])
        (nx0, _), (nx1, _) = placed_boxes["nwell"]
        enclosure = kit.NWELL_TAP_ENCLOSURE
        cell.rect(kit.NWELL, ((min(nx0, row_x0 - enclosure), kit.snap(taps[0][0][1] - enclosure)),
                              (max(nx1, row_x1 + enclosure), kit.snap(taps[1][1][1] + enclosure))))

    # PINS
    for net in gates:
        cell.pin(net, "Metal2", straps[net])
    cell.pin("S", "Metal2", straps["S"])
    for net in drains:
        cell.pin(net, "Metal2", straps[net])
    if device == "pmos":
        cell.pin("B", "Metal1", taps[0])

    cell.paths = items
    cell.currents = currents
    cell.straps = straps
    cell.taps = taps
    cell.devices = {"device": device, "model": model, "w": w, "l": l, "ng": ng, "pitch": pitch,
                    "slots": [None if slot is None else dict(slot) for slot in slots]}
    return cell.hold()
