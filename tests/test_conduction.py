import math
import subprocess
import sys

import numpy as np
import pytest

from akelay.analysis import conduction
from akelay.analysis.conduction import ConductionError

ROOT = __import__("pathlib").Path(__file__).resolve().parents[1]


def printed(value, digits):
    return round(value, digits)


# THE CHAPTER'S FIGURES (Power Amplifiers, Section 16.2 and 16.5), TO THEIR PRINTED DIGITS
def test_class_a():
    assert printed(100 * conduction.efficiency(360), 1) == 50.0
    assert conduction.dc(360) == pytest.approx(0.5, abs=1e-15)
    assert conduction.fundamental(360) == pytest.approx(0.5, abs=1e-15)
    assert conduction.current_against_class_a_db(360) == pytest.approx(0.0, abs=1e-12)


def test_class_b():
    assert printed(100 * conduction.efficiency(180), 1) == 78.5
    assert conduction.efficiency(180) == pytest.approx(math.pi / 4, abs=1e-15)
    assert printed(conduction.harmonic_dbc(180, 2), 1) == -7.4


def test_class_ab_at_240_degrees():
    assert printed(100 * conduction.efficiency(240), 1) == 66.1
    assert printed(conduction.current_against_class_a_db(240), 2) == 0.61
    assert printed(conduction.harmonic_dbc(240, 2), 1) == -15.3


def test_class_ab_power_peaks_near_245_degrees():
    angles = np.arange(200.0, 300.0, 0.5)
    gains = [conduction.current_against_class_a_db(angle) for angle in angles]
    assert abs(angles[int(np.argmax(gains))] - 245) <= 3
    assert printed(max(gains), 2) == 0.61


def test_class_c_at_120_degrees():
    # by hand: (2.0944 - 0.8660) / (4 (2 sin 60 - 2.0944 cos 60) / 2) = 1.22837 / 1.36971 = 0.8968
    assert printed(100 * conduction.efficiency(120), 1) == 89.7
    assert printed(conduction.current_against_class_a_db(120), 2) == -2.14


def test_third_harmonic_vanishes_at_180_degrees():
    assert abs(conduction.harmonic(180, 3)) < 1e-15
    assert conduction.harmonic_dbc(180, 3) < -200
    assert conduction.harmonic_dbc(240, 3) > -30


def test_class_b_and_a_in_backoff():
    assert printed(100 * conduction.backoff_efficiency(180, 9.6), 1) == 26.0
    assert printed(100 * conduction.backoff_efficiency(360, 9.6), 1) == 5.5


def test_backoff_follows_eq_16_7():
    for backoff_db in (0.0, 1.0, 3.0, 9.6, 20.0):
        ratio = 10 ** (-backoff_db / 10)
        assert conduction.backoff_efficiency(180, backoff_db) == pytest.approx(math.pi / 4 * math.sqrt(ratio))
        assert conduction.backoff_efficiency(360, backoff_db) == pytest.approx(0.5 * ratio)


def held_bias(alpha_deg, drive):
    """DC and fundamental of gm x max(drive cos(theta) - cos(alpha/2), 0), sampled."""
    phase = np.linspace(-math.pi, math.pi, 400001)
    current = np.clip(drive * np.cos(phase) - math.cos(math.radians(alpha_deg) / 2), 0, None)
    return (float(np.trapezoid(current, phase) / (2 * math.pi)),
            float(np.trapezoid(current * np.cos(phase), phase) / math.pi))


@pytest.mark.parametrize("alpha_deg, backoff_db", [(240, 3.0), (240, 9.6), (120, 9.6), (300, 1.0)])
def test_backoff_against_sampled_drive(alpha_deg, backoff_db):
    reduced = conduction.backoff(alpha_deg, backoff_db)
    idc, i1 = held_bias(alpha_deg, reduced.drive)
    _, full = held_bias(alpha_deg, 1.0)
    assert i1 / full == pytest.approx(reduced.swing, abs=1e-7)
    assert reduced.swing == pytest.approx(10 ** (-backoff_db / 20), abs=1e-12)
    assert reduced.efficiency == pytest.approx(reduced.swing * i1 / (2 * idc), abs=1e-7)


def test_backoff_opens_class_ab_and_closes_class_c():
    assert 240 < conduction.backoff(240, 3.0).angle_deg < 360
    assert conduction.backoff(240, 9.6).angle_deg == 360
    assert conduction.backoff(120, 9.6).angle_deg < 120
    assert conduction.backoff(180, 9.6).angle_deg == pytest.approx(180, abs=1e-9)


# THE NOTE'S FULL-SWING TABLE, EVERY CELL TO ITS PRINTED DIGITS
def note_rows():
    text = (ROOT / "doc" / "conduction_angle.md").read_text().splitlines()
    start = next(index for index, line in enumerate(text) if line.startswith("| alpha (deg) | IDC/Imax"))
    rows = []
    for line in text[start + 2:]:
        if not line.startswith("|"):
            break
        rows.append([cell.strip() for cell in line.strip("|").split("|")])
    return rows


def held_to_digits(cell, value):
    if cell == "vanishes":
        return value < -200
    digits = len(cell.split(".")[1]) if "." in cell else 0
    return round(value, digits) == float(cell)


def test_note_table_holds_every_cell():
    rows = note_rows()
    assert [row[0] for row in rows] == ["120", "180", "240", "300", "360"]
    for row in rows:
        alpha = float(row[0])
        figures = [conduction.dc(alpha), conduction.fundamental(alpha), 100 * conduction.efficiency(alpha),
                   conduction.current_against_class_a_db(alpha), conduction.power_against_class_a_db(alpha),
                   conduction.harmonic_dbc(alpha, 2), conduction.harmonic_dbc(alpha, 3)]
        assert len(row) == 1 + len(figures)
        for cell, value in zip(row[1:], figures):
            assert held_to_digits(cell, value), f"{row[0]} degrees: the note prints {cell}, the code gives {value!r}"


@pytest.mark.parametrize("cell, value, holds", [
    ("0.47204", 0.472043, True), ("0.47200", 0.472043, False), ("+0.348", 0.3484, True), ("+0.346", 0.3484, False),
    ("-31.27", -31.2712, True), ("-31.27", -31.2612, False), ("vanishes", -331.7, True), ("vanishes", -31.3, False),
])
def test_cell_held_to_its_digits(cell, value, holds):
    assert held_to_digits(cell, value) is holds


# FULL-SWING POWER AGAINST CLASS A
def test_power_at_full_swing_is_half_the_db_of_the_current():
    # at 240 degrees, I1/Imax = (4.18879 + 0.86603) / (2 pi x 1.5) = 0.53633, so 10 log10(1.07267) = 0.305 dB
    assert conduction.fundamental(240) == pytest.approx(0.536333, abs=1e-6)
    assert printed(conduction.power_against_class_a_db(240), 3) == 0.305
    for angle in (60, 120, 180, 240, 300):
        assert conduction.power_against_class_a_db(angle) == pytest.approx(
            conduction.current_against_class_a_db(angle) / 2, abs=1e-12)


# SECOND CALCULATION: THE FOURIER SERIES AGAINST A SAMPLED PULSE
def sampled(alpha_deg, n):
    half = math.radians(alpha_deg) / 2
    phase = np.linspace(-math.pi, math.pi, 400001)
    pulse = np.clip((np.cos(phase) - math.cos(half)) / (1 - math.cos(half)), 0, None)
    if n == 0:
        return float(np.trapezoid(pulse, phase) / (2 * math.pi))
    return float(np.trapezoid(pulse * np.cos(n * phase), phase) / math.pi)


@pytest.mark.parametrize("alpha_deg", [30.0, 120.0, 180.0, 240.0, 300.0, 360.0])
def test_series_against_sampled_pulse(alpha_deg):
    assert conduction.dc(alpha_deg) == pytest.approx(sampled(alpha_deg, 0), abs=1e-8)
    for n in range(1, 6):
        assert conduction.harmonic(alpha_deg, n) == pytest.approx(sampled(alpha_deg, n), abs=1e-8)


def test_harmonic_of_the_wrong_order_differs():
    assert abs(conduction.harmonic(240, 2) - sampled(240, 3)) > 0.1
    assert abs(conduction.harmonic(240, 3) - sampled(240, 2)) > 0.1


# NARROW PULSES
def test_narrow_pulse_against_its_limit():
    # a pulse much shorter than the period carries every harmonic at twice its DC current
    for alpha_deg in (1e-9, 1e-3, 0.5):
        idc = conduction.dc(alpha_deg)
        for n in (1, 2, 3):
            assert conduction.harmonic(alpha_deg, n) == pytest.approx(2 * idc, rel=1e-3 * max(alpha_deg, 1e-6))
        assert conduction.efficiency(alpha_deg) == pytest.approx(1.0, abs=1e-4)


def test_no_step_where_the_series_take_over():
    edge = math.degrees(2 * conduction.SMALL_HALF_ANGLE)
    for function in (conduction.dc, conduction.fundamental, conduction.efficiency,
                     lambda alpha: conduction.harmonic(alpha, 2), lambda alpha: conduction.harmonic(alpha, 3)):
        below, above = function(edge * (1 - 1e-9)), function(edge * (1 + 1e-9))
        assert above == pytest.approx(below, rel=1e-8)


def test_narrow_pulse_agrees_with_sampled_pulse():
    alpha_deg = math.degrees(2 * conduction.SMALL_HALF_ANGLE) * 0.9
    half = math.radians(alpha_deg) / 2
    phase = np.linspace(-half, half, 200001)
    pulse = (np.cos(phase) - math.cos(half)) / (1 - math.cos(half))
    for n in (1, 2, 3):
        expected = np.trapezoid(pulse * np.cos(n * phase), phase) / math.pi
        assert conduction.harmonic(alpha_deg, n) == pytest.approx(expected, rel=1e-8)


# LIMITS
@pytest.mark.parametrize("alpha_deg", [1e-9, 360.0])
def test_angle_just_inside(alpha_deg):
    assert 0.5 <= conduction.efficiency(alpha_deg) <= 1.0


@pytest.mark.parametrize("alpha_deg", [0.0, -1e-9, 360.000001, math.nan, math.inf, True, "240"])
def test_angle_refused(alpha_deg):
    with pytest.raises(ConductionError):
        conduction.efficiency(alpha_deg)
    with pytest.raises(ConductionError):
        conduction.harmonic(alpha_deg, 2)


def test_swing_scales_efficiency():
    assert conduction.efficiency(240, 0.5) == pytest.approx(conduction.efficiency(240) / 2, abs=1e-15)
    assert conduction.efficiency(240, 1.0) == conduction.efficiency(240)


@pytest.mark.parametrize("swing", [1.000001, 0.0, -0.5, math.nan, math.inf, None])
def test_swing_refused(swing):
    with pytest.raises(ConductionError):
        conduction.efficiency(180, swing)


@pytest.mark.parametrize("n", [0, -1, 2.0, True])
def test_order_refused(n):
    with pytest.raises(ConductionError):
        conduction.harmonic(180, n)


def test_backoff_refused():
    with pytest.raises(ConductionError):
        conduction.backoff_efficiency(180, -0.01)


# COMMAND LINE
def run(*words, build=None):
    environment = None
    if build is not None:
        environment = dict(__import__("os").environ, AKELAY_BUILD=str(build))
    return subprocess.run([sys.executable, "-m", "akelay.analysis.conduction", *words], cwd=ROOT,
                          capture_output=True, text=True, env=environment, timeout=120)


def test_cli_prints_the_figures():
    done = run("--angle", "240", "--swing", "1", "--harmonic", "5")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split() for line in done.stdout.splitlines())
    assert float(figures["efficiency_pct"]) == pytest.approx(66.0511, abs=1e-4)
    assert float(figures["current_vs_a_db"]) == pytest.approx(0.609284, abs=1e-6)
    assert float(figures["h2_dbc"]) == pytest.approx(-15.3235, abs=1e-4)
    assert float(figures["h5_dbc"]) == pytest.approx(conduction.harmonic_dbc(240, 5), abs=1e-4)


def test_cli_backoff():
    done = run("--angle", "180", "--backoff-db", "9.6")
    assert done.returncode == 0, done.stderr
    figures = dict(line.split() for line in done.stdout.splitlines())
    assert float(figures["efficiency_pct"]) == pytest.approx(78.5398, abs=1e-4)
    assert float(figures["backoff_efficiency_pct"]) == pytest.approx(26.007, abs=1e-3)
    assert float(figures["backoff_swing"]) == pytest.approx(0.331131, abs=1e-6)


@pytest.mark.parametrize("words", [
    ("--angle", "0"),
    ("--angle", "360.0001"),
    ("--angle", "-10"),
    ("--angle", "nan"),
    ("--angle", "ninety"),
    ("--angle", "180", "--swing", "1.0001"),
    ("--angle", "180", "--swing", "0"),
    ("--angle", "180", "--swing", "inf"),
    ("--angle", "180", "--harmonic", "0"),
    ("--angle", "180", "--harmonic", "2.5"),
    ("--angle", "180", "--backoff-db", "-1"),
    ("--angle", "180", "--swing", "0.5", "--backoff-db", "3"),
    (),
    ("--angle", "180", "--sweep"),
    ("--sweep", "--backoff-db", "3"),
    ("--sweep", "--swing", "1.5"),
])
def test_cli_refuses(words):
    done = run(*words)
    assert done.returncode == 2
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1


def test_cli_sweep_prints_figure_16_2b_and_plots_it(tmp_path):
    done = run("--sweep", build=tmp_path)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    header, rows = lines[0].split(), [line.split() for line in lines[1:-1]]
    assert [float(values[0]) for values in rows] == list(range(20, 361, 10))
    table = {float(values[0]): dict(zip(header, map(float, values))) for values in rows}
    assert table[180.0]["efficiency_pct"] == pytest.approx(78.54, abs=0.005)
    assert table[240.0]["current_vs_a_db"] == pytest.approx(0.609, abs=0.0005)
    assert table[20.0]["current_vs_a_db"] == pytest.approx(-16.617, abs=0.0005)
    picture = tmp_path / "conduction_angle.png"
    assert lines[-1] == str(picture)
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
