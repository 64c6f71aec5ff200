"""Guard-ring continuity of a written layout, with the rings that must exist found from its own devices."""

from pathlib import Path

import klayout.db as db

from .. import kit

# The ptap1 and ntap1 PCells leave no point of a drawn ring farther than 0.32 um from a contact in pa_core's
# 2 um ring, at the joins of the PCell pieces by its corners, and 0.22 to 0.29 um in guard_ring's rings of
# 0.3 to 3 um. Distances are taken along x and y, as sizing takes them. A reach a little above the largest
# still fails any stretch of more than 0.8 um without a contact.
REACH_UM = 0.4
GDS_HEADER = b"\x00\x06\x00\x02"
KINDS = ("nmos", "pmos", "HBT", "resistor")
PLURAL = {"nmos": "nmos", "pmos": "pmos", "HBT": "HBTs", "resistor": "resistors"}


class RingError(ValueError):
    pass


class Device:
    def __init__(self, kind, region, where, wells=()):
        self.kind = kind
        self.region = region
        self.box = region.bbox()
        self.where = where
        self.wells = set(wells)


class Ring:
    def __init__(self, kind, polygon, devices, well=None):
        self.kind = kind
        self.polygon = polygon
        self.box = polygon.bbox()
        self.devices = devices
        self.well = well
        self.closed = self.tied = self.nets = None


# LAYOUT
def load(stem):
    """Layout and top cell of STEM.gds, the top cell being named after STEM."""
    stem = Path(stem)
    gds = stem.with_suffix(".gds")
    if not gds.is_file():
        raise RingError(f"{gds} is missing")
    with gds.open("rb") as file:
        head = file.read(len(GDS_HEADER))
    if head != GDS_HEADER:
        raise RingError(f"{gds} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        reason = str(error).splitlines()[0].removesuffix(" in Layout.read")
        raise RingError(f"{gds} is not a readable GDS file: {reason}") from None
    top = layout.cell(stem.name)
    if top is None:
        raise RingError(f"{gds} has no cell {stem.name}")
    return layout, top


def merged(region):
    # Polygons that touch only at a corner stay apart, because a corner carries no current and closes no ring.
    return region.merged(True, 0)


class Shapes:
    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.dbu = layout.dbu
        self.wells = list(self.region(kit.NWELL).each())

    def region(self, *layers):
        found = db.Region()
        for layer in layers:
            index = self.layout.find_layer(*layer)
            if index is not None:
                found += db.Region(self.top.begin_shapes_rec(index))
        return merged(found)

    def parts(self, *layers):
        """Shapes of LAYERS by the instance of the top cell that holds them, or by the top cell itself."""
        found = {}
        for layer in layers:
            index = self.layout.find_layer(*layer)
            if index is None:
                continue
            shapes = self.top.begin_shapes_rec(index)
            while not shapes.at_end():
                shape, path = shapes.shape(), shapes.path()
                holder = self.layout.cell(path[0].cell_inst().cell_index).name if path else self.top.name
                if shape.is_polygon() or shape.is_box() or shape.is_path():
                    found.setdefault(holder, db.Region()).insert(shape.polygon.transformed(shapes.trans()))
                shapes.next()
        return found

    def labels(self, metal):
        """Texts of the top cell alone on the label datatype of METAL."""
        index = self.layout.find_layer(kit.METAL_LAYER[metal][0], kit.LABEL_DATATYPE)
        return db.Texts() if index is None else db.Texts(self.top.shapes(index))

    def um(self, value):
        return value * self.dbu

    def box(self, box):
        return (f"({self.um(box.left):.3f}, {self.um(box.bottom):.3f}) to "
                f"({self.um(box.right):.3f}, {self.um(box.top):.3f})")


def holes(polygon):
    found = db.Region()
    for number in range(polygon.holes()):
        found.insert(db.Polygon(list(polygon.each_point_hole(number))))
    return found


def inside(device, area):
    return (device.region - area).is_empty()


def where(parts, region):
    names = sorted(name for name, part in parts.items() if not part.interacting(region).is_empty())
    return " and ".join(names)


# DEVICES
def devices(shapes):
    """MOS, HBTs and resistors of the flattened layout.

    A MOS is every channel of one kind on one piece of diffusion, so a multi-finger device counts once. An HBT
    is the emitter windows inside one TRANS marker, or one window where no marker is drawn. A resistor is one
    PolyRes polygon.
    """
    found = []
    activ = shapes.region(kit.ACTIV)
    wells = shapes.wells
    well_region = shapes.region(kit.NWELL)

    # MOS
    gates = shapes.parts(kit.GATPOLY)
    channels = merged(shapes.region(kit.GATPOLY) & activ)
    kinds = (("pmos", channels.interacting(well_region)), ("nmos", channels.not_interacting(well_region)))
    for kind, chosen in kinds:
        for diffusion in activ.interacting(chosen).each():
            group = chosen.interacting(db.Region(diffusion))
            holding = [number for number, well in enumerate(wells) if not group.interacting(db.Region(well)).is_empty()]
            found.append(Device(kind, group, where(gates, group), holding))

    # HBT
    emitters = shapes.parts(kit.EMWIND, kit.EMWIHV)
    windows = shapes.region(kit.EMWIND, kit.EMWIHV)
    markers = shapes.region(kit.TRANS)
    for marker in markers.each():
        group = windows.interacting(db.Region(marker))
        if not group.is_empty():
            found.append(Device("HBT", group, where(emitters, group)))
    for window in windows.not_interacting(markers).each():
        group = db.Region(window)
        found.append(Device("HBT", group, where(emitters, group)))

    # RESISTORS
    bodies = shapes.parts(kit.POLYRES)
    for body in shapes.region(kit.POLYRES).each():
        group = db.Region(body)
        found.append(Device("resistor", group, where(bodies, group)))

    found.sort(key=lambda device: (KINDS.index(device.kind), device.where, device.box.left, device.box.bottom,
                                   device.box.right, device.box.top))
    return found


# RINGS
def rings(shapes, found):
    """Tap rings that hold a device or close on themselves, and the count of loops without a contact."""
    activ, select, well = shapes.region(kit.ACTIV), shapes.region(kit.PSD), shapes.region(kit.NWELL)
    taps = {"ptap": merged((activ & select) - well), "ntap": merged((activ & well) - select)}
    metal1 = shapes.region(kit.METAL1)
    contacts = shapes.region(kit.CONT)
    reach = round(REACH_UM / shapes.dbu)
    metals = [shapes.region(kit.METAL_LAYER[metal]) for metal in kit.METALS]
    vias = [shapes.region(kit.VIA_LAYER[via]) for via in kit.VIAS]
    labels = [shapes.labels(metal) for metal in kit.METALS]

    made, bare = [], 0
    for kind, diffusion in taps.items():
        for polygon in diffusion.each():
            piece = db.Region(polygon)
            enclosed = holes(polygon)

            # A piece of tap without a hole is reported as an open ring only where it stands around a device.
            if enclosed.is_empty():
                held = [device for device in found if inside(device, db.Region(polygon.bbox()))]
                if not held:
                    continue
            else:
                held = [device for device in found if inside(device, enclosed)]

            # The kit's npn PCells draw a ptap frame without contacts around each device, and the array's own
            # Metal1 crosses it. Such a frame ties nothing, so it is counted apart and never taken for a ring.
            if contacts.interacting(piece).is_empty():
                bare += 1
                continue
            cover = merged(metal1 & piece)
            cuts = contacts & cover

            ring = Ring(kind, polygon, held)
            if kind == "ntap":
                ring.well = next((number for number, shape in enumerate(shapes.wells)
                                  if not piece.interacting(db.Region(shape)).is_empty()), None)

            # CLOSED
            loops = db.Region()
            for part in cover.each():
                loops += holes(part)
            if enclosed.is_empty():
                ring.closed = "open (tap diffusion)"
            elif not (enclosed - loops).is_empty():
                ring.closed = "open (Metal1)"
            else:
                ring.closed = "closed"

            # TIED
            loose = merged(piece - cuts.sized(reach))
            ring.tied = "tied" if loose.is_empty() else \
                f"untied beyond {REACH_UM:g} um of a contact at {shapes.box(loose.bbox())} um"

            ring.nets = nets(cover, metals, vias, labels)
            made.append(ring)

    made.sort(key=lambda ring: (ring.kind, ring.box.left, ring.box.bottom, ring.box.right, ring.box.top))
    return made, bare


def nets(start, metals, vias, labels):
    """Names of the top-cell labels that the metal of START reaches through the vias, up and down."""
    reached = [metals[0].overlapping(start)] + [db.Region() for _ in metals[1:]]
    size = -1
    while size != sum(region.count() for region in reached):
        size = sum(region.count() for region in reached)
        for number, via in enumerate(vias):
            links = via.overlapping(reached[number]) + via.overlapping(reached[number + 1])
            reached[number] = metals[number].overlapping(reached[number] + links)
            reached[number + 1] = metals[number + 1].overlapping(reached[number + 1] + links)
    names = set()
    for region, texts in zip(reached, labels):
        names.update(text.string for text in texts.interacting(region).each())
    return sorted(names)


# VERDICT
def judge(ring, substrate):
    """Text of the ring's net and of its connection, and whether it holds."""
    if not ring.nets:
        return "no net", "not connected", False
    if len(ring.nets) > 1:
        named = " and ".join(ring.nets)
        return named, f"connected to more than one net, {named}", False
    net = ring.nets[0]
    if ring.kind == "ptap" and net != substrate:
        return net, f"connected, but {net} is not the substrate net {substrate}", False
    return net, "connected", ring.closed == "closed" and ring.tied == "tied"


def counted(devices):
    if not devices:
        return "no device"
    return ", ".join(f"{count} {PLURAL[kind] if count > 1 else kind}"
                     for kind in KINDS if (count := sum(device.kind == kind for device in devices)))


def missing(device, made):
    """Why DEVICE is not held, or None."""
    problems = []
    around = [ring for ring in made if ring.kind == "ptap" and device in ring.devices]
    if not any(ring.closed == "closed" for ring in around):
        problems.append("only in an open ptap ring" if around else "no ptap ring")
    if device.kind == "pmos":
        around = [ring for ring in made if ring.kind == "ntap" and device in ring.devices]
        own = [ring for ring in around if ring.well in device.wells]
        if not any(ring.closed == "closed" for ring in own):
            if own:
                problems.append("only in an open ntap ring on its NWell")
            elif around:
                problems.append("no ntap ring on its NWell, the one around it is on another NWell")
            else:
                problems.append("no ntap ring on its NWell")
    return " and ".join(problems) or None


# what --devices names, and the device kinds of each
GROUPS = {"mos": ("nmos", "pmos"), "hbt": ("HBT",), "resistor": ("resistor",)}


def check(stem, substrate="GND", required=tuple(GROUPS)):
    """Printed lines of the ring check of STEM.gds and whether it fails.

    Only devices of the groups in REQUIRED must sit in rings; the others are counted and named.
    """
    unknown = [group for group in required if group not in GROUPS]
    if unknown or not required:
        raise RingError(f"device groups {', '.join(unknown) or 'none'}: choose from {', '.join(GROUPS)}")
    kinds = {kind for group in required for kind in GROUPS[group]}
    layout, top = load(stem)
    name = top.name
    shapes = Shapes(layout, top)
    found = devices(shapes)
    if not found:
        raise RingError(f"{name} holds no MOS, HBT or resistor, so no ring can be required")
    made, bare = rings(shapes, found)

    named = {"mos": "MOS", "hbt": "HBT", "resistor": "resistor"}
    held_groups = [named[group] for group in GROUPS if group in required]
    listing = ", ".join(held_groups[:-1]) + " and " + held_groups[-1] if len(held_groups) > 1 else held_groups[0]
    lines = [f"ring check of {name}: every {listing} inside a closed ptap ring on {substrate}, "
             "and every pmos also inside an ntap ring on its own NWell",
             f"A ring is tied when every point of it lies within {REACH_UM:g} um of a contact, and its net is read "
             f"from the labels of {name} itself.",
             f"Devices found: {counted(found)}.", ""]

    failed = 0
    for ring in made:
        net, connection, holds = judge(ring, substrate)
        if not ring.devices:
            status = "unused"
        elif holds:
            status = "pass"
        else:
            status = "FAIL"
            failed += 1
        lines.append(f"{ring.kind} ring on {net} at {shapes.box(ring.box)} um: holds {counted(ring.devices)}; "
                     f"{ring.closed}, {ring.tied}, {connection}; {status}")
    if not made:
        lines.append("no ptap or ntap ring")

    free = [device for device in found if device.kind not in kinds]
    if free:
        lines.append(f"Not required to sit in a ring here: {counted(free)}.")
    found = [device for device in found if device.kind in kinds]
    if not found:
        raise RingError(f"{name} holds no device of the groups that must sit in rings ({', '.join(required)})")
    loose = [(device, problem) for device in found if (problem := missing(device, made))]
    if loose:
        lines.append("")
    for device, problem in loose:
        lines.append(f"{device.kind} in {device.where} at {shapes.box(device.box)} um: {problem}")
    if bare:
        loops = "1 loop of tap diffusion" if bare == 1 else f"{bare} loops of tap diffusion"
        lines += ["", f"{loops} without a contact not taken for rings"]

    held = len(found) - len(loose)
    used = sum(bool(ring.devices) for ring in made)
    verdict = "FAIL" if failed or loose else "PASS"
    lines += ["", f"rings {verdict} {name}: {held} of {len(found)} devices held, "
                  f"{used - failed} of {used} rings that hold a device pass"]
    return lines, verdict == "FAIL"
