import json
import re

import gdstk
import pytest

from akelay import kit
from conftest import CASES, akelay_cli, file_set, put_case

HBT = ["cell", "hbt_array", "--nx", "1", "--count", "1", "--le", "1", "--current", "0.8"]
MIM = ["cell", "mim_array", "--units", "1", "--unit", "5"]


def files_under(folder):
    return {path for path in folder.rglob("*") if path.is_file()}


def check_file_set(stem, ports):
    gds, spice, pins = file_set(stem)
    for path in (gds, spice, pins):
        assert path.is_file(), f"{path.name} was not written"
    name = stem.name

    text = spice.read_text()
    assert re.search(rf"^\.subckt {name} {' '.join(ports)}\s*$", text, re.M), text
    assert re.search(rf"^\.ends {name}\s*$", text, re.M), text

    info = json.loads(pins.read_text())
    assert info["cell"] == name
    assert info["ports"] == ports
    pinned = {pin["name"] for pin in info["pins"]}
    assert pinned == set(ports) - set(info["unpinned"])

    tops = gdstk.read_gds(str(gds)).top_level()
    assert [top.name for top in tops] == [name]
    labels = {label.text for label in tops[0].labels if label.texttype == kit.LABEL_DATATYPE}
    pin_layers = {(polygon.layer, polygon.datatype) for polygon in tops[0].polygons
                  if polygon.datatype == kit.PIN_DATATYPE}
    assert labels == pinned
    assert pin_layers == {(kit.METAL_LAYER[pin["metal"]][0], kit.PIN_DATATYPE) for pin in info["pins"]}
    return info


# GOOD CASES
@pytest.fixture(scope="module")
def hbt_stem(tmp_path_factory):
    stem = tmp_path_factory.mktemp("cells") / "q"
    run = akelay_cli(*HBT, "--out", stem)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == [str(path) for path in file_set(stem)]
    return stem


def test_hbt_array(hbt_stem):
    info = check_file_set(hbt_stem, ["C", "B", "E", "SUB"])
    assert info["unpinned"] == ["SUB"]
    assert "XQ1 C B E SUB npn13G2v Nx=1 le=1e-6" in hbt_stem.with_suffix(".spice").read_text()


def test_mim_array(tmp_path):
    stem = tmp_path / "c"
    run = akelay_cli(*MIM, "--out", stem)
    assert run.returncode == 0, run.stderr
    check_file_set(stem, ["PLUS", "MINUS"])
    assert "XC1 PLUS MINUS cap_cmim w=5e-6 l=5e-6" in stem.with_suffix(".spice").read_text()


def test_guard_ring(hbt_stem):
    run = akelay_cli("cell", "guard_ring", "--around", hbt_stem, "--kind", "ptap")
    assert run.returncode == 0, run.stderr
    stem = hbt_stem.with_name("q_ring")
    info = check_file_set(stem, ["C", "B", "E", "SUB"])
    assert info["unpinned"] == []
    spice = stem.with_suffix(".spice").read_text()
    assert re.search(r"^\.subckt q C B E SUB\s*$", spice, re.M)
    assert re.search(r"^X0 C B E SUB q\s*$", spice, re.M)


# BAD INPUT
# Each must exit 2 with a message naming the bad value, and must leave no file behind.
def check_refused(folder, args, named):
    before = files_under(folder)
    run = akelay_cli(*args)
    assert run.returncode == 2, f"exit {run.returncode}: {run.stderr}"
    assert named in run.stderr, run.stderr
    assert "Traceback" not in run.stderr, run.stderr
    assert files_under(folder) == before
    return run


def layer_size(cell, layer):
    boxes = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]
    return (max(b[1][0] for b in boxes) - min(b[0][0] for b in boxes),
            max(b[1][1] for b in boxes) - min(b[0][1] for b in boxes))


def check_one_line(run):
    lines = run.stderr.splitlines()
    assert len(lines) == 1 and lines[0].startswith("akelay: "), run.stderr


@pytest.mark.parametrize("options, named", [
    (["--device", "npn99"], "npn99"),
    (["--nx", "0"], "nx 0"),
    (["--nx", "5"], "nx 5"),
    (["--count", "0"], "count 0"),
    (["--count", "17"], "count 17"),
    (["--le", "4.1234"], "4.1234"),
    (["--le", "inf"], "inf"),
    (["--current", "-5"], "-5"),
    (["--current", "nan"], "nan"),
])
def test_hbt_array_refuses(tmp_path, options, named):
    check_refused(tmp_path, ["cell", "hbt_array", *options, "--out", tmp_path / "q"], named)


@pytest.mark.parametrize("options, named", [
    (["--units", "0"], "units 0"),
    (["--units", "17"], "units 17"),
    (["--unit", "10.0031"], "10.0031"),
])
def test_mim_array_refuses(tmp_path, options, named):
    check_refused(tmp_path, ["cell", "mim_array", *options, "--out", tmp_path / "c"], named)


def test_bad_cell_name(tmp_path):
    check_refused(tmp_path, [*MIM, "--out", tmp_path / "1c"], "1c")


def test_unknown_kit(tmp_path):
    check_refused(tmp_path, ["--kit", "nokit", *MIM, "--out", tmp_path / "c"], "nokit")


def test_kit_not_installed(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    check_refused(tmp_path, [*MIM, "--out", tmp_path / "c"], str(tmp_path / "pdk"))


def test_guard_ring_refuses_unbuilt_kind(small_cell_stem):
    check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem, "--kind", "nwell",
                                           "--out", small_cell_stem.with_name("ring")], "nwell")


@pytest.mark.parametrize("options, named", [
    ([], "needs the net"),
    (["--net", "SUB"], "cannot tie SUB"),
    (["--net", "VDD", "--margin", "3.435"], "margin 3.435"),
    (["--net", "VDD", "--width", "0.995"], "width 0.995"),
])
def test_ntap_ring_refuses(small_cell_stem, options, named):
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem, "--kind", "ntap",
                                                 *options, "--out", small_cell_stem.with_name("ring")], named)
    check_one_line(run)


def test_ntap_ring(small_cell_stem):
    stem = small_cell_stem.with_name("nring")
    run = akelay_cli("cell", "guard_ring", "--around", small_cell_stem, "--kind", "ntap", "--net", "VDD",
                     "--out", stem)
    assert run.returncode == 0, run.stderr
    info = check_file_set(stem, ["A", "SUB", "VDD"])
    assert info["unpinned"] == ["SUB"]
    assert [pin["metal"] for pin in info["pins"] if pin["name"] == "VDD"] == ["Metal1"]

    # Activ of the ring 1 um wide and 3.44 um out from the cell, under one NWell 0.24 um wider on each side
    top = next(cell for cell in gdstk.read_gds(str(stem.with_suffix(".gds"))).cells if cell.name == "nring")
    activ = gdstk.boolean(top.get_polygons(layer=kit.ACTIV[0], datatype=kit.ACTIV[1], depth=0), [], "or")
    nwell = gdstk.boolean(top.get_polygons(layer=kit.NWELL[0], datatype=kit.NWELL[1], depth=0), [], "or")
    assert len(activ) == 1 and len(nwell) == 1
    (ax0, ay0), (ax1, ay1) = activ[0].bounding_box()
    (nx0, ny0), (nx1, ny1) = nwell[0].bounding_box()
    assert (ax0, ay0, ax1, ay1) == pytest.approx((-4.44, -4.44, 6.44, 6.44))
    assert (nx0, ny0, nx1, ny1) == pytest.approx((-4.68, -4.68, 6.68, 6.68))
    assert activ[0].area() == pytest.approx(10.88 ** 2 - 8.88 ** 2)
    assert nwell[0].area() == pytest.approx(11.36 ** 2 - 8.4 ** 2)
    pieces = [reference.cell for reference in top.references if reference.cell.name.startswith("ntap1")]
    assert len(pieces) == 4
    assert all(min(layer_size(piece, kit.ACTIV)) >= 1.0 - 1e-9 for piece in pieces)


def test_guard_ring_refuses_missing_around(tmp_path):
    stem = tmp_path / "absent"
    check_refused(tmp_path, ["cell", "guard_ring", "--around", stem, "--out", tmp_path / "ring"], str(stem))


@pytest.mark.parametrize("suffix, case", [
    (".gds", "layout_garbled.gds"),
    (".spice", "netlist_without_subcircuit.spice"),
    (".pins.json", "pins_truncated.json"),
    (".pins.json", "pins_list.json"),
])
def test_guard_ring_refuses_garbled_around(small_cell_stem, suffix, case):
    garbled = put_case(f"cell_files/{case}", small_cell_stem.with_suffix(suffix))
    check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem,
                                           "--out", small_cell_stem.with_name("ring")], garbled.name)


# NAMES THAT CLASH
def test_guard_ring_refuses_its_inner_name(small_cell_stem):
    before = {path: path.read_bytes() for path in file_set(small_cell_stem)}
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem,
                                                 "--out", small_cell_stem], "blk")
    check_one_line(run)
    assert {path: path.read_bytes() for path in file_set(small_cell_stem)} == before


def test_guard_ring_refuses_a_name_inside_its_inner_cell(small_cell_stem):
    ring = small_cell_stem.with_name("ring")
    assert akelay_cli("cell", "guard_ring", "--around", small_cell_stem, "--out", ring).returncode == 0
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", ring,
                                                 "--out", small_cell_stem.with_name("blk")], "blk")
    check_one_line(run)


@pytest.mark.parametrize("name", ["pa_q1", "pa_q2", "pa_c2", "pa_cpa"])
def test_block_refuses_the_name_of_a_part(tmp_path, name):
    run = check_refused(tmp_path, ["block", "pa_core", "--out", tmp_path / name], name)
    check_one_line(run)


# PIN FILE ENTRIES
@pytest.mark.parametrize("case, named", [
    ("no_metal", "pin 1 has no metal"),
    ("metal9", "Metal9"),
    ("name_z", "'Z'"),
    ("box_nan", "finite"),
    ("box_short_corner", "finite"),
    ("port_s_u_b", "'S U B'"),
])
def test_guard_ring_refuses_bad_pin_entry(small_cell_stem, case, named):
    put_case(f"pin_entries/{case}.json", small_cell_stem.with_suffix(".pins.json"))
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem,
                                                 "--out", small_cell_stem.with_name("ring")], named)
    assert "blk.pins.json" in run.stderr
    check_one_line(run)


def test_guard_ring_refuses_a_netlist_that_is_not_text(small_cell_stem):
    put_case("cell_files/netlist_not_text.spice", small_cell_stem.with_suffix(".spice"))
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem,
                                                 "--out", small_cell_stem.with_name("ring")], "blk.spice")
    check_one_line(run)


# NET NAMES
@pytest.mark.parametrize("net, named", [("", "net ''"), ("A B", "net 'A B'"), ("1A", "net '1A'"),
                                        ("A-B", "net 'A-B'")])
def test_guard_ring_refuses_bad_net(small_cell_stem, net, named):
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem, "--net", net,
                                                 "--out", small_cell_stem.with_name("ring")], named)
    check_one_line(run)


def test_guard_ring_net_must_tie_the_loose_port(small_cell_stem):
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem, "--net", "VSS",
                                                 "--out", small_cell_stem.with_name("ring")], "leave SUB of blk")
    check_one_line(run)


def test_guard_ring_net_on_a_pinned_port(small_cell_stem):
    put_case("pin_entries/sub_pinned.json", small_cell_stem.with_suffix(".pins.json"))
    stem = small_cell_stem.with_name("ring")
    run = akelay_cli("cell", "guard_ring", "--around", small_cell_stem, "--net", "VSS", "--out", stem)
    assert run.returncode == 0, run.stderr
    check_file_set(stem, ["A", "SUB", "VSS"])


# OUTPUT FOLDERS
def test_out_under_a_file(tmp_path):
    blocker = put_case("cli/some_file.txt", tmp_path / "some_file.txt")
    run = check_refused(tmp_path, [*MIM, "--out", blocker / "q"], "some_file.txt")
    check_one_line(run)
    assert blocker.read_bytes() == (CASES / "cli" / "some_file.txt").read_bytes()


def test_around_a_folder(small_cell_stem):
    small_cell_stem.with_suffix(".pins.json").unlink()
    small_cell_stem.with_suffix(".pins.json").mkdir()
    run = check_refused(small_cell_stem.parent, ["cell", "guard_ring", "--around", small_cell_stem,
                                                 "--out", small_cell_stem.with_name("ring")], "blk.pins.json")
    check_one_line(run)
