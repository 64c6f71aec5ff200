import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from akelay.analysis.spectrum import (SpectrumError, harmonic, last_periods, mean, read_table, rms, spectrum,
                                      window)

CASES = Path(__file__).resolve().parent / "cases" / "spectrum"
F0 = 2.44e9


@pytest.fixture(scope="module")
def synthetic():
    return read_table(CASES / "synthetic.txt")


# SYNTHETIC WAVEFORM
# 0.25 V + 1.5 V at f0 + 0.2 V at 2 f0 + 0.05 V at 3 f0, each with its own phase, on uneven steps
# of 0.5 to 1.5 times T/200 (tests/cases/spectrum/make_synthetic.py). The window is the last 10 of its
# 11 periods and starts between two time points.
def test_synthetic_hand_values(synthetic):
    time, columns = synthetic
    start, stop = last_periods(time, F0, 10)
    figures = spectrum(time, columns["v(out)"], F0, start, stop)

    # RMS = sqrt(0.25^2 + (1.5^2 + 0.2^2 + 0.05^2) / 2) = sqrt(1.20875) = 1.0994317
    assert figures.mean == pytest.approx(0.25, abs=2e-5)
    assert figures.rms == pytest.approx(1.0994317, rel=1e-5)
    assert figures.amplitudes[0] == pytest.approx(1.5, rel=1e-5)
    assert figures.amplitudes[1] == pytest.approx(0.2, rel=1e-4)
    assert figures.amplitudes[2] == pytest.approx(0.05, rel=2e-3)


def test_synthetic_second_column(synthetic):
    # -25 mA with 3 mA at 2 f0 and nothing at f0 or 3 f0
    time, columns = synthetic
    start, stop = last_periods(time, F0, 10)
    current = columns["i(vpa)"]
    assert mean(time, current, start, stop) == pytest.approx(-0.025, rel=1e-6)
    assert harmonic(time, current, F0, 2, start, stop) == pytest.approx(0.003, rel=1e-4)
    assert harmonic(time, current, F0, 1, start, stop) < 1e-6
    assert harmonic(time, current, F0, 3, start, stop) < 1e-6


def test_window_length_does_not_move_the_figures(synthetic):
    time, columns = synthetic
    one = spectrum(time, columns["v(out)"], F0, *last_periods(time, F0, 1))
    ten = spectrum(time, columns["v(out)"], F0, *last_periods(time, F0, 10))
    assert one.amplitudes == pytest.approx(ten.amplitudes, rel=3e-3)


def test_window_ends_are_interpolated():
    t, x = window([0.0, 1.0, 2.0, 3.0], [0.0, 10.0, 20.0, 30.0], 0.25, 2.5)
    assert t.tolist() == [0.25, 1.0, 2.0, 2.5]
    assert x.tolist() == [2.5, 10.0, 20.0, 25.0]


def test_mean_of_a_ramp_by_hand():
    # x = t on uneven points, window 1 to 3 s: the mean is 2. The trapezoidal rule on x^2 over the points
    # 1, 1.7, 2 and 3 (3 is interpolated) gives 0.7 x 3.89/2 + 0.3 x 6.89/2 + 13/2 = 8.895, so the RMS is
    # sqrt(4.4475), against sqrt(13/3) for the exact integral.
    time = [0.0, 0.3, 1.7, 2.0, 3.9, 4.0]
    assert mean(time, time, 1.0, 3.0) == pytest.approx(2.0, rel=1e-12)
    assert rms(time, time, 1.0, 3.0) == pytest.approx(math.sqrt(4.4475), rel=1e-12)


# NGSPICE ON THE SAME RUN
def ngspice_run(folder):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "rectifier.sp", folder)
    run = subprocess.run(["ngspice", "-b", "rectifier.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def test_against_ngspice_fourier_and_meas(tmp_path):
    log = ngspice_run(tmp_path)
    time, columns = read_table(tmp_path / "rectifier.txt")
    out = columns["v(out)"]

    # fourier works on the last period
    rows = dict(re.findall(r"^\s*(\d+)\s+\S+\s+(\S+)\s+\S+\s+\S+\s+\S+\s*$",
                           log.split("Fourier analysis for v(out)", 1)[1], re.M))
    start, stop = last_periods(time, 1e9, 1)
    figures = spectrum(time, out, 1e9, start, stop)
    assert figures.mean == pytest.approx(float(rows["0"]), rel=1e-6)
    for n in (1, 2, 3):
        assert figures.amplitudes[n - 1] == pytest.approx(float(rows[str(n)]), rel=1e-4), f"harmonic {n}"

    # meas rms from 3 to 5 ns; meas avg is left out because it takes no share of the step across from=
    measured = float(re.search(r"^out_rms\s*=\s*(\S+)", log, re.M).group(1))
    assert rms(time, out, 3e-9, 5e-9) == pytest.approx(measured, rel=1e-5)


# BAD INPUT
@pytest.mark.parametrize("name", ["empty.txt", "header_only.txt", "non_numeric.txt", "short_row.txt",
                                  "time_backwards.txt", "no_time.txt", "nan_value.txt", "two_scales.txt",
                                  "missing.txt"])
def test_garbled_table_refused(name):
    with pytest.raises(SpectrumError):
        read_table(CASES / name)


def test_window_longer_than_data_refused(synthetic):
    time, columns = synthetic
    with pytest.raises(SpectrumError):
        spectrum(time, columns["v(out)"], F0, *last_periods(time, F0, 12))
    with pytest.raises(SpectrumError):
        mean(time, columns["v(out)"], time[0], time[-1] + 1e-15)


@pytest.mark.parametrize("periods", [0.5, 10.25, 9.9999])
def test_part_period_window_refused(synthetic, periods):
    time, columns = synthetic
    with pytest.raises(SpectrumError):
        harmonic(time, columns["v(out)"], F0, 1, time[-1] - periods / F0, time[-1])


@pytest.mark.parametrize("n", [0, -1, 1.5, True])
def test_bad_harmonic_refused(synthetic, n):
    time, columns = synthetic
    with pytest.raises(SpectrumError):
        harmonic(time, columns["v(out)"], F0, n, *last_periods(time, F0, 10))


@pytest.mark.parametrize("time, values", [([0.0], [1.0]), ([0.0, 1.0], [1.0]), ([0.0, 1.0], [1.0, np.nan]),
                                          ([1.0, 0.0], [1.0, 2.0]), ([], [])])
def test_bad_arrays_refused(time, values):
    with pytest.raises(SpectrumError):
        mean(time, values, 0.0, 1.0)


def test_empty_window_refused(synthetic):
    time, columns = synthetic
    with pytest.raises(SpectrumError):
        mean(time, columns["v(out)"], time[5], time[5])
