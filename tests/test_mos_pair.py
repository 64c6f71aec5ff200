import math
import re

import gdstk
import pytest

from akelay import CellError, kit, mos_pair
from akelay.primitives.mos_pair import pair_order
from conftest import akelay_cli, file_set
from test_cli import check_file_set, check_one_line, check_refused

PAIR = ["cell", "mos_pair", "--device", "nmos", "--w", "2", "--l", "0.5", "--fingers", "2"]


def device_lines(spice, cell):
    """(name, nets, model, {w, l, ng}) of every device line in the subcircuit CELL."""
    body = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", spice, re.M | re.S).group(0).splitlines()[1:-1]
    found = []
    for line in body:
        words = line.split()
        sizes = dict(word.split("=") for word in words[6:])
        found.append((words[0], words[1:5], words[5], {key: float(value) for key, value in sizes.items()}))
    return found


def drain_widths(lines):
    """Total drawn width (um) and device count on each drain, leaving out the dummies."""
    widths, counts = {}, {}
    for name, nets, _, sizes in lines:
        if name.startswith("XD"):
            continue
        widths[nets[0]] = widths.get(nets[0], 0.0) + sizes["w"] * 1e6
        counts[nets[0]] = counts.get(nets[0], 0) + 1
    return {net: round(value, 6) for net, value in widths.items()}, counts


def drawn_transistors(gds, top):
    """Gate length and finger width of each MOS PCell placed in TOP, read from its poly over Activ."""
    library = gdstk.read_gds(str(gds))
    cells = {cell.name: cell for cell in library.cells}
    found = []
    for reference in cells[top].references:
        device = cells[reference.cell.name if not isinstance(reference.cell, str) else reference.cell]
        activ = [polygon for polygon in device.polygons if (polygon.layer, polygon.datatype) == kit.ACTIV]
        poly = [polygon for polygon in device.polygons if (polygon.layer, polygon.datatype) == kit.GATPOLY]
        if not poly:
            continue
        gates = gdstk.boolean(poly, activ, "and")
        sizes = [(round(box[1][0] - box[0][0], 6), round(box[1][1] - box[0][1], 6))
                 for box in (gate.bounding_box() for gate in gates)]
        found.append(sizes)
    return found


# ORDER
@pytest.mark.parametrize("fingers", range(2, 9))
def test_halves_share_one_centroid(fingers):
    order = pair_order(fingers)
    for half in "AB":
        places = [index for index, slot in enumerate(order) if slot == half]
        assert len(places) == fingers
        assert sum(places) / fingers == pytest.approx((len(order) - 1) / 2)


def test_even_order_is_abba():
    assert "".join(pair_order(4)) == "ABBAABBA"


def test_odd_order_has_a_dummy_in_the_middle():
    order = pair_order(3)
    assert order[3] is None and order.count(None) == 1


# BAD INPUT
@pytest.mark.parametrize("arguments, named", [
    ({"device": "nmos3"}, "nmos3"),
    ({"device": "sg13_hv_nmos"}, "sg13_hv_nmos"),
    ({"device": None}, "None"),
    ({"w": 0.295}, "w 0.295"),
    ({"w": 10.005}, "w 10.005"),
    ({"w": 2.0031}, "w 2.0031"),
    ({"w": "2"}, "w '2'"),
    ({"w": True}, "w True"),
    ({"w": math.nan}, "w nan"),
    ({"l": 0.445}, "l 0.445"),
    ({"l": 5.005}, "l 5.005"),
    ({"l": math.inf}, "l inf"),
    ({"fingers": 1}, "fingers 1"),
    ({"fingers": 9}, "fingers 9"),
    ({"fingers": 2.0}, "fingers 2.0"),
    ({"fingers": "2"}, "fingers '2'"),
    ({"fingers": True}, "fingers True"),
])
def test_mos_pair_rejects(arguments, named):
    with pytest.raises(CellError, match=re.escape(named)):
        mos_pair(**arguments)


@pytest.mark.parametrize("options, named", [
    (["--device", "nmos3"], "nmos3"),
    (["--w", "0.295"], "w 0.295"),
    (["--w", "10.005"], "w 10.005"),
    (["--w", "two"], "w 'two'"),
    (["--l", "0.445"], "l 0.445"),
    (["--l", "5.005"], "l 5.005"),
    (["--fingers", "1"], "fingers 1"),
    (["--fingers", "9"], "fingers 9"),
    (["--fingers", "2.5"], "fingers '2.5'"),
])
def test_mos_pair_command_refuses(tmp_path, options, named):
    run = check_refused(tmp_path, [*PAIR, *options, "--out", tmp_path / "pair"], named)
    check_one_line(run)


# GOOD CELLS
@pytest.fixture(scope="module")
def nmos_stem(tmp_path_factory):
    stem = tmp_path_factory.mktemp("pair") / "pn"
    run = akelay_cli(*PAIR, "--out", stem)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == [str(path) for path in file_set(stem)]
    return stem


def test_nmos_pair_files(nmos_stem):
    info = check_file_set(nmos_stem, ["D1", "G1", "D2", "G2", "S", "B"])
    assert info["unpinned"] == ["B"]


def test_nmos_pair_currents_by_hand(nmos_stem):
    # Each 2 um finger has 6 contacts (1.8 mA) on a 0.16 um Metal1 column (0.16 mA), one column per drain
    # side and finger, so D1 and D2 carry 2 x 0.16 mA and S twice that.
    info = check_file_set(nmos_stem, ["D1", "G1", "D2", "G2", "S", "B"])
    assert info["current_paths"]["currents"] == {"S": 0.64, "D1": 0.32, "D2": 0.32}


def test_nmos_pair_devices(nmos_stem):
    lines = device_lines(nmos_stem.with_suffix(".spice").read_text(), "pn")
    widths, counts = drain_widths(lines)
    assert widths == {"D1": 4.0, "D2": 4.0}
    assert counts == {"D1": 2, "D2": 2}
    assert {model for _, _, model, _ in lines} == {"sg13_hv_nmos"}
    assert all(sizes == {"w": 2e-6, "l": 0.5e-6, "ng": 1} for _, _, _, sizes in lines)
    for name, nets, _, _ in lines:
        if name.startswith("XD"):
            assert nets == ["B"] * 4
        else:
            assert nets[2:] == ["S", "B"] and nets[:2] in (["D1", "G1"], ["D2", "G2"])
    assert sum(name.startswith("XD") for name, *_ in lines) == 2
    assert "m=" not in nmos_stem.with_suffix(".spice").read_text()


def test_nmos_pair_draws_what_its_netlist_says(nmos_stem):
    drawn = drawn_transistors(nmos_stem.with_suffix(".gds"), "pn")
    assert len(drawn) == 6
    assert all(sizes == [(0.5, 2.0)] for sizes in drawn)


def test_pmos_pair_with_odd_fingers(tmp_path):
    stem = tmp_path / "pp"
    run = akelay_cli("cell", "mos_pair", "--device", "pmos", "--w", "0.3", "--l", "0.45", "--fingers", "3",
                     "--out", stem)
    assert run.returncode == 0, run.stderr
    info = check_file_set(stem, ["D1", "G1", "D2", "G2", "S", "B"])
    assert info["unpinned"] == []
    assert [pin["metal"] for pin in info["pins"] if pin["name"] == "B"] == ["Metal1"]
    lines = device_lines(stem.with_suffix(".spice").read_text(), "pp")
    widths, counts = drain_widths(lines)
    assert widths == {"D1": 0.9, "D2": 0.9}
    assert counts == {"D1": 3, "D2": 3}
    assert sum(name.startswith("XD") for name, *_ in lines) == 3
    assert {model for _, _, model, _ in lines} == {"sg13_hv_pmos"}
    drawn = drawn_transistors(stem.with_suffix(".gds"), "pp")
    assert len(drawn) == 9 and all(sizes == [(0.45, 0.3)] for sizes in drawn)


def test_ptap_ring_ties_the_nmos_body(nmos_stem):
    run = akelay_cli("cell", "guard_ring", "--around", nmos_stem, "--kind", "ptap")
    assert run.returncode == 0, run.stderr
    info = check_file_set(nmos_stem.with_name("pn_ring"), ["D1", "G1", "D2", "G2", "S", "B"])
    assert info["unpinned"] == []
