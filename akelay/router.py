"""Track router of a block: a Metal3 column from every pin to one Metal4 track per net."""

import math

import numpy as np

from . import kit, route

PITCH = 0.6          # of the column and track grid
WIDTH = 0.3          # least column and track width
VIA_ROW = kit.snap(kit.VIA_SIZE["Via2"] + 2 * max(kit.VIA_ENCLOSURE["Via2"]))
VIA_PITCH = kit.VIA_SIZE["Via2"] + kit.VIA_SPACE["Via2"]
SPACE = 0.25         # Metal1 to Metal4, narrow lines (M2.e 0.24 included)
WIDE_SPACE = 0.65    # beside a line wider than 10 um (Mn.f)
TRACK_REACH = 40.0   # how far a track of a group may be drawn on to meet its joining column
PAD_AREA = 0.15      # a little over the 0.144 um2 of M2.d and Mn.d
ROUTED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")


class RouteError(ValueError):
    pass


# OBSTACLES
class Obstacles:
    """Boxes on each metal with the net they belong to (None where the net is unknown)."""

    def __init__(self):
        self.boxes = {metal: [] for metal in ROUTED}
        self.nets = {metal: [] for metal in ROUTED}
        self.arrays = {}
        self.reserved = []   # Metal3 over short pins, kept for their own net and never drawn

    def reserve(self, box, net):
        self.reserved.append((box, net))

    def mark(self):
        return {metal: len(nets) for metal, nets in self.nets.items()}

    def rename(self, mark, net, name):
        """Give the shapes of NET added since MARK the net NAME, so that NET keeps its spacing from them."""
        for metal, count in mark.items():
            self.nets[metal][count:] = [name if owner == net else owner for owner in self.nets[metal][count:]]
            self.arrays.pop(metal, None)

    def add(self, metal, box, net):
        (x0, y0), (x1, y1) = box
        self.boxes[metal].append((x0, y0, x1, y1))
        self.nets[metal].append(net)
        self.arrays.pop(metal, None)

    def _array(self, metal):
        if metal not in self.arrays:
            boxes = np.array(self.boxes[metal], dtype=float).reshape(-1, 4)
            self.arrays[metal] = (boxes, np.array(self.nets[metal], dtype=object))
        return self.arrays[metal]

    def clear(self, metal, box, net):
        """True when BOX on METAL keeps its space to every shape of another net and touches or clears its own."""
        boxes, nets = self._array(metal)
        (x0, y0), (x1, y1) = box
        if metal == "Metal3" and any(other != net and rx0 < x1 and x0 < rx1 and ry0 < y1 and y0 < ry1
                                     for ((rx0, ry0), (rx1, ry1)), other in self.reserved):
            return False
        if not len(boxes):
            return True
        gap_x, gap_y, space = _gaps(boxes, box)
        near = (gap_x < space - 1e-9) & (gap_y < space - 1e-9)
        own = nets == net if net is not None else np.zeros(len(nets), dtype=bool)
        return not np.any(near & ~own)

    def gaps(self, metal, box, net):
        """Boxes that close the gaps under the spacing rule between BOX and the shapes of its own net."""
        boxes, nets = self._array(metal)
        if not len(boxes) or net is None:
            return []
        (x0, y0), (x1, y1) = box
        gap_x, gap_y, space = _gaps(boxes, box)
        near = (gap_x < space - 1e-9) & (gap_y < space - 1e-9) & ((gap_x > 1e-9) | (gap_y > 1e-9))
        fillers = []
        for index in np.where(near & (nets == net))[0]:
            bx0, by0, bx1, by1 = boxes[index]
            fx0, fx1 = sorted((max(x0, bx0), min(x1, bx1))) if gap_x[index] <= 1e-9 else sorted((min(x1, bx1), max(x0, bx0)))
            fy0, fy1 = sorted((max(y0, by0), min(y1, by1))) if gap_y[index] <= 1e-9 else sorted((min(y1, by1), max(y0, by0)))
            if fx1 - fx0 > 1e-9 and fy1 - fy0 > 1e-9:
                fillers.append(((fx0, fy0), (fx1, fy1)))
        return fillers


def _gaps(boxes, box):
    """Gaps along x and y from BOX to each of BOXES, and the spacing that each pair needs."""
    (x0, y0), (x1, y1) = box
    gap_x = np.maximum(boxes[:, 0] - x1, x0 - boxes[:, 2])
    gap_y = np.maximum(boxes[:, 1] - y1, y0 - boxes[:, 3])
    widest = np.maximum(np.minimum(boxes[:, 2] - boxes[:, 0], boxes[:, 3] - boxes[:, 1]), min(x1 - x0, y1 - y0))
    return gap_x, gap_y, np.where(widest > 10.0, WIDE_SPACE, SPACE)


def obstacles_from(layout, pins):
    """Every metal shape of LAYOUT flattened, with the net of the pin box that holds it.

    PINS is a list of (metal, box, net) of the placed instances.
    """
    found = Obstacles()
    for metal in ROUTED:
        layer, datatype = kit.METAL_LAYER[metal]
        own = [(box, net) for pin_metal, box, net in pins if pin_metal == metal]
        for polygon in layout.get_polygons(layer=layer, datatype=datatype):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            # metal that overlaps a pin is the pin's net
            nets = {pin_net for ((px0, py0), (px1, py1)), pin_net in own
                    if px0 < x1 - 1e-6 and x0 < px1 - 1e-6 and py0 < y1 - 1e-6 and y0 < py1 - 1e-6}
            found.add(metal, ((x0, y0), (x1, y1)), nets.pop() if len(nets) == 1 else None)
    return found


# TERMINALS
class Terminal:
    """One pin of a net: METAL, BOX, and the DC current that its landing carries."""

    def __init__(self, net, metal, box, current_ma=0.0, label=""):
        if metal not in ROUTED:
            raise RouteError(f"{label or net}: a pin on {metal} is not routed")
        self.net, self.metal, self.box, self.current_ma, self.label = net, metal, box, current_ma, label
        self.vias = route.vias_needed(current_ma, "Via2") if current_ma > 0 else 1
        self.columns = []
        self.slot = None

    def centre(self):
        (x0, y0), (x1, y1) = self.box
        return (x0 + x1) / 2, (y0 + y1) / 2


def _grid(value):
    return round(round(value / PITCH) * PITCH, 6)


def _snap_box(box):
    (x0, y0), (x1, y1) = box
    return ((kit.snap(x0), kit.snap(y0)), (kit.snap(x1), kit.snap(y1)))


class Router:
    def __init__(self, cell, obstacles, area, pins=()):
        self.cell = cell
        self.pins = list(pins)
        self.obstacles = obstacles
        self.area = area
        self.tracks = {}
        self.columns = {}
        self.cuts = {}

    # LANDINGS of one terminal at column X: the centre of the pad, the shapes below Metal3 and the vias
    def landings(self, terminal, x, width):
        (px0, py0), (px1, py1) = terminal.box
        half = width / 2
        reach = TRACK_REACH if terminal.metal == "Metal4" else 0.0
        if x - half < px0 - reach - 1e-9 or x + half > px1 + reach + 1e-9:
            return []
        middle = (py0 + py1) / 2
        if terminal.metal == "Metal3":
            return [(middle, [], [])]
        if terminal.metal == "Metal4":
            # a track may be drawn longer to reach a free column
            pad = ((x - half, py0), (x + half, py1))
            stub = ((min(x - half, px0), py0), (max(x + half, px1), py1))
            if any(abs(x - column) < 1e-6 for column in terminal.columns):
                return [(middle, [("Metal3", pad)], [])]
            return [(middle, [("Metal4", stub), ("Metal3", pad)], [("Via3", pad)])]
        # a pin thinner than a via row gets a pad of its own metal, grown up or down
        if py1 - py0 >= VIA_ROW - 1e-9:
            centres = [middle]
        else:
            centres = [py0 + VIA_ROW / 2, py1 - VIA_ROW / 2]
        found = []
        for y in centres:
            pad = ((x - half, y - VIA_ROW / 2), (x + half, y + VIA_ROW / 2))
            stretched = pad
            if width * VIA_ROW < PAD_AREA:
                long = PAD_AREA / VIA_ROW / 2
                stretched = ((x - long, y - VIA_ROW / 2), (x + long, y + VIA_ROW / 2))
            own = [(terminal.metal, pad)] if py1 - py0 < VIA_ROW - 1e-9 else []
            if terminal.metal == "Metal1":
                found.append((y, own + [("Metal2", stretched), ("Metal3", pad)], [("Via1", pad), ("Via2", pad)]))
            elif terminal.metal == "Metal2":
                found.append((y, own + [("Metal3", pad)], [("Via2", pad)]))
            else:
                found.append((y, [("Metal4", stretched), ("Metal3", pad)], [("Via4", pad), ("Via3", pad)]))
        return found

    def _column(self, x, y_pin, y_track, width):
        half = width / 2
        low, high = min(y_pin, y_track) - VIA_ROW / 2, max(y_pin, y_track) + VIA_ROW / 2
        short = PAD_AREA / width - (high - low)
        if short > 0:
            low, high = low - short / 2, high + short / 2
        return ((x - half, low), (x + half, high))

    def _try_terminal(self, terminal, y_track, prefer_x):
        (px0, _), (px1, _) = terminal.box
        if terminal.metal == "Metal4":
            px0, px1 = px0 - TRACK_REACH, px1 + TRACK_REACH
        pad = max(WIDTH, route.strap_width(terminal.current_ma, "Metal3"),
                  terminal.vias * VIA_PITCH - kit.VIA_SPACE["Via2"] + 2 * max(kit.VIA_ENCLOSURE["Via2"]))
        pad = kit.snap(math.ceil(pad / kit.GRID) * kit.GRID)
        first, last = px0 + pad / 2, px1 - pad / 2
        if last < first - 1e-9:
            return None
        candidates = []
        x = _grid(first)
        if x < first - 1e-9:
            x = round(x + PITCH, 6)
        while x <= last + 1e-9:
            candidates.append(x)
            x = round(x + PITCH, 6)
        if not candidates:
            candidates = [kit.snap((first + last) / 2)]
        # a track is best left where one of its own columns already meets it
        candidates = [x for x in terminal.columns if first - 1e-9 <= x <= last + 1e-9] + candidates
        if terminal.slot is not None and first - 1e-9 <= terminal.slot <= last + 1e-9:
            candidates.insert(0, terminal.slot)
        (_, py0), (_, py1) = terminal.box
        low, high = min(py0, y_track) - 3.0, max(py1, y_track) + 3.0

        def shadow(x):
            # columns beside the short pin of another net would leave that pin no way out
            return sum(1 for _, ((bx0, by0), (bx1, by1)), net in self.pins
                       if net != terminal.net and bx1 - bx0 < 3.0 and by1 > low and by0 < high
                       and bx0 - 0.7 < x + pad / 2 and x - pad / 2 < bx1 + 0.7)

        candidates.sort(key=lambda value: (value not in terminal.columns, value != terminal.slot, shadow(value),
                                           abs(value - prefer_x)))
        for x in candidates:
            for y_pin, shapes, vias in self.landings(terminal, x, pad):
                column = self._column(x, y_pin, y_track, pad)
                parts = shapes + [("Metal3", column)]
                if all(self.obstacles.clear(metal, _snap_box(box), terminal.net) for metal, box in parts):
                    return x, pad, parts, vias, y_pin
        return None

    def stub(self, terminal, reach=20.0):
        """A column from TERMINAL to a short piece of Metal4 on whichever side is free; a Metal4 terminal."""
        (_, py0), (_, py1) = terminal.box
        middle = (py0 + py1) / 2
        steps = [step * PITCH for step in range(2, int(reach / PITCH))]
        for y_track in [_grid(middle + sign * step) for step in steps for sign in (1, -1)]:
            found = self._try_terminal(terminal, y_track, (terminal.box[0][0] + terminal.box[1][0]) / 2)
            if found is None:
                continue
            x, pad = found[0], found[1]
            half = max(pad, PAD_AREA / VIA_ROW) / 2
            joint = _snap_box(((x - half, y_track - VIA_ROW / 2), (x + half, y_track + VIA_ROW / 2)))
            if not self.obstacles.clear("Metal4", joint, terminal.net):
                continue
            for metal, box in found[2]:
                self.obstacles.add(metal, _snap_box(box), terminal.net)
            self._commit(terminal.net, [found], joint, y_track, record=False)
            made = Terminal(terminal.net, "Metal4", joint, label=f"{terminal.label} stub")
            made.columns = [x]
            return made
        raise RouteError(f"{terminal.label}: no way out within {reach:g} um")

    def route(self, net, terminals, width=WIDTH, window=60.0, stubs=True):
        """Route NET: one Metal4 track and a column from each terminal; returns the track box.

        Where no one track serves every terminal, each terminal first gets a stub on its free side.
        """
        try:
            return self._route(net, terminals, width, window)
        except RouteError:
            if not stubs:
                raise
        stubbed = [terminal if terminal.metal == "Metal4" else self.stub(terminal) for terminal in terminals]
        return self._route(net, stubbed, width, window)

    def _route(self, net, terminals, width, window):
        if len(terminals) < 2:
            raise RouteError(f"{net}: {len(terminals)} terminal, nothing to route")
        centres = [terminal.centre() for terminal in terminals]
        prefer_x = sum(x for x, _ in centres) / len(centres)
        (ax0, ay0), (ax1, ay1) = self.area
        ys = [y for _, y in centres]
        low, high = max(ay0, min(ys) - window), min(ay1, max(ys) + window)
        candidates = []
        y = _grid(low)
        while y <= high:
            candidates.append(y)
            y = round(y + PITCH, 6)
        candidates.sort(key=lambda value: (sum(abs(value - y) for y in ys), value))
        blocked = {}
        for y_track in candidates:
            placed = []
            for terminal in terminals:
                found = self._try_terminal(terminal, y_track, prefer_x)
                if found is None:
                    blocked[terminal.label] = blocked.get(terminal.label, 0) + 1
                    break
                placed.append(found)
                # later terminals of the net may touch this one
                for metal, box in found[2]:
                    self.obstacles.add(metal, _snap_box(box), net)
            else:
                half = width / 2
                track = ((min(x - pad / 2 for x, pad, *_ in placed), y_track - half),
                         (max(x + pad / 2 for x, pad, *_ in placed), y_track + half))
                (tx0, ty0), (tx1, ty1) = track
                short = PAD_AREA / (ty1 - ty0) - (tx1 - tx0)
                if short > 0:
                    track = ((tx0 - short / 2, ty0), (tx1 + short / 2, ty1))
                track = _snap_box(track)
                if self.obstacles.clear("Metal4", track, net):
                    self._commit(net, placed, track, y_track)
                    return track
                blocked["its track"] = blocked.get("its track", 0) + 1
            self._forget(net, placed)
        worst = ", ".join(f"{label} {count}" for label, count in sorted(blocked.items(), key=lambda item: -item[1])[:4])
        raise RouteError(f"{net}: no track between y {low:g} and {high:g} um reaches every terminal "
                         f"(blocked most often: {worst})")

    def _forget(self, net, placed):
        """Take back the trial shapes of PLACED, newest first."""
        for found in reversed(placed):
            for metal, _ in reversed(found[2]):
                self.obstacles.boxes[metal].pop()
                self.obstacles.nets[metal].pop()
                self.obstacles.arrays.pop(metal, None)

    def _joined(self, via, box):
        """True when a cut already drawn lies within the array spacing of BOX.

        Metal of another net cannot come that near, so such a cut joins the two levels of this net there.
        """
        (x0, y0), (x1, y1) = box
        size, space = kit.VIA_SIZE[via], kit.VIA_SPACE[via]
        return any(x0 - space - size < x < x1 + space and y0 - space - size < y < y1 + space
                   for x, y in self.cuts.get(via, []))

    def _draw(self, metal, box, net):
        """Draw BOX, and close any gap below the spacing rule to a shape of its own net."""
        self.cell.rect(kit.METAL_LAYER[metal], box)
        for filler in self.obstacles.gaps(metal, box, net):
            self.cell.rect(kit.METAL_LAYER[metal], _snap_box(filler))
            self.obstacles.add(metal, _snap_box(filler), net)

    def _commit(self, net, placed, track, y_track, record=True):
        cell = self.cell
        for x, pad, parts, vias, _ in placed:
            for metal, box in parts:
                self._draw(metal, _snap_box(box), net)
            for via, box in vias:
                if route.via_array(cell, via, _snap_box(box), self.cuts.setdefault(via, [])) < 1 \
                        and not self._joined(via, _snap_box(box)):
                    raise RouteError(f"{net}: no {via} fits at x {x:g}")
            joint = ((x - pad / 2, y_track - VIA_ROW / 2), (x + pad / 2, y_track + VIA_ROW / 2))
            self._draw("Metal4", _snap_box(joint), net)
            self.obstacles.add("Metal4", _snap_box(joint), net)
            if route.via_array(cell, "Via3", _snap_box(joint), self.cuts.setdefault("Via3", [])) < 1 \
                    and not self._joined("Via3", _snap_box(joint)):
                raise RouteError(f"{net}: no Via3 fits at x {x:g}")
        self._draw("Metal4", track, net)
        self.obstacles.add("Metal4", track, net)
        if record:
            self.tracks.setdefault(net, []).append(track)
            self.columns[track] = [x for x, *_ in placed]
