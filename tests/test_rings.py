import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from akelay import kit
from akelay.__main__ import main
from akelay.checks import rings
from conftest import akelay_cli
from test_cli import check_one_line

ROOT = Path(__file__).resolve().parents[1]
GRID = kit.GRID
WIDTH = 0.3
PITCH = 0.5
CUT = kit.CONTACT_SIZE
BOX = (0.0, 0.0, 10.3, 10.3)
BESIDE = (20.0, 0.0, 30.3, 10.3)


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def label(cell, text, metal, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=kit.METAL_LAYER[metal][0], texttype=kit.LABEL_DATATYPE))


def write(tmp_path, top, name="blk"):
    """Write TOP and the cells it calls as NAME.gds under tmp_path; returns the stem."""
    top.name = name
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    stem = tmp_path / name
    library.write_gds(str(stem.with_suffix(".gds")))
    return stem


def run(capsys, stem, *options):
    status = main(["check", "rings", str(stem), *options])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def line_of(out, start):
    found = [line for line in out.splitlines() if line.startswith(start)]
    assert len(found) == 1, out
    return found[0]


# RINGS
def centres(box):
    """Contact centres along the centre line of a ring on BOX, corner to corner, no farther apart than PITCH."""
    x0, y0, x1, y1 = box
    half = WIDTH / 2
    corners = [(x0 + half, y0 + half), (x1 - half, y0 + half), (x1 - half, y1 - half), (x0 + half, y1 - half)]
    found = []
    for (ax, ay), (bx, by) in zip(corners, corners[1:] + corners[:1]):
        steps = math.ceil(max(abs(bx - ax), abs(by - ay)) / PITCH - 1e-9)
        found += [(snap(ax + (bx - ax) * k / steps), snap(ay + (by - ay) * k / steps)) for k in range(steps)]
    return found


def ring(cell, kind, box, net="GND", gap=None, gap_layers=(kit.ACTIV, kit.METAL1), keep=None, extra=(),
         well=True):
    """A tap ring WIDTH wide whose outer edge is BOX, with a row of contacts along its centre line.

    GAP cuts one grid step through GAP_LAYERS at the top right corner or in the middle of the bottom side,
    KEEP picks the contacts that are drawn, EXTRA adds contact centres, and an ntap ring gets an NWell box
    over all it holds unless WELL is False, when its NWell covers the ring alone.
    """
    x0, y0, x1, y1 = box
    points = [point for point in centres(box) if keep is None or keep(*point)] + list(extra)
    slots = []
    if gap == "corner":
        slots = [gdstk.rectangle((x1 - WIDTH - GRID, y1 - WIDTH), (x1 - WIDTH, y1))]
    elif gap == "side":
        bottom = sorted(x for x, y in points if abs(y - (y0 + WIDTH / 2)) < 1e-9)
        middle = min(zip(bottom, bottom[1:]), key=lambda pair: abs(pair[0] + pair[1] - x0 - x1))
        at = snap(sum(middle) / 2)
        slots = [gdstk.rectangle((at, y0), (at + GRID, y0 + WIDTH))]
    outer = gdstk.rectangle((x0, y0), (x1, y1))
    inner = gdstk.rectangle((x0 + WIDTH, y0 + WIDTH), (x1 - WIDTH, y1 - WIDTH))
    for layer in (kit.ACTIV, kit.METAL1):
        cut = slots if layer in gap_layers else []
        for polygon in gdstk.boolean(outer, [inner] + cut, "not", layer=layer[0], datatype=layer[1]):
            cell.add(polygon)
    for x, y in points:
        rect(cell, kit.CONT, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)

    if kind == "ptap":
        grown = gdstk.rectangle((x0 - 0.03, y0 - 0.03), (x1 + 0.03, y1 + 0.03))
        shrunk = gdstk.rectangle((x0 + WIDTH + 0.03, y0 + WIDTH + 0.03), (x1 - WIDTH - 0.03, y1 - WIDTH - 0.03))
        for polygon in gdstk.boolean(grown, shrunk, "not", layer=kit.PSD[0], datatype=kit.PSD[1]):
            cell.add(polygon)
    elif well:
        rect(cell, kit.NWELL, x0 - 0.3, y0 - 0.3, x1 + 0.3, y1 + 0.3)
    else:
        grown = gdstk.rectangle((x0 - 0.3, y0 - 0.3), (x1 + 0.3, y1 + 0.3))
        shrunk = gdstk.rectangle((x0 + WIDTH + 0.3, y0 + WIDTH + 0.3), (x1 - WIDTH - 0.3, y1 - WIDTH - 0.3))
        for polygon in gdstk.boolean(grown, shrunk, "not", layer=kit.NWELL[0], datatype=kit.NWELL[1]):
            cell.add(polygon)
    if net:
        label(cell, net, "Metal1", x0 + WIDTH / 2, (y0 + y1) / 2)


def pad(cell, box, net="GND", cut=False, holder=None):
    """A Metal2 line from the left side of the ring on BOX to a pad stacked up to TopMetal2, labelled on top.

    CUT leaves 1 um out of the Metal2 line, and HOLDER puts the label in that cell in place of CELL.
    """
    x0, y0, _, y1 = box
    middle = (y0 + y1) / 2
    side = x0 + WIDTH / 2
    half = kit.VIA_SIZE["Via1"] / 2
    rect(cell, kit.VIA1, side - half, middle - half, side + half, middle + half)
    if cut:
        rect(cell, kit.METAL2, x0 - 3, middle - 0.15, x0 - 2, middle + 0.15)
        rect(cell, kit.METAL2, x0 - 1, middle - 0.15, x0 + WIDTH, middle + 0.15)
    else:
        rect(cell, kit.METAL2, x0 - 3, middle - 0.15, x0 + WIDTH, middle + 0.15)
    centre = (x0 - 4.5, middle)
    for metal in kit.METALS[1:]:
        rect(cell, kit.METAL_LAYER[metal], x0 - 6, middle - 1.5, x0 - 3, middle + 1.5)
    for via in kit.VIAS[1:]:
        half = kit.VIA_SIZE[via] / 2
        rect(cell, kit.VIA_LAYER[via], centre[0] - half, centre[1] - half, centre[0] + half, centre[1] + half)
    label(holder if holder is not None else cell, net, "TopMetal2", *centre)
    if holder is not None:
        cell.add(gdstk.Reference(holder))


# DEVICES
def nmos(cell, x, y):
    rect(cell, kit.ACTIV, x, y, x + 1.0, y + 0.6)
    rect(cell, kit.GATPOLY, x + 0.4, y - 0.2, x + 0.6, y + 0.8)


def pmos(cell, x, y, well=False):
    nmos(cell, x, y)
    rect(cell, kit.PSD, x - 0.2, y - 0.2, x + 1.2, y + 0.8)
    if well:
        rect(cell, kit.NWELL, x - 0.5, y - 0.5, x + 1.5, y + 1.1)


def hbt(cell, x, y):
    rect(cell, kit.EMWIHV, x, y, x + 0.12, y + 1.0)
    rect(cell, kit.TRANS, x - 0.5, y - 0.5, x + 0.62, y + 1.5)


def resistor(cell, x, y, w=0.5, length=1.0):
    rect(cell, kit.GATPOLY, x, y - 0.2, x + w, y + length + 0.2)
    rect(cell, kit.POLYRES, x, y, x + w, y + length)


def three(cell, dx=0.0):
    nmos(cell, dx + 2, 2)
    hbt(cell, dx + 5, 5)
    resistor(cell, dx + 7, 2)


def guarded(**options):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", BOX, **options)
    three(cell)
    return cell


# A CLOSED RING
def test_closed_ring_holds_a_mos_an_hbt_and_a_resistor(tmp_path, capsys):
    status, out, err = run(capsys, write(tmp_path, guarded()))
    assert (status, err) == (0, ""), out
    assert line_of(out, "ptap ring") == ("ptap ring on GND at (0.000, 0.000) to (10.300, 10.300) um: "
                                         "holds 1 nmos, 1 HBT, 1 resistor; closed, tied, connected; pass")
    assert out.splitlines()[-1] == "rings PASS blk: 3 of 3 devices held, 1 of 1 rings that hold a device pass"


def test_command_line_prints_and_exits(tmp_path):
    stem = write(tmp_path, guarded(keep=lambda x, y: x < 5))
    result = akelay_cli("check", "rings", stem)
    assert (result.returncode, result.stderr) == (1, ""), result.stdout + result.stderr
    assert "untied" in line_of(result.stdout, "ptap ring")


@pytest.mark.parametrize("gap", ["corner", "side"])
def test_ring_with_a_gap_of_one_grid_step_is_open(tmp_path, capsys, gap):
    status, out, _ = run(capsys, write(tmp_path, guarded(gap=gap)))
    assert status == 1, out
    assert "open (tap diffusion), tied, connected; FAIL" in line_of(out, "ptap ring")
    assert out.count("only in an open ptap ring") == 3, out


def test_gap_in_the_metal_alone_is_open(tmp_path, capsys):
    status, out, _ = run(capsys, write(tmp_path, guarded(gap="side", gap_layers=(kit.METAL1,))))
    assert status == 1, out
    assert "; open (Metal1), tied, connected; FAIL" in line_of(out, "ptap ring")


def test_contacts_that_stop_partway_leave_the_ring_untied(tmp_path, capsys):
    status, out, _ = run(capsys, write(tmp_path, guarded(keep=lambda x, y: x < 5)))
    assert status == 1, out
    assert f"closed, untied beyond {rings.REACH_UM:g} um of a contact at" in line_of(out, "ptap ring")


@pytest.mark.parametrize("past, status", [(0.0, 0), (GRID, 1)])
def test_contacts_up_to_the_reach_tie_the_ring(tmp_path, capsys, past, status):
    # two contacts in the middle of the bottom side leave its midpoint REACH plus PAST from both
    space = 2 * (rings.REACH_UM + past)
    middle = (BOX[0] + BOX[2]) / 2
    left, right = snap(middle - (space + CUT) / 2), snap(middle + (space + CUT) / 2)
    low = WIDTH / 2
    cell = guarded(keep=lambda x, y: not (abs(y - low) < 1e-9 and left - 0.3 < x < right + 0.1),
                   extra=[(left, low), (right, low)])
    result, out, _ = run(capsys, write(tmp_path, cell))
    assert result == status, out


def test_cell_without_a_ring_fails(tmp_path, capsys):
    cell = gdstk.Cell("blk")
    three(cell)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 1, out
    assert "no ptap or ntap ring" in out
    assert line_of(out, "HBT in blk") == "HBT in blk at (5.000, 5.000) to (5.120, 6.000) um: no ptap ring"


# PLACEMENT
@pytest.mark.parametrize("x, status", [
    (BOX[0] + WIDTH + GRID, 0),       # just inside the hole
    (BOX[0] + WIDTH, 0),              # on the inner edge
    (BOX[0] + WIDTH - GRID, 1),       # one grid step over the ring
    (BOX[2] + GRID, 1),               # just outside
])
def test_device_is_held_only_inside_the_hole(tmp_path, capsys, x, status):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", BOX)
    resistor(cell, x, 4)
    result, out, _ = run(capsys, write(tmp_path, cell))
    assert result == status, out
    if status:
        assert "resistor in blk at" in out and ": no ptap ring" in out


def test_two_rings_in_both_orders(tmp_path, capsys):
    outputs = []
    for order in ((BOX, BESIDE), (BESIDE, BOX)):
        cell = gdstk.Cell("blk")
        for box in order:
            if box == BESIDE:
                ring(cell, "ptap", box, keep=lambda x, y: x < 25)
                hbt(cell, 25, 5)
            else:
                ring(cell, "ptap", box)
                resistor(cell, 4, 4)
        folder = tmp_path / str(len(outputs))
        folder.mkdir()
        outputs.append(run(capsys, write(folder, cell)))
    assert outputs[0] == outputs[1]
    status, out, _ = outputs[0]
    lines = [line for line in out.splitlines() if line.startswith("ptap ring")]
    assert status == 1 and len(lines) == 2, out
    assert lines[0].endswith("holds 1 resistor; closed, tied, connected; pass")
    assert "holds 1 HBT; closed, untied" in lines[1] and lines[1].endswith("FAIL")


def test_bare_tap_frame_is_no_ring(tmp_path, capsys):
    cell = guarded()
    frame = gdstk.boolean(gdstk.rectangle((4, 4), (6.5, 7.5)), gdstk.rectangle((4.3, 4.3), (6.2, 7.2)), "not")
    for layer in (kit.ACTIV, kit.PSD):
        cell.add(*(gdstk.Polygon(polygon.points, layer=layer[0], datatype=layer[1]) for polygon in frame))
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 0, out
    assert "1 loop of tap diffusion without a contact not taken for rings" in out


# PMOS
def test_pmos_in_an_ntap_ring_inside_a_ptap_ring(tmp_path, capsys):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", (0, 0, 20.3, 20.3))
    ring(cell, "ntap", (5, 5, 15.3, 15.3), net="VDD")
    pmos(cell, 9, 9)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 0, out
    assert line_of(out, "ntap ring").endswith("holds 1 pmos; closed, tied, connected; pass")


def test_pmos_without_an_ntap_ring(tmp_path, capsys):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", (0, 0, 20.3, 20.3))
    pmos(cell, 9, 9, well=True)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 1, out
    assert line_of(out, "pmos in blk").endswith("um: no ntap ring on its NWell")


def test_pmos_in_an_open_ntap_ring(tmp_path, capsys):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", (0, 0, 20.3, 20.3))
    ring(cell, "ntap", (5, 5, 15.3, 15.3), net="VDD", gap="corner")
    pmos(cell, 9, 9)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 1, out
    assert line_of(out, "ntap ring").endswith("holds 1 pmos; open (tap diffusion), tied, connected; FAIL")
    assert line_of(out, "pmos in blk").endswith("um: only in an open ntap ring on its NWell")


def test_pmos_in_an_ntap_ring_of_another_nwell(tmp_path, capsys):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", (0, 0, 20.3, 20.3))
    ring(cell, "ntap", (5, 5, 15.3, 15.3), net="VDD", well=False)
    pmos(cell, 9, 9, well=True)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 1, out
    assert line_of(out, "pmos in blk").endswith("the one around it is on another NWell")


# NETS
def test_ring_reaches_its_label_through_every_via(tmp_path, capsys):
    cell = guarded(net=None)
    pad(cell, BOX)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 0, out


def test_ring_whose_link_to_its_label_is_cut(tmp_path, capsys):
    cell = guarded(net=None)
    pad(cell, BOX, cut=True)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 1, out
    assert line_of(out, "ptap ring").startswith("ptap ring on no net at")
    assert "; closed, tied, not connected; FAIL" in out


def test_label_in_a_sub_cell_does_not_connect(tmp_path, capsys):
    cell = guarded(net=None)
    pad(cell, BOX, holder=gdstk.Cell("marks"))
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 1, out
    assert "not connected; FAIL" in line_of(out, "ptap ring")


def test_ptap_ring_on_another_net_than_the_substrate(tmp_path, capsys):
    stem = write(tmp_path, guarded(net="VB"))
    status, out, _ = run(capsys, stem)
    assert status == 1, out
    assert "connected, but VB is not the substrate net GND; FAIL" in line_of(out, "ptap ring on VB")
    status, out, _ = run(capsys, stem, "--substrate", "VB")
    assert status == 0, out


@pytest.mark.parametrize("names", [("GND", "VB"), ("VB", "GND")])
def test_ring_on_two_nets(tmp_path, capsys, names):
    cell = guarded(net=None)
    label(cell, names[0], "Metal1", BOX[0] + WIDTH / 2, 5)
    label(cell, names[1], "Metal1", BOX[2] - WIDTH / 2, 5)
    status, out, _ = run(capsys, write(tmp_path, cell))
    assert status == 1, out
    assert "connected to more than one net, GND and VB; FAIL" in line_of(out, "ptap ring on GND and VB")


# THE PA CORE
def test_pa_core_ring_holds_both_transistors(core, capsys):
    _, out, err = run(capsys, core)
    assert err == "", err
    assert line_of(out, "ptap ring") == ("ptap ring on GND at (-3.000, -5.500) to (65.040, 40.210) um: "
                                         "holds 8 HBTs; closed, tied, connected; pass")
    assert "HBT in" not in out
    assert "8 loops of tap diffusion without a contact" in out


# REFUSALS
def test_missing_gds_is_refused(tmp_path):
    result = akelay_cli("check", "rings", tmp_path / "blk")
    assert (result.returncode, result.stdout) == (2, ""), result.stdout
    check_one_line(result)
    assert "blk.gds is missing" in result.stderr


@pytest.mark.parametrize("content", [b"", b"not a layout\n", b"\x00\x06\x00\x02\x02\x58\x00"])
def test_garbled_gds_is_refused(tmp_path, content):
    (tmp_path / "blk.gds").write_bytes(content)
    result = akelay_cli("check", "rings", tmp_path / "blk")
    assert (result.returncode, result.stdout) == (2, ""), result.stdout
    check_one_line(result)
    assert "blk.gds is not" in result.stderr


def test_truncated_gds_is_refused(tmp_path, capsys):
    stem = write(tmp_path, guarded())
    data = stem.with_suffix(".gds").read_bytes()
    stem.with_suffix(".gds").write_bytes(data[:len(data) // 2])
    status, out, err = run(capsys, stem)
    assert (status, out) == (2, ""), out
    assert err.startswith("akelay: ") and "is not a readable GDS file" in err


def test_gds_without_the_named_cell_is_refused(tmp_path, capsys):
    stem = write(tmp_path, guarded())
    shutil.copy(stem.with_suffix(".gds"), tmp_path / "other.gds")
    status, _, err = run(capsys, tmp_path / "other")
    assert status == 2 and "has no cell other" in err


def test_gds_without_devices_is_refused(tmp_path, capsys):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", BOX)
    status, _, err = run(capsys, write(tmp_path, cell))
    assert status == 2 and "holds no MOS, HBT or resistor" in err


# DEVICE GROUPS
def test_resistor_outside_the_ring_is_held_only_when_named(tmp_path, capsys):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", BOX)
    nmos(cell, 2, 2)
    hbt(cell, 5, 5)
    resistor(cell, BOX[2] + 2, 2)
    stem = write(tmp_path, cell)
    status, out, _ = run(capsys, stem)
    assert status == 1 and "resistor in blk" in out, out
    status, out, _ = run(capsys, stem, "--devices", "mos,hbt")
    assert status == 0, out
    assert "Not required to sit in a ring here: 1 resistor." in out
    assert out.splitlines()[-1] == "rings PASS blk: 2 of 2 devices held, 1 of 1 rings that hold a device pass"


@pytest.mark.parametrize("groups, words", [("mos,nokit", "nokit"), (",", "none"), ("resistor", "no device of")])
def test_device_groups_refused(tmp_path, capsys, groups, words):
    cell = gdstk.Cell("blk")
    ring(cell, "ptap", BOX)
    nmos(cell, 2, 2)
    status, out, err = run(capsys, write(tmp_path, cell), "--devices", groups)
    assert (status, out) == (2, ""), out
    assert err.startswith("akelay: ") and words in err, err


# THE BIAS GENERATOR
def test_bias_gen_holds_every_device(bias_layout, capsys):
    status, out, err = run(capsys, bias_layout)
    assert (status, err) == (0, ""), out
    assert out.splitlines()[-1].startswith("rings PASS bias_gen: ")
    rings = [line for line in out.splitlines() if line.startswith(("ntap ring on ", "ptap ring on "))]
    assert sum(line.startswith("ntap") for line in rings) == 5 and len(rings) == 11
    assert all(line.endswith("closed, tied, connected; pass") for line in rings)


def test_dropped_mirror_ring_is_caught(tmp_path, capsys):
    # the planted fault of signoff/pa.toml, applied to a copy of the package
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "akelay", copy / "akelay", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / "bias_ring_dropped.patch")],
                          cwd=copy, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    env = dict(os.environ, PYTHONPATH=str(copy))
    stem = tmp_path / "bias_gen"
    built = subprocess.run([sys.executable, "-m", "akelay", "block", "bias_gen", "--out", str(stem)], cwd=copy,
                           env=env, capture_output=True, text=True)
    assert built.returncode == 0, built.stderr
    status, out, _ = run(capsys, stem)
    assert status == 1, out
    assert out.count(": no ptap ring") == 2 and "HBT in hbt_bMetal2_cMetal3_devicenpn13G2v" in out


# LISTED MISS: the ntap ring of guard_ring draws NWell under the ring alone, so the pmos inside keeps a
# well of its own that the ring does not tie
@pytest.mark.xfail(strict=True, reason="guard_ring's ntap ring leaves the pmos PCell's NWell apart from its own")
def test_guard_ring_ntap_around_a_pmos_mirror_ties_its_well(tmp_path, capsys):
    from akelay.primitives.guard_ring import guard_ring
    from akelay.primitives.mirror import mirror
    pmos = mirror("pmos", w=2.0, l=1.0, units=(1, 1))
    well = guard_ring(pmos, kind="ntap", net="B", name="well")
    outer = guard_ring(well, kind="ptap", net="GND", name="blk")
    outer.write(tmp_path / "blk")
    status, out, _ = run(capsys, tmp_path / "blk")
    assert status == 0, out
