"""DC current density of drawn paths, read from the layout: metal widths across each path and cuts per level."""

import json
import math
import numbers

import gdstk
import numpy

from .. import kit


class CurrentError(ValueError):
    pass


GEOMETRY = {"box": "box", "segment": "box", "plate": "box", "top_box": "box", "bottom_box": "box",
            "boxes": "boxes", "bar_cuts": "boxes", "column_cuts": "boxes", "span": "x", "top_y": "y",
            "bottom_y": "y"}
KINDS = ("vias", "cut", "run", "fingers")

# Cut lines sit this far off the drawing grid, so that they never run along an edge
OFF_GRID = 0.0007
PRECISION = 1e-4  # um, of the merged region of a run


# ITEMS
def item(kind, label, terminal, share, group, source, **geometry):
    """One level of a terminal's path. SHARE is the part of the terminal's current that it carries."""
    if kind not in KINDS:
        raise CurrentError(f"unknown path kind {kind!r}")
    if not positive(share):
        raise CurrentError(f"{label}: share {short(share)} must be a finite positive number")
    return {"kind": kind, "label": label, "terminal": terminal, "share": float(share), "group": group,
            "source": source, **geometry}


def number(value):
    return isinstance(value, numbers.Real) and not isinstance(value, bool) and math.isfinite(value)


def positive(value):
    return number(value) and value > 0


def short(value):
    """VALUE as the pin file writes it, cut to one short line."""
    try:
        text = json.dumps(value)
    except (TypeError, ValueError):
        text = repr(value)
    return text if len(text) <= 60 else text[:57] + "..."


def currents(table, what="current"):
    """A table of terminal currents in mA, every one a finite positive number."""
    if not isinstance(table, dict):
        raise CurrentError(f"the {what}s are {short(table)}, not a table of terminals")
    for terminal, value in table.items():
        if not _text(terminal):
            raise CurrentError(f"{what} table names a terminal {short(terminal)}")
        if not positive(value):
            raise CurrentError(f"{what} of {terminal} is {short(value)}, not a finite positive number of mA")
    return table


def _corners(value):
    """The four coordinates of two points, or None."""
    points = value if isinstance(value, (list, tuple)) and len(value) == 2 else []
    found = [coordinate for point in points if isinstance(point, (list, tuple)) and len(point) == 2
             for coordinate in point]
    return found if len(found) == 4 and all(map(number, found)) else None


def _box(value):
    corners = _corners(value)
    return corners is not None and corners[0] < corners[2] and corners[1] < corners[3]


def _segment(value):
    corners = _corners(value)
    if corners is None:
        return False
    x0, y0, x1, y1 = corners
    return (abs(x1 - x0) < 1e-12) != (abs(y1 - y0) < 1e-12)


def _span(value):
    return (isinstance(value, (list, tuple)) and len(value) == 2 and all(map(number, value))
            and value[0] < value[1])


def _text(value):
    return isinstance(value, str) and value != "" and value.isprintable()


FIELDS = {
    "vias": {"layer": lambda value: value in kit.CUT_LAYER, "boxes": lambda value: isinstance(value, list)
             and all(map(_box, value))},
    "cut": {"metal": lambda value: value in kit.METAL_LAYER, "segment": _segment},
    "run": {"metal": lambda value: value in kit.METAL_LAYER, "box": _box, "axis": lambda value: value in ("x", "y")},
    "fingers": {"plate": _box, "span": _span, "top_y": number, "bottom_y": number, "top_box": _box,
                "bottom_box": _box, "exit_group": _text},
}
OPTIONAL = {"bar_cuts": lambda value: isinstance(value, list) and all(map(_segment, value)),
            "column_cuts": lambda value: isinstance(value, list) and all(map(_segment, value)),
            "device": lambda value: value is None or isinstance(value, int) and not isinstance(value, bool),
            "listed_as": _text, "rms": _text, "weight": positive}


def checked(entry):
    """ENTRY if it is a whole path item; otherwise a CurrentError that names the first bad field."""
    if not isinstance(entry, dict) or entry.get("kind") not in KINDS:
        raise CurrentError(f"unknown path item {short(entry)}")
    label = entry.get("label")
    if not _text(label):
        raise CurrentError(f"path item {short(entry)} has no printable label")
    for key in ("terminal", "group", "source"):
        if not _text(entry.get(key)):
            raise CurrentError(f"{label}: {key} {short(entry.get(key))} is not a name")
    if not positive(entry.get("share")):
        raise CurrentError(f"{label}: share {short(entry.get('share'))} must be a finite positive number")
    for key, good in FIELDS[entry["kind"]].items():
        if key not in entry:
            raise CurrentError(f"{label}: {entry['kind']} item has no {key}")
        if not good(entry[key]):
            raise CurrentError(f"{label}: {key} {short(entry[key])} is garbled")
    for key, good in OPTIONAL.items():
        if key in entry and not good(entry[key]):
            raise CurrentError(f"{label}: {key} {short(entry[key])} is garbled")
    return entry


def moved(items, dx=0.0, dy=0.0, prefix=None):
    """ITEMS placed at (DX, DY) in a parent, with terminals renamed PREFIX/TERMINAL."""
    placed = []
    for entry in items:
        entry = dict(entry)
        for key, what in GEOMETRY.items():
            if key not in entry:
                continue
            value = entry[key]
            if what == "box":
                entry[key] = _shift(value, dx, dy)
            elif what == "boxes":
                entry[key] = [_shift(box, dx, dy) for box in value]
            elif what == "x":
                entry[key] = [value[0] + dx, value[1] + dx]
            else:
                entry[key] = value + dy
        if prefix:
            entry["terminal"] = f"{prefix}/{entry['terminal']}"
            entry["label"] = f"{prefix} {entry['label']}"
            if entry.get("rms"):
                entry["rms"] = f"{prefix}/{entry['rms']}"
        placed.append(entry)
    return placed


def _shift(box, dx, dy):
    return [[box[0][0] + dx, box[0][1] + dy], [box[1][0] + dx, box[1][1] + dy]]


# GEOMETRY
def _merge(pieces):
    merged = []
    for low, high in sorted(pieces):
        if merged and low <= merged[-1][1] + 1e-9:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    return [tuple(piece) for piece in merged]


class Shapes:
    """Drawing polygons of a cell and everything below it, by layer name."""

    def __init__(self, layout):
        self.polygons = {}
        layers = list(kit.METAL_LAYER.items()) + list(kit.CUT_LAYER.items())
        for name, (layer, datatype) in layers:
            found = layout.get_polygons(layer=layer, datatype=datatype)
            self.polygons[name] = [(polygon.bounding_box(), polygon.points) for polygon in found]

    def region(self, layer, box):
        """LAYER inside BOX, merged, as point arrays that never overlap one another."""
        (x0, y0), (x1, y1) = box
        touching = [gdstk.Polygon(points) for (low, high), points in self.polygons[layer]
                    if low[0] < x1 and high[0] > x0 and low[1] < y1 and high[1] > y0]
        if not touching:
            return []
        clipped = gdstk.boolean(touching, gdstk.rectangle((x0, y0), (x1, y1)), "and", precision=PRECISION)
        return [polygon.points for polygon in clipped]

    def intervals(self, layer, start, end):
        """The parts of an axis-aligned segment that LAYER covers, as (low, high) along it."""
        (x0, y0), (x1, y1) = start, end
        if abs(y1 - y0) < 1e-12:
            across, low, high, axis = y0, min(x0, x1), max(x0, x1), 0
        elif abs(x1 - x0) < 1e-12:
            across, low, high, axis = x0, min(y0, y1), max(y0, y1), 1
        else:
            raise CurrentError(f"cut {start} to {end} is not along x or y")
        other = 1 - axis
        pieces = []
        for box, points in self.polygons[layer]:
            if not box[0][other] < across < box[1][other] or box[1][axis] <= low or box[0][axis] >= high:
                continue
            crossings = []
            for index in range(len(points)):
                a, b = points[index], points[(index + 1) % len(points)]
                if (a[other] > across) != (b[other] > across):
                    crossings.append(a[axis] + (across - a[other]) * (b[axis] - a[axis]) / (b[other] - a[other]))
            crossings.sort()
            for begin, finish in zip(crossings[0::2], crossings[1::2]):
                begin, finish = max(begin, low), min(finish, high)
                if finish > begin:
                    pieces.append((begin, finish))
        return _merge(pieces)

    def covered(self, layer, start, end):
        return sum(high - low for low, high in self.intervals(layer, start, end))

    def centres(self, layer, box):
        (x0, y0), (x1, y1) = box
        found = []
        for (a, b), _ in self.polygons[layer]:
            x, y = (a[0] + b[0]) / 2, (a[1] + b[1]) / 2
            if x0 < x < x1 and y0 < y < y1:
                found.append(((x, y), (b[0] - a[0], b[1] - a[1])))
        return found

    def cuts(self, layer, box):
        """Vias in BOX; a long contact counts as the square contacts that fit along it at their pitch."""
        found = self.centres(layer, box)
        if layer != "Cont":
            return len(found)
        pitch = kit.CONTACT_SIZE + kit.CONTACT_SPACE
        return sum(max(1, math.floor((max(size) + kit.CONTACT_SPACE) / pitch + 1e-9)) for _, size in found)


# LEVELS
def _limit(layer):
    if layer == "Cont":
        return kit.CURRENT_PER_CONTACT_MA
    if layer in kit.CURRENT_PER_VIA_MA:
        return kit.CURRENT_PER_VIA_MA[layer]
    return kit.CURRENT_PER_WIDTH_MA_UM[layer]


def _result(entry, level, unit, capacity, ohm=None, where=None, group=None, source=None):
    """UNIT is the current of this level per mA of the terminal's current."""
    return {"label": entry["label"] + (f", {where}" if where else ""), "level": level,
            "terminal": entry["terminal"], "group": group or entry["group"], "device": entry.get("device"),
            "source": source or entry["source"], "unit": unit, "capacity_ma": capacity, "ohm": ohm,
            "rms": entry.get("rms"), "listed_as": entry.get("listed_as")}


def _vias(shapes, entry):
    layer = entry["layer"]
    count = sum(shapes.cuts(layer, box) for box in entry["boxes"])
    ohm = kit.VIA_OHM[layer] / count if count else math.inf
    return [_result(entry, layer, entry["share"], count * _limit(layer), ohm, f"{count} cuts")]


def _cut(shapes, entry):
    metal = entry["metal"]
    width = shapes.covered(metal, *entry["segment"])
    return [_result(entry, metal, entry["share"], width * _limit(metal), None, f"{width:.3f} um")]


def _widths(region, along, positions):
    """Width of REGION across the cut at each of POSITIONS along axis ALONG (0 for x, 1 for y).

    The merged polygons do not overlap, so the width is the sum over their edges of the signed
    crossing, with the sign set by each polygon's orientation.
    """
    across = 1 - along
    total = numpy.zeros(len(positions))
    for points in region:
        following = numpy.roll(points, -1, axis=0)
        area = numpy.sum(points[:, 0] * following[:, 1] - following[:, 0] * points[:, 1])
        start, end = points[:, along], following[:, along]
        low, high = numpy.minimum(start, end), numpy.maximum(start, end)
        step = end - start
        slope = numpy.divide(following[:, across] - points[:, across], step, out=numpy.zeros_like(step),
                             where=step != 0)
        crossing = points[None, :, across] + (positions[:, None] - start[None, :]) * slope[None, :]
        inside = (low[None, :] < positions[:, None]) & (positions[:, None] < high[None, :])
        # Lower edges of a counter-clockwise polygon run towards +x and its right edges towards +y
        sign = -numpy.sign(step) * (1 if along == 0 else -1) * numpy.sign(area)
        total += numpy.sum(numpy.where(inside, sign[None, :] * crossing, 0.0), axis=1)
    return total


def profile(shapes, metal, box, axis):
    """The run's width at both ends of every stretch between vertex coordinates, as (start, end, width, width).

    Between two vertex coordinates of the merged region the width is linear, so it is taken at a
    quarter and three quarters of the stretch and carried to both ends, where it may jump.
    """
    along = 0 if axis == "x" else 1
    (x0, y0), (x1, y1) = box
    low, high = (x0, x1) if along == 0 else (y0, y1)
    region = shapes.region(metal, box)
    stops = {low, high}
    for points in region:
        stops.update(float(value) for value in points[:, along] if low < value < high)
    stops = sorted(stops)
    stretches = [(a, b) for a, b in zip(stops, stops[1:]) if b - a > 1e-9]
    if not stretches:
        return []
    starts = numpy.array([a for a, _ in stretches])
    lengths = numpy.array([b - a for a, b in stretches])
    first = _widths(region, along, starts + lengths / 4)
    third = _widths(region, along, starts + 3 * lengths / 4)
    begin = numpy.clip(1.5 * first - 0.5 * third, 0.0, None)
    finish = numpy.clip(1.5 * third - 0.5 * first, 0.0, None)
    return [(a, b, float(w0) if w0 > 1e-9 else 0.0, float(w1) if w1 > 1e-9 else 0.0)
            for (a, b), w0, w1 in zip(stretches, begin, finish)]


def _squares(stretches):
    """Length over width of the run, integrated exactly over each stretch of linear width."""
    total = 0.0
    for a, b, w0, w1 in stretches:
        if w0 <= 0 or w1 <= 0:
            return math.inf
        if abs(w1 - w0) <= 1e-12 * max(w0, w1):
            total += (b - a) / w0
        else:
            total += (b - a) * math.log(w1 / w0) / (w1 - w0)
    return total


def _run(shapes, entry):
    """A strap along its axis: the narrowest width anywhere holds the current, and the whole run gives its resistance."""
    metal = entry["metal"]
    stretches = profile(shapes, metal, entry["box"], entry["axis"])
    narrowest = min((min(w0, w1) for _, _, w0, w1 in stretches), default=0.0)
    ohm = kit.SHEET_OHM[metal] * _squares(stretches) if narrowest > 0 else math.inf
    return [_result(entry, metal, entry["share"], narrowest * _limit(metal), ohm, f"{narrowest:.3f} um")]


def _fingers(shapes, entry):
    """Collector fingers on Metal1 under the emitter plate, drained at their top and bottom ends.

    Each finger is a uniform resistor fed by its contacts. Every top end joins one node that
    leaves through the Via1 over the top box; each bottom end leaves through its own Via1 below
    the bottom cut. The Metal2 they reach is taken as one node, so only Metal1 and Via1 share the current.
    """
    (px0, py0), (px1, py1) = entry["plate"]
    span, top_y, bottom_y = entry["span"], entry["top_y"] + OFF_GRID, entry["bottom_y"] + OFF_GRID
    middle = (top_y + bottom_y) / 2
    fingers = shapes.intervals("Metal1", (span[0], top_y), (span[1], top_y))
    bottoms = shapes.intervals("Metal1", (span[0], bottom_y), (span[1], bottom_y))
    bodies = shapes.intervals("Metal1", (span[0], middle), (span[1], middle))
    if not fingers:
        raise CurrentError(f"{entry['label']}: no Metal1 crosses the top of the emitter plate")
    contacts = shapes.centres("Cont", ((span[0], py0), (span[1], py1)))
    feeds, vias_below, widths = [], [], []
    for low, high in fingers:
        feeds.append([centre[1] - bottom_y for centre, _ in contacts if low < centre[0] < high])
        width = [(a, b) for a, b in bottoms if a < high and b > low]
        body = [(a, b) for a, b in bodies if a < high and b > low]
        bottom_width = sum(b - a for a, b in width)
        widths.append((high - low, bottom_width, sum(b - a for a, b in body) or high - low))
        if width:
            (bx0, by0), (_, by1) = entry["bottom_box"]
            box = ((min(a for a, _ in width), by0), (max(b for _, b in width), min(by1, bottom_y)))
            vias_below.append(shapes.cuts("Via1", box))
        else:
            vias_below.append(0)
    total = sum(len(feed) for feed in feeds)
    if total == 0:
        raise CurrentError(f"{entry['label']}: no contact lies under the collector fingers")
    vias_above = shapes.cuts("Via1", entry["top_box"])
    share = entry["share"]
    current = share / total
    length = top_y - bottom_y

    # NODE VOLTAGE AT THE TOP, per mA of terminal current
    via = kit.VIA_OHM["Via1"]
    conductance_top = vias_above / via
    numerator, denominator = 0.0, conductance_top
    chains = []
    for feed, (_, _, body), below in zip(feeds, widths, vias_below):
        resistance = kit.SHEET_OHM["Metal1"] / body
        if below:
            loop = via / below + resistance * length
            source = sum(current * resistance * (length - position) for position in feed)
            numerator += len(feed) * current - source / loop
            denominator += 1 / loop
            chains.append((loop, source))
        else:
            numerator += len(feed) * current
            chains.append(None)
    if denominator == 0:
        raise CurrentError(f"{entry['label']}: the collector fingers have no via at either end")
    top_voltage = numerator / denominator

    results, falling = [], 0.0
    for number, (feed, (top_width, bottom_width, _), below, chain) in enumerate(
            zip(feeds, widths, vias_below, chains)):
        fed = len(feed) * current
        down = max((chain[1] + top_voltage) / chain[0], 0.0) if chain else 0.0
        up = fed - down
        falling += down
        where = f"finger {number + 1}"
        results.append(_result(entry, "Metal1", max(up, 0.0), top_width * _limit("Metal1"),
                               where=f"{where} top, {top_width:.3f} um", source="pcell"))
        if chain:
            results.append(_result(entry, "Metal1", down, bottom_width * _limit("Metal1"),
                                   where=f"{where} bottom, {bottom_width:.3f} um", source="pcell"))
            results.append(_result(entry, "Via1", down, below * _limit("Via1"), where=f"{where} bottom, {below} cuts",
                                   group=entry["exit_group"], source="fixed"))
    rising = top_voltage * conductance_top
    results.append(_result(entry, "Via1", rising, vias_above * _limit("Via1"), None, f"top, {vias_above} cuts",
                           group=entry["exit_group"], source="sized"))
    results.append(_result(entry, "Cont", current, _limit("Cont"), None, f"{total} contacts", source="pcell"))

    # Metal2 that takes the bottom exits to the sides, each cut held to every bottom current
    for key, what in (("bar_cuts", "bottom bar"), ("column_cuts", "side column")):
        for number, segment in enumerate(entry.get(key, [])):
            width = shapes.covered("Metal2", *segment)
            results.append(_result(entry, "Metal2", falling, width * _limit("Metal2"),
                                   where=f"{what} {number + 1}, {width:.3f} um", group=entry["exit_group"],
                                   source="fixed"))
    return results


EVALUATE = {"vias": _vias, "cut": _cut, "run": _run, "fingers": _fingers}


# CHECK
def evaluate(shapes, items):
    """Every level of every item, with its current per mA of terminal current and its drawn capacity."""
    results = []
    for entry in items:
        checked(entry)
        try:
            results.extend(EVALUATE[entry["kind"]](shapes, entry))
        except (KeyError, TypeError, IndexError, ValueError) as error:
            if isinstance(error, CurrentError):
                raise
            raise CurrentError(f"path item {entry['label']!r} is garbled: {error!r}") from None
    return results


def judge(results, currents, rms=None):
    """Each level at the terminal currents CURRENTS (mA): the current it carries, whether it holds, and its RMS.

    RMS (mA per terminal or per key that an item names) is carried along at the level's share and never held,
    and a level whose RMS is not given gets None.
    """
    rms = {} if rms is None else rms
    judged = []
    for result in results:
        terminal = result["terminal"]
        if terminal not in currents:
            raise CurrentError(f"no current is given for terminal {terminal}")
        if not positive(currents[terminal]):
            raise CurrentError(f"current of {terminal} is {short(currents[terminal])}, "
                               "not a finite positive number of mA")
        key = result.get("rms") or terminal
        if result.get("rms") and key not in rms:
            raise CurrentError(f"{result['label']}: no RMS current is given for {key}")
        if key in rms and not positive(rms[key]):
            raise CurrentError(f"RMS current of {key} is {short(rms[key])}, not a finite positive number of mA")
        carried = result["unit"] * currents[terminal]
        judged.append(dict(result, current_ma=carried, holds=carried <= result["capacity_ma"] + 1e-9,
                           rms_ma=result["unit"] * rms[key] if key in rms else None))
    return judged


def overloaded(results, select=None):
    """Of the failing levels that SELECT takes, the one loaded furthest past its capacity; None if all hold."""
    failed = [result for result in results if not result["holds"] and (select is None or select(result))]
    if not failed:
        return None
    return max(failed, key=lambda result: result["current_ma"] / max(result["capacity_ma"], 1e-12))


def largest(results, select=None):
    """The largest current of each terminal that every selected level carries, and the level that sets it."""
    best = {}
    for result in results:
        if select and not select(result) or result["unit"] <= 0:
            continue
        value = result["capacity_ma"] / result["unit"]
        terminal = result["terminal"]
        if terminal not in best or value < best[terminal][0]:
            best[terminal] = (value, result)
    return best


def resistance(shapes, elements):
    """Series resistance of a path in ohms, each element counted WEIGHT times."""
    total = 0.0
    for element in elements:
        checked(element)
        if element["kind"] not in ("vias", "run"):
            raise CurrentError(f"{element['label']}: only vias and runs have a resistance")
        weight = element.get("weight")
        if not positive(weight):
            raise CurrentError(f"{element['label']}: weight {short(weight)} must be a finite positive number")
        total += weight * EVALUATE[element["kind"]](shapes, element)[0]["ohm"]
    return total
