"""Straps, via arrays and via stacks, sized from the current they carry."""

import math

from . import kit


class StrapError(ValueError):
    pass


def strap_width(current_ma, metal):
    """Least width of a strap on METAL that carries CURRENT_MA, on the drawing grid."""
    if current_ma < 0 or not math.isfinite(current_ma):
        raise StrapError(f"current {current_ma} mA is not a positive number")
    limit = kit.CURRENT_PER_WIDTH_MA_UM[metal]
    width = math.ceil(round(current_ma / limit / kit.GRID, 6)) * kit.GRID
    return round(max(width, kit.METAL_WIDTH[metal]), 6)


def vias_needed(current_ma, via):
    if current_ma < 0 or not math.isfinite(current_ma):
        raise StrapError(f"current {current_ma} mA is not a positive number")
    return max(1, math.ceil(round(current_ma / kit.CURRENT_PER_VIA_MA[via], 9)))


def check_strap(current_ma, metal, width_um):
    """Raise if a strap of WIDTH_UM on METAL is narrower than its current needs."""
    need = strap_width(current_ma, metal)
    if width_um + 1e-9 < need:
        raise StrapError(f"{metal} strap of {width_um:g} um carries {current_ma:g} mA; "
                         f"{kit.CURRENT_PER_WIDTH_MA_UM[metal]:g} mA/um needs {need:g} um")


def check_vias(current_ma, via, count):
    need = vias_needed(current_ma, via)
    if count < need:
        raise StrapError(f"{count} {via} carry {current_ma:g} mA; "
                         f"{kit.CURRENT_PER_VIA_MA[via]:g} mA each needs {need}")


def via_array(cell, via, box, taken=None):
    """Fill BOX (the overlap of the two metals) with VIA at its array pitch, centred; returns the count.

    TAKEN, a list of cuts already drawn on the layer, leaves out every cut nearer to one of them than the array
    spacing, and gets the new cuts.
    """
    (x0, y0), (x1, y1) = box
    below, above = kit.VIA_ENCLOSURE[via]
    enclosure = max(below, above)
    size, space = kit.VIA_SIZE[via], kit.VIA_SPACE[via]
    pitch = size + space
    room_x = x1 - x0 - 2 * enclosure
    room_y = y1 - y0 - 2 * enclosure
    nx = int(math.floor((room_x + space) / pitch + 1e-9))
    ny = int(math.floor((room_y + space) / pitch + 1e-9))
    if nx < 1 or ny < 1:
        return 0
    start_x = kit.snap((x0 + x1) / 2 - (nx * pitch - space) / 2)
    start_y = kit.snap((y0 + y1) / 2 - (ny * pitch - space) / 2)
    layer = kit.VIA_LAYER[via]
    count = 0
    for i in range(nx):
        for j in range(ny):
            x = start_x + i * pitch
            y = start_y + j * pitch
            if taken is not None:
                if any(x < tx + size + space - 1e-9 and tx < x + size + space - 1e-9
                       and y < ty + size + space - 1e-9 and ty < y + size + space - 1e-9 for tx, ty in taken):
                    continue
                taken.append((x, y))
            cell.rect(layer, ((x, y), (x + size, y + size)))
            count += 1
    return count


def via_stack(cell, box, bottom, top, current_ma=None):
    """Metal on every level from BOTTOM to TOP over BOX, with a via array between each pair.

    With CURRENT_MA, each level's via count is held to the per-via limit. Returns {via: count}.
    """
    low, high = kit.METALS.index(bottom), kit.METALS.index(top)
    if high < low:
        raise StrapError(f"via stack from {bottom} up to {top}")
    counts = {}
    for level in range(low, high + 1):
        cell.rect(kit.METAL_LAYER[kit.METALS[level]], box)
    for level in range(low, high):
        via = kit.VIAS[level]
        counts[via] = via_array(cell, via, box)
        if counts[via] == 0:
            raise StrapError(f"{cell.name}: no {via} fits in {box}")
        if current_ma is not None and via in kit.CURRENT_PER_VIA_MA:
            check_vias(current_ma, via, counts[via])
    return counts
