import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from akelay.analysis.spectrum import (SpectrumError, conduction_angle, harmonic, last_periods, mean, phasor,
                                      read_table, rms, spectrum, window)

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


# PHASOR
def test_phasor_of_shifted_cosines_by_hand(synthetic):
    # The synthetic voltage holds 1.5 V at f0 with phase 0.3 rad and 0.2 V at 2 f0 with -1.1 rad, both
    # counted from t = 0, so from the window start the phase of harmonic n is n w start + its own.
    time, columns = synthetic
    start, stop = last_periods(time, F0, 10)
    for n, amplitude, offset in ((1, 1.5, 0.3), (2, 0.2, -1.1)):
        expected = amplitude * np.exp(1j * (2 * math.pi * n * F0 * start + offset))
        value = phasor(time, columns["v(out)"], F0, n, start, stop)
        assert abs(value - expected) < 2e-4 * amplitude, f"harmonic {n}"
        assert harmonic(time, columns["v(out)"], F0, n, start, stop) == abs(value)


def test_phasor_power_by_hand():
    # 2 V and 30 mA, the current 60 degrees behind: 0.5 x 2 x 0.03 x cos(60) = 15 mW, with the phase
    # counted from a start that is not a zero crossing
    time = np.linspace(0.0, 3e-9, 6001)
    phase = 2 * math.pi * 1e9 * time
    voltage = 0.4 + 2.0 * np.cos(phase + 0.7)
    current = 0.03 * np.cos(phase + 0.7 - math.pi / 3) - 0.01 * np.cos(2 * phase)
    v1 = phasor(time, voltage, 1e9, 1, 0.5e-9, 2.5e-9)
    i1 = phasor(time, current, 1e9, 1, 0.5e-9, 2.5e-9)
    assert 0.5 * (v1 * i1.conjugate()).real == pytest.approx(0.015, rel=1e-5)
    assert 0.5 * (v1.conjugate() * i1).imag == pytest.approx(-0.015 * math.sqrt(3), rel=1e-5)


@pytest.mark.parametrize("n", [0, 2.5, False])
def test_phasor_bad_order_refused(n):
    with pytest.raises(SpectrumError):
        phasor([0.0, 1.0, 2.0], [1.0, 2.0, 1.0], 1.0, n, 0.0, 2.0)


# CONDUCTION ANGLE
def clipped_cosine(alpha_deg, periods=10, steps=2000, phase_deg=0.0, edges=True, heights=None):
    """Time points and a cosine clipped at cos(alpha/2), peak 1 (or heights[k] in period k), on a grid of
    1 Hz periods starting at phase_deg, with each pulse's edges added as points when edges is set."""
    time = np.linspace(0.0, periods, periods * steps + 1)
    if edges:
        centres = np.arange(-1, periods + 2) - phase_deg / 360
        half = alpha_deg / 720
        marks = np.concatenate((centres - half, centres + half))
        time = np.union1d(time, marks[(marks > 0) & (marks < periods)])
    phase = 2 * math.pi * time + math.radians(phase_deg)
    edge = math.cos(math.radians(alpha_deg / 2))
    pulse = np.maximum(np.cos(phase) - edge, 0) / (1 - edge)
    if heights is not None:
        centre = np.round(time + phase_deg / 360) - phase_deg / 360
        pulse *= np.asarray(heights)[np.clip(np.floor(centre).astype(int), 0, periods - 1)]
    return time, pulse


@pytest.mark.parametrize("alpha", [30.0, 120.0, 180.0, 240.0, 330.0])
def test_clipped_cosine_reads_its_angle(alpha):
    time, pulse = clipped_cosine(alpha)
    assert conduction_angle(time, pulse, 1.0, 0.0, 10.0, 1e-9) == pytest.approx(alpha, abs=1e-4)


@pytest.mark.parametrize("alpha", [120.0, 240.0])
def test_threshold_angle_by_hand(alpha):
    # At fraction f the pulse exceeds f of its peak while cos(phase) > c + f (1 - c), c = cos(alpha/2)
    time, pulse = clipped_cosine(alpha, edges=False)
    edge = math.cos(math.radians(alpha / 2))
    for fraction in (0.01, 0.5, 0.99):
        expected = 2 * math.degrees(math.acos(edge + fraction * (1 - edge)))
        assert conduction_angle(time, pulse, 1.0, 0.0, 10.0, fraction) == pytest.approx(expected, abs=2e-3)


def test_edges_between_points_read_up_to_a_step_wide():
    # Without points on the edges, the last zero before a pulse and the first after it are where the
    # interpolation places the crossings, so the reading is wide by up to one step per edge.
    step_deg = 360 / 2000
    time, pulse = clipped_cosine(180.0, edges=False, phase_deg=0.05)
    angle = conduction_angle(time, pulse, 1.0, 0.0, 10.0, 1e-9)
    assert 180.0 < angle <= 180.0 + 2 * step_deg


@pytest.mark.parametrize("phase", [0.0, 37.0, 60.0, 180.0, -59.0])
def test_pulse_across_the_window_edge(phase):
    # phase 0 starts the window on a peak and splits every pulse across a period boundary
    time, pulse = clipped_cosine(120.0, phase_deg=phase)
    assert conduction_angle(time, pulse, 1.0, 0.0, 10.0, 1e-9) == pytest.approx(120.0, abs=1e-4)


def test_window_of_part_of_the_run():
    time, pulse = clipped_cosine(200.0, periods=12, phase_deg=90.0)
    assert conduction_angle(time, pulse, 1.0, 1.25, 11.25, 1e-9) == pytest.approx(200.0, abs=1e-4)


@pytest.mark.parametrize("tall", [0, 9])
def test_peak_in_first_or_last_period(tall):
    # Pulses of peak 1 in the middle of each period and one of peak 2, threshold 0.25 x 2: cos(phase) >
    # 0.5 + 0.5 x 0.5 / k gives 2 acos(0.625) = 102.6397 degrees for k = 2 and 2 acos(0.75) = 82.8192 for k = 1.
    heights = np.ones(10)
    heights[tall] = 2.0
    time, pulse = clipped_cosine(120.0, edges=False, phase_deg=180.0, heights=heights)
    expected = (2 * math.degrees(math.acos(0.625)) + 9 * 2 * math.degrees(math.acos(0.75))) / 10
    assert conduction_angle(time, pulse, 1.0, 0.0, 10.0, 0.25) == pytest.approx(expected, abs=2e-3)


def test_never_below_the_threshold_reads_360():
    time = np.linspace(0.0, 4.0, 801)
    current = 1.0 + 0.9 * np.cos(2 * math.pi * time)
    assert conduction_angle(time, current, 1.0, 0.0, 4.0, 0.05) == 360.0
    assert conduction_angle(time, current, 1.0, 0.0, 4.0, 0.06) < 360.0


def test_flat_waveform_refused():
    # A ripple within the threshold cannot be told from a constant with no drive
    time = np.linspace(0.0, 4.0, 801)
    # The ripple is 0.0098 on a peak of 1.0049, so the boundary lies at a fraction of 0.009752
    current = 1.0 + 0.0049 * np.cos(2 * math.pi * time)
    with pytest.raises(SpectrumError, match="no pulse"):
        conduction_angle(time, current, 1.0, 0.0, 4.0, 0.0098)
    assert conduction_angle(time, current, 1.0, 0.0, 4.0, 0.0097) == 360.0
    with pytest.raises(SpectrumError, match="no pulse"):
        conduction_angle(time, np.full_like(time, 2.0), 1.0, 0.0, 4.0, 0.5)


def test_against_ngspice_meas_on_a_diode_current(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "diode_pulse.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "diode_pulse.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    found = dict(re.findall(r"^(rise\d|fall\d)\s*=\s*(\S+)", run.stdout, re.M))
    rises = [float(found[f"rise{k}"]) for k in range(1, 5)]
    falls = [float(found[f"fall{k}"]) for k in range(1, 5)]

    # The window from 2 to 6 ns starts inside a pulse, which falls before the first rise
    assert falls[0] < rises[0]
    conducting = (falls[0] - 2e-9) + sum(falls[k + 1] - rises[k] for k in range(3)) + (6e-9 - rises[3])
    time, columns = read_table(tmp_path / "diode_pulse.txt")
    angle = conduction_angle(time, columns["i(vd)"], 1e9, 2e-9, 6e-9, 0.01)
    assert angle == pytest.approx(360 * conducting / 4e-9, abs=2e-3)


@pytest.mark.parametrize("fraction", [0.0, 1.0, -0.1, 1.000001, math.nan, math.inf, True, "0.5", None])
def test_bad_fraction_refused(fraction):
    time, pulse = clipped_cosine(120.0, periods=2, steps=100)
    with pytest.raises(SpectrumError):
        conduction_angle(time, pulse, 1.0, 0.0, 2.0, fraction)


@pytest.mark.parametrize("fraction", [1e-300, 0.999999])
def test_fraction_just_inside_accepted(fraction):
    time, pulse = clipped_cosine(120.0, periods=2, steps=100)
    assert 0 < conduction_angle(time, pulse, 1.0, 0.0, 2.0, fraction) <= 120.0 + 1e-9


@pytest.mark.parametrize("stop", [1.9999, 2.0001, 0.5])
def test_angle_over_part_periods_refused(stop):
    time, pulse = clipped_cosine(120.0, periods=3, steps=100)
    with pytest.raises(SpectrumError):
        conduction_angle(time, pulse, 1.0, 0.0, stop, 0.01)


@pytest.mark.parametrize("scale", [0.0, -1.0])
def test_peak_not_positive_refused(scale):
    time, pulse = clipped_cosine(120.0, periods=2, steps=100)
    with pytest.raises(SpectrumError, match="not positive"):
        conduction_angle(time, scale * pulse, 1.0, 0.0, 2.0, 0.01)


@pytest.mark.parametrize("time, values", [([0.0, 1.0, 2.0], [0.0, 1.0]), ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
                                          ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]), ([0.0], [1.0])])
def test_garbled_waveform_refused(time, values):
    with pytest.raises(SpectrumError):
        conduction_angle(time, values, 1.0, 0.0, 1.0, 0.01)
