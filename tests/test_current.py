import json
import math
from pathlib import Path

import gdstk
import pytest

from akelay import kit
from akelay.checks import current as paths

STEP = 1e-3  # mA
CASES = Path(__file__).parent / "cases" / "current"
NECKS = json.loads((CASES / "necks.json").read_text())
LEVELS = json.loads((CASES / "levels.json").read_text())


def values(name):
    """JSON values of a case file, one a line, with # comments."""
    lines = (CASES / name).read_text().splitlines()
    return [json.loads(line) for line in lines if line.strip() and not line.startswith("#")]


def layout(*shapes):
    cell = gdstk.Cell("paths")
    for layer, (x0, y0), (x1, y1) in shapes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    return paths.Shapes(cell)


def run(metal, box, axis="x", terminal="A", share=1.0):
    return paths.item("run", "strap", terminal, share, "strap", "sized", metal=metal, box=box, axis=axis)


def vias(layer, boxes, share=1.0):
    return paths.item("vias", "vias", "A", share, "vias", "sized", layer=layer, boxes=boxes)


def holds(shapes, entry, current):
    results = paths.judge(paths.evaluate(shapes, [entry]), {"A": current})
    return all(result["holds"] for result in results)


# GEOMETRY
def test_intervals_merge_overlaps_and_clip():
    shapes = layout((kit.METAL1, (0, 0), (2, 1)), (kit.METAL1, (1.5, 0), (3, 1)), (kit.METAL1, (5, 0), (6, 1)))
    assert shapes.intervals("Metal1", (0.5, 0.5003), (5.5, 0.5003)) == [(0.5, 3.0), (5.0, 5.5)]
    assert shapes.covered("Metal1", (5.5, 0.5003), (0.5, 0.5003)) == pytest.approx(3.0)
    assert shapes.covered("Metal1", (1.0003, -1), (1.0003, 2)) == pytest.approx(1.0)


def test_intervals_of_a_ring():
    cell = gdstk.Cell("ring")
    outer = gdstk.rectangle((0, 0), (10, 10), layer=8)
    inner = gdstk.rectangle((2, 2), (8, 8), layer=8)
    cell.add(*gdstk.boolean(outer, inner, "not", layer=8))
    shapes = paths.Shapes(cell)
    assert shapes.covered("Metal1", (-1, 5.0003), (11, 5.0003)) == pytest.approx(4.0)
    assert shapes.covered("Metal1", (-1, 1.0003), (11, 1.0003)) == pytest.approx(10.0)


def test_cut_must_lie_along_an_axis():
    shapes = layout((kit.METAL1, (0, 0), (2, 1)))
    with pytest.raises(paths.CurrentError, match="along x or y"):
        shapes.intervals("Metal1", (0, 0), (1, 1))


def test_long_contact_counts_as_square_contacts():
    shapes = layout((kit.CONT, (0, 0), (0.16, 0.16)), (kit.CONT, (1, 0), (1.16, 5.12)))
    # (5.12 + 0.18) / 0.34 = 15.6
    assert shapes.cuts("Cont", ((-1, -1), (0.5, 6))) == 1
    assert shapes.cuts("Cont", ((-1, -1), (2, 6))) == 16


# VIAS AND STRAPS AT AND PAST THEIR LIMITS
@pytest.mark.parametrize("layer, limit", [("Via1", 0.4), ("TopVia1", 1.4), ("TopVia2", 10.0), ("Cont", 0.3)])
def test_vias_at_and_past_limit(layer, limit):
    size = kit.CONTACT_SIZE if layer == "Cont" else kit.VIA_SIZE[layer]
    shapes = layout(*[(kit.CUT_LAYER[layer], (3 * size * n, 0), (3 * size * n + size, size)) for n in range(3)])
    entry = vias(layer, [[[-1, -1], [100, 100]]])
    assert holds(shapes, entry, 3 * limit)
    assert not holds(shapes, entry, 3 * limit + STEP)


@pytest.mark.parametrize("metal", kit.METALS)
def test_run_at_and_past_limit(metal):
    width = kit.snap(4 * kit.METAL_WIDTH[metal])
    shapes = layout((kit.METAL_LAYER[metal], (0, 0), (40, width)))
    entry = run(metal, [[0, 0], [40, width]])
    limit = width * kit.CURRENT_PER_WIDTH_MA_UM[metal]
    assert holds(shapes, entry, limit)
    assert not holds(shapes, entry, limit + STEP)


def test_run_finds_a_narrow_neck():
    shapes = layout((kit.TOPMETAL1, (0, 0), (20, 4)), (kit.TOPMETAL1, (20, 0), (21, 2)), (kit.TOPMETAL1, (21, 0), (40, 4)))
    entry = run("TopMetal1", [[0, 0], [40, 4]])
    assert holds(shapes, entry, 2 * 15.0)
    assert not holds(shapes, entry, 2 * 15.0 + STEP)


# NECKS, FOUND EXACTLY
def drawn(case):
    cell = gdstk.Cell("neck")
    layer, datatype = kit.METAL_LAYER[case["metal"]]
    for low, high in case.get("rectangles", []):
        cell.add(gdstk.rectangle(low, high, layer=layer, datatype=datatype))
    for points in case.get("polygons", []):
        cell.add(gdstk.Polygon(points, layer=layer, datatype=datatype))
    return paths.Shapes(cell)


@pytest.mark.parametrize("case", NECKS, ids=[case["name"] for case in NECKS])
def test_run_finds_the_narrowest_width_exactly(case):
    shapes = drawn(case)
    entry = run(case["metal"], case["box"], case["axis"])
    (result,) = paths.evaluate(shapes, [entry])
    limit = case["narrowest"] * kit.CURRENT_PER_WIDTH_MA_UM[case["metal"]]
    assert result["capacity_ma"] == pytest.approx(limit, abs=1e-9)
    if limit > 0:
        assert holds(shapes, entry, limit)
    assert not holds(shapes, entry, limit + STEP)


@pytest.mark.parametrize("case", NECKS, ids=[case["name"] for case in NECKS])
def test_run_resistance_is_exact(case):
    ohm = paths.resistance(drawn(case), [dict(run(case["metal"], case["box"], case["axis"]), weight=1)])
    if case["squares"] is None:
        assert ohm == math.inf
    else:
        assert ohm == pytest.approx(kit.SHEET_OHM[case["metal"]] * case["squares"], rel=1e-9)


def test_review_neck_fails_at_1p5_ma():
    case = NECKS[0]
    assert not holds(drawn(case), run(case["metal"], case["box"], case["axis"]), 1.5)


def test_run_with_a_gap_holds_nothing():
    shapes = layout((kit.METAL2, (0, 0), (10, 2)), (kit.METAL2, (11, 0), (20, 2)))
    assert not holds(shapes, run("Metal2", [[0, 0], [20, 2]]), STEP)


# RESISTANCE BY HAND
def test_resistance_by_hand():
    # 50 um by 5 um of TopMetal1 is 10 squares of 18 mohm; 10 TopVia1 of 2.2 ohm in parallel
    strap = [(kit.TOPMETAL1, (0, 0), (50, 5))]
    cuts = [(kit.TOPVIA1, (1.0 * n, 10), (1.0 * n + 0.42, 10.42)) for n in range(10)]
    shapes = layout(*strap, *cuts)
    elements = [dict(run("TopMetal1", [[0, 0], [50, 5]]), weight=1),
                dict(vias("TopVia1", [[[-1, 9], [20, 12]]]), weight=1)]
    assert paths.resistance(shapes, elements) == pytest.approx(0.18 + 0.22, rel=1e-6)
    elements[0]["weight"] = 3
    assert paths.resistance(shapes, elements) == pytest.approx(3 * 0.18 + 0.22, rel=1e-6)


def test_resistance_follows_the_drawn_width():
    wide = layout((kit.METAL2, (0, 0), (30, 3)))
    narrow = layout((kit.METAL2, (0, 0), (30, 1.5)))
    element = [dict(run("Metal2", [[0, 0], [30, 3]]), weight=1)]
    assert paths.resistance(wide, element) == pytest.approx(0.088 * 10)
    assert paths.resistance(narrow, element) == pytest.approx(2 * 0.088 * 10)


def test_resistance_refuses_a_cut_and_a_bad_weight():
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    cut = paths.item("cut", "cut", "A", 1.0, "g", "sized", metal="Metal2", segment=[[1, -1], [1, 4]])
    with pytest.raises(paths.CurrentError, match="resistance"):
        paths.resistance(shapes, [dict(cut, weight=1)])
    with pytest.raises(paths.CurrentError, match="weight"):
        paths.resistance(shapes, [dict(run("Metal2", [[0, 0], [30, 3]]), weight=0)])


# FINGERS, BY HAND
def fingers(contact_y, top_vias, bottom_vias):
    """One Metal1 finger 1 um wide from y 0 to 4, cut at y 1 and 3, with one contact at CONTACT_Y."""
    shapes = [(kit.METAL1, (0, 0), (1, 4)), (kit.METAL2, (-1, 4.5), (2, 5)),
              (kit.CONT, (0.42, contact_y - 0.08), (0.58, contact_y + 0.08))]
    shapes += [(kit.VIA1, (0.1 + 0.3 * n, 3.5), (0.29 + 0.3 * n, 3.69)) for n in range(top_vias)]
    shapes += [(kit.VIA1, (0.1 + 0.3 * n, 0.3), (0.29 + 0.3 * n, 0.49)) for n in range(bottom_vias)]
    entry = paths.item("fingers", "fingers", "A", 1.0, "path", "pcell", plate=[[-1, 1.05], [2, 2.95]],
                       span=[-1, 2], top_y=3.0, bottom_y=1.0, top_box=[[-1, 3.0], [2, 4]],
                       bottom_box=[[-1, 0], [2, 1.0]], exit_group="exit")
    return paths.evaluate(layout(*shapes), [entry])


def shares(results):
    top = next(result["unit"] for result in results if result["level"] == "Metal1" and "top" in result["label"])
    bottom = next(result["unit"] for result in results if result["level"] == "Metal1" and "bottom" in result["label"])
    return top, bottom


def test_fingers_split_evenly_when_symmetric():
    # contact at the middle of the 2 um between the cuts, one via at each end
    top, bottom = shares(fingers(2.0, 1, 1))
    assert top == pytest.approx(0.5, abs=2e-4)
    assert bottom == pytest.approx(0.5, abs=2e-4)


def test_fingers_split_by_hand():
    # top: 0.11 ohm of finger and 9/2 ohm of vias; bottom: 0.11 ohm and 9 ohm
    top, bottom = shares(fingers(2.0, 2, 1))
    assert bottom == pytest.approx((0.11 + 4.5) / (0.11 + 4.5 + 0.11 + 9.0), rel=1e-3)
    assert top == pytest.approx(1 - bottom, rel=1e-9)


def test_fingers_favour_the_nearer_end():
    low_top, low_bottom = shares(fingers(1.2, 1, 1))
    high_top, high_bottom = shares(fingers(2.8, 1, 1))
    assert low_bottom > 0.5 > low_top
    assert high_top > 0.5 > high_bottom
    assert low_bottom == pytest.approx(high_top, rel=1e-4)


def test_fingers_without_a_bottom_exit_send_everything_up():
    results = fingers(2.0, 2, 0)
    assert [result["unit"] for result in results if result["level"] == "Metal1"] == [pytest.approx(1.0)]


def test_fingers_without_contacts_fail():
    shapes = layout((kit.METAL1, (0, 0), (1, 4)))
    entry = paths.item("fingers", "fingers", "A", 1.0, "path", "pcell", plate=[[-1, 1.05], [2, 2.95]],
                       span=[-1, 2], top_y=3.0, bottom_y=1.0, top_box=[[-1, 3.0], [2, 4]],
                       bottom_box=[[-1, 0], [2, 1.0]], exit_group="exit")
    with pytest.raises(paths.CurrentError, match="contact"):
        paths.evaluate(shapes, [entry])


# PICKING THE LEAST
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_takes_the_least_in_either_order(order):
    results = LEVELS["largest"]
    value, result = paths.largest([results[order[0]], results[order[1]]])["A"]
    assert value == pytest.approx(3.0)
    assert result["label"] == "low"


# BAD INPUT
def test_missing_terminal_current_fails():
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    with pytest.raises(paths.CurrentError, match="A"):
        paths.judge(paths.evaluate(shapes, [run("Metal2", [[0, 0], [30, 3]])]), {"B": 1.0})


@pytest.mark.parametrize("entry", json.loads((CASES / "garbled_items.json").read_text()))
def test_garbled_item_fails(entry):
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    with pytest.raises(paths.CurrentError):
        paths.evaluate(shapes, [entry])


@pytest.mark.parametrize("value", values("bad_numbers.txt"))
def test_bad_share_fails(value):
    with pytest.raises(paths.CurrentError, match="share"):
        paths.item("run", "x", "A", value, "g", "sized")
    entry = dict(run("Metal2", [[0, 0], [30, 3]]), share=value)
    with pytest.raises(paths.CurrentError, match="share"):
        paths.evaluate(layout((kit.METAL2, (0, 0), (30, 3))), [entry])


@pytest.mark.parametrize("value", values("bad_numbers.txt"))
def test_bad_terminal_current_fails(value):
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    results = paths.evaluate(shapes, [run("Metal2", [[0, 0], [30, 3]])])
    with pytest.raises(paths.CurrentError, match="current of A"):
        paths.judge(results, {"A": value})
    with pytest.raises(paths.CurrentError, match="RMS current of A"):
        paths.judge(results, {"A": 1.0}, {"A": value})


@pytest.mark.parametrize("value", values("bad_numbers.txt"))
def test_bad_weight_fails(value):
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    with pytest.raises(paths.CurrentError, match="weight"):
        paths.resistance(shapes, [dict(run("Metal2", [[0, 0], [30, 3]]), weight=value)])


# RMS, PRINTED AND NOT HELD
def test_rms_follows_the_share_and_never_fails():
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    results = paths.evaluate(shapes, [run("Metal2", [[0, 0], [30, 3]], share=0.25)])
    (level,) = paths.judge(results, {"A": 4.0}, {"A": 1000.0})
    assert level["current_ma"] == pytest.approx(1.0)
    assert level["rms_ma"] == pytest.approx(250.0)
    assert level["holds"]


def test_rms_of_a_named_path():
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    entry = dict(run("Metal2", [[0, 0], [30, 3]]), rms="RT")
    (level,) = paths.judge(paths.evaluate(shapes, [entry]), {"A": 1.0}, {"A": 20.0, "RT": 8.68})
    assert level["rms_ma"] == pytest.approx(8.68)
    with pytest.raises(paths.CurrentError, match="RT"):
        paths.judge(paths.evaluate(shapes, [entry]), {"A": 1.0}, {"A": 20.0})


def test_rms_not_given_is_none():
    shapes = layout((kit.METAL2, (0, 0), (30, 3)))
    (level,) = paths.judge(paths.evaluate(shapes, [run("Metal2", [[0, 0], [30, 3]])]), {"A": 1.0})
    assert level["rms_ma"] is None


def test_moved_item_keeps_its_rms_key_under_the_prefix():
    (entry,) = paths.moved([dict(run("Metal2", [[0, 0], [30, 3]]), rms="RT")], prefix="X")
    assert (entry["terminal"], entry["rms"]) == ("X/A", "X/RT")


# THE WORST FAILING LEVEL
def test_overloaded_picks_the_furthest_past_its_capacity_in_either_order():
    # 3 mA on 2 mA is 1.5 times, 5 mA on 4 mA only 1.25 times, though it carries more
    low, high = LEVELS["overloaded"]
    assert paths.overloaded([low, high])["label"] == "narrow"
    assert paths.overloaded([high, low])["label"] == "narrow"


def test_overloaded_keeps_to_the_selected_levels():
    levels = LEVELS["selected"]
    assert paths.overloaded(levels)["label"] == "contacts"
    assert paths.overloaded(levels, lambda result: result["source"] != "pcell")["label"] == "strap"
    assert paths.overloaded([dict(levels[1], current_ma=2.0, holds=True)]) is None
