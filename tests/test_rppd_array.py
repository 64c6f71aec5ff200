import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from akelay import CellError, kit
from akelay.primitives.rppd_array import (STACK_SHARE, _strap_levels, check_parameters, head_contacts, rppd_array,
                                          segment_resistance_ohm)
from conftest import CASES, akelay_cli, file_set

SERIES = {"w": 0.5, "l": 2.0, "segments": 4, "mode": "series"}
PARALLEL = {"w": 4.0, "l": 3.0, "segments": 2, "mode": "parallel"}


@pytest.fixture(scope="module")
def cells():
    return {"series": rppd_array(**SERIES), "parallel": rppd_array(**PARALLEL)}


def ngspice_resistance_ohm(cell, folder):
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit under PDK_ROOT={pdk_root}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(spiceinit, folder)
    (folder / "array.spice").write_text(cell.spice("tests/test_rppd_array.py"))
    deck = (CASES / "rppd_array" / "resistance.sp").read_text()
    (folder / "r.sp").write_text(deck.format(name=cell.name))
    run = subprocess.run(["ngspice", "-b", "r.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    values = [line.split("=")[1] for line in run.stdout.splitlines() if line.strip().startswith("ohm")]
    assert len(values) == 1, run.stdout
    return float(values[0])


@pytest.fixture(scope="module")
def simulated(cells, tmp_path_factory):
    return {mode: ngspice_resistance_ohm(cell, tmp_path_factory.mktemp(mode)) for mode, cell in cells.items()}


# BAD INPUT
@pytest.mark.parametrize("arguments, named", [
    ({"w": 0.495}, "w 0.495"),
    ({"w": 4.005}, "w 4.005"),
    ({"w": 1.0001}, "w 1.0001"),
    ({"w": math.nan}, "w nan"),
    ({"w": "4"}, "w '4'"),
    ({"l": 0.495}, "l 0.495"),
    ({"l": 2.0001}, "l 2.0001"),
    ({"l": math.inf}, "l inf"),
    ({"segments": 0}, "segments 0"),
    ({"segments": 17}, "segments 17"),
    ({"segments": 2.0}, "segments 2.0"),
    ({"mode": "serial"}, "mode 'serial'"),
    ({"dummies": 0}, "dummies 0"),
    ({"dummies": 5}, "dummies 5"),
    ({"current_ma": 0.0}, "current 0.0"),
    ({"current_ma": -1.0}, "current -1.0"),
    ({"current_ma": math.nan}, "current nan"),
    ({"name": "1r"}, "1r"),
])
def test_rppd_array_rejects(arguments, named):
    with pytest.raises(CellError, match=re.escape(named)):
        rppd_array(**{**PARALLEL, **arguments})


# CURRENT LIMIT
def test_head_contacts():
    assert [head_contacts(w) for w in (0.5, 0.635, 0.64, 4.0)] == [1, 1, 2, 11]


@pytest.mark.parametrize("mode, segments, limit", [("series", 4, 0.3), ("parallel", 3, 0.9)])
def test_current_just_past_the_limit(mode, segments, limit):
    check_parameters(0.5, 2.0, segments, mode, 1, limit)
    with pytest.raises(CellError, match=re.escape(f"current {limit + 0.0005:g} mA")):
        check_parameters(0.5, 2.0, segments, mode, 1, limit + 0.0005)


@pytest.mark.parametrize("per_width, per_contact, limit, named", [
    (0.5, 0.30, 0.25, "mA/um"),      # the width sets it
    (1.2, 0.20, 0.20, "1 contact"),  # the contacts set it
])
def test_the_lower_limit_sets_the_current(monkeypatch, per_width, per_contact, limit, named):
    monkeypatch.setattr(kit, "RPPD_CURRENT_PER_WIDTH_MA_UM", per_width)
    monkeypatch.setattr(kit, "RPPD_CURRENT_PER_CONTACT_MA", per_contact)
    check_parameters(0.5, 2.0, 1, "series", 1, limit)
    with pytest.raises(CellError, match=named):
        check_parameters(0.5, 2.0, 1, "series", 1, limit + 0.001)


def test_drawn_contacts_match_the_kit_count(cells):
    for cell in cells.values():
        counts = {result["label"] for result in cell.current_report if result["level"] == "Cont"}
        assert counts, cell.name
        assert all(label.endswith(f"{head_contacts(cell.devices['w'])} cuts") for label in counts), counts


# STRAPS
def test_metal2_is_stacked_just_past_two_um_of_metal1():
    assert _strap_levels(2.0) == (["Metal1"], {"Metal1": 1.0}, 2.0)
    # a small current still gets a strap that one Via1 can land on
    assert _strap_levels(0.1) == (["Metal1"], {"Metal1": 1.0}, 0.29)
    assert _strap_levels(0.3) == (["Metal1"], {"Metal1": 1.0}, 0.3)
    levels, shares, width = _strap_levels(2.005)
    assert levels == ["Metal1", "Metal2"]
    assert shares["Metal1"] == pytest.approx(0.088 / (0.088 + 0.110), rel=1e-9, abs=0)
    assert sum(STACK_SHARE.values()) == pytest.approx(1.0, rel=1e-12, abs=0)
    assert width == 0.895  # 0.444 of 2.005 mA on Metal1 at 1 mA/um, on the grid


def test_pins_on_the_top_strap_level(cells):
    assert {pin["metal"] for pin in cells["series"].pins} == {"Metal1"}      # 0.3 mA
    assert {pin["metal"] for pin in cells["parallel"].pins} == {"Metal2"}    # 6.6 mA


# RESISTANCE
def test_segment_resistance_by_hand():
    # 260 ohm/sq over l / (w + 0.012 um), and 35 ohm um at each head
    assert segment_resistance_ohm(4.0, 3.0) == pytest.approx(194.4167 + 17.5, rel=1e-6, abs=0)
    assert segment_resistance_ohm(0.5, 2.0) == pytest.approx(1015.625 + 140.0, rel=1e-9, abs=0)


@pytest.mark.parametrize("mode", ["series", "parallel"])
def test_resistance_against_ngspice(cells, simulated, mode):
    assert simulated[mode] == pytest.approx(cells[mode].resistance_ohm, rel=0.005, abs=0)


def test_subcircuit_width_alone_misses_ngspice(simulated, monkeypatch):
    monkeypatch.setattr(kit, "RPPD_WIDTH_GAIN_UM", 0.006)
    assert simulated["series"] != pytest.approx(4 * segment_resistance_ohm(0.5, 2.0), rel=0.005, abs=0)


# NETLIST
@pytest.mark.parametrize("mode", ["series", "parallel"])
def test_one_line_per_segment_and_dummy(cells, mode):
    cell = cells[mode]
    assert len(cell.lines) == cell.devices["segments"] + 2 * cell.devices["dummies"]
    assert all(line.split()[-4:] == ["rppd", f"w={cell.devices['w']:g}e-6", f"l={cell.devices['l']:g}e-6", "b=0"]
               for line in cell.lines), cell.lines
    dummies = [line.split()[1:3] for line in cell.lines if line.startswith("XD")]
    assert dummies == [["PLUS", "PLUS"]] * cell.devices["dummies"] + [["MINUS", "MINUS"]] * cell.devices["dummies"]
    assert "m=" not in cell.subcircuit()


# COMMAND LINE
@pytest.mark.parametrize("options, ports", [
    (["--mode", "series", "--segments", "4", "--w", "0.5", "--l", "2"], ["PLUS", "MINUS", "SUB"]),
    (["--mode", "parallel", "--segments", "2", "--w", "4", "--l", "3"], ["PLUS", "MINUS", "SUB"]),
])
def test_rppd_array_cli(tmp_path, options, ports):
    stem = tmp_path / "r"
    run = akelay_cli("cell", "rppd_array", *options, "--out", stem)
    assert run.returncode == 0, run.stderr
    gds, spice, pins = file_set(stem)
    assert re.search(rf"^\.subckt r {' '.join(ports)}\s*$", spice.read_text(), re.M)
    info = json.loads(pins.read_text())
    assert info["unpinned"] == ["SUB"]
    assert sorted(pin["name"] for pin in info["pins"]) == ["MINUS", "PLUS"]
    assert [top.name for top in gdstk.read_gds(str(gds)).top_level()] == ["r"]

    check = akelay_cli("check", "current", stem, "--pending", CASES / "rppd_array" / "pending_empty")
    assert check.returncode == 0, check.stdout + check.stderr
    assert "current PASS r" in check.stdout


@pytest.mark.parametrize("options, named", [
    (["--w", "4.005"], "w 4.005"),
    (["--l", "2.0001"], "2.0001"),
    (["--segments", "17"], "segments 17"),
    (["--mode", "serial"], "serial"),
    (["--dummies", "0"], "dummies 0"),
    (["--mode", "series", "--w", "0.5", "--current", "0.3005"], "0.3005"),
    (["--mode", "parallel", "--segments", "2", "--w", "0.5", "--current", "0.6005"], "0.6005"),
])
def test_rppd_array_cli_refuses(tmp_path, options, named):
    run = akelay_cli("cell", "rppd_array", *options, "--out", tmp_path / "r")
    assert run.returncode == 2, f"exit {run.returncode}: {run.stderr}"
    assert named in run.stderr, run.stderr
    assert "Traceback" not in run.stderr, run.stderr
    assert list(tmp_path.iterdir()) == []
