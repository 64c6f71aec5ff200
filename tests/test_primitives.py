import json
import math
import re

import gdstk
import pytest

import akelay
from akelay import Cell, CellError, guard_ring, hbt_array, kit, mim_array, pcell
from conftest import CASES, leftovers, put_case


# HBT ARRAY
@pytest.mark.parametrize("arguments, named", [
    ({"device": "npn99"}, "npn99"),
    ({"nx": 0}, "nx 0"),
    ({"nx": 5}, "nx 5"),
    ({"count": 0}, "count 0"),
    ({"count": 17}, "count 17"),
    ({"le": 4.1234}, "4.1234"),
    ({"le": 6.0}, "le 6.0"),
    ({"device": "npn13G2", "le": 1.0}, "le 1.0"),
    ({"current_ma": -5.0}, "-5.0"),
    ({"current_ma": math.nan}, "nan"),
    ({"base_current_ma": 0.0}, "base current"),
    ({"emitter_metal": "Metal9"}, "Metal9"),
])
def test_hbt_array_rejects(arguments, named):
    with pytest.raises(CellError, match=named):
        hbt_array(**arguments)


# MIM ARRAY
@pytest.mark.parametrize("arguments, named", [
    ({"units": 0}, "units 0"),
    ({"units": 17}, "units 17"),
    ({"unit": 10.0031}, "10.0031"),
    ({"unit": 4.0}, "unit 4.0"),
    ({"unit": 31.0}, "unit 31.0"),
    ({"units": 4, "columns": 5}, "columns 5"),
    ({"units": 4, "columns": 0}, "columns 0"),
])
def test_mim_array_rejects(arguments, named):
    with pytest.raises(CellError, match=named):
        mim_array(**arguments)


# GUARD RING
def test_guard_ring_rejects_unbuilt_kind(small_cell_stem):
    inner = akelay.read(small_cell_stem)
    with pytest.raises(CellError, match="nwell"):
        guard_ring(inner, kind="nwell")


@pytest.mark.parametrize("arguments, named", [
    ({}, "needs the net"),
    ({"net": "SUB"}, "cannot tie SUB"),
    ({"net": "VDD", "margin": 1.0}, "margin 1.0"),
    ({"net": "VDD", "margin": 3.435}, "margin 3.435"),
    ({"net": "VDD", "width": 0.995}, "width 0.995"),
    ({"net": "VDD", "margin": True}, "margin True"),
])
def test_ntap_ring_rejects(small_cell_stem, arguments, named):
    with pytest.raises(CellError, match=named):
        guard_ring(akelay.read(small_cell_stem), kind="ntap", **arguments)


def test_ntap_ring_keeps_the_substrate_port_loose(small_cell_stem):
    ring = guard_ring(akelay.read(small_cell_stem), kind="ntap", net="VDD")
    assert ring.ports == ["A", "SUB", "VDD"]
    assert ring.unpinned == {"SUB"}
    assert ring.name == "ring_innerblk_kindntap_margin3p44_netVDD_width1"


@pytest.mark.parametrize("arguments, named", [({"margin": 0.2}, "margin 0.2"), ({"margin": 1.0001}, "1.0001")])
def test_guard_ring_rejects_margin(small_cell_stem, arguments, named):
    inner = akelay.read(small_cell_stem)
    with pytest.raises(CellError, match=named):
        guard_ring(inner, **arguments)


# KIT
def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.kit_root("nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        pcell.generate([("cmim", {"w": "5u", "l": "5u"})], kit_name="nokit")


def test_kit_missing_under_pdk_root(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(kit.KitError, match="not found"):
        kit.kit_root()


# READING A FILE SET
def test_read_round_trip(small_cell_stem):
    cell = akelay.read(small_cell_stem)
    assert cell.name == "blk"
    assert cell.ports == ["A", "SUB"]
    assert cell.unpinned == {"SUB"}
    assert [pin["name"] for pin in cell.pins] == ["A"]
    assert cell.lines == ["R1 A SUB 1k"]


@pytest.mark.parametrize("suffix", [".gds", ".spice", ".pins.json"])
def test_read_missing_file(small_cell_stem, suffix):
    small_cell_stem.with_suffix(suffix).unlink()
    with pytest.raises(CellError, match="missing"):
        akelay.read(small_cell_stem)


@pytest.mark.parametrize("suffix, case", [
    (".gds", "layout_garbled.gds"),
    (".spice", "netlist_without_subcircuit.spice"),
    (".pins.json", "pins_truncated.json"),
    (".pins.json", "pins_list.json"),
    (".pins.json", "pins_other_cell.json"),
])
def test_read_garbled_file(small_cell_stem, suffix, case):
    put_case(f"cell_files/{case}", small_cell_stem.with_suffix(suffix))
    with pytest.raises(CellError):
        akelay.read(small_cell_stem)


# WRITING A FILE SET
def pinned_cell(name="blk"):
    cell = Cell(name, ["A", "B"])
    cell.rect(kit.METAL1, ((0, 0), (2, 2)))
    cell.pin("A", "Metal1", ((0, 0), (1, 2)))
    return cell


def test_write_refuses_port_without_pin(tmp_path):
    with pytest.raises(CellError, match="B"):
        pinned_cell().write(tmp_path / "blk")
    assert leftovers(tmp_path / "blk") == []


def test_write_refuses_bad_name(tmp_path):
    cell = pinned_cell()
    cell.unpinned.add("B")
    with pytest.raises(CellError, match="1blk"):
        cell.write(tmp_path / "1blk")
    assert leftovers(tmp_path / "1blk") == []


def test_write_leaves_nothing_when_a_file_fails(tmp_path, monkeypatch):
    cell = pinned_cell()
    cell.unpinned.add("B")

    def broken(generator):
        raise OSError("disk full")

    monkeypatch.setattr(cell, "spice", broken)
    with pytest.raises(OSError):
        cell.write(tmp_path / "blk")
    assert leftovers(tmp_path / "blk") == []


def test_pin_must_name_a_port():
    with pytest.raises(CellError, match="Z"):
        pinned_cell().pin("Z", "Metal1", ((0, 0), (1, 1)))


# CELL NAMES
def test_default_name_spells_every_value():
    assert akelay.cell.default_name("mim", units=16, unit=2.5, columns=4) == "mim_columns4_unit2p5_units16"
    assert akelay.cell.default_name("x", offset=-0.25, net="A B", big=1e16) == "x_big1e16_netA_B_offsetm0p25"


def test_default_name_is_independent_of_argument_order():
    first = akelay.cell.default_name("ring", width=1.5, margin=1.0, net="SUB")
    second = akelay.cell.default_name("ring", net="SUB", margin=1.0, width=1.5)
    assert first == second == "ring_margin1_netSUB_width1p5"


@pytest.mark.parametrize("a, b", [(1.0, 1.5), (1.5, 1.0), (0.1, 0.1000001), (2.5, -2.5), (25, 2.5)])
def test_default_name_tells_values_apart(a, b):
    assert akelay.cell.default_name("q", le=a) != akelay.cell.default_name("q", le=b)


def test_default_name_is_a_legal_cell_name():
    name = akelay.cell.default_name("q", le=math.nan, device="npn13G2v", metal="Top-Metal 1", flag=True)
    assert akelay.cell.NAME.match(name), name
    with pytest.raises(CellError, match="1q"):
        akelay.cell.default_name("1q", le=1.0)


def test_mim_array_names_hold_every_parameter():
    names = {mim_array(units=4, unit=5.0).name, mim_array(units=4, unit=5.5).name,
             mim_array(units=4, unit=5.0, columns=4).name, mim_array(units=3, unit=5.0).name}
    assert len(names) == 4, names
    assert mim_array(units=4, unit=5.0).name == "mim_columns2_unit5_units4"


def test_guard_ring_names_hold_every_parameter(small_cell_stem):
    put_case("pin_entries/sub_pinned.json", small_cell_stem.with_suffix(".pins.json"))
    inner = akelay.read(small_cell_stem)
    names = {guard_ring(inner).name, guard_ring(inner, width=1.5).name, guard_ring(inner, margin=1.5).name,
             guard_ring(inner, net="VSS").name}
    assert len(names) == 4, names
    assert guard_ring(inner).name == "ring_innerblk_kindptap_margin1_netGND_width1"


def test_guard_ring_net_must_tie_the_loose_port(small_cell_stem):
    with pytest.raises(CellError, match="GND would leave SUB of blk"):
        guard_ring(akelay.read(small_cell_stem), net="GND")


def test_hbt_arrays_that_differ_in_le_are_two_cells(tmp_path):
    top = Cell("top", ["C", "B", "E", "SUB"])
    top.unpinned.update(top.ports)
    for number, le in enumerate((1.0, 1.5)):
        top.instance(f"Q{number}", hbt_array(nx=1, count=1, le=le, current_ma=2.0), ["C", "B", "E", "SUB"],
                     at=(0, 40 * number))
    top.write(tmp_path / "top")
    names = [cell.name for cell in gdstk.read_gds(str(tmp_path / "top.gds")).cells]
    spice = (tmp_path / "top.spice").read_text()
    arrays = [name for name in names if name.startswith("hbt")]
    assert len(arrays) == 2, names
    for name in arrays:
        assert re.search(rf"^\.subckt {name} ", spice, re.M), spice


def test_one_name_for_two_hbt_arrays_is_refused():
    top = Cell("top", ["C", "B", "E", "SUB"])
    top.instance("Q0", hbt_array(nx=1, count=1, le=1.0, current_ma=2.0, name="q"), ["C", "B", "E", "SUB"])
    with pytest.raises(CellError, match="named q"):
        top.instance("Q1", hbt_array(nx=1, count=1, le=1.5, current_ma=2.0, name="q"), ["C", "B", "E", "SUB"])


def test_cell_port_names(tmp_path):
    for ports, named in ((["A B"], "'A B'"), ([""], "''"), (["A", "A"], "repeat")):
        with pytest.raises(CellError, match=named):
            Cell("blk", ports)


@pytest.mark.parametrize("net, named", [("", "net ''"), ("A B", "net 'A B'"), ("1A", "net '1A'")])
def test_guard_ring_rejects_net(small_cell_stem, net, named):
    inner = akelay.read(small_cell_stem)
    with pytest.raises(CellError, match=named):
        guard_ring(inner, net=net)


# MERGING CELLS OF ONE NAME
def leaf(name="leaf", x1=1.0, resistance="1k"):
    cell = Cell(name, ["A", "B"])
    cell.rect(kit.METAL1, ((0, 0), (x1, 1)))
    cell.pin("A", "Metal1", ((0, 0), (0.005, 1)))  # label on a half nm, which the GDS file rounds
    cell.unpinned.add("B")
    cell.device(f"R1 A B {resistance}")
    return cell


def holder(*children, name="top"):
    top = Cell(name, ["A", "B"])
    top.unpinned.update(top.ports)
    for number, child in enumerate(children):
        top.instance(f"U{number}", child, ["A", "B"], at=(0, 5 * number))
    return top


def test_write_refuses_the_name_of_a_cell_inside(tmp_path):
    top = holder(leaf())
    with pytest.raises(CellError, match="leaf"):
        top.write(tmp_path / "leaf")
    assert top.name == "top"
    assert leftovers(tmp_path / "leaf") == []


def test_write_refuses_the_name_of_a_layout_inside(tmp_path):
    top = holder(leaf())
    device = gdstk.Cell("device")
    device.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    top.instance_layout(device, (10, 0))
    with pytest.raises(CellError, match="device"):
        top.write(tmp_path / "device")
    assert leftovers(tmp_path / "device") == []


def test_cell_cannot_hold_its_own_name():
    with pytest.raises(CellError, match="own name"):
        holder(leaf("top"))
    with pytest.raises(CellError, match="own name"):
        holder(holder(leaf(), name="top"))


@pytest.mark.parametrize("first, second", [("1k", "2k"), ("2k", "1k")])
def test_two_subcircuits_of_one_name_are_refused(first, second):
    with pytest.raises(CellError, match="named leaf"):
        holder(leaf(resistance=first), leaf(resistance=second))
    with pytest.raises(CellError, match="named leaf"):
        holder(holder(leaf(resistance=first), name="mid1"), holder(leaf(resistance=second), name="mid2"))


@pytest.mark.parametrize("first, second", [(1.0, 2.0), (2.0, 1.0)])
def test_two_layouts_of_one_name_are_refused(tmp_path, first, second):
    top = holder(leaf(x1=first), leaf(x1=second))
    with pytest.raises(CellError, match="named leaf"):
        top.write(tmp_path / "top")
    assert leftovers(tmp_path / "top") == []


def test_layouts_that_differ_only_in_a_label_are_refused(tmp_path):
    moved = leaf()
    moved.layout.labels[0].origin = (0.5, 0.5)
    with pytest.raises(CellError, match="named leaf"):
        holder(leaf(), moved).write(tmp_path / "top")
    assert leftovers(tmp_path / "top") == []


@pytest.mark.parametrize("change", [{"rotation": math.pi}, {"x_reflection": True}, {"origin": (0.5, 0)}])
def test_layouts_that_differ_only_in_a_reference_are_refused(tmp_path, change):
    inner = gdstk.Cell("inner")
    inner.add(gdstk.rectangle((0, 0), (1, 1), layer=8))
    cells = []
    for arguments in ({}, change):
        cell = leaf()
        cell.layout.add(gdstk.Reference(inner, **{"origin": (0, 0), **arguments}))
        cells.append(cell)
    with pytest.raises(CellError, match="named leaf"):
        holder(*cells).write(tmp_path / "top")
    assert leftovers(tmp_path / "top") == []


def test_a_cell_and_its_file_copy_merge(tmp_path):
    drawn = leaf()
    drawn.write(tmp_path / "leaf")
    copies = [akelay.read(tmp_path / "leaf") for _ in range(2)]
    holder(drawn, *copies).write(tmp_path / "top")
    names = [cell.name for cell in gdstk.read_gds(str(tmp_path / "top.gds")).cells]
    assert sorted(names) == ["leaf", "top"]
    assert (tmp_path / "top.spice").read_text().count(".subckt leaf ") == 1


def test_pcell_file_read_twice_merges(tmp_path):
    drawn = mim_array(units=1, unit=5.0)
    drawn.write(tmp_path / "c")
    copies = [akelay.read(tmp_path / "c") for _ in range(2)]
    assert copies[0].layout is not copies[1].layout
    holder(drawn, *copies).write(tmp_path / "top")
    names = [cell.name for cell in gdstk.read_gds(str(tmp_path / "top.gds")).cells]
    assert len(names) == len(set(names)) == 3, names


def test_write_removes_the_folders_it_made(tmp_path, monkeypatch):
    cell = leaf()

    def broken(generator):
        raise OSError("disk full")

    monkeypatch.setattr(cell, "spice", broken)
    with pytest.raises(OSError):
        cell.write(tmp_path / "new" / "deeper" / "leaf")
    assert list(tmp_path.iterdir()) == []


# PIN FILE ENTRIES
# Every case in pin_entries is good.json with one change, so good.json must stay equal to what Cell.write gives.
def test_pin_entry_cases_start_from_the_written_file(small_cell_stem):
    written = json.loads(small_cell_stem.with_suffix(".pins.json").read_text())
    assert json.loads((CASES / "pin_entries" / "good.json").read_text()) == written


@pytest.mark.parametrize("case, named", [
    ("no_metal", "no metal"),
    ("no_box", "no box"),
    ("no_name", "no name"),
    ("metal9", "Metal9"),
    ("metal_null", "None"),
    ("name_z", "'Z'"),
    ("box_nan", "finite"),
    ("box_infinity", "finite"),
    ("box_string", "finite"),
    ("box_bool", "finite"),
    ("box_three_coordinates", "finite"),
    ("box_three_corners", "finite"),
    ("box_inverted", "empty"),
    ("entry_string", "not an object"),
    ("no_pins", "without a pin: A"),
    ("unpinned_z", "'Z'"),
    ("unpinned_string", "wrong types"),
    ("port_a_b", "'A B'"),
    ("port_repeated", "repeat"),
    ("cell_1blk", "1blk"),
])
def test_read_checks_every_pin_entry(small_cell_stem, case, named):
    put_case(f"pin_entries/{case}.json", small_cell_stem.with_suffix(".pins.json"))
    with pytest.raises(CellError, match=re.escape(named)):
        akelay.read(small_cell_stem)


@pytest.mark.parametrize("case", ["ports_a_only", "ports_extra_x", "ports_reordered"])
def test_read_checks_the_subcircuit_ports(small_cell_stem, case):
    put_case(f"pin_entries/{case}.json", small_cell_stem.with_suffix(".pins.json"))
    with pytest.raises(CellError, match="subcircuit blk has ports 'A SUB'"):
        akelay.read(small_cell_stem)


def test_read_refuses_a_netlist_that_is_not_text(small_cell_stem):
    put_case("cell_files/netlist_not_text.spice", small_cell_stem.with_suffix(".spice"))
    with pytest.raises(CellError, match="blk.spice"):
        akelay.read(small_cell_stem)


# PARTLY FILLED MIM ARRAYS
@pytest.mark.parametrize("units, columns", [(3, 2), (5, 3), (7, 3)])
def test_mim_plates_leave_empty_places_open(units, columns):
    from akelay import kit
    from akelay.primitives.mim_array import mim_array
    made = mim_array(units=units, unit=10.0, columns=columns)
    pitch = 10.0 + 1.5
    rows = -(-units // columns)
    for index in range(units, rows * columns):
        x, y = (index % columns) * pitch + 5.0, (index // columns) * pitch + 5.0
        for layer in (kit.TOPMETAL1, kit.METAL5):
            covering = [polygon for polygon in made.layout.get_polygons(layer=layer[0], datatype=layer[1], depth=0)
                        if polygon.contain(x, y)]
            assert not covering, f"{layer} covers the empty place {index}"
    (px0, py0), (px1, py1) = next(pin["box"] for pin in made.pins if pin["name"] == "PLUS")
    drawn = made.layout.get_polygons(layer=kit.TOPMETAL1[0], datatype=kit.TOPMETAL1[1], depth=0)
    assert any(polygon.contain_all((px0, py0), (px1, py0), (px0, py1), (px1, py1)) for polygon in drawn)
