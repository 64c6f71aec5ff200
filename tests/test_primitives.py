import math

import pytest

import akelay
from akelay import Cell, CellError, guard_ring, hbt_array, kit, mim_array, pcell
from conftest import leftovers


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
    with pytest.raises(CellError, match="ntap"):
        guard_ring(inner, kind="ntap")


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


@pytest.mark.parametrize("suffix, text", [
    (".gds", "not a layout\n"),
    (".spice", "* no subcircuit here\n"),
    (".pins.json", "{\"cell\": "),
    (".pins.json", "[]\n"),
    (".pins.json", "{\"cell\": \"other\", \"ports\": [], \"pins\": []}\n"),
])
def test_read_garbled_file(small_cell_stem, suffix, text):
    small_cell_stem.with_suffix(suffix).write_text(text)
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
