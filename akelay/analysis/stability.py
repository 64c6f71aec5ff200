import math
from typing import NamedTuple

import numpy as np

from . import wrdata

S_NAMES = ("S_1_1", "S_1_2", "S_2_1", "S_2_2")


class StabilityError(ValueError):
    pass


class SpTableError(StabilityError):
    pass


class SpTable(NamedTuple):
    frequency: np.ndarray  # Hz
    s11: np.ndarray
    s12: np.ndarray
    s21: np.ndarray
    s22: np.ndarray


# TWO-PORT FACTORS
def _complex(values):
    scalar = all(np.ndim(value) == 0 for value in values)
    return scalar, [np.asarray(value, dtype=complex) for value in values]


def _result(value, scalar):
    return value.item() if scalar else value


def delta(s11, s12, s21, s22):
    scalar, (s11, s12, s21, s22) = _complex((s11, s12, s21, s22))
    return _result(s11 * s22 - s12 * s21, scalar)


def mu(s11, s12, s21, s22):
    """Edwards-Sinsky factor, the distance from the centre of the load plane to its nearest unstable load."""
    scalar, (s11, s12, s21, s22) = _complex((s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        value = (1 - abs(s11) ** 2) / (abs(s22 - d * np.conj(s11)) + abs(s12 * s21))
    return _result(value, scalar)


def mu_prime(s11, s12, s21, s22):
    """The same distance in the source plane."""
    scalar, (s11, s12, s21, s22) = _complex((s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        value = (1 - abs(s22) ** 2) / (abs(s11 - d * np.conj(s22)) + abs(s12 * s21))
    return _result(value, scalar)


def rollett_k(s11, s12, s21, s22):
    # A unilateral two-port (S12 S21 = 0) gives K = +inf or -inf by the sign of the numerator, so the
    # test K > 1 still gives the right answer there.
    scalar, (s11, s12, s21, s22) = _complex((s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    with np.errstate(divide="ignore", invalid="ignore"):
        value = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(d) ** 2) / (2 * abs(s12 * s21))
    return _result(value, scalar)


# FIGURES OVER FREQUENCY
def _sweep(frequency, *columns):
    frequency = np.asarray(frequency, dtype=float)
    columns = [np.asarray(column, dtype=complex) for column in columns]
    if frequency.ndim != 1 or frequency.size == 0:
        raise StabilityError("the frequency sweep is empty or not one-dimensional")
    for column in columns:
        if column.shape != frequency.shape:
            raise StabilityError(f"{column.size} S values against {frequency.size} frequencies")
    if not (np.all(np.isfinite(frequency)) and all(np.all(np.isfinite(column)) for column in columns)):
        raise StabilityError("the sweep holds a NaN or infinite value")
    return frequency, columns


def least_mu(frequency, s11, s12, s21, s22):
    """(mu_min, frequency of mu_min); of equal minima the lowest frequency is reported."""
    frequency, columns = _sweep(frequency, s11, s12, s21, s22)
    values = mu(*columns)
    if np.any(np.isnan(values)):
        where = frequency[np.isnan(values)][0]
        raise StabilityError(f"mu is undefined at {where:.6g} Hz (|S11| = 1 with a zero denominator)")
    index = int(np.argmin(values))
    return float(values[index]), float(frequency[index])


def s11_db_at(frequency, s11, f):
    # The dB values are interpolated rather than the complex S11, because a phase turn between two table
    # points would otherwise show a notch that the network does not have.
    frequency, (s11,) = _sweep(frequency, s11)
    if np.any(np.diff(frequency) <= 0):
        raise StabilityError("the frequency sweep does not increase")
    if not frequency[0] <= f <= frequency[-1]:
        raise StabilityError(f"{f:.6g} Hz is outside the table, {frequency[0]:.6g} to {frequency[-1]:.6g} Hz")
    with np.errstate(divide="ignore"):
        db = 20 * np.log10(abs(s11))
    exact = np.flatnonzero(frequency == f)
    value = float(db[exact[0]]) if exact.size else float(np.interp(f, frequency, db))
    if not math.isfinite(value):
        raise StabilityError(f"S11 in dB is undefined at {f:.6g} Hz (|S11| is zero)")
    return value


# NGSPICE WRDATA TABLE
def read_sp_table(path):
    """Frequency and the four S parameters of ports 1 and 2, written by wrdata with wr_singlescale and
    wr_vecnames set."""
    frequency, values = read_s_columns(path, S_NAMES)
    return SpTable(frequency, *values)


def read_s_columns(path, vectors):
    """Frequency and the complex VECTORS of a wrdata table; each takes two columns under its name,
    the real part first."""
    header_number, names, table = wrdata.read(path, "frequency", "Hz", SpTableError)

    # COLUMNS
    where = {}
    for name in vectors:
        found = [index for index, column in enumerate(names) if column == name.lower()]
        if not found:
            raise SpTableError(f"{path}:{header_number}: no column {name}")
        if len(found) != 2 or found[1] != found[0] + 1:
            raise SpTableError(f"{path}:{header_number}: {name} must be two adjacent columns, "
                               f"real and imaginary, and has {len(found)}")
        where[name] = found[0]

    if not len(table):
        raise SpTableError(f"{path} holds no data rows")
    frequency = table[:, 0]
    return frequency, [table[:, where[name]] + 1j * table[:, where[name] + 1] for name in vectors]
