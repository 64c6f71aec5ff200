import math

import pytest

from akelay.analysis.timestep import Held, TimeStepError, hold, hold_db, meets, to_db, to_linear


# LINEAR FIGURES, BOTH ORDERS
# Pout in mW at T/200 and T/400 from the schematic core at typ, and the same pair swapped.
def test_finer_step_lower():
    # f* = 2 x 13.631 - 13.578 = 13.684, correction 0.053
    low = hold(13.631, 13.578, "min")
    high = hold(13.631, 13.578, "max")
    assert low.estimate == pytest.approx(13.684, abs=1e-12)
    assert low.correction == pytest.approx(0.053, abs=1e-12)
    assert low.held == pytest.approx(13.631, abs=1e-12)
    assert high.held == pytest.approx(13.737, abs=1e-12)


def test_finer_step_higher():
    # f* = 2 x 13.578 - 13.631 = 13.525, correction 0.053
    low = hold(13.578, 13.631, "min")
    high = hold(13.578, 13.631, "max")
    assert low.estimate == pytest.approx(13.525, abs=1e-12)
    assert low.correction == pytest.approx(0.053, abs=1e-12)
    assert low.held == pytest.approx(13.472, abs=1e-12)
    assert high.held == pytest.approx(13.578, abs=1e-12)


def test_both_steps_are_kept():
    assert hold(25.59, 25.10, "max") == Held(25.59, 25.10, pytest.approx(26.08), pytest.approx(0.49),
                                              pytest.approx(26.57))


def test_equal_steps_need_no_correction():
    assert hold(4.2, 4.2, "min") == Held(4.2, 4.2, 4.2, 0.0, 4.2)


# DB FIGURES
def test_dbm_runs_on_milliwatts():
    # 11.345 dBm is 13.63013 mW and 11.329 dBm is 13.58001 mW, so f* is 13.68025 mW (11.36094 dBm)
    # and the held figure for a min limit is 13.63013 mW again.
    held = hold_db(11.345, 11.329, "min")
    assert held.estimate == pytest.approx(10 * math.log10(13.680253), abs=1e-5)
    assert held.estimate == pytest.approx(11.36094, abs=1e-5)
    assert held.held == pytest.approx(11.345, abs=1e-9)
    assert held.correction == pytest.approx(0.01594, abs=1e-5)


def test_dbm_is_not_extrapolated_in_db():
    # In dB the same pair would give 11.361 + 0.016 = 11.377 dBm for a max limit; in mW it is
    # 13.680253 + 0.050123 = 13.730376 mW, 11.37682 dBm.
    assert hold_db(11.345, 11.329, "max").held == pytest.approx(11.37682, abs=1e-5)


def test_just_past_a_min_limit():
    # 9.52 and 9.53 dBm both meet 9.5 dBm. In mW: 8.953648 and 8.974288, f* 8.933007, correction
    # 0.020640, held 8.912367 mW, 9.49993 dBm, which fails.
    held = hold_db(9.52, 9.53, "min")
    assert held.held == pytest.approx(9.49993, abs=1e-5)
    assert meets(9.52, 9.5, "min") and meets(9.53, 9.5, "min")
    assert not meets(held.held, 9.5, "min")


def test_just_inside_a_min_limit():
    held = hold_db(9.53, 9.54, "min")
    assert held.held == pytest.approx(9.50993, abs=1e-5)
    assert meets(held.held, 9.5, "min")


def test_just_past_a_max_limit():
    # -40.19 and -40.29 dBc meet -40 dBc. As power ratios: 9.571941e-5 and 9.354057e-5, f* 9.789825e-5,
    # correction 2.178840e-6, held 1.0007709e-4, -39.99665 dBc, which fails.
    held = hold_db(-40.19, -40.29, "max")
    assert held.held == pytest.approx(-39.99665, abs=1e-5)
    assert meets(-40.19, -40, "max") and meets(-40.29, -40, "max")
    assert not meets(held.held, -40, "max")


def test_just_inside_a_max_limit():
    held = hold_db(-40.2, -40.3, "max")
    assert held.held == pytest.approx(-40.00665, abs=1e-5)
    assert meets(held.held, -40, "max")


def test_limit_itself_is_met():
    assert meets(9.5, 9.5, "min") and meets(-40.0, -40.0, "max")


def test_db_conversion_round_trip():
    assert to_linear(10.0) == pytest.approx(10.0)
    assert to_db(to_linear(-43.21)) == pytest.approx(-43.21)


# BAD INPUT
@pytest.mark.parametrize("coarse, fine", [(float("nan"), 1.0), (1.0, float("inf")), (-float("inf"), 1.0),
                                          ("13.6", 13.5), (None, 1.0), (True, 1.0), (1.0, [1.0])])
def test_non_finite_or_non_numeric_refused(coarse, fine):
    for sense in ("min", "max"):
        with pytest.raises(TimeStepError):
            hold(coarse, fine, sense)
        with pytest.raises(TimeStepError):
            hold_db(coarse, fine, sense)


@pytest.mark.parametrize("sense", ["MIN", "minimum", "", None, "both", 0])
def test_unknown_sense_refused(sense):
    with pytest.raises(TimeStepError):
        hold(1.0, 2.0, sense)
    with pytest.raises(TimeStepError):
        hold_db(1.0, 2.0, sense)
    with pytest.raises(TimeStepError):
        meets(1.0, 2.0, sense)


def test_power_that_extrapolates_below_zero_refused():
    # -30 and -20 dBm are 0.001 and 0.01 mW, so f* is -0.008 mW and has no value in dBm.
    with pytest.raises(TimeStepError):
        hold_db(-30.0, -20.0, "max")


def test_held_power_below_zero_refused():
    # 0.01 and 0.006 mW: f* 0.014 mW, held for a min limit 0.014 - 0.004 = 0.010 mW, which is fine.
    # 0.01 and 0.0195 mW: f* 0.0005 mW, held 0.0005 - 0.0095 = -0.009 mW, refused.
    assert hold_db(-20.0, 10 * math.log10(0.006), "min").held == pytest.approx(-20.0)
    assert hold(0.01, 0.0195, "min").estimate > 0
    with pytest.raises(TimeStepError):
        hold_db(-20.0, 10 * math.log10(0.0195), "min")


def test_meets_refuses_nan():
    with pytest.raises(TimeStepError):
        meets(float("nan"), 9.5, "min")
    with pytest.raises(TimeStepError):
        meets(9.6, float("nan"), "min")
