import gdstk
import pytest

from akelay import kit, router
from akelay.cell import Cell


def strap(cell, metal, box):
    cell.rect(kit.METAL_LAYER[metal], box)
    return (metal, box)


def layout_of(cell, *pins):
    return router.obstacles_from(cell.layout, [(metal, box, net) for (metal, box), net in pins])


def polygons(cell, layer):
    return [polygon.bounding_box() for polygon in cell.layout.get_polygons(layer=layer[0], datatype=layer[1])]


# SPACING
@pytest.mark.parametrize("gap, clear", [(router.SPACE, True), (router.SPACE - kit.GRID, False)])
def test_other_net_keeps_its_space(gap, clear):
    shapes = router.Obstacles()
    shapes.add("Metal3", ((0.0, 0.0), (0.3, 5.0)), "A")
    assert shapes.clear("Metal3", ((0.3 + gap, 0.0), (0.6 + gap, 5.0)), "B") is clear


def test_own_net_may_come_near_and_the_gap_is_closed():
    shapes = router.Obstacles()
    shapes.add("Metal3", ((0.0, 0.0), (0.3, 5.0)), "A")
    near = ((0.4, 0.0), (0.7, 5.0))
    assert shapes.clear("Metal3", near, "A")
    assert shapes.gaps("Metal3", near, "A") == [((0.3, 0.0), (0.4, 5.0))]
    assert shapes.gaps("Metal3", ((0.3 + router.SPACE, 0.0), (0.6 + router.SPACE, 5.0)), "A") == []


def test_unknown_shape_blocks_every_net():
    shapes = router.Obstacles()
    shapes.add("Metal4", ((0.0, 0.0), (1.0, 1.0)), None)
    assert not shapes.clear("Metal4", ((1.1, 0.0), (2.0, 1.0)), "A")


def test_reserved_column_is_kept_for_its_net():
    shapes = router.Obstacles()
    shapes.reserve(((0.0, 0.0), (1.0, 1.0)), "A")
    assert shapes.clear("Metal3", ((0.2, -5.0), (0.5, 5.0)), "A")
    assert not shapes.clear("Metal3", ((0.2, -5.0), (0.5, 5.0)), "B")
    assert shapes.clear("Metal2", ((0.2, -5.0), (0.5, 5.0)), "B")


# ROUTES
def test_two_pins_joined_by_one_track():
    cell = Cell("blk", ["A"])
    left = strap(cell, "Metal2", ((0.0, 0.0), (3.0, 0.29)))
    right = strap(cell, "Metal2", ((20.0, 10.0), (23.0, 10.29)))
    shapes = layout_of(cell, (left, "A"), (right, "A"))
    wiring = router.Router(cell, shapes, ((-5.0, -5.0), (30.0, 15.0)))
    track = wiring.route("A", [router.Terminal("A", *left, label="left"), router.Terminal("A", *right, label="right")])
    (x0, y0), (x1, y1) = track
    assert x0 < 3.0 and x1 > 20.0 and y1 - y0 == pytest.approx(router.WIDTH)
    assert len(polygons(cell, kit.VIA2)) == 2 and len(polygons(cell, kit.VIA3)) == 2
    columns = polygons(cell, kit.METAL3)
    assert all(box[0][1] <= y0 + 1e-9 or box[1][1] >= y1 - 1e-9 for box in columns)


def test_pin_with_no_way_out_is_named():
    cell = Cell("blk", ["A", "B"])
    pin = strap(cell, "Metal2", ((0.0, 0.0), (1.0, 0.29)))
    other = strap(cell, "Metal2", ((20.0, 0.0), (21.0, 0.29)))
    fence = [strap(cell, metal, box) for metal in ("Metal3", "Metal4")
             for box in (((-3.0, -3.0), (4.0, -2.0)), ((-3.0, 2.0), (4.0, 3.0)),
                         ((-3.0, -3.0), (-2.0, 3.0)), ((3.0, -3.0), (4.0, 3.0)))]
    shapes = layout_of(cell, (pin, "A"), (other, "A"), *((box, "B") for box in fence))
    wiring = router.Router(cell, shapes, ((-10.0, -10.0), (30.0, 10.0)))
    with pytest.raises(router.RouteError, match="fenced"):
        wiring.route("A", [router.Terminal("A", *pin, label="fenced"), router.Terminal("A", *other, label="free")],
                     window=5.0)


def test_pin_on_a_top_metal_is_refused():
    with pytest.raises(router.RouteError, match="TopMetal1"):
        router.Terminal("A", "TopMetal1", ((0.0, 0.0), (5.0, 5.0)), label="plate")


def test_gap_to_own_net_beside_wide_metal_is_closed():
    shapes = router.Obstacles()
    shapes.add("Metal4", ((0.0, 0.0), (12.0, 12.0)), "A")
    near = ((12.4, 0.0), (12.7, 5.0))
    assert shapes.clear("Metal4", near, "A")
    assert shapes.gaps("Metal4", near, "A") == [((12.0, 0.0), (12.4, 5.0))]
    assert shapes.gaps("Metal4", ((12.0 + router.WIDE_SPACE, 0.0), (12.3 + router.WIDE_SPACE, 5.0)), "A") == []


def test_renamed_shapes_keep_their_space_from_the_net():
    shapes = router.Obstacles()
    mark = shapes.mark()
    shapes.add("Metal3", ((0.0, 0.0), (0.3, 5.0)), "A")
    shapes.rename(mark, "A", "A sense")
    assert not shapes.clear("Metal3", ((0.4, 0.0), (0.7, 5.0)), "A")
    assert shapes.clear("Metal3", ((0.4, 0.0), (0.7, 5.0)), "A sense")
