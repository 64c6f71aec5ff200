import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "pa_sp_post.py"
POST_CASES = CASES / "pa_sp_post"
NAMES = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")


GRID = np.linspace(0.2e9, 28e9, 1391)


def table(columns, frequency):
    header = " frequency " + " ".join(f"{name} {name}" for name in columns)
    rows = []
    for index, f in enumerate(frequency):
        values = []
        for name in columns:
            value = complex(columns[name][index])
            values += [f"{value.real:.8e}", f"{value.imag:.8e}"]
        rows.append(f" {f:.12e} " + " ".join(values) + " ")
    return "\n".join([header, *rows]) + "\n"


def s22_with(points):
    """|S22| of 0.99 over the whole grid, but for the given {index: value}."""
    s22 = [0.99] * GRID.size
    for index, value in points.items():
        s22[index] = value
    return s22


def unilateral(s22):
    """S12 = 0, so mu = 1 / |S22| at every point."""
    count = len(s22)
    return {"S_1_1": [0.5] * count, "S_1_2": [0.0] * count, "S_2_1": [2.0] * count, "S_2_2": s22}


# The sweep is built here from S22 alone because a file of it would only freeze 1391 rows of np.linspace.
def write(folder, s22, frequency=GRID, carrier="carrier_good.txt"):
    (folder / "pa_sp_sweep.txt").write_text(table(unilateral(s22), frequency))
    if carrier:
        shutil.copyfile(POST_CASES / carrier, folder / "pa_sp_carrier.txt")


def post(folder, carrier="2.44e9", **extra):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_F0=carrier, **extra)
    return subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


# FIGURES BY HAND
@pytest.mark.parametrize("where", [0, 1390])
def test_least_mu_and_its_frequency_in_either_order(tmp_path, where):
    # mu of 1.001 at WHERE, of 1.002 in the middle of the sweep, and 1.0101 elsewhere
    write(tmp_path, s22_with({where: 0.999, 700: 0.998}))
    values = figures(post(tmp_path))
    assert values["mu_min"] == pytest.approx(1 / 0.999, rel=1e-5)
    assert values["mu_min_ghz"] == pytest.approx(GRID[where] / 1e9)


def test_just_below_one(tmp_path):
    write(tmp_path, s22_with({300: 1.001}))
    values = figures(post(tmp_path))
    assert values["mu_min"] == pytest.approx(1 / 1.001, rel=1e-5)
    assert values["mu_min"] < 1
    assert values["mu_min_ghz"] == pytest.approx(GRID[300] / 1e9)


def test_s11_at_the_carrier(tmp_path):
    write(tmp_path, s22_with({}), carrier="carrier_s11_angled.txt")
    assert figures(post(tmp_path))["s11_db"] == pytest.approx(20 * math.log10(0.1), abs=1e-4)


# REFUSALS
def test_missing_tables_fail(tmp_path):
    done = post(tmp_path)
    assert done.returncode == 1
    assert "pa_sp_sweep.txt" in done.stderr


def test_garbled_sweep_fails(tmp_path):
    # three rows are enough, because the letter O on the first row stops the read before the grid is compared
    shutil.copyfile(POST_CASES / "sweep_garbled.txt", tmp_path / "pa_sp_sweep.txt")
    shutil.copyfile(POST_CASES / "carrier_good.txt", tmp_path / "pa_sp_carrier.txt")
    done = post(tmp_path)
    assert done.returncode == 1
    assert "not a number" in done.stderr


@pytest.mark.parametrize("grid", [
    np.linspace(0.2e9, 27.6e9, 1391),                       # the top of a decade sweep that stops short
    np.linspace(0.2e9 * (1 + 2e-6), 28e9, 1391),            # just past the tolerance at the low end
    np.linspace(0.2e9, 28e9, 1390),                         # one point short
    np.linspace(0.2e9, 28e9, 3),                            # the right ends and too few points
])
def test_sweep_off_the_grid_fails(tmp_path, grid):
    write(tmp_path, [0.99] * grid.size, frequency=grid)
    done = post(tmp_path)
    assert done.returncode == 1
    assert "points of the deck" in done.stderr


def test_sweep_within_the_tolerance_passes(tmp_path):
    write(tmp_path, s22_with({}), frequency=np.linspace(0.2e9 * (1 + 5e-7), 28e9, 1391))
    assert figures(post(tmp_path))["mu_min"] == pytest.approx(1 / 0.99, rel=1e-5)


@pytest.mark.parametrize("carrier", ["carrier_2p48ghz.txt", "carrier_just_off.txt", "carrier_two_rows.txt",
                                     "carrier_zero_s11.txt"])
def test_carrier_table_refused(tmp_path, carrier):
    write(tmp_path, s22_with({}), carrier=carrier)
    done = post(tmp_path)
    assert done.returncode == 1
    assert "carrier" in done.stderr or "zero" in done.stderr


def test_carrier_table_missing_fails(tmp_path):
    write(tmp_path, s22_with({}), carrier=None)
    assert post(tmp_path).returncode == 1


@pytest.mark.parametrize("unset", [("SIGNOFF_DIR", "SIGNOFF_F0"), ("SIGNOFF_F0",)])
def test_unset_environment_fails(tmp_path, unset):
    write(tmp_path, s22_with({}))
    env = {key: value for key, value in os.environ.items() if key not in unset}
    env.setdefault("SIGNOFF_DIR", str(tmp_path))
    done = subprocess.run([sys.executable, str(POST)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=60)
    assert done.returncode == 1


# THE DECK ON THE SCHEMATIC
def ammeter_core():
    """The committed schematic of pa_core, flattened, with a 0 V source at every HBT terminal."""
    from akelay import netlist

    definitions, _ = netlist.parse((ROOT / "views" / "pa_core.spice").read_text())
    core = definitions["pa_core"]
    flat = netlist.flatten(definitions, "pa_core")
    _, body = netlist.with_series(core.ports, flat, lambda device, terminal, net, node: f"V{node} {net} {node} 0")
    return "\n".join([".subckt pa_core " + " ".join(core.ports), *body, ".ends pa_core"]) + "\n"


def test_deck_on_the_schematic_biases_and_writes_both_tables(tmp_path):
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit under PDK_ROOT={pdk_root}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(spiceinit, tmp_path)
    (tmp_path / "pa_core.spice").write_text(ammeter_core())
    deck = (ROOT / "benches" / "pa_sp.sp").read_text()
    title, body = deck.split("\n", 1)
    header = (POST_CASES / "deck_header.inc").read_text().rstrip("\n")

    # Q1's collector current read from its own four ammeters, apart from the deck's sum at RFOUT and VB2
    collectors = (POST_CASES / "q1_collectors.inc").read_text().rstrip("\n")
    rest = "print rest_iq1_ma rest_mid_v rest_vt_v rest_vb2_v"
    assert rest in body
    body = body.replace("$ROOT", str(ROOT)).replace(rest, f"{rest}\n{collectors}")
    (tmp_path / "deck.sp").write_text(f"{title}\n{header}\n{body}")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    printed = {line.split("=")[0].strip(): float(line.split("=")[1]) for line in run.stdout.splitlines()
               if line.startswith(("rest_", "q1_collectors"))}
    assert printed["q1_collectors_ma"] == pytest.approx(5.67, rel=1e-4)
    assert printed["rest_iq1_ma"] == pytest.approx(printed["q1_collectors_ma"], rel=1e-5)
    assert printed["rest_mid_v"] == pytest.approx(0.618526, abs=1e-4)

    sweep = (tmp_path / "pa_sp_sweep.txt").read_text().splitlines()
    assert len(sweep) == 1 + 1391
    values = figures(post(tmp_path))
    assert values["mu_min"] > 1.0
    assert -40 < values["s11_db"] < -3
