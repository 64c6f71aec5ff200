"""cap_cmim units in a grid: top plates joined on TopMetal1, bottom plates on one Metal5 sheet."""

import math

from .. import kit, pcell
from ..cell import Cell, CellError, default_name

GAP = 1.5     # between MIM units
MARGIN = 3.0  # Metal5 around the array, where the bottom plate is reached


def unit_capacitance_f(unit_um):
    return kit.MIM_AREA_F_PER_UM2 * unit_um ** 2 + kit.MIM_PERIMETER_F_PER_UM * 4 * unit_um


def mim_array(units=16, unit=30.0, columns=None, name=None):
    """UNITS square cap_cmim of UNIT um. Ports: PLUS (top plate, TopMetal1), MINUS (bottom plate, Metal5)."""
    if not isinstance(units, int) or not kit.MIM_UNITS[0] <= units <= kit.MIM_UNITS[1]:
        raise CellError(f"units {units!r} is outside {kit.MIM_UNITS[0]} to {kit.MIM_UNITS[1]}")
    if not isinstance(unit, (int, float)) or not kit.MIM_UNIT_UM[0] <= unit <= kit.MIM_UNIT_UM[1]:
        raise CellError(f"unit {unit!r} um is outside {kit.MIM_UNIT_UM[0]} to {kit.MIM_UNIT_UM[1]} um")
    if not kit.on_grid(unit):
        raise CellError(f"unit {unit} um is off the {kit.GRID} um grid")
    if columns is None:
        columns = math.ceil(math.sqrt(units))
    if not isinstance(columns, int) or not 1 <= columns <= units:
        raise CellError(f"columns {columns!r} must lie between 1 and the number of units")
    rows = math.ceil(units / columns)
    cell = Cell(name or default_name("mim", units=units, unit=unit, columns=columns), ["PLUS", "MINUS"])
    device = pcell.load("cmim", {"w": f"{unit:g}u", "l": f"{unit:g}u"})
    pitch = kit.snap(unit + GAP)
    for index in range(units):
        x, y = (index % columns) * pitch, (index // columns) * pitch
        cell.instance_layout(device, (x, y))
        cell.device(f"XC{index + 1} PLUS MINUS cap_cmim w={unit:g}e-6 l={unit:g}e-6")
    width = kit.snap((columns - 1) * pitch + unit)
    height = kit.snap((rows - 1) * pitch + unit)

    # PLATES
    plates = [polygon.bounding_box() for polygon in device.polygons
              if (polygon.layer, polygon.datatype) == kit.TOPMETAL1]
    inset = kit.snap(min(min(box[0][0], box[0][1]) for box in plates))
    top = ((inset, inset), (width - inset, height - inset))
    bottom = ((-MARGIN, -MARGIN), (width + MARGIN, height + MARGIN))
    # a short last row leaves its empty places uncovered, where plates would need slits
    full_rows, last = divmod(units, columns)
    pinned = top
    if last:
        lower_top = kit.snap((full_rows - 1) * pitch + unit)
        upper_x = kit.snap((last - 1) * pitch + unit)
        pinned = ((inset, inset), (width - inset, lower_top - inset))
        cell.rect(kit.TOPMETAL1, pinned)
        cell.rect(kit.TOPMETAL1, ((inset, lower_top - inset), (upper_x - inset, height - inset)))
        cell.rect(kit.METAL5, ((-MARGIN, -MARGIN), (width + MARGIN, lower_top + MARGIN)))
        cell.rect(kit.METAL5, ((-MARGIN, lower_top), (upper_x + MARGIN, height + MARGIN)))
    else:
        cell.rect(kit.TOPMETAL1, top)
        cell.rect(kit.METAL5, bottom)
    cell.pin("PLUS", "TopMetal1", pinned)
    cell.pin("MINUS", "Metal5", ((-MARGIN, -MARGIN), (width + MARGIN, -1.0)))
    cell.plates = {"PLUS": top, "MINUS": bottom}
    cell.capacitance_f = units * unit_capacitance_f(unit)
    return cell
