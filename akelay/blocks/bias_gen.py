"""The bias generator of the PA core: bandgap reference, replica loop with the VT buffer, and the VB2 buffer.

Only the netlist is built here; every device comes from a primitive, so the layout can place the same cells.
"""

from .. import kit, route, router
from ..cell import Cell
from ..primitives.guard_ring import NTAP_MIN_MARGIN, draw_ring
from ..primitives.hbt_array import hbt_array
from ..primitives.mim_array import mim_array
from ..primitives.mirror import mirror
from ..primitives.mos_pair import mos_pair
from ..primitives.rppd_array import rppd_array

PORTS = ["VDD33", "VPA", "VT", "VB2", "GND"]

# UNIT CURRENT SOURCE on PG, 25 uA at typ and 27 C (IU = VBG / RREF)
UNIT_W, UNIT_L = 10.0, 2.0

# RREF and ROFF segments, trimmed by simulation on the extracted core at typ and 27 C (bias_dc): RREF so that
# Q1 rests at 5.67 mA, ROFF so that VB2 sits at 1.400 V, the value that rests MID at 0.6185 V (doc/pa_sp.md)
RREF_L = 20.39
ROFF_L = 9.78
ROFF_SEGMENTS = 5

# REPLICA: one npn13G2v Nx 1 le 5 um against Q1's 16 emitters; 15 units of IU
REPLICA_UNITS = (1, 8, 7)   # nmos bias reference, then the replica's collector twice


def bias_gen(name="bias_gen"):
    cell = Cell(name, PORTS)
    count, records = {}, []

    def place(prefix, child, nets):
        count[prefix] = count.get(prefix, 0) + 1
        records.append((f"{prefix}{count[prefix]}", child, nets))

    def pmos(w, l, units, fingers=1):
        return mirror("pmos", w=w, l=l, units=units, fingers=fingers)

    def nmos(w, l, units, fingers=1):
        return mirror("nmos", w=w, l=l, units=units, fingers=fingers)

    def npn(device, le):
        return hbt_array(device, nx=1, count=1, le=le, current_ma=1.0, base_current_ma=0.1,
                         emitter_metal="Metal3", collector_metal="Metal3", base_metal="Metal2")

    def resistor(w, l, segments):
        return rppd_array(w=w, l=l, segments=segments, mode="series", current_ma=0.1)

    _reference(cell, place, pmos, nmos, resistor)

    # NMOS BIAS LINE and the sinks it feeds: replica follower, VT, class-AB chain
    place("MP", pmos(UNIT_W, UNIT_L, REPLICA_UNITS), ["PG", "nb", "rc", "rc", "VDD33", "VDD33"])
    place("MN", nmos(4.0, 2.0, (1, 1, 8, 1)), ["nb", "nb", "vb1", "VT", "pgt", "GND", "GND"])

    # REPLICA LOOP
    # The follower drives the replica's base directly, so no large capacitor sits inside the loop; the loop
    # is compensated at the replica's collector.
    place("Q", npn("npn13G2v", 5.0), ["rc", "vb1", "GND", "GND"])
    place("MN", nmos(10.0, 1.0, (1,)), ["rc", "VDD33", "vb1", "GND"])
    place("C", mim_array(units=4, unit=30.0, columns=2), ["rc", "GND"])

    # VT BUFFER
    # VB1 reaches the OTA through an RC, which keeps the OTA's kickback off the replica's base.
    place("R", resistor(1.0, 10.0, 4), ["vb1", "vb1f", "GND"])
    place("C", mim_array(units=1, unit=25.0), ["vb1f", "GND"])
    _ota(cell, place, pmos, nmos, "t", fb="VT", ref="vb1f", out="ngt", stage2=4, miller_units=4)
    place("MN", nmos(10.0, 0.45, (4,), fingers=8), ["ngt", "VPA", "VT", "GND"])

    # VB2 REFERENCE: one VBE of a second replica plus IU x ROFF
    place("R", resistor(1.0, ROFF_L, ROFF_SEGMENTS), ["vref2", "d2", "GND"])
    place("Q", npn("npn13G2v", 5.0), ["d2", "d2", "GND", "GND"])

    # VB2 BUFFER
    # Class AB: the nmos follower has its drain on VPA, so Q2's base current comes from the PA supply, and the
    # pmos follower sinks. The diode pair MND/MPD sets the idle current at 16 and 8 times the chain current.
    _ota(cell, place, pmos, nmos, "b", fb="VB2", ref="vref2", out="ng", stage2=2, miller_units=3, extra="vref2")
    place("MN", nmos(10.0, 0.45, (1,), fingers=8), ["ng", "ng", "xab", "GND"])
    place("MP", pmos(10.0, 0.45, (1,), fingers=4), ["pgt", "pgt", "xab", "xab"])
    place("MN", nmos(10.0, 0.45, (16,), fingers=8), ["ng", "VPA", "VB2", "GND"])
    place("MP", pmos(10.0, 0.45, (8,), fingers=4), ["pgt", "GND", "VB2", "VB2"])

    at, rings = _floorplan(cell, {name: child for name, child, _ in records})
    for name, child, nets in records:
        cell.instance(name, child, nets, at=at[name])
    _wire(cell, records, at, rings)
    return cell


def _ota(cell, place, pmos, nmos, tag, fb, ref, out, stage2, miller_units, extra=None):
    """Two-stage OTA with a pmos input pair; OUT falls when FB rises."""
    tail, a, b = f"tail{tag}", f"a{tag}", f"b{tag}"
    units = (2, 4, 2) if extra else (2, 4)
    nets = ["PG", tail, out] + ([extra] if extra else []) + ["VDD33", "VDD33"]
    place("MP", pmos(UNIT_W, UNIT_L, units), nets)
    place("MP", mos_pair("pmos", w=10.0, l=2.0, fingers=2), [a, fb, b, ref, tail, tail])
    place("MN", nmos(4.0, 2.0, (1, 1)), [a, a, b, "GND", "GND"])
    place("MN", nmos(4.0, 2.0, (stage2,)), [b, out, "GND", "GND"])
    place("C", mim_array(units=miller_units, unit=30.0), [out, b])


def _reference(cell, place, pmos, nmos, resistor):
    """Bandgap (one npn13G2 against eight), start-up, and the loop that forces VBG across RREF onto PG."""
    def diodes(count):
        return hbt_array("npn13G2", nx=1, count=count, le=0.9, current_ma=0.5, base_current_ma=0.05,
                         emitter_metal="Metal3", collector_metal="Metal3", base_metal="Metal2")

    # BANDGAP CORE
    place("Q", diodes(1), ["x", "x", "GND", "GND"])
    place("Q", diodes(8), ["z", "z", "GND", "GND"])
    place("R", resistor(2.0, 10.0, 2), ["y", "z", "GND"])      # R1, PTAT
    place("R", resistor(2.0, 8.2, 16), ["vbg", "x", "GND"])    # R2 of branch A
    place("R", resistor(2.0, 8.2, 16), ["vb", "y", "GND"])     # R2 of branch B
    place("MP", pmos(4.0, 5.0, (1, 4, 4)), ["pb", "t", "vbg", "vb", "VDD33", "VDD33"])

    # TAIL BIAS from VDD33 through RB, never from the core, because a tail that grows with the core current
    # lets the loop hold a second state with VBG near VDD33
    place("R", resistor(0.5, 30.0, 16), ["VDD33", "nbr", "GND"])
    place("MN", nmos(2.0, 2.0, (1, 1, 1)), ["nbr", "nbr", "tail1", "tail2", "GND", "GND"])

    # BANDGAP OTA
    place("MN", mos_pair("nmos", w=10.0, l=2.0, fingers=2), ["o1", "vb", "pb", "vbg", "tail1", "GND"])
    place("MP", pmos(4.0, 4.0, (1, 1)), ["o1", "o1", "pb", "VDD33", "VDD33"])

    # START-UP: t stays low while the core is off, and the injector then feeds VBG
    place("MN", nmos(0.3, 5.0, (1,)), ["nbr", "t", "s1", "GND"])
    place("MN", nmos(0.3, 5.0, (1,)), ["nbr", "s1", "s2", "GND"])
    place("MN", nmos(0.3, 5.0, (1,)), ["nbr", "s2", "GND", "GND"])
    place("MP", pmos(0.3, 5.0, (1,)), ["t", "vbg", "VDD33", "VDD33"])

    # REFERENCE CURRENT LOOP
    place("MN", mos_pair("nmos", w=2.0, l=5.0, fingers=2), ["o2", "vr", "PG", "vbg", "tail2", "GND"])
    place("MP", pmos(2.0, 2.0, (1, 1)), ["o2", "o2", "PG", "VDD33", "VDD33"])
    place("MP", pmos(UNIT_W, UNIT_L, (1,)), ["PG", "vr", "VDD33", "VDD33"])
    place("C", mim_array(units=1, unit=30.0), ["PG", "VDD33"])
    place("R", resistor(2.0, RREF_L, 16), ["vr", "GND", "GND"])


# FLOORPLAN
# Rows of each group, lowest first. The groups stand in bands: capacitors at the bottom, then the
# resistors beside the bandgap diodes and the replica pair (the bias mirror), the nmos, and on top
# the pmos of VDD33 beside the four pmos that sit in wells of their own.
CAPACITORS = ["C1", "C3", "C2", "C4", "C5"]
RESISTORS = [["R5", "R2", "R3", "R4", "R1", "R6", "R7"]]
BANDGAP = [["Q2", "Q1"]]
MIRROR = [["Q3", "Q4"]]
NMOS = [["MN7", "MN8", "MN6", "MN2", "MN1", "MN9", "MN10", "MN3", "MN4", "MN5"],
        ["MN15", "MN11", "MN14", "MN12", "MN13"]]
PMOS = [["MP9", "MP7", "MP3", "MP4", "MP5"], ["MP1", "MP6", "MP2"]]
WELLS = {"MP8": "tailt", "MP10": "tailb", "MP11": "xab", "MP12": "VB2"}

GAP = 2.0            # between cells of a row and between rows
BAND_GAP = 8.0       # between bands, where most tracks run
CAP_GAP = 6.0
RING_WIDTH = 1.0
RING_MARGIN = 1.0
WELL_SPACE = 4.0     # between ntap rings of different nets, NBL.c with room
PTAP_AROUND_NTAP = 2.0


def _size(child):
    (x0, y0), (x1, y1) = child.bbox()
    return x1 - x0, y1 - y0


def _rows(children, rows, origin):
    """Place ROWS of cells left to right, rows upward from ORIGIN; returns positions and the bounding box."""
    at, x_start, y = {}, origin[0], origin[1]
    right = x_start
    for row in rows:
        x, height = x_start, 0.0
        for name in row:
            (x0, y0), _ = children[name].bbox()
            width, tall = _size(children[name])
            at[name] = (kit.snap(x - x0), kit.snap(y - y0))
            x += width + GAP
            height = max(height, tall)
        right = max(right, x - GAP)
        y += height + GAP
    return at, ((origin[0], origin[1]), (right, y - GAP))


def _grow(box, by):
    (x0, y0), (x1, y1) = box
    return ((kit.snap(x0 - by), kit.snap(y0 - by)), (kit.snap(x1 + by), kit.snap(y1 + by)))


def _shift(box, dx, dy):
    (x0, y0), (x1, y1) = box
    return ((kit.snap(x0 + dx), kit.snap(y0 + dy)), (kit.snap(x1 + dx), kit.snap(y1 + dy)))


def _ntap(cell, inner_box, net, rings, group):
    """An ntap ring around INNER_BOX with NWell under all it holds; returns its outer box."""
    inner = _grow(inner_box, NTAP_MIN_MARGIN)
    outer = draw_ring(cell, inner, RING_WIDTH, "ntap")
    cell.rect(kit.NWELL, _grow(inner, kit.NWELL_TAP_ENCLOSURE))
    rings.append({"kind": "ntap", "net": net, "inner": inner, "outer": outer, "group": group})
    return outer


def _ptap(cell, inner_box, margin, rings, name):
    inner = _grow(inner_box, margin)
    outer = draw_ring(cell, inner, RING_WIDTH, "ptap")
    rings.append({"kind": "ptap", "net": "GND", "inner": inner, "outer": outer, "group": name})
    return outer


def _floorplan(cell, children):
    at, rings = {}, []
    ring_pad = RING_MARGIN + RING_WIDTH

    # CAPACITORS
    x = 0.0
    for name in CAPACITORS:
        (x0, y0), _ = children[name].bbox()
        at[name] = (kit.snap(x - x0), kit.snap(-y0))
        x += _size(children[name])[0] + CAP_GAP
    top = max(_size(children[name])[1] for name in CAPACITORS)

    # RESISTORS, BANDGAP DIODES AND BIAS MIRROR
    y = kit.snap(top + BAND_GAP + ring_pad)
    x = ring_pad
    for rows, ring in ((RESISTORS, "resistors"), (BANDGAP, "bandgap"), (MIRROR, "mirror")):
        placed, box = _rows(children, rows, (x, y))
        at.update(placed)
        outer = _ptap(cell, box, RING_MARGIN, rings, ring)
        x = kit.snap(outer[1][0] + GAP + ring_pad)
    top = max(ring["outer"][1][1] for ring in rings)

    # NMOS
    y = kit.snap(top + BAND_GAP + ring_pad)
    placed, box = _rows(children, NMOS, (ring_pad, y))
    at.update(placed)
    top = _ptap(cell, box, RING_MARGIN, rings, "nmos")[1][1]

    # PMOS OF VDD33, in one well
    around = NTAP_MIN_MARGIN + RING_WIDTH + PTAP_AROUND_NTAP + ring_pad
    y = kit.snap(top + BAND_GAP + around)
    placed, box = _rows(children, PMOS, (around, y))
    at.update(placed)
    outer = _ntap(cell, box, "VDD33", rings, "pmos")
    right = _ptap(cell, outer, PTAP_AROUND_NTAP, rings, "pmos")[1][0]

    # PMOS IN WELLS OF THEIR OWN
    x = kit.snap(right + GAP + around)
    boxes = []
    for name, net in WELLS.items():
        placed, box = _rows(children, [[name]], (x, y))
        at.update(placed)
        outer = _ntap(cell, box, net, rings, "wells")
        boxes.append(outer)
        x = kit.snap(outer[1][0] + WELL_SPACE + NTAP_MIN_MARGIN + RING_WIDTH)
    hull = ((min(b[0][0] for b in boxes), min(b[0][1] for b in boxes)),
            (max(b[1][0] for b in boxes), max(b[1][1] for b in boxes)))
    _ptap(cell, hull, PTAP_AROUND_NTAP, rings, "wells")
    return at, rings


# WIRING
# DC current of the landings that carry more than a bias current: the followers' drains and sources
# at full drive and the pull-down's sink, 1.25 times the bias_load and pa_tran figures
LANDING_MA = {("MN11", "D0"): 4.7, ("MN15", "D0"): 4.7, ("MP12", "S"): 2.5, ("MP12", "D0"): 2.5,
              ("MN15", "S"): 2.5, ("Q3", "E"): 4.3}
TRACK_WIDTH = {"VPA": 2.4, "VB2": 1.3, "GND": 2.2, "VDD33": 1.0}
SENSED = {"VT": ("MN11.S", "MP8.G1"), "VB2": ("MN15.S", "MP10.G1")}
KELVIN_GAP = 2.0
PORT_HALF = 2.0      # half the width of the VB2 and VT pins on the middle of their straps
TAB = 3.0            # TopMetal1 tab of a capacitor's top plate, and the stack under it
TAB_CLEAR = 1.5      # from the tab's stack to the Metal5 sheet
SHORT_PIN = 3.0


def _moved(box, at):
    (x0, y0), (x1, y1) = box
    return ((kit.snap(x0 + at[0]), kit.snap(y0 + at[1])), (kit.snap(x1 + at[0]), kit.snap(y1 + at[1])))


def _tab(cell, child, at):
    """TopMetal1 from the top plate past the Metal5 sheet, down to Metal3; returns the Metal3 box."""
    (tx0, _), (tx1, ty1) = _moved(child.plates["PLUS"], at)
    (_, _), (_, sy1) = _moved(child.plates["MINUS"], at)
    x0 = kit.snap(tx0 + 2.0)
    stack = ((x0, kit.snap(sy1 + TAB_CLEAR)), (kit.snap(x0 + TAB), kit.snap(sy1 + TAB_CLEAR + TAB)))
    cell.rect(kit.TOPMETAL1, ((x0, kit.snap(ty1 - 2.0)), stack[1]))
    route.via_stack(cell, stack, "Metal3", "TopMetal1")
    return stack


def _wire(cell, records, at, rings):
    terminals, pins = {}, []
    group = {name: "capacitors" for name in CAPACITORS}
    for rows, key in ((RESISTORS, "resistors"), (BANDGAP, "bandgap"), (MIRROR, "mirror"), (NMOS, "nmos"),
                      (PMOS, "pmos"), ([list(WELLS)], "wells")):
        group.update({name: key for row in rows for name in row})
    for name, child, nets in records:
        if name.startswith("C"):
            stack = _tab(cell, child, at[name])
            pins.append(("Metal3", stack, nets[0]))
            terminals.setdefault(nets[0], []).append(router.Terminal(nets[0], "Metal3", stack, label=f"{name}.PLUS"))
            minus = next(pin for pin in child.pins if pin["name"] == "MINUS")
            box = _moved(minus["box"], at[name])
            pins.append((minus["metal"], box, nets[1]))
            terminals.setdefault(nets[1], []).append(router.Terminal(nets[1], minus["metal"], box,
                                                                     label=f"{name}.MINUS"))
            continue
        port_net = dict(zip(child.ports, nets))
        for pin in child.pins:
            net = port_net[pin["name"]]
            box = _moved(pin["box"], at[name])
            pins.append((pin["metal"], box, net))
            current = LANDING_MA.get((name, pin["name"]), 0.0)
            terminals.setdefault(net, []).append(router.Terminal(net, pin["metal"], box, current,
                                                                 label=f"{name}.{pin['name']}"))
    for ring in rings:
        (ox0, _), (ox1, oy1) = ring["outer"]
        box = ((kit.snap(ox0 + 2.0), kit.snap(oy1 - RING_WIDTH)), (kit.snap(ox1 - 2.0), oy1))
        pins.append(("Metal1", box, ring["net"]))
        terminals.setdefault(ring["net"], []).append(router.Terminal(ring["net"], "Metal1", box,
                                                                     label=f"{ring['group']}.ring"))

    obstacles = router.obstacles_from(cell.layout, pins)
    # a short pin keeps one column above its middle for its own net
    for terminal in (terminal for members in terminals.values() for terminal in members):
        (px0, py0), (px1, py1) = terminal.box
        if terminal.metal in ("Metal1", "Metal2") and px1 - px0 < SHORT_PIN:
            middle = kit.snap((px0 + px1) / 2)
            terminal.slot = middle
            half = router.WIDTH / 2 + router.SPACE
            obstacles.reserve(((middle - half, py0 - router.SPACE), (middle + half, py1 + router.SPACE)), terminal.net)
    (x0, y0), (x1, y1) = cell.bbox()
    wiring = router.Router(cell, obstacles, ((x0, y0 - 10.0), (x1, y1 + 10.0)), pins)
    # KELVIN SENSE: each buffer's OTA reads its output on the follower's own strap, on a wire of its own,
    # so that the bias sink's current on that net sets no offset
    # The port is pinned on the middle of the strap, where the OTA reads it, so the strap's own drop to the
    # load lies inside the loop.
    for net, (output, sense) in SENSED.items():
        members = terminals[net]
        out = next(terminal for terminal in members if terminal.label == output)
        gate = next(terminal for terminal in members if terminal.label == sense)
        others = [terminal.centre()[0] for terminal in members if terminal not in (out, gate)]
        (ox0, oy0), (ox1, oy1) = out.box
        third = (ox1 - ox0) / 3
        read = ((kit.snap(ox0 + third), oy0), (kit.snap(ox1 - third), oy1))
        if sum(others) / len(others) < (ox0 + ox1) / 2:
            rest = ((ox0, oy0), (kit.snap(ox0 + third - KELVIN_GAP), oy1))
        else:
            rest = ((kit.snap(ox1 - third + KELVIN_GAP), oy0), (ox1, oy1))
        mark = obstacles.mark()
        wiring.route(net, [router.Terminal(net, out.metal, read, label=f"{output} sense"), gate])
        # the rest of the net keeps its spacing from the sense wire, which must not carry its current
        obstacles.rename(mark, net, f"{net} sense")
        members.remove(gate)
        members[members.index(out)] = router.Terminal(net, out.metal, rest, out.current_ma, label=output)

    order = sorted(terminals, key=lambda net: (net not in TRACK_WIDTH, -len(terminals[net]), net))
    for net in order:
        width = TRACK_WIDTH.get(net, router.WIDTH)
        clusters = {}
        for terminal in terminals[net]:
            key = terminal.label.split(".")[0]
            clusters.setdefault(group.get(key, key), []).append(terminal)
        joined = []
        for members in clusters.values():
            if len(members) == 1 or len(clusters) == 1:
                joined += members
                continue
            track = wiring.route(net, members, width=width)
            joined.append(router.Terminal(net, "Metal4", track, label=f"{net} track"))
            joined[-1].columns = wiring.columns[track]
        track = wiring.route(net, joined, width=width)
        if net not in PORTS:
            cell.label(net, "Metal4", track)

    # PORTS: the followers' own straps carry the large currents, so VPA, VB2 and VT are pinned on them
    def strap(name, port):
        child = next(child for record, child, _ in records if record == name)
        return _moved(child.straps[port], at[name])

    def middle(box):
        (x0, y0), (x1, y1) = box
        centre = kit.snap((x0 + x1) / 2)
        return ((kit.snap(centre - PORT_HALF), y0), (kit.snap(centre + PORT_HALF), y1))

    cell.pin("VPA", "Metal2", strap("MN15", "D0"))
    cell.pin("VB2", "Metal2", middle(strap("MN15", "S")))
    cell.pin("VT", "Metal2", middle(strap("MN11", "S")))
    (tx0, ty0), (tx1, ty1) = wiring.tracks["VDD33"][0]
    cell.pin("VDD33", "Metal4", ((tx0, ty0), (kit.snap(tx0 + 4.0), ty1)))
    # GND is pinned on the replica's emitter, the point that Q1's emitters must share for its current to hold
    replica = next(child for record, child, _ in records if record == "Q3")
    cell.pin("GND", "Metal3", _moved(next(pin["box"] for pin in replica.pins if pin["name"] == "E"), at["Q3"]))
