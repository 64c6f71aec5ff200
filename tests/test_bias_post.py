import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from conftest import CASES
from test_response import STEP_AT, first_order, grid, second_order, stimulus

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "bias_post.py"
POST_CASES = CASES / "bias_post"
REFERENCE_A = 5e-3


def write(path, columns):
    names = list(columns)
    rows = zip(*(np.broadcast_to(columns[name], np.shape(columns[names[0]])) for name in names))
    lines = [" " + " ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .10e}" for value in row) + " " for row in rows]
    path.write_text("\n".join(lines) + "\n")


def post(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(POST), *args], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name.strip(): float(value) for name, value in (line.split("=") for line in done.stdout.splitlines())}


def refused(done, *words):
    assert done.returncode != 0
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1, done.stderr
    for word in words:
        assert word in done.stderr


# BIAS_DC
def write_dc(folder, temperature, iq1, scale="temp-sweep"):
    write(folder / "dc_temp.txt", {scale: temperature, "iq1": iq1})


@pytest.mark.parametrize("slope", [2e-3, -2e-3])
def test_dc_spread_of_a_linear_current_either_way(tmp_path, slope):
    # 0.2 %/C over 125 C is a spread of 25 % of iq1 at 27 C, the largest current at either end
    temperature = np.arange(-40.0, 86.0)
    write_dc(tmp_path, temperature, REFERENCE_A * (1 + slope * (temperature - 27)))
    assert figures(post(tmp_path, "dc")) == {"iq_spread_pct": pytest.approx(25.0, rel=1e-6)}


def test_dc_spread_is_over_iq1_at_27_c(tmp_path):
    # least at 10 C, greatest at 85 C: 100 x 1e-5 x 75^2 / (1 + 1e-5 x 17^2)
    temperature = np.arange(-40.0, 86.0)
    write_dc(tmp_path, temperature, REFERENCE_A * (1 + 1e-5 * (temperature - 10) ** 2))
    expected = 100 * 1e-5 * 75 ** 2 / (1 + 1e-5 * 17 ** 2)
    assert figures(post(tmp_path, "dc"))["iq_spread_pct"] == pytest.approx(expected, rel=1e-6)


def test_dc_wider_sweep_is_cut_at_minus_40_and_85_c(tmp_path):
    temperature = np.arange(-55.0, 126.0, 5.0)    # 27 C falls between 25 and 30
    write_dc(tmp_path, temperature, REFERENCE_A * (1 + 2e-3 * (temperature - 27)), scale="temp")
    assert figures(post(tmp_path, "dc"))["iq_spread_pct"] == pytest.approx(25.0, rel=1e-6)


@pytest.mark.parametrize("low, high, holds", [(-39.0, 85.0, False), (-39.99, 85.0, False), (-40.0, 84.0, False),
                                              (-39.9995, 85.0, True), (-40.0, 85.0, True)])
def test_dc_sweep_must_reach_both_ends(tmp_path, low, high, holds):
    temperature = np.linspace(low, high, 126)
    write_dc(tmp_path, temperature, np.full(126, REFERENCE_A))
    done = post(tmp_path, "dc")
    if holds:
        assert figures(done)["iq_spread_pct"] == 0
    else:
        refused(done, "misses")


def test_dc_sweep_must_hold_27_c(tmp_path):
    write_dc(tmp_path, np.arange(-40.0, 27.0), np.full(67, REFERENCE_A))
    refused(post(tmp_path, "dc"), "misses 27")


def test_dc_dead_current_at_27_c_refused(tmp_path):
    temperature = np.arange(-40.0, 86.0)
    write_dc(tmp_path, temperature, np.where(temperature == 27, 0.0, REFERENCE_A))
    refused(post(tmp_path, "dc"), "not positive")


@pytest.mark.parametrize("case, words", [(None, ("dc_temp.txt",)), ("dc_empty.txt", ("empty",)),
                                         ("dc_garbled.txt", ("not a number",)),
                                         ("dc_no_header.txt", ("no header",)),
                                         ("dc_wrong_column.txt", ("no column iq1",))])
def test_dc_missing_or_garbled_table_fails(tmp_path, case, words):
    if case:
        shutil.copyfile(POST_CASES / case, tmp_path / "dc_temp.txt")
    refused(post(tmp_path, "dc"), *words)


# BIAS_LOAD
def write_load(folder, load, vb2, gate=None, vdd33=3.0):
    """The two sweeps of the deck, each from the point nearest zero outwards."""
    gate = vb2 + 0.75 if gate is None else gate
    vdd33 = np.broadcast_to(vdd33, np.shape(load))
    start = int(np.argmin(np.abs(load)))
    for name, part in (("load_sink.txt", slice(start, None, -1) if start else slice(0, 1)),
                       ("load_source.txt", slice(start, None))):
        write(folder / name, {"i-sweep": load[part], "vb2": vb2[part], "gate": gate[part], "vdd33": vdd33[part]})


def test_load_shift_over_the_locked_range_and_to_full_drive(tmp_path):
    # vb2 = 1.4 V + 1000 ohm/A x I^2 is least at 0 and gives 4 mV at 2 mA, 100 mV at 10 mA, 225 mV at 15 mA
    load = np.linspace(-2e-3, 15e-3, 171)
    write_load(tmp_path, load, 1.4 + 1e3 * load ** 2)
    values = figures(post(tmp_path, "load", "--full-ma", "10"))
    assert values["vb2_shift_mv"] == pytest.approx(4.0, rel=1e-6)
    assert values["vb2_shift_full_mv"] == pytest.approx(100.0, rel=1e-6)


def test_load_ends_between_sweep_points_are_interpolated(tmp_path):
    # 5 ohm of output resistance over 4 mA and over 12 mA, on a 0.3 mA grid that holds neither 2 nor 10 mA
    load = np.arange(-2.3e-3, 12.5e-3, 0.3e-3)
    write_load(tmp_path, load, 1.4 - 5 * load)
    values = figures(post(tmp_path, "load", "--full-ma", "10"))
    assert values["vb2_shift_mv"] == pytest.approx(20.0, rel=1e-6)
    assert values["vb2_shift_full_mv"] == pytest.approx(60.0, rel=1e-6)


@pytest.mark.parametrize("slope", [20.0, -20.0])
def test_load_least_headroom_at_either_end(tmp_path, slope):
    # gate = 2.15 V + slope x I, so 3 V - gate is least at 15 mA for a rising gate and at -2 mA otherwise
    load = np.linspace(-2e-3, 15e-3, 171)
    write_load(tmp_path, load, np.full(171, 1.4), gate=2.15 + slope * load)
    expected = 3.0 - 2.15 - max(slope * 15e-3, slope * -2e-3)
    assert figures(post(tmp_path, "load"))["vb2_headroom_v"] == pytest.approx(expected, rel=1e-9)


def test_load_without_full_current_prints_no_full_shift(tmp_path):
    load = np.linspace(-2e-3, 2e-3, 41)
    write_load(tmp_path, load, 1.4 - 5 * load)
    assert set(figures(post(tmp_path, "load"))) == {"vb2_shift_mv", "vb2_headroom_v"}


@pytest.mark.parametrize("low, high, args", [(-1.999e-3, 15e-3, ()), (-2e-3, 1.999e-3, ()),
                                             (-2e-3, 9.99e-3, ("--full-ma", "10"))])
def test_load_sweep_short_of_an_end_fails(tmp_path, low, high, args):
    load = np.linspace(low, high, 101)
    write_load(tmp_path, load, 1.4 - 5 * load)
    refused(post(tmp_path, "load", *args), "misses")


def test_load_sweep_within_rounding_of_its_ends_passes(tmp_path):
    load = np.linspace(-2e-3 * (1 - 5e-7), 10e-3 * (1 - 5e-7), 121)
    write_load(tmp_path, load, 1.4 - 5 * load)
    assert figures(post(tmp_path, "load", "--full-ma", "10"))["vb2_shift_full_mv"] == pytest.approx(60, rel=1e-5)


@pytest.mark.parametrize("value", ["-1", "0", "nan", "ten"])
def test_load_bad_full_current_refused(tmp_path, value):
    load = np.linspace(-2e-3, 15e-3, 171)
    write_load(tmp_path, load, 1.4 - 5 * load)
    done = post(tmp_path, "load", "--full-ma", value)
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("table, sense", [("load_sink.txt", "fall"), ("load_source.txt", "increase")])
def test_load_sweep_turned_round_fails(tmp_path, table, sense):
    load = np.linspace(-2e-3, 15e-3, 171)
    write_load(tmp_path, load, 1.4 - 5 * load)
    path = tmp_path / table
    header, *rows = path.read_text().splitlines()
    path.write_text("\n".join([header] + rows[::-1]) + "\n")
    refused(post(tmp_path, "load"), table, f"does not {sense}")


@pytest.mark.parametrize("table", ["load_sink.txt", "load_source.txt"])
@pytest.mark.parametrize("case, words", [(None, ()), ("load_no_gate.txt", ("no column gate",)),
                                         ("load_short_row.txt", ("3 values under 4",))])
def test_load_missing_or_garbled_table_fails(tmp_path, table, case, words):
    load = np.linspace(-2e-3, 15e-3, 171)
    write_load(tmp_path, load, 1.4 - 5 * load)
    (tmp_path / table).unlink()
    if case:
        header, *rows = (POST_CASES / case).read_text().splitlines()
        rows = rows[::-1] if table == "load_sink.txt" else rows
        (tmp_path / table).write_text("\n".join([header] + rows) + "\n")
    refused(post(tmp_path, "load"), table, *words)


# BIAS_START
RAMP_10US = (np.linspace(0, 200e-6, 2001), lambda t: 3.3 * np.minimum(t / 10e-6, 1))
RAMP_10MS = (np.linspace(0, 10.2e-3, 10201), lambda t: 3.3 * np.minimum(t / 10e-3, 1))
DIP = (np.linspace(0, 300e-6, 3001), lambda t: np.interp(t, [0, 100e-6, 101e-6, 120e-6, 130e-6],
                                                          [3.3, 3.3, 0.0, 0.0, 3.3]))
SETTLED_S = {"ramp10us": 59.9e-6, "ramp10ms": 9.95e-3, "dip": 179.9e-6}   # 50 us after 99 % of 3.3 V


def write_start(folder, percent, cases=(("ramp10us", RAMP_10US), ("ramp10ms", RAMP_10MS), ("dip", DIP))):
    """PERCENT of the operating point's iq1 for each case, a number or a function of time."""
    write(folder / "start_op.txt", {"v(vdd33)": [3.3], "iq1": [REFERENCE_A]})
    for case, (time, supply) in cases:
        level = percent[case]
        level = level(time) if callable(level) else np.full(time.size, level)
        write(folder / f"start_{case}.txt", {"time": time, "vdd33": supply(time), "iq1": REFERENCE_A * level / 100})


def test_start_settled_time_is_50_us_after_the_supply_last_arrives(tmp_path):
    # iq1 rises 1 % per us for the ramps and 0.1 % per us for the 10 ms ramp, so 1 us off moves the figure
    percent = {"ramp10us": lambda t: 40 + t / 1e-6, "ramp10ms": lambda t: 95 + (t - 9.9e-3) / 1e-5,
               "dip": lambda t: t / 2e-6}
    write_start(tmp_path, percent)
    values = figures(post(tmp_path, "start"))
    for case, settled in SETTLED_S.items():
        assert values[f"iq_settled_{case}_pct"] == pytest.approx(percent[case](settled), rel=1e-6), case


@pytest.mark.parametrize("levels, worst", [((98.0, 101.0, 100.5), 98.0), ((99.0, 102.0, 100.0), 102.0),
                                           ((100.5, 100.0, 97.0), 97.0), ((100.4, 99.7, 100.2), 100.4)])
def test_start_worst_case_is_furthest_from_100_and_keeps_its_sign(tmp_path, levels, worst):
    write_start(tmp_path, dict(zip(SETTLED_S, levels)))
    values = figures(post(tmp_path, "start"))
    assert values["iq_settled_pct"] == pytest.approx(worst, rel=1e-9)
    assert [values[f"iq_settled_{case}_pct"] for case in SETTLED_S] == pytest.approx(levels, rel=1e-9)


@pytest.mark.parametrize("stop, holds", [(59.8e-6, False), (60e-6, True)])
def test_start_table_ending_before_its_settled_time_fails(tmp_path, stop, holds):
    cases = (("ramp10us", (np.linspace(0, stop, 601), RAMP_10US[1])), ("ramp10ms", RAMP_10MS), ("dip", DIP))
    write_start(tmp_path, dict.fromkeys(SETTLED_S, 100.0), cases)
    done = post(tmp_path, "start")
    if holds:
        assert figures(done)["iq_settled_pct"] == pytest.approx(100)
    else:
        refused(done, "start_ramp10us.txt", "before its settled time")


def test_start_supply_that_never_comes_up_fails(tmp_path):
    cases = (("ramp10us", RAMP_10US), ("ramp10ms", RAMP_10MS), ("dip", (DIP[0], lambda t: 0 * t)))
    write_start(tmp_path, dict.fromkeys(SETTLED_S, 100.0), cases)
    refused(post(tmp_path, "start"), "start_dip.txt", "vdd33 ends at 0")


@pytest.mark.parametrize("missing", ["start_op.txt", "start_ramp10ms.txt", "start_dip.txt"])
def test_start_missing_table_fails(tmp_path, missing):
    write_start(tmp_path, dict.fromkeys(SETTLED_S, 100.0))
    (tmp_path / missing).unlink()
    refused(post(tmp_path, "start"), missing)


@pytest.mark.parametrize("case, words", [("start_op_two_rows.txt", ("2 rows",)), ("dc_garbled.txt", ("time",))])
def test_start_garbled_table_fails(tmp_path, case, words):
    write_start(tmp_path, dict.fromkeys(SETTLED_S, 100.0))
    target = "start_op.txt" if case.startswith("start_op") else "start_ramp10us.txt"
    shutil.copyfile(POST_CASES / case, tmp_path / target)
    refused(post(tmp_path, "start"), *words)


def test_start_dead_operating_point_fails(tmp_path):
    write_start(tmp_path, dict.fromkeys(SETTLED_S, 100.0))
    write(tmp_path / "start_op.txt", {"v(vdd33)": [3.3], "iq1": [0.0]})
    refused(post(tmp_path, "start"), "not positive")


# BIAS_STEP
# Second-order responses ring at 20 MHz, so their own time constants stay near 10 to 30 ns and the first-order
# responses of 100 ns and more decide tau_slow.
TIME = grid(4e-6, 0.2e-9)


def zeta_for(percent):
    x = math.log(percent / 100)
    return -x / math.sqrt(math.pi ** 2 + x ** 2)


def response(kind, value, size):
    if kind == "overshoot":
        return 1.0 + second_order(TIME, zeta_for(value), 20e6, size)
    return 1.0 + first_order(TIME, value, size)


STEPS = {
    "vt": {"vt": ("overshoot", 15.0), "vb1": ("overshoot", 5.0)},
    "vb1": {"vb1": ("overshoot", 12.0)},
    "rc": {"vt": ("tau", 150e-9), "vb1": ("tau", 300e-9)},
    "vb2": {"vb2": ("overshoot", 8.0)},
    "vb2_full": {"vb2": ("overshoot", 3.0), "vt": ("tau", 50e-9)},
}


def write_steps(folder, steps=STEPS):
    for case, responses in steps.items():
        columns = {"time": TIME, "stim": stimulus(TIME, 300e-6)}
        for index, (name, (kind, value)) in enumerate(responses.items()):
            columns[name] = response(kind, value, 0.02 if index % 2 else -0.05)
        write(folder / f"step_{case}.txt", columns)


def test_step_figures_by_hand(tmp_path):
    write_steps(tmp_path)
    values = figures(post(tmp_path, "step"))
    assert values["vb1_overshoot_pct"] == pytest.approx(15.0, rel=1e-3)
    assert values["vb2_overshoot_pct"] == pytest.approx(8.0, rel=1e-3)
    assert values["vb2_full_overshoot_pct"] == pytest.approx(3.0, rel=1e-3)
    assert values["tau_slow_ns"] == pytest.approx(150.0, rel=1e-3)
    assert values["overshoot_vb1_vb1_pct"] == pytest.approx(12.0, rel=1e-3)
    assert values["overshoot_rc_vb1_pct"] == 0
    assert values["tau_rc_vb1_ns"] == pytest.approx(300.0, rel=1e-3)
    assert values["tau_vb2_full_vt_ns"] == pytest.approx(50.0, rel=1e-3)
    assert len(values) == 4 + 3 * 8
    assert values["deviation_vt_vt_mv"] == pytest.approx(50.0, rel=1e-3)


@pytest.mark.parametrize("worst_case", ["vt", "rc"])
def test_step_worst_loop_overshoot_first_or_last(tmp_path, worst_case):
    steps = {case: dict(responses) for case, responses in STEPS.items()}
    steps["vt"]["vt"] = ("overshoot", 18.0 if worst_case == "vt" else 10.0)
    steps["rc"]["vb1"] = ("overshoot", 18.0 if worst_case == "rc" else 11.0)
    write_steps(tmp_path, steps)
    assert figures(post(tmp_path, "step"))["vb1_overshoot_pct"] == pytest.approx(18.0, rel=1e-3)


@pytest.mark.parametrize("slow", [("vt", "vt"), ("vb2_full", "vb2")])
def test_step_slowest_time_constant_first_or_last(tmp_path, slow):
    # the 300 ns of vb1 at rc stays out, because tau_slow reads vt and vb2 alone
    steps = {case: dict(responses) for case, responses in STEPS.items()}
    steps[slow[0]][slow[1]] = ("tau", 250e-9)
    write_steps(tmp_path, steps)
    assert figures(post(tmp_path, "step"))["tau_slow_ns"] == pytest.approx(250.0, rel=1e-3)


@pytest.mark.parametrize("size, counted", [(0.099e-3, False), (0.101e-3, True)])
def test_step_response_under_the_movement_floor_is_left_out(tmp_path, size, counted):
    # vb1 after the vt step rings at 40 % but moves by SIZE; the worst of the moved ones is 15 %
    steps = {case: dict(responses) for case, responses in STEPS.items()}
    write_steps(tmp_path, steps)
    columns = {"time": TIME, "stim": stimulus(TIME, 300e-6), "vt": response("overshoot", 15.0, -0.05),
               "vb1": 1.0 + second_order(TIME, zeta_for(40.0), 20e6, size)}
    write(tmp_path / "step_vt.txt", columns)
    done = post(tmp_path, "step")
    values = figures(done)
    assert values["overshoot_vt_vb1_pct"] == pytest.approx(40.0, rel=1e-2)
    assert values["vb1_overshoot_pct"] == pytest.approx(40.0 if counted else 15.0, rel=1e-2)
    assert ("vb1 after the vt step" in done.stderr) is not counted


def test_step_where_no_loop_response_moves_fails(tmp_path):
    steps = {case: dict(responses) for case, responses in STEPS.items()}
    write_steps(tmp_path, steps)
    for case in ("vt", "vb1", "rc"):
        write(tmp_path / f"step_{case}.txt", {"time": TIME, "stim": stimulus(TIME, 300e-6),
                                              "vb1": 1.0 + first_order(TIME, 50e-9, 0.05e-3)})
    refused(post(tmp_path, "step"), "moves by")


def test_step_response_that_drifts_fails(tmp_path):
    write_steps(tmp_path)
    drifting = {"time": TIME, "stim": stimulus(TIME, 300e-6),
                "vb2": 1.4 + first_order(TIME, 20e-9, -0.01) + 0.01 * np.clip(TIME - STEP_AT, 0, None) / 1e-6}
    write(tmp_path / "step_vb2.txt", drifting)
    refused(post(tmp_path, "step"), "step_vb2.txt", "vb2 does not settle")


@pytest.mark.parametrize("case", list(STEPS))
def test_step_missing_case_fails(tmp_path, case):
    write_steps(tmp_path)
    (tmp_path / f"step_{case}.txt").unlink()
    refused(post(tmp_path, "step"), f"step_{case}.txt")


@pytest.mark.parametrize("case, columns, words", [
    ("vb2", {"vt": ("tau", 50e-9)}, ("no column vb2",)),
    ("rc", {"vb2": ("tau", 50e-9)}, ("no column vt or vb1",)),
    ("vb1", {"v(vb1)": ("tau", 50e-9)}, ("v(vb1) is none of",)),
])
def test_step_case_without_its_response_fails(tmp_path, case, columns, words):
    write_steps(tmp_path, {**STEPS, case: columns})
    refused(post(tmp_path, "step"), f"step_{case}.txt", *words)


def test_step_garbled_table_fails(tmp_path):
    write_steps(tmp_path)
    shutil.copyfile(POST_CASES / "step_vt_time_repeated.txt", tmp_path / "step_vt.txt")
    refused(post(tmp_path, "step"), "does not increase")


def test_step_without_a_step_fails(tmp_path):
    write_steps(tmp_path)
    write(tmp_path / "step_vb1.txt", {"time": TIME, "stim": np.zeros(TIME.size), "vb1": np.ones(TIME.size)})
    refused(post(tmp_path, "step"), "no step")


# COMMAND LINE
def test_folder_defaults_to_the_current_one(tmp_path):
    load = np.linspace(-2e-3, 2e-3, 41)
    write_load(tmp_path, load, 1.4 - 5 * load)
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = subprocess.run([sys.executable, str(POST), "load"], cwd=tmp_path, env=env, capture_output=True,
                          text=True, timeout=120)
    assert figures(done)["vb2_shift_mv"] == pytest.approx(20.0, rel=1e-6)


def test_unknown_bench_refused(tmp_path):
    done = post(tmp_path, "ac")
    assert done.returncode == 2
    assert len(done.stderr.strip().splitlines()) == 1


# NGSPICE TABLES
def test_tables_as_ngspice_writes_them(tmp_path):
    # iq1 = 3.3 V / 1 kohm (1 + 2e-3 (T - 27)), so the spread is 100 (1/0.866 - 1/1.116), and VB2 sits
    # behind 5 ohm with the gate 0.75 V above it
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(POST_CASES / "dc_load.sp", tmp_path)
    run = subprocess.run(["ngspice", "-b", "dc_load.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"), timeout=120)
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    assert figures(post(tmp_path, "dc")) == {"iq_spread_pct": pytest.approx(100 * (1 / 0.866 - 1 / 1.116), rel=1e-5)}
    assert figures(post(tmp_path, "load", "--full-ma", "10")) == pytest.approx(
        {"vb2_shift_mv": 20.0, "vb2_shift_full_mv": 60.0, "vb2_headroom_v": 3.3 - 2.16}, rel=1e-6)
