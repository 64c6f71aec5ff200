import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from akelay.analysis import wrdata
from akelay.analysis.response import (CROSSING_BAND, ResponseError, last_time_outside, overshoot, settled_value,
                                      settles, step_instant, step_response, time_constant, value_at)

CASES = Path(__file__).resolve().parent / "cases" / "response"
STEP_AT = 1e-6


def grid(stop, step, seed=1):
    """Uneven time points of 0.5 to 1.5 times STEP from 0 to STOP, with the stimulus ramp's corners and middle."""
    widths = step * np.random.default_rng(seed).uniform(0.5, 1.5, int(2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(widths)))
    time = np.concatenate((time[time < stop], [stop, STEP_AT - 1e-10, STEP_AT, STEP_AT + 1e-10]))
    return np.unique(time)


def stimulus(time, size=1.0):
    """A step of SIZE whose half-way point is at STEP_AT."""
    return size * np.clip((time - STEP_AT + 1e-10) / 2e-10, 0, 1)


def after(time):
    return np.clip(time - STEP_AT, 0, None)


def first_order(time, tau, size=1.0, start=0.0):
    return start + size * (1 - np.exp(-after(time) / tau))


def second_order(time, zeta, frequency, size=1.0):
    w = 2 * math.pi * frequency
    wd = w * math.sqrt(1 - zeta ** 2)
    t = after(time)
    return size * (1 - np.exp(-zeta * w * t) / math.sqrt(1 - zeta ** 2) * np.sin(wd * t + math.acos(zeta)))


# FIRST ORDER
@pytest.mark.parametrize("size", [1.0, -0.3])
def test_first_order_step(size):
    time = grid(4e-6, 0.5e-9)
    step = step_response(time, stimulus(time, size), first_order(time, 100e-9, size, start=1.2))
    assert step.instant == pytest.approx(STEP_AT, abs=1e-15)
    assert step.final == pytest.approx(1.2 + size, abs=1e-12)
    assert step.deviation == pytest.approx(abs(size), rel=1e-9)
    assert step.overshoot == 0
    assert step.tau == pytest.approx(100e-9, rel=1e-4)


def test_time_constant_from_the_last_30_and_5_percent_times():
    # e = 2 exp(-t / 50 ns) crosses 0.6 at 50 ns ln(10/3) and 0.1 at 50 ns ln(20) after the step
    time = np.linspace(0, 2e-6, 400001)
    values = 2 * np.exp(-after(time) / 50e-9)
    assert last_time_outside(time, values, 0.0, 0.6) == pytest.approx(STEP_AT + 50e-9 * math.log(10 / 3), rel=1e-9)
    assert last_time_outside(time, values, 0.0, 0.1) == pytest.approx(STEP_AT + 50e-9 * math.log(20), rel=1e-9)
    assert time_constant(time, values, STEP_AT, 0.0, 2.0) == pytest.approx(50e-9, rel=1e-6)


# SECOND ORDER
@pytest.mark.parametrize("zeta", [0.3, 0.7])
@pytest.mark.parametrize("size", [1.0, -2.0])
def test_second_order_overshoot(zeta, size):
    time = grid(4e-6, 0.05e-9)
    step = step_response(time, stimulus(time, size), second_order(time, zeta, 10e6, size))
    assert step.deviation == pytest.approx(abs(size), rel=1e-6)
    assert step.overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-4)


# REGULATED NODES
def dip(time, droop=0.0, ringing=None):
    """1.4 V pulled down by a load step and brought back by the loop, with DROOP of DC error."""
    t = after(time)
    if ringing:
        frequency, q = ringing
        w = 2 * math.pi * frequency
        return 1.4 - droop * (1 - np.exp(-t / 10e-9)) - 20e-3 * np.exp(-w * t / (2 * q)) * np.sin(w * t)
    return 1.4 - droop * (1 - np.exp(-t / 10e-9)) - 20e-3 * (np.exp(-t / 1e-6) - np.exp(-t / 10e-9))


@pytest.mark.parametrize("droop", [0.0, 1e-3])
def test_well_damped_regulated_node_reads_no_overshoot(droop):
    # The record ends 5 slow time constants after the step, so 0.7 % of the dip is still to come and the
    # settled value lies that far below 1.4 V, on the far side of the dip's start.
    time = grid(STEP_AT + 5e-6, 2e-9)
    values = dip(time, droop)
    step = step_response(time, stimulus(time, 300e-6), values)
    assert values[0] - step.final > CROSSING_BAND * step.deviation
    assert step.deviation == pytest.approx(18.8e-3, rel=0.02)

    # The end of the return still rises past the mean of the last 5 %, by 0.12 % of the dip.
    assert step.overshoot == pytest.approx(0, abs=2e-3)

    # the settled value's own offset of 0.7 % bends the return, so tau reads 6 % short
    assert step.tau == pytest.approx(1e-6, rel=0.1)


def test_ringing_regulated_node_reads_high():
    # Successive swings of exp(-t w / 2Q) sin(w t) stand exp(-pi / 2Q) apart, 0.877 at Q = 12
    time = grid(STEP_AT + 1e-6, 0.01e-9)
    step = step_response(time, stimulus(time, 300e-6), dip(time, ringing=(390e6, 12)))
    assert step.overshoot == pytest.approx(math.exp(-math.pi / 24), rel=1e-3)


@pytest.mark.xfail(strict=True, reason="listed miss: the largest deviation is taken as the initial one, so a swing "
                   "past the settled value larger than the move toward it reads as the initial deviation and the "
                   "response reads no overshoot")
def test_swing_larger_than_the_initial_deviation():
    # from 1 V below the settled value to about 1.5 V above it, then back without ringing
    time = grid(4e-6, 0.5e-9)
    t = after(time)
    values = 1.0 - np.exp(-t / 20e-9) + 2.2 * (np.exp(-t / 200e-9) - np.exp(-t / 20e-9))
    step = step_response(time, stimulus(time), values)
    assert step.overshoot > 1.0


# SETTLING
def test_drift_does_not_settle():
    time = grid(2e-6, 1e-9)
    values = first_order(time, 100e-9) + 0.2 * after(time) / 1e-6
    with pytest.raises(ResponseError, match="does not settle"):
        step_response(time, stimulus(time), values)


def bump(time, height, start=1.7e-6, stop=1.8e-6):
    """HEIGHT between START and STOP, in the last 20 % of a 2 us record but ahead of its last 5 %."""
    return height * ((time >= start) & (time <= stop))


@pytest.mark.parametrize("height, holds", [(-0.019, True), (-0.021, False)])
def test_settle_band_is_2_percent_of_the_deviation(height, holds):
    time = grid(2e-6, 1e-9)
    values = first_order(time, 20e-9) + bump(time, height)
    assert settled_value(time, values) == pytest.approx(1.0, abs=1e-12)
    assert settles(time, values, 1.0, 1.0) is holds
    if holds:
        assert step_response(time, stimulus(time), values).overshoot == 0
    else:
        with pytest.raises(ResponseError, match="does not settle"):
            step_response(time, stimulus(time), values)


@pytest.mark.parametrize("height, holds", [(9e-6, True), (11e-6, False)])
def test_settle_floor_is_10_microvolts(height, holds):
    # a 100 uV step, whose 2 % band of 2 uV would fail a 9 uV bump without the floor
    time = grid(2e-6, 1e-9)
    values = first_order(time, 20e-9, 100e-6) - bump(time, height)
    assert settles(time, values, 100e-6, 100e-6) is holds


@pytest.mark.parametrize("height, expected", [(0.0009, 0.0), (0.0011, 0.0011)])
def test_crossing_band_is_a_tenth_of_a_percent(height, expected):
    time = grid(2e-6, 1e-9)
    values = first_order(time, 20e-9) + bump(time, height, 1.5e-6, 1.55e-6)
    deviation, share = overshoot(time, values, STEP_AT, 1.0)
    assert deviation == pytest.approx(1.0)
    assert share == pytest.approx(expected, abs=1e-10)


def test_swing_is_taken_between_the_first_and_second_crossing():
    # a far-side swing of 10 %, a return past the band, then a larger far-side swing of 15 %
    time = grid(2e-6, 1e-9)
    values = (first_order(time, 20e-9) + bump(time, 0.10, 1.45e-6, 1.48e-6) - bump(time, 0.05, 1.5e-6, 1.53e-6)
              + bump(time, 0.15, 1.55e-6, 1.58e-6))
    assert overshoot(time, values, STEP_AT, 1.0)[1] == pytest.approx(0.10, rel=1e-9)


def test_step_in_the_settle_window_refused():
    time = np.linspace(0, 1.2e-6, 1201)
    with pytest.raises(ResponseError, match="falls in the last"):
        step_response(time, stimulus(time), first_order(time, 10e-9))


# INTERPOLATION AND INSTANT
def test_value_at_and_step_instant_by_hand():
    assert value_at([0.0, 1.0, 3.0], [0.0, 2.0, 3.0], 2.0) == 2.5
    # from 5 down to 1, half-way at 3: passed between 2 s (3.5) and 4 s (2.5)
    assert step_instant([0.0, 1.0, 2.0, 4.0, 5.0], [5.0, 5.0, 3.5, 2.5, 1.0]) == pytest.approx(3.0)


def test_flat_response_reads_zero():
    time = np.linspace(0, 1e-6, 11)
    assert overshoot(time, np.ones(11), 0.0, 1.0) == (0.0, 0.0)
    assert time_constant(time, np.ones(11), 0.0, 1.0, 0.0) == 0.0


# BAD INPUT
@pytest.mark.parametrize("time, values", [([], []), ([0.0], [1.0]), ([0.0, 1.0], [1.0]),
                                          ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]), ([0.0, np.inf], [0.0, 1.0]),
                                          ([0.0, 2.0, 1.0], [0.0, 1.0, 1.0]), ([0.0, 1.0, 1.0], [0.0, 1.0, 1.0])])
def test_bad_waveform_refused(time, values):
    for call in (lambda: step_instant(time, values), lambda: settled_value(time, values),
                 lambda: value_at(time, values, 0.5), lambda: step_response(time, values, values)):
        with pytest.raises(ResponseError) as failure:
            call()
        assert "\n" not in str(failure.value)


def test_stimulus_without_a_step_refused():
    with pytest.raises(ResponseError, match="no step"):
        step_instant([0.0, 1.0, 2.0], [1.0, 2.0, 1.0])


def test_time_outside_the_record_refused():
    with pytest.raises(ResponseError, match="outside"):
        value_at([0.0, 1.0], [0.0, 1.0], 1.5)


# NGSPICE
# Series RLC with L = 1 uH and C = 1 nF (5.03 MHz) at zeta = R/2 sqrt(C/L) = 0.3, and an RC of 100 ns
def test_against_ngspice_rlc_and_rc(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "rlc_rc.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "rlc_rc.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    _, names, table = wrdata.read(tmp_path / "rlc_rc.txt", "time", "s", ResponseError)
    columns = dict(zip(names, table.T))
    assert set(names) == {"time", "stim", "rlc", "rc"}

    rlc = step_response(columns["time"], columns["stim"], columns["rlc"])
    zeta = 0.3
    assert rlc.overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=0.01)
    rc = step_response(columns["time"], columns["stim"], columns["rc"])
    assert rc.overshoot == 0
    assert rc.tau == pytest.approx(100e-9, rel=0.01)
