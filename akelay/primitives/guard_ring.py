"""Closed ring of substrate taps (ptap1) or NWell taps (ntap1) and Metal1 around a cell."""

from .. import kit, pcell
from ..cell import NAME, Cell, CellError, default_name

KINDS = ("ptap", "ntap")
JOIN = 0.2  # tap diffusion drawn between the PCell pieces at the corners, so their contacts stay apart
# An ntap ring's nBuLay reaches NW.e inside its Activ and may face an NWell or nBuLay of another net in
# the cell, so the ring keeps NBL.c clear of everything that the cell draws.
NTAP_MIN_MARGIN = kit.snap(kit.NBL_SPACE_OTHER_NET + kit.NWELL_TAP_ENCLOSURE)


def draw_ring(cell, inner, width=1.0, kind="ptap"):
    """Draw a ring of WIDTH um whose inside edge is the box INNER; returns its outer box."""
    if kind not in KINDS:
        raise CellError(f"ring kind {kind!r} is not built; choose one of {', '.join(KINDS)}")
    least = kit.NTAP_MIN_UM if kind == "ntap" else 0.3
    if not kit.on_grid(width) or width < least - 1e-9:
        raise CellError(f"ring width {width} um must be on the {kit.GRID} um grid and {least:g} um or more")
    (ix0, iy0), (ix1, iy1) = inner
    ox0, oy0, ox1, oy1 = (kit.snap(v) for v in (ix0 - width, iy0 - width, ix1 + width, iy1 + width))
    sides = [((ox0, oy0), (ox1, iy0)), ((ox0, iy1), (ox1, oy1)),
             ((ox0, iy0), (ix0, iy1)), ((ix1, iy0), (ox1, iy1))]
    for number, ((x0, y0), (x1, y1)) in enumerate(sides):
        if number < 2:
            piece = ((x0, y0), (x1, y1))
        else:
            piece = ((x0, y0 + JOIN), (x1, y1 - JOIN))
        (px0, py0), (px1, py1) = piece
        tap = pcell.load(f"{kind}1", {"w": f"{kit.snap(px1 - px0):g}u", "l": f"{kit.snap(py1 - py0):g}u"})
        cell.instance_layout(tap, (px0, py0))
        cell.rect(kit.ACTIV, ((x0, y0), (x1, y1)))
        if kind == "ptap":
            cell.rect(kit.PSD, ((x0 - 0.03, y0 - 0.03), (x1 + 0.03, y1 + 0.03)))
        cell.rect(kit.METAL1, ((x0, y0), (x1, y1)))

    # NWELL under the whole ring, so the corners between the PCell pieces are covered too
    if kind == "ntap":
        grow = kit.NWELL_TAP_ENCLOSURE
        outer = ((ox0 - grow, oy0 - grow), (ox1 + grow, oy1 + grow))
        hole = ((ix0 + grow, iy0 + grow), (ix1 - grow, iy1 - grow))
        for (x0, y0), (x1, y1) in [(outer[0], (outer[1][0], hole[0][1])), ((outer[0][0], hole[1][1]), outer[1]),
                                   ((outer[0][0], hole[0][1]), (hole[0][0], hole[1][1])),
                                   ((hole[1][0], hole[0][1]), (outer[1][0], hole[1][1]))]:
            cell.rect(kit.NWELL, ((x0, y0), (x1, y1)))
    return ((ox0, oy0), (ox1, oy1))


def guard_ring(around, kind="ptap", width=None, margin=None, net=None, name=None):
    """A new cell holding AROUND (a Cell) and a ring MARGIN um outside its outline.

    A ptap ring's net is NET, or else the one port of AROUND that has no pin (its substrate), and
    it ties that port. An ntap ring ties its NWell to NET, which must be given, and leaves the
    substrate ports of AROUND as they are. Width and margin default to 1 um, or for ntap to the
    least that NBL.a and NBL.c allow.
    """
    if kind not in KINDS:
        raise CellError(f"ring kind {kind!r} is not built; choose one of {', '.join(KINDS)}")
    if width is None:
        width = kit.NTAP_MIN_UM if kind == "ntap" else 1.0
    if margin is None:
        margin = NTAP_MIN_MARGIN if kind == "ntap" else 1.0
    least = NTAP_MIN_MARGIN if kind == "ntap" else 0.5
    if isinstance(margin, bool) or not isinstance(margin, (int, float)) or margin < least - 1e-9 \
            or not kit.on_grid(margin):
        raise CellError(f"ring margin {margin} um must be on the {kit.GRID} um grid and {least:g} um or more")
    if kind == "ntap" and net is None:
        raise CellError("an ntap ring needs the net that its NWell is tied to")
    if net is None:
        loose = sorted(around.unpinned)
        net = loose[0] if len(loose) == 1 else "GND"
    if not (isinstance(net, str) and NAME.match(net)):
        raise CellError(f"ring net {net!r} must be a letter followed by letters, digits or _")
    if kind == "ntap" and net in around.unpinned:
        raise CellError(f"an ntap ring cannot tie {net}, which {around.name} leaves to the substrate")
    loose = sorted(set(around.unpinned) - {net})
    if loose and kind == "ptap":
        raise CellError(f"ring net {net} would leave {' '.join(loose)} of {around.name} without a pin")
    ports = list(around.ports) + ([net] if net not in around.ports else [])
    name = name or default_name("ring", inner=around.name, kind=kind, width=width, margin=margin, net=net)
    cell = Cell(name, ports)
    if kind == "ntap":
        cell.unpinned.update(around.unpinned)
    cell.instance("0", around, around.ports)
    cell.paths, cell.currents = list(around.paths), dict(around.currents)
    cell.required, cell.series, cell.rms = dict(around.required), dict(around.series), dict(around.rms)
    cell.margin = around.margin
    for pin in around.pins:
        cell.pin(pin["name"], pin["metal"], pin["box"])
    (x0, y0), (x1, y1) = around.bbox()
    inner = ((kit.snap(x0 - margin), kit.snap(y0 - margin)), (kit.snap(x1 + margin), kit.snap(y1 + margin)))
    (ox0, oy0), (ox1, oy1) = draw_ring(cell, inner, width, kind)
    cell.pin(net, "Metal1", ((ox0, oy0), (ox1, inner[0][1])))
    cell.ring = {"inner": inner, "width": width, "net": net}
    return cell
