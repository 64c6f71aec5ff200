import math

import pytest

from akelay import Cell, kit, route

STEP = 1e-3  # mA, well above float noise and well below one grid step of current


def test_every_level_has_a_limit():
    assert set(kit.CURRENT_PER_WIDTH_MA_UM) == set(kit.METALS)
    assert set(kit.CURRENT_PER_VIA_MA) == set(kit.VIAS)


# STRAPS
@pytest.mark.parametrize("metal", kit.METALS)
@pytest.mark.parametrize("scale", [1, 5])
def test_strap_at_and_past_limit(metal, scale):
    width = kit.snap(kit.METAL_WIDTH[metal] * scale)
    limit = kit.CURRENT_PER_WIDTH_MA_UM[metal]

    route.check_strap(limit * width, metal, width)
    assert route.strap_width(limit * width, metal) == pytest.approx(width, abs=1e-9)

    with pytest.raises(route.StrapError, match=metal):
        route.check_strap(limit * width + STEP, metal, width)
    assert route.strap_width(limit * width + STEP, metal) == pytest.approx(width + kit.GRID, abs=1e-9)


@pytest.mark.parametrize("metal", kit.METALS)
def test_strap_never_below_minimum_width(metal):
    assert route.strap_width(0.0, metal) == kit.METAL_WIDTH[metal]


# VIAS
@pytest.mark.parametrize("via", sorted(kit.CURRENT_PER_VIA_MA))
@pytest.mark.parametrize("count", [1, 3, 7, 125])
def test_vias_at_and_past_limit(via, count):
    limit = kit.CURRENT_PER_VIA_MA[via]

    route.check_vias(count * limit, via, count)
    assert route.vias_needed(count * limit, via) == count

    with pytest.raises(route.StrapError, match=via):
        route.check_vias(count * limit + STEP, via, count)
    assert route.vias_needed(count * limit + STEP, via) == count + 1


def test_one_via_even_without_current():
    assert route.vias_needed(0.0, "Via1") == 1


# HAND-CALCULATED CASES
def test_hand_calculated():
    assert route.strap_width(50.0, "TopMetal1") == pytest.approx(3.335)  # 50 / 15 = 3.333 um
    assert route.strap_width(50.0, "Metal2") == pytest.approx(25.0)
    assert route.strap_width(50.0, "Metal1") == pytest.approx(50.0)
    assert route.vias_needed(50.0, "Via1") == 125
    assert route.vias_needed(50.0, "TopVia1") == 36  # 50 / 1.4 = 35.7
    route.check_strap(50.0, "TopMetal1", 3.335)
    with pytest.raises(route.StrapError):
        route.check_strap(50.0, "TopMetal1", 3.33)
    with pytest.raises(route.StrapError):
        route.check_vias(50.0, "Via1", 124)


def test_via_array_fills_box():
    # Via1 is 0.19 at a 0.48 pitch with 0.05 enclosure, so 0.9 um of room takes two in each direction
    cell = Cell("vias", ["A"])
    assert route.via_array(cell, "Via1", ((0, 0), (1.0, 1.0))) == 4
    assert route.via_array(cell, "Via1", ((0, 0), (0.28, 0.28))) == 0


# UNEQUAL VIA ENCLOSURES
# TopVia1 needs 0.10 um of Metal5 below and 0.42 um of TopMetal1 above, so the array keeps 0.42 um
# on every side. Both orders of the pair are tried, and taking either value alone fails a case.
TOPVIA1_CASES = [
    ((1.26, 1.26), [(0.42, 0.42)]),
    ((1.255, 1.26), []),
    ((1.26, 1.255), []),
    ((2.1, 1.26), [(0.42, 0.42), (1.26, 0.42)]),
    ((2.095, 1.26), None),
    ((2.1, 2.1), [(0.42, 0.42), (0.42, 1.26), (1.26, 0.42), (1.26, 1.26)]),
]


@pytest.fixture(params=["kit", "swapped"])
def topvia1_enclosure(request, monkeypatch):
    below, above = kit.VIA_ENCLOSURE["TopVia1"]
    assert below < above
    if request.param == "swapped":
        monkeypatch.setitem(kit.VIA_ENCLOSURE, "TopVia1", (above, below))
    return above


def via_corners(cell, via):
    layer, datatype = kit.VIA_LAYER[via]
    boxes = [polygon.bounding_box() for polygon in cell.layout.polygons
             if polygon.layer == layer and polygon.datatype == datatype]
    return sorted((round(x0, 6), round(y0, 6), round(x1, 6), round(y1, 6)) for (x0, y0), (x1, y1) in boxes)


@pytest.mark.parametrize("size, corners", TOPVIA1_CASES)
def test_via_array_takes_larger_enclosure(topvia1_enclosure, size, corners):
    width, height = size
    cell = Cell("topvias", ["A"])
    count = route.via_array(cell, "TopVia1", ((0, 0), (width, height)))
    placed = via_corners(cell, "TopVia1")
    assert count == len(placed)

    # 2.095 um is one grid step short of two vias, so one via is placed near the middle
    if corners is None:
        assert count == 1
    else:
        via = kit.VIA_SIZE["TopVia1"]
        assert placed == sorted((x, y, round(x + via, 6), round(y + via, 6)) for x, y in corners)

    for x0, y0, x1, y1 in placed:
        assert min(x0, y0, width - x1, height - y1) >= topvia1_enclosure - 1e-9


def test_via_stack_holds_current():
    cell = Cell("stack", ["A"])
    box = ((0, 0), (1.0, 1.0))
    assert route.via_stack(cell, box, "Metal1", "Metal3", current_ma=1.6) == {"Via1": 4, "Via2": 4}
    with pytest.raises(route.StrapError, match="Via1"):
        route.via_stack(cell, box, "Metal1", "Metal3", current_ma=1.7)


# BAD CURRENT
@pytest.mark.parametrize("current", [-1.0, -1e-6, math.nan, math.inf])
def test_bad_current(current):
    with pytest.raises(route.StrapError):
        route.strap_width(current, "Metal2")
    with pytest.raises(route.StrapError):
        route.vias_needed(current, "Via1")
    with pytest.raises(route.StrapError):
        route.check_strap(current, "Metal2", 10.0)
    with pytest.raises(route.StrapError):
        route.check_vias(current, "Via1", 100)
