import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from akelay.analysis import conduction, spectrum
from conftest import CASES

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "conduction_post.py"
BENCH_CASES = CASES / "conduction_bench"
ANGLES = (180.0, 240.0, 360.0)
# Interpolating across the kink at each edge of the ideal pulse widens it by up to one step of T/2000,
# 0.18 degrees, per edge
ANGLE_TOLERANCE_DEG = 0.4
EFFICIENCY_PP = 0.3
RATIO_PP = 0.1
HARMONIC_DB = 0.05

specification = importlib.util.spec_from_file_location("conduction_post", POST)
conduction_post = importlib.util.module_from_spec(specification)
specification.loader.exec_module(conduction_post)


def post(*args, build=None, path=None):
    environment = dict(os.environ)
    if build is not None:
        environment["AKELAY_BUILD"] = str(build)
    if path is not None:
        environment["PATH"] = str(path)
    return subprocess.run([sys.executable, str(POST), *map(str, args)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=300)


def refused(done, code, *words):
    assert done.returncode == code, done.stdout + done.stderr
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    for word in words:
        assert word in done.stderr


def rewrite(source, destination, column, change):
    """A copy of a wrdata table with one column passed through change."""
    lines = source.read_text().splitlines()
    index = lines[0].split().index(column)
    out = [lines[0]]
    for line in lines[1:]:
        values = line.split()
        values[index] = f"{change(float(values[index])):.15e}"
        out.append(" " + " ".join(values))
    destination.write_text("\n".join(out) + "\n")
    return destination


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    build = tmp_path_factory.mktemp("conduction_build")
    done = post("--angle", *ANGLES, build=build)
    assert done.returncode == 0, done.stdout + done.stderr
    tables = {angle: conduction_post.run_folder(build / "conduction", angle) / "conduction.txt" for angle in ANGLES}
    return done.stdout, tables


# SIMULATED CLASSES AGAINST EQ. 16.3 AND 16.4
@pytest.mark.parametrize("angle", [180.0, 240.0])
def test_class_b_and_ab_follow_the_equations(bench, angle):
    figures = conduction_post.measure(bench[1][angle])
    equation, difference = conduction_post.equations(figures)
    assert figures["requested_deg"] == angle
    assert angle <= figures["angle_deg"] <= angle + ANGLE_TOLERANCE_DEG
    assert figures["imax_ma"] == pytest.approx(20.0, rel=1e-5)
    assert figures["swing"] == pytest.approx(1.0, abs=1e-4)
    assert abs(difference["efficiency_pct"]) <= EFFICIENCY_PP
    assert abs(difference["idc_imax"]) <= RATIO_PP
    assert abs(difference["i1_imax"]) <= RATIO_PP
    assert abs(difference["h2_dbc"]) <= HARMONIC_DB


def test_class_a_reads_360(bench):
    figures = conduction_post.measure(bench[1][360.0])
    assert figures["angle_deg"] == pytest.approx(360.0, abs=0.03)
    assert figures["efficiency_pct"] == pytest.approx(50.0 * figures["swing"], abs=0.01)
    assert figures["h2_dbc"] < -100


def test_power_follows_the_full_swing_ratio(bench):
    # Each run has its own load for V1 = VCC, so Pout/Pout(360) = I1/(Imax/2): 10 log10(2 x 0.536333) =
    # +0.3047 dB at 240 degrees, half the +0.61 dB of the same-load current ratio
    rows = {}
    section = bench[0].split("output power against the 360 degree run", 1)[1]
    for line in section.splitlines()[2:]:
        requested, _, power, full_swing, same_load = line.split()
        rows[float(requested)] = float(power), float(full_swing), float(same_load)
    assert set(rows) == set(ANGLES)
    power, full_swing, same_load = rows[240.0]
    assert power == pytest.approx(10 * math.log10(2 * 0.5363326), abs=0.005)
    assert power == pytest.approx(full_swing, abs=0.005)
    assert abs(power - same_load) > 0.25
    assert rows[360.0][0] == 0.0
    assert rows[180.0][0] == pytest.approx(0.0, abs=0.005)


def test_printed_rows_carry_the_runs(bench):
    lines = bench[0].splitlines()
    assert lines[0].split()[:2] == ["requested_deg", "angle_deg"]
    assert lines[0].split()[-1] == "tran_s"
    assert [float(line.split()[0]) for line in lines[1:4]] == list(ANGLES)


# THE TOLERANCES CATCH A WRONG SWING OR ORDER
@pytest.mark.parametrize("angle", [180.0, 240.0])
def test_swing_off_by_two_fails_the_comparison(bench, angle):
    figures = conduction_post.measure(bench[1][angle])
    for scale in (0.5, 2.0):
        wrong = 100 * conduction.efficiency(figures["angle_deg"]) * figures["swing"] * scale
        assert abs(figures["efficiency_pct"] - wrong) > EFFICIENCY_PP


def test_harmonic_of_the_wrong_order_fails_the_comparison(bench):
    figures = conduction_post.measure(bench[1][240.0])
    assert abs(figures["h2_dbc"] - conduction.harmonic_dbc(figures["angle_deg"], 3)) > HARMONIC_DB
    assert abs(figures["h3_dbc"] - conduction.harmonic_dbc(figures["angle_deg"], 2)) > HARMONIC_DB


def test_halved_collector_voltage_refused(bench, tmp_path):
    # Eq. 16.4 at the measured swing scales with a wrong voltage, so it is the power balance that fails
    table = rewrite(bench[1][240.0], tmp_path / "halved.txt", "v(col)", lambda value: value / 2)
    with pytest.raises(conduction_post.PostError, match="do not add up"):
        conduction_post.measure(table)
    refused(post("--table", table), 2, "do not add up")


@pytest.mark.parametrize("column, change, words", [
    ("i(vload)", lambda value: value / 2, "do not add up"),
    ("i(vload)", lambda value: -value, "Pout"),
    ("i(vcc)", lambda value: -value, "IDC"),
    ("v(vcc)", lambda value: value / 2, "do not add up"),
])
def test_altered_tables_refused(bench, tmp_path, column, change, words):
    table = rewrite(bench[1][240.0], tmp_path / "altered.txt", column, change)
    refused(post("--table", table), 2, words)


def test_unsettled_run_refused(bench, tmp_path):
    # The collector swing grows by 2e-4 over the window
    time, _ = spectrum.read_table(bench[1][240.0])
    start, stop = time[-1] - 10 / 2.44e9, time[-1]
    source = bench[1][240.0]
    lines = source.read_text().splitlines()
    names = lines[0].split()
    out = [lines[0]]
    for line in lines[1:]:
        values = [float(value) for value in line.split()]
        growth = 1 + 2e-4 * (values[0] - start) / (stop - start)
        supply = values[names.index("v(vcc)")]
        values[names.index("v(col)")] = supply + (values[names.index("v(col)")] - supply) * growth
        values[names.index("i(vload)")] *= growth
        out.append(" " + " ".join(f"{value:.15e}" for value in values))
    table = tmp_path / "growing.txt"
    table.write_text("\n".join(out) + "\n")
    refused(post("--table", table), 2, "has not settled")


# --MAX-PP
def test_max_pp_just_past_and_just_above(bench):
    table = bench[1][240.0]
    _, difference = conduction_post.equations(conduction_post.measure(table))
    limit = abs(difference["efficiency_pct"])
    assert limit > 1e-3
    refused(post("--table", table, "--max-pp", f"{limit * 0.99:.9g}"), 1, "240.1", "Eq. 16.4")
    done = post("--table", table, "--max-pp", f"{limit * 1.01:.9g}")
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""


# HAND-MADE TABLE
def test_hand_table_against_hand_numbers():
    # 120 degree pulse of 20 mA on 2 V, V1 = 1.5 V, with large harmonic voltages from a tank of Q 3
    # (tests/cases/conduction_bench/make_tables.py). Eq. 16.3 at 120 degrees by hand:
    # IDC/Imax = (2 sin 60 - (2 pi/3) cos 60)/(2 pi (1 - cos 60)) = 0.68485/3.14159 = 0.217996,
    # I1/Imax = (2 pi/3 - sin 120)/(2 pi (1 - cos 60)) = 1.22837/3.14159 = 0.391002,
    # PDC = 2 V x 4.35991 mA = 8.71982 mW, Pout = 0.5 x 1.5 V x 7.82004 mA = 5.86503 mW,
    # efficiency 67.261 %. The load takes 6.014 mW in all, so a total-power reading fails.
    figures = conduction_post.measure(BENCH_CASES / "hand.txt")
    assert figures["requested_deg"] == 120.0
    assert figures["angle_deg"] == pytest.approx(120.0, abs=1e-3)
    assert figures["imax_ma"] == pytest.approx(20.0, rel=1e-9)
    assert figures["idc_ma"] == pytest.approx(4.35991, rel=1e-3)
    assert figures["pdc_mw"] == pytest.approx(8.71982, rel=1e-3)
    assert figures["pout_mw"] == pytest.approx(5.86503, rel=1e-3)
    assert figures["v1_v"] == pytest.approx(1.5, rel=1e-4)
    assert figures["swing"] == pytest.approx(0.75, rel=1e-4)
    assert figures["efficiency_pct"] == pytest.approx(67.261, abs=0.05)
    assert figures["idc_imax"] == pytest.approx(0.217996, rel=1e-3)
    assert figures["i1_imax"] == pytest.approx(0.391002, rel=1e-3)

    # Cosine coefficients of the pulse, (2/(pi (1 - cos 60))) x (sin((n-1) 60)/(2(n-1)) + sin((n+1) 60)/(2(n+1))
    # - cos 60 sin(n 60)/n), are 1.27324 x 0.216506 = 0.275664 for n = 2 and 1.27324 x 0.108253 = 0.137832 for 3
    assert figures["h2_dbc"] == pytest.approx(20 * math.log10(0.275664 / 0.391002), abs=0.02)
    assert figures["h3_dbc"] == pytest.approx(20 * math.log10(0.137832 / 0.391002), abs=0.02)


def test_hand_table_through_the_command_line():
    done = post("--table", BENCH_CASES / "hand.txt")
    assert done.returncode == 0, done.stderr
    first = done.stdout.splitlines()[1].split()
    assert [float(value) for value in first[:2]] == [120.0, pytest.approx(120.0, abs=1e-3)]
    assert float(first[8]) == pytest.approx(67.261, abs=0.05)


# BROKEN INPUT
@pytest.mark.parametrize("name, words", [
    ("missing.txt", "No such file"),
    ("truncated.txt", "10 are needed"),
    ("cut_line.txt", "values under 8 column names"),
    ("garbled.txt", "not a number"),
    ("nan.txt", "not a finite number"),
    ("no_freq.txt", "no column freq"),
])
def test_broken_table_refused(name, words):
    done = post("--table", BENCH_CASES / name)
    refused(done, 2, words)
    assert done.stdout == ""


@pytest.mark.parametrize("args, words", [
    ([], "one of the arguments"),
    (["--angle", "0"], "outside (0, 360]"),
    (["--angle", "360.001"], "outside (0, 360]"),
    (["--angle", "abc"], "not an angle"),
    (["--angle", "240", "240"], "more than once"),
    (["--angle", "240", "--table", "x.txt"], "not allowed with"),
    (["--table", "x.txt", "--max-pp", "0"], "positive number"),
    (["--table", "x.txt", "--max-pp", "nan"], "positive number"),
    (["--table", "x.txt", "--max-pp", "-1"], "positive number"),
])
def test_bad_arguments_refused(tmp_path, args, words):
    done = post(*args, build=tmp_path)
    refused(done, 2, words)
    assert not (tmp_path / "conduction").exists()


@pytest.mark.parametrize("script, words", [
    ("ngspice_error.sh", "Error: unknown subckt"),
    ("ngspice_no_table.sh", "No such file"),
    ("ngspice_too_many_points.sh", "more than the limit of 210000"),
    ("ngspice_at_limit.sh", "No such file"),
])
def test_failed_ngspice_refused(tmp_path, script, words):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(BENCH_CASES / script, folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    done = post("--angle", "240", build=tmp_path, path=f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin")
    refused(done, 2, "alpha 240", words)
    assert done.stdout == ""


def test_two_failed_runs_make_one_line(tmp_path):
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(BENCH_CASES / "ngspice_error.sh", folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    done = post("--angle", "180", "240", build=tmp_path, path=f"{folder}{os.pathsep}/usr/bin{os.pathsep}/bin")
    refused(done, 2, "alpha 180", "1 more failed")


def test_no_ngspice_refused(tmp_path):
    empty = tmp_path / "empty"
    empty.mkdir()
    refused(post("--angle", "240", build=tmp_path, path=empty), 2, "ngspice is not on PATH")


def test_deck_needs_one_alpha_line(monkeypatch, tmp_path):
    deck = tmp_path / "conduction.sp"
    deck.write_text(conduction_post.DECK.read_text().replace(".param alpha = 240\n", ""))
    monkeypatch.setattr(conduction_post, "DECK", deck)
    with pytest.raises(conduction_post.PostError, match="0 '.param alpha' lines"):
        conduction_post.deck_text(240.0)
    assert re.search(r"^\.param alpha = 240$", (ROOT / "benches" / "conduction.sp").read_text(), re.M)
