import math
import re

import pytest

from akelay import CellError, mirror
from akelay.primitives.mirror import mirror_order
from conftest import akelay_cli, file_set
from test_cli import check_file_set, check_one_line, check_refused
from test_mos_pair import device_lines, drain_widths, drawn_transistors

MIRROR = ["cell", "mirror", "--device", "pmos", "--w", "2", "--l", "1", "--units", "1,4", "--fingers", "1"]


# ORDER
@pytest.mark.parametrize("units", [(1, 1), (1, 4), (2, 2), (1, 8), (2, 4, 8), (1, 2, 3, 4), (2, 2, 2, 2)])
def test_order_holds_every_unit(units):
    order = mirror_order(units)
    assert [order.count(drain) for drain in range(len(units))] == list(units)


@pytest.mark.parametrize("units", [(2, 2), (1, 4), (2, 4, 8), (1, 8), (2, 2, 2, 2)])
def test_even_counts_are_symmetric(units):
    order = mirror_order(units)
    middle = (len(order) - 1) / 2
    for drain, count in enumerate(units):
        places = [index for index, slot in enumerate(order) if slot == drain]
        if count % 2 == 0:
            assert places == [len(order) - 1 - place for place in reversed(places)]
        assert sum(places) / count == pytest.approx(middle, abs=0.5)


def test_reference_sits_in_the_middle():
    assert mirror_order((1, 4)) == [1, 1, 0, 1, 1]


# BAD INPUT
@pytest.mark.parametrize("arguments, named", [
    ({"device": "pmos4"}, "pmos4"),
    ({"w": 0.295}, "w 0.295"),
    ({"w": 10.005}, "w 10.005"),
    ({"w": 1.0001}, "w 1.0001"),
    ({"w": "2"}, "w '2'"),
    ({"l": 0.445}, "l 0.445"),
    ({"l": 5.005}, "l 5.005"),
    ({"l": math.nan}, "l nan"),
    ({"fingers": 0}, "fingers 0"),
    ({"fingers": 9}, "fingers 9"),
    ({"fingers": 1.0}, "fingers 1.0"),
    ({"units": ()}, "0 drains"),
    ({"units": (1, 1, 1, 1, 1)}, "5 drains"),
    ({"units": (1, 9)}, "ratio 9/1"),
    ({"units": (2, 3)}, "ratio 3/2"),
    ({"units": (2, 1)}, "ratio 1/2"),
    ({"units": (1, 8, 8)}, "add up to 17"),
    ({"units": (0, 1)}, "0 is not a whole number"),
    ({"units": (1, 1.5)}, "1.5 is not a whole number"),
    ({"units": (1, True)}, "True is not a whole number"),
    ({"units": "14"}, "'14'"),
    ({"units": 4}, "4"),
])
def test_mirror_rejects(arguments, named):
    with pytest.raises(CellError, match=re.escape(named)):
        mirror(**arguments)


@pytest.mark.parametrize("options, named", [
    (["--device", "pmos4"], "pmos4"),
    (["--w", "10.005"], "w 10.005"),
    (["--l", "0.445"], "l 0.445"),
    (["--fingers", "9"], "fingers 9"),
    (["--fingers", "one"], "fingers 'one'"),
    (["--units", "1,9"], "ratio 9/1"),
    (["--units", "2,3"], "ratio 3/2"),
    (["--units", "1,8,8"], "add up to 17"),
    (["--units", "1,1,1,1,1"], "5 drains"),
    (["--units", "1,,4"], "units entry ''"),
    (["--units", "1,4.5"], "units entry '4.5'"),
])
def test_mirror_command_refuses(tmp_path, options, named):
    run = check_refused(tmp_path, [*MIRROR, *options, "--out", tmp_path / "mirror"], named)
    check_one_line(run)


# GOOD CELLS
@pytest.fixture(scope="module")
def pmos_stem(tmp_path_factory):
    stem = tmp_path_factory.mktemp("mirror") / "mp"
    run = akelay_cli(*MIRROR, "--out", stem)
    assert run.returncode == 0, run.stderr
    assert run.stdout.split() == [str(path) for path in file_set(stem)]
    return stem


def test_pmos_mirror_files(pmos_stem):
    info = check_file_set(pmos_stem, ["G", "D0", "D1", "S", "B"])
    assert info["unpinned"] == []


def test_pmos_mirror_devices(pmos_stem):
    lines = device_lines(pmos_stem.with_suffix(".spice").read_text(), "mp")
    widths, counts = drain_widths(lines)
    assert widths == {"D0": 2.0, "D1": 8.0}
    assert counts == {"D0": 1, "D1": 4}
    assert {model for _, _, model, _ in lines} == {"sg13_hv_pmos"}
    for name, nets, _, _ in lines:
        assert nets == ["B"] * 4 if name.startswith("XD") else nets[1:] == ["G", "S", "B"]
    assert sum(name.startswith("XD") for name, *_ in lines) == 2
    drawn = drawn_transistors(pmos_stem.with_suffix(".gds"), "mp")
    assert len(drawn) == 7 and all(sizes == [(1.0, 2.0)] for sizes in drawn)


def test_nmos_mirror_with_fingers(tmp_path):
    stem = tmp_path / "mn"
    run = akelay_cli("cell", "mirror", "--device", "nmos", "--w", "1", "--l", "0.45", "--units", "1,2",
                     "--fingers", "3", "--out", stem)
    assert run.returncode == 0, run.stderr
    info = check_file_set(stem, ["G", "D0", "D1", "S", "B"])
    assert info["unpinned"] == ["B"]
    lines = device_lines(stem.with_suffix(".spice").read_text(), "mn")
    widths, counts = drain_widths(lines)
    assert widths == {"D0": 3.0, "D1": 6.0}
    assert counts == {"D0": 1, "D1": 2}
    assert all(sizes == {"w": 3e-6, "l": 0.45e-6, "ng": 3} for _, _, _, sizes in lines)
    drawn = drawn_transistors(stem.with_suffix(".gds"), "mn")
    assert len(drawn) == 5 and all(sizes == [(0.45, 1.0)] * 3 for sizes in drawn)
    # A three-finger unit has its drain columns between two fingers and beside one: 0.16 mA of Metal1
    # for two fingers sets 0.08 mA per finger, so D0 (3 fingers) takes 0.24 mA and D1 0.48 mA.
    assert info["current_paths"]["currents"]["D0"] == 0.24
    assert info["current_paths"]["currents"]["D1"] == 0.48
