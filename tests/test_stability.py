import cmath
import os
import shutil
import subprocess

import numpy as np
import pytest

from akelay.analysis.stability import (SpTableError, StabilityError, delta, least_mu, mu, mu_prime,
                                       read_sp_table, rollett_k, s11_db_at)
from conftest import CASES

STABILITY_CASES = CASES / "stability"

# table_good.txt is the wrdata of the capacitive pad deck run as sp lin 3 1e9 3e9 in ngspice-45, columns as written
GOOD_TABLE = STABILITY_CASES / "table_good.txt"


def pad(gain=1.0):
    # L pad, 50 ohm series then 100 ohm shunt, in ABCD form with z0 = 50 ohm: A = 1.5, B = 50, C = 0.01,
    # D = 1, so the denominator A + B/z0 + C z0 + D is 4. S11 = (1.5 + 1 - 0.5 - 1)/4 = 0.25,
    # S22 = (-1.5 + 1 - 0.5 + 1)/4 = 0, S12 = S21 = 2/4 = 0.5. Scaling S21 by g makes it active.
    return 0.25, 0.5, 0.5 * gain, 0.0


def run_pad(folder, deck):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copyfile(STABILITY_CASES / deck, folder / "pad.sp")
    run = subprocess.run(["ngspice", "-b", "pad.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return read_sp_table(folder / "pad.txt")


@pytest.fixture(scope="module")
def resistive_pad(tmp_path_factory):
    return run_pad(tmp_path_factory.mktemp("pad"), "pad_resistive.sp")


@pytest.fixture(scope="module")
def capacitive_pad(tmp_path_factory):
    return run_pad(tmp_path_factory.mktemp("padc"), "pad_capacitive.sp")


# HAND-WORKED TWO-PORTS
@pytest.mark.parametrize("ohms", [50.0, 100.0, 7.5])
def test_series_resistor_sits_on_the_edge(ohms):
    # Series R, r = R/50: S11 = S22 = r/(2 + r), S12 = S21 = 2/(2 + r), Delta = (r - 2)/(r + 2).
    # For r = 1: Delta = -1/3, |S22 - Delta S11*| = 1/3 + 1/9 = 4/9 and |S12 S21| = 4/9,
    # so mu = (1 - 1/9)/(8/9) = 1. The open load is on the edge for every R.
    r = ohms / 50.0
    reflected, through = r / (2 + r), 2 / (2 + r)
    s = (reflected, through, through, reflected)
    assert delta(*s) == pytest.approx((r - 2) / (r + 2), abs=1e-12)
    assert mu(*s) == pytest.approx(1.0, rel=1e-12)
    assert mu_prime(*s) == pytest.approx(1.0, rel=1e-12)
    assert rollett_k(*s) == pytest.approx(1.0, rel=1e-12)


def test_l_pad_by_hand():
    # Delta = -0.25. mu = (1 - 1/16)/(|0 + 0.25 x 0.25| + 0.25) = 3, mu' = 1/(0.25 + 0.25) = 2,
    # K = (1 - 1/16 + 1/16)/(2 x 0.25) = 2.
    assert delta(*pad()) == pytest.approx(-0.25, abs=1e-15)
    assert mu(*pad()) == pytest.approx(3.0, rel=1e-12)
    assert mu_prime(*pad()) == pytest.approx(2.0, rel=1e-12)
    assert rollett_k(*pad()) == pytest.approx(2.0, rel=1e-12)


@pytest.mark.parametrize("name, s", [
    ("line", (0, cmath.exp(-0.7j), cmath.exp(-0.7j), 0)),
    ("series reactance", (0.8j / (2 + 0.8j), 2 / (2 + 0.8j), 2 / (2 + 0.8j), 0.8j / (2 + 0.8j))),
    ("shunt susceptance", (-1.3j / (2 + 1.3j), 2 / (2 + 1.3j), 2 / (2 + 1.3j), -1.3j / (2 + 1.3j))),
])
def test_lossless_network_has_mu_of_one(name, s):
    assert mu(*s) == pytest.approx(1.0, rel=1e-12)
    assert mu_prime(*s) == pytest.approx(1.0, rel=1e-12)


@pytest.mark.parametrize("s22, expected", [(0.999, 1 / 0.999), (1.001, 1 / 1.001), (0.5j, 2.0)])
def test_unilateral_mu_is_one_over_s22(s22, expected):
    s = (0.3 - 0.2j, 0, 2.5 * cmath.exp(1.1j), s22)
    assert mu(*s) == pytest.approx(expected, rel=1e-12)
    assert (mu(*s) > 1) == (abs(s22) < 1)


def test_arrays_match_scalars():
    s11 = np.array([0.25, 0.3 - 0.2j, 0.9j])
    s12 = np.array([0.5, 0.0, 0.05])
    s21 = np.array([0.5, 2.0, 3.0 - 1j])
    s22 = np.array([0.0, 0.999, -0.4])
    for function in (mu, mu_prime, rollett_k, delta):
        values = function(s11, s12, s21, s22)
        assert isinstance(values, np.ndarray)
        for index, value in enumerate(values):
            assert value == pytest.approx(function(s11[index], s12[index], s21[index], s22[index]), rel=1e-14)
    assert isinstance(mu(*pad()), float)


# SECOND METHOD
@pytest.mark.parametrize("gain", [1.0, 2.997, 3.003, 5.0])
def test_active_pad_agrees_with_k_and_delta(gain):
    # With S21 = 0.5 g: mu = 3/g, mu' = 4/(1 + g), K = (15 + g^2)/(8 g), |Delta| = 0.25 g; all cross 1 at g = 3.
    s = pad(gain)
    assert mu(*s) == pytest.approx(3 / gain, rel=1e-12)
    assert mu_prime(*s) == pytest.approx(4 / (1 + gain), rel=1e-12)
    assert rollett_k(*s) == pytest.approx((15 + gain ** 2) / (8 * gain), rel=1e-12)
    stable = mu(*s) > 1
    assert stable == (gain < 3)
    assert stable == (rollett_k(*s) > 1 and abs(delta(*s)) < 1)
    assert stable == (mu_prime(*s) > 1)


def test_random_two_ports_agree_with_k_and_delta():
    rng = np.random.default_rng(2440)
    count = 400
    magnitude = rng.uniform(0, 1, (4, count)) * np.array([[1.1], [0.4], [4.0], [1.1]])
    s11, s12, s21, s22 = magnitude * np.exp(2j * np.pi * rng.uniform(0, 1, (4, count)))
    stable = mu(s11, s12, s21, s22) > 1
    edge = np.abs(mu(s11, s12, s21, s22) - 1) < 1e-9
    assert not np.any(edge)
    assert np.array_equal(stable, (rollett_k(s11, s12, s21, s22) > 1) & (np.abs(delta(s11, s12, s21, s22)) < 1))
    assert np.array_equal(stable, mu_prime(s11, s12, s21, s22) > 1)
    assert 20 <= np.count_nonzero(stable) <= count - 20


# LEAST MU
def unilateral_sweep(s22):
    s22 = np.asarray(s22, dtype=complex)
    frequency = 1e9 * np.arange(1, s22.size + 1)
    ones = np.ones(s22.size)
    return frequency, 0.3 * ones, 0 * ones, 2 * ones, s22


@pytest.mark.parametrize("s22, expected, at", [
    ([0.9, 0.8, 0.5], 1 / 0.9, 1e9),
    ([0.5, 0.8, 0.9], 1 / 0.9, 3e9),
    ([0.5, 0.95, 0.8], 1 / 0.95, 2e9),
    ([0.9, 0.5, 0.9], 1 / 0.9, 1e9),
    ([1.001, 0.999], 1 / 1.001, 1e9),
    ([0.999, 1.001], 1 / 1.001, 2e9),
])
def test_least_mu(s22, expected, at):
    value, frequency = least_mu(*unilateral_sweep(s22))
    assert value == pytest.approx(expected, rel=1e-12)
    assert frequency == at


@pytest.mark.parametrize("change", [
    lambda s: (s[0][:0], *(column[:0] for column in s[1:])),
    lambda s: (s[0][:2], *s[1:]),
    lambda s: (s[0], np.array([0.3, np.nan, 0.3]), *s[2:]),
    lambda s: (np.array([1e9, np.inf, 3e9]), *s[1:]),
    lambda s: (s[0], np.ones(3), s[2], s[3], 0 * s[4]),
])
def test_least_mu_refuses_bad_sweeps(change):
    with pytest.raises(StabilityError):
        least_mu(*change(unilateral_sweep([0.5, 0.8, 0.9])))


# S11 IN DB
TABLE_FREQUENCY = np.array([1e9, 2e9, 3e9])
TABLE_S11 = np.array([0.1, 0.01j, -10 ** -1.5])  # -20, -40 and -30 dB


@pytest.mark.parametrize("f, expected", [(1e9, -20.0), (2e9, -40.0), (3e9, -30.0), (1.5e9, -30.0),
                                         (2.25e9, -37.5)])
def test_s11_db_at(f, expected):
    assert s11_db_at(TABLE_FREQUENCY, TABLE_S11, f) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("f", [1e9 * (1 - 1e-9), 3e9 * (1 + 1e-9), float("nan")])
def test_s11_db_outside_the_table_fails(f):
    with pytest.raises(StabilityError):
        s11_db_at(TABLE_FREQUENCY, TABLE_S11, f)


def test_s11_db_needs_increasing_frequency():
    with pytest.raises(StabilityError):
        s11_db_at(TABLE_FREQUENCY[::-1], TABLE_S11, 2e9)


# NGSPICE TABLE
def test_resistive_pad_from_ngspice(resistive_pad):
    frequency, s11, s12, s21, s22 = resistive_pad
    assert frequency == pytest.approx(np.linspace(0.2e9, 28e9, 11), rel=1e-9)
    expected = pad()
    for column, value in zip((s11, s12, s21, s22), expected):
        assert column == pytest.approx(np.full(11, value), rel=1e-6, abs=1e-8)
    assert least_mu(*resistive_pad) == pytest.approx((3.0, 0.2e9), rel=1e-5)
    assert s11_db_at(frequency, s11, 2.44e9) == pytest.approx(20 * np.log10(0.25), rel=1e-6)


def test_capacitive_pad_from_ngspice(capacitive_pad):
    # Shunt admittance Y = 0.01 + j 2 pi f 1 pF, so A = 1 + 50 Y, B = 50, C = Y, D = 1.
    frequency, _, _, s21, s22 = capacitive_pad
    f = frequency[1]
    assert f == pytest.approx(2.98e9, rel=1e-9)
    admittance = 0.01 + 2j * np.pi * f * 1e-12
    a, b, c, d = 1 + 50 * admittance, 50, admittance, 1
    total = a + b / 50 + c * 50 + d
    assert s22[1] == pytest.approx((-a + b / 50 - c * 50 + d) / total, rel=1e-6)
    assert s21[1] == pytest.approx(2 / total, rel=1e-6)
    assert s22[1].imag < -0.1


def test_columns_found_by_name():
    table = read_sp_table(STABILITY_CASES / "table_swapped.txt")
    assert table.s22[0] == pytest.approx(-2.40798642e-02 - 1.53297176e-01j, rel=1e-12)
    assert table.s11[2] == pytest.approx(2.04571586e-01 - 9.64020887e-02j, rel=1e-12)


GARBLED = {
    "empty": "is empty",
    "header_only": "no data rows",
    "no_header": "first column must be frequency",
    "no_s22": "no column S_2_2",
    "s12_one_column": "S_1_2 must be two adjacent columns",
    "frequency_twice": "more than once",
    "short_row": ":4: 8 values under 9",
    "letter_o": ":3: .* is not a number",
    "underscore": ":3: .* is not a number",
    "nan": ":3: 'nan' is not a finite number",
    "minus_nan": ":4: '-nan' is not a finite number",
    "overflow": ":2: .* is not a finite number",
    "repeated_frequency": ":4: frequency .* not increase",
    "falling_frequency": ":4: frequency .* not increase",
    "second_header": ":5: 'frequency' is not a number",
    "binary": "not a text file",
}


def test_good_table_reads():
    table = read_sp_table(GOOD_TABLE)
    assert list(table.frequency) == [1e9, 2e9, 3e9]
    assert table.s12[1] == 4.55084919e-01 - 1.42969144e-01j


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_table_fails(name):
    with pytest.raises(SpTableError, match=GARBLED[name]):
        read_sp_table(STABILITY_CASES / f"table_{name}.txt")


@pytest.mark.parametrize("where, message", [("missing.txt", "No such file"), (".", "directory")])
def test_missing_table_fails(tmp_path, where, message):
    with pytest.raises(SpTableError, match=message):
        read_sp_table(tmp_path / where)


def test_s11_db_at_refuses_a_zero_s11():
    with pytest.raises(StabilityError, match="zero"):
        s11_db_at(np.array([2.44e9]), np.array([0j]), 2.44e9)
