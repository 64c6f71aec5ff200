import importlib.util
import json
import math
from pathlib import Path

import numpy as np
import pytest

from akelay.analysis import pa_tran as pt
from akelay.analysis.pa_tran import PaTranError
from akelay.analysis.spectrum import SpectrumError, read_table

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pa_tran"
F0 = 2.44e9


@pytest.fixture(scope="module")
def bench():
    spec = importlib.util.spec_from_file_location("pa_tran_bench", ROOT / "benches" / "pa_tran.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# DEVICE TABLE
# Two devices per transistor, A and B, with their terminal currents in mA (DC, amplitude at f0) into C and
# B and out of E. Each device node is its net less (C, B) or plus (E) the drop across its terminal resistor.
NETS = {"Q1": {"C": "v(xdut.mid)", "B": "v(xdut.b1)", "E": "0"},
        "Q2": {"C": "v(coll)", "B": "v(vb2)", "E": "v(xdut.mid)"}}
OHMS = {"Q1": {"C": 0.5, "B": 5.0, "E": 0.25}, "Q2": {"C": 0.5, "B": 2.0, "E": 0.2}}
CURRENTS = {"Q1": ({"C": (4.0, 6.0), "B": (0.1, 0.0), "E": (4.0, 0.0)},
                   {"C": (2.0, 1.0), "B": (0.05, 0.0), "E": (2.0, 0.0)}),
            "Q2": ({"C": (3.0, 4.0), "B": (0.1, 0.0), "E": (3.0, 4.0)},
                   {"C": (5.0, 2.0), "B": (0.2, 0.0), "E": (5.0, 2.0)})}
SIZES = {("Q1", 0): (4, 5.0), ("Q1", 1): (2, 2.5), ("Q2", 0): (4, 5.0), ("Q2", 1): (4, 5.0)}


def core_table(time, q1_order=(0, 1), q2_order=(0, 1)):
    """Columns, terminals and devices with device A of each transistor at index order[0], B at order[1]."""
    wave = np.cos(2 * math.pi * F0 * time)
    flat = np.ones_like(time)
    columns = {"v(out)": wave, "v(xdut.mid)": 1.0 + 0.5 * wave, "v(xdut.b1)": 0.85 * flat,
               "v(coll)": 2.5 + wave, "v(vb2)": 1.4 * flat, "i(vt)": -0.6e-3 * flat}
    terminals, devices = [], []
    for transistor, order in (("Q1", q1_order), ("Q2", q2_order)):
        for index, currents in zip(order, CURRENTS[transistor]):
            for terminal, (dc, ac) in currents.items():
                net, ohm = NETS[transistor][terminal], OHMS[transistor][terminal]
                node = f"v(xdut.{transistor.lower()}_{index}_{terminal.lower()})"
                outside = 0 * flat if net == "0" else columns[net]
                drop = ohm * (dc + ac * wave) / 1e3
                columns[node] = outside + drop if terminal == "E" else outside - drop
                terminals.append(pt.Terminal(transistor, index, terminal, net, node, ohm))
            devices.append(pt.Device(transistor, index, *SIZES[transistor, index]))
    return columns, terminals, devices


# LEVEL FIGURES
def test_level_figures_by_hand():
    # The uneven steps repeat every T/40, so the trapezoidal DFT of harmonics 1 to 3 is exact to rounding.
    steps = np.resize([0.6, 1.4, 1.0, 0.7, 1.3], 11 * 200) / (200 * F0)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    phase = 2 * math.pi * F0 * time
    flat = np.ones_like(time)
    columns, terminals, devices = core_table(time)
    columns.update({"v(out)": 0.1 + np.cos(phase + 0.3) + 0.1 * np.cos(2 * phase - 1.1)
                    + 0.01 * np.cos(3 * phase + 2.0),
                    "i(vpa)": -0.04 * flat, "i(vb2)": -0.25e-3 * flat,
                    "v(vt)": 0.78 * flat})

    # 1 V into 50 ohm is 10 mW against 0.5011872 mW available. PDC is 3 V x 40 mA + 3.3 V x 2 mA = 126.6 mW.
    figures = pt.level_figures(time, columns, F0, terminals, devices, 3.0, 3.3, -3.0)
    assert figures["pout_mw"] == pytest.approx(10.0, rel=1e-12)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=1e-12)
    assert figures["gain_db"] == pytest.approx(13.0, abs=1e-12)
    assert figures["h2_dbc"] == pytest.approx(-20.0, abs=1e-10)
    assert figures["h3_dbc"] == pytest.approx(-40.0, abs=1e-10)
    assert figures["ivpa_ma"] == pytest.approx(40.0, rel=1e-12)
    assert figures["ivt_ma"] == pytest.approx(0.6, rel=1e-12)
    assert figures["ib2_ma"] == pytest.approx(0.25, rel=1e-12)
    assert figures["pae_pct"] == pytest.approx(7.5030117, abs=1e-7)
    assert figures["pae_vpa_pct"] == pytest.approx(7.9156773, abs=1e-7)
    assert figures["ic_q1_ma"] == pytest.approx(6.0, rel=1e-12)
    assert figures["ic_full_pct"] == pytest.approx(48.0, rel=1e-12)


def test_pae_by_hand():
    assert pt.pae_pct(20.0, 2.0, 3.0, 50.0, 3.3) == pytest.approx(11.4942529, abs=1e-7)
    assert pt.pae_pct(20.0, 2.0, 3.0, 50.0, 3.3, 0.0) == pytest.approx(12.0, rel=1e-12)
    assert pt.pae_pct(1.0, 0.0, 1.0, 1e-9, 3.3, 0.0) == pytest.approx(1e11)


@pytest.mark.parametrize("vpa, ivpa, idd33", [(0.0, 50.0, 0.0), (3.0, 0.0, 0.0), (3.0, -5.0, 2.0),
                                              (-3.0, 50.0, 2.0), (3.0, 50.0, math.nan), (True, 50.0, 2.0)])
def test_pae_without_dc_power_refused(vpa, ivpa, idd33):
    with pytest.raises(PaTranError):
        pt.pae_pct(10.0, 1.0, vpa, ivpa, 3.3, idd33)


# DEVICE FIGURES
@pytest.mark.parametrize("q1_order, q2_order", [((0, 1), (1, 0)), ((1, 0), (0, 1))])
def test_peaks_follow_the_device(q1_order, q2_order):
    # vCE of Q1 is 0.997 + 0.497 cos on A and 0.9985 + 0.4995 cos on B
    # vCB of Q2 is 1.0987 + 0.998 cos on A and 1.0979 + 0.999 cos on B
    time = np.arange(601) / (200 * F0)
    columns, terminals, devices = core_table(time, q1_order, q2_order)
    figures = pt.device_figures(time, columns, time[200], time[600], terminals, devices)
    assert figures["vce_q1_peak_v"] == pytest.approx(1.498, abs=1e-12)
    assert figures["vce_q1_peak_at"] == f"Q1.{q1_order[1]}"
    assert figures["vcb_q2_peak_v"] == pytest.approx(2.0969, abs=1e-12)
    assert figures["vcb_q2_peak_at"] == f"Q2.{q2_order[1]}"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_terminal_currents_by_hand(order):
    time = np.arange(601) / (200 * F0)
    columns, terminals, devices = core_table(time, order, order)
    figures = pt.device_figures(time, columns, time[200], time[600], terminals, devices)
    currents = figures["currents"]

    # 4 mA + 6 mA cos into C: RMS sqrt(16 + 36 / 2)
    assert currents[f"Q1.{order[0]}/C"] == pytest.approx((4.0, 5.8309519), abs=1e-7)
    assert currents[f"Q1.{order[0]}/B"] == pytest.approx((0.1, 0.1), abs=1e-12)
    assert currents[f"Q1.{order[0]}/E"] == pytest.approx((4.0, 4.0), abs=1e-12)
    assert currents[f"Q2.{order[0]}/E"] == pytest.approx((3.0, 4.1231056), abs=1e-7)

    # sums, Q1/C 6 + 7 cos and Q2/C 8 + 6 cos
    assert currents["Q1/C"] == pytest.approx((6.0, 7.7781746), abs=1e-7)
    assert currents["Q1/B"] == pytest.approx((0.15, 0.15), abs=1e-12)
    assert currents["Q1/E"] == pytest.approx((6.0, 6.0), abs=1e-12)
    assert currents["Q2/C"] == pytest.approx((8.0, 9.0553851), abs=1e-7)
    assert currents["RT"] == pytest.approx((0.6, 0.6), abs=1e-12)

    # 3.0 um2 of Q1 emitter carries 12.5 mA at ICMAX
    assert figures["ic_q1_ma"] == pytest.approx(6.0, rel=1e-12)
    assert figures["ic_full_pct"] == pytest.approx(48.0, rel=1e-12)


# SETTLING
NAMES = {"v(vt)": "vt", "v(xdut.b1)": "vb1", "v(vb2)": "vb2"}


def settle_table(vector=None, moved=0.0, supply_moved=0.0):
    """A 40-period run at 1 Hz whose windows 10 to 20 and 30 to 40 differ by MOVED (V) in VECTOR and by
    SUPPLY_MOVED (ratio) in the VPA current."""
    time = np.linspace(0.0, 40.0, 801)
    ramp = (time - 15.0) / 20.0
    columns = {"v(vt)": 0.78 + 0 * time, "v(xdut.b1)": 0.85 + 0 * time, "v(vb2)": 1.4 + 0 * time,
               "i(vpa)": -0.04 * (1 + supply_moved * ramp)}
    if vector:
        columns[vector] = columns[vector] + moved * ramp
    return time, columns


@pytest.mark.parametrize("vector", sorted(NAMES))
@pytest.mark.parametrize("moved, settled", [(1.0001e-4, False), (-1.0001e-4, False), (0.9999e-4, True),
                                            (-0.9999e-4, True)])
def test_bias_settling_limit(vector, moved, settled):
    result = pt.settling(*settle_table(vector, moved), 1.0, 20.0)
    assert result[f"{NAMES[vector]}_moved_mv"] == pytest.approx(abs(moved) * 1e3, rel=1e-9)
    assert result["settled"] is settled


@pytest.mark.parametrize("moved, settled", [(0.005001, False), (-0.005001, False), (0.004999, True),
                                            (-0.004999, True)])
def test_supply_settling_limit(moved, settled):
    result = pt.settling(*settle_table(supply_moved=moved), 1.0, 20.0)
    assert result["ivpa_moved_pct"] == pytest.approx(abs(moved) * 100, rel=1e-9)
    assert result["settled"] is settled


def test_windows_that_just_fit():
    assert pt.windows(settle_table()[0], 1.0, 30.0) == ((0.0, 10.0), (30.0, 40.0))
    assert pt.windows(settle_table()[0], 1.0, 9.5) == ((20.0, 30.0), (30.0, 40.0))


@pytest.mark.parametrize("frequency, separation", [(1.0, 30.5), (1.0, 9.0), (1.0, 0.0), (0.0, 20.0),
                                                   (1.0, math.inf), (0.2, 20.0)])
def test_windows_outside_the_run_refused(frequency, separation):
    with pytest.raises(PaTranError):
        pt.settling(*settle_table(), frequency, separation)


def test_settling_needs_every_vector():
    time, columns = settle_table()
    del columns["v(xdut.b1)"]
    with pytest.raises(PaTranError, match="v\\(xdut.b1\\)"):
        pt.settling(time, columns, 1.0, 20.0)
    columns["v(xdut.b1)"] = columns["v(vt)"]
    columns["i(vpa)"] = 0.04 * (time - 15.0) / 20.0
    with pytest.raises(PaTranError, match="zero"):
        pt.settling(time, columns, 1.0, 20.0)


# DRIVE LEVELS
SWEEP = [(-18.0, -6.2), (-10.0, 2.1), (-4.0, 8.3), (-2.0, 9.1), (0.0, 10.1), (2.0, 10.6)]
PEAKING = [(-18.0, -6.2), (-4.0, 8.3), (-2.0, 9.1), (0.0, 9.4), (2.0, 9.3)]


@pytest.mark.parametrize("points", [SWEEP, SWEEP[::-1]])
def test_drive_by_hand(points):
    assert pt.drive_for(points, 9.5) == pytest.approx(-1.2, abs=1e-12)
    assert pt.drive_for(points, 9.1) == pytest.approx(-2.0, abs=1e-12)
    assert pt.drive_for(points, 10.6) == pytest.approx(2.0, abs=1e-12)


def test_drive_beyond_the_peak_is_none():
    assert pt.drive_for(PEAKING, 9.5) is None
    assert pt.drive_for(PEAKING, 9.4) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("points", [[(-4.0, 9.6), (-2.0, 10.1)], [(-4.0, 9.5), (-2.0, 10.1)],
                                    [(-4.0, 8.3), (-2.0, 9.1), (-2.0, 9.6), (0.0, 10.1)],
                                    [(-4.0, 8.3), (math.nan, 9.6)], [(-4.0, 8.3), (-2.0, math.inf)],
                                    [(-4.0, 8.3)], []])
def test_bad_sweep_refused(points):
    with pytest.raises(PaTranError):
        pt.drive_for(points, 9.5)


def test_sweep_just_below_the_target_accepted():
    assert pt.drive_for([(-4.0, 9.49), (-2.0, 10.49)], 9.5) == pytest.approx(-3.98, abs=1e-12)


def pae_level(pavail, pout, pae):
    return {"pavail_dbm": pavail, "pout_dbm": pout, "pae_pct": pae}


LEVELS = [pae_level(-4.0, 8.3, 20.0), pae_level(-2.0, 9.2, 24.0), pae_level(0.0, 10.2, 31.0)]


@pytest.mark.parametrize("levels", [LEVELS, LEVELS[::-1]])
def test_figure_at_output_by_hand(levels):
    assert pt.at_output(levels, 9.5, "pae_pct") == pytest.approx(26.1, abs=1e-12)
    assert pt.at_output(levels, 10.2, "pae_pct") == pytest.approx(31.0, abs=1e-12)
    assert pt.at_output(levels, 10.21, "pae_pct") is None


def test_lowest_level_above_the_target_refused():
    assert pt.at_output([pae_level(-4.0, 9.5, 22.0), pae_level(0.0, 10.2, 31.0)], 9.5, "pae_pct") == 22.0
    with pytest.raises(PaTranError):
        pt.at_output([pae_level(-4.0, 9.51, 22.0), pae_level(0.0, 10.2, 31.0)], 9.5, "pae_pct")
    with pytest.raises(PaTranError):
        pt.at_output([], 9.5, "pae_pct")


# FIGURES OVER THE LEVELS
FULL = {"vce_q1_peak_v": 3.21, "vce_q1_peak_at": "Q1.2", "vcb_q2_peak_v": 4.05, "vcb_q2_peak_at": "Q2.1",
        "ic_full_pct": 61.0}


def level(name, pavail, pout, pae, h2, h3, steps=200, settled=True, **more):
    return dict(level=name, pavail_dbm=pavail, pout_dbm=pout, pae_pct=pae, h2_dbc=h2, h3_dbc=h3, steps=steps,
                settled=settled, **more)


def run_levels(low2=(-42.0, -44.0), rated=(-38.0, -48.0)):
    return [level("low1", -20.0, -6.0, 1.0, -45.0, -50.0),
            level("low2", -15.0, -1.0, 3.0, *low2),
            level("p95", -3.55, 9.45, 24.0, -41.0, -47.0),
            level("p10", -2.9, 10.05, 27.0, -40.0, -46.0),
            level("rated", 0.0, 11.5, 35.0, *rated),
            level("full", 8.0, 13.0, 40.0, -20.0, -25.0, **FULL),
            level("rated", 0.0, 11.6, 35.5, -30.0, -30.0, steps=400)]


@pytest.mark.parametrize("low2, rated, h2_at, h3_at", [((-42.0, -44.0), (-38.0, -48.0), "rated", "low2"),
                                                      ((-38.0, -48.0), (-42.0, -44.0), "low2", "rated")])
def test_worst_harmonic_up_to_rated_drive(bench, low2, rated, h2_at, h3_at):
    results = run_levels(low2, rated)
    assert bench.worst_harmonic(results, 200, "h2_dbc") == (-38.0, h2_at)
    assert bench.worst_harmonic(results, 200, "h3_dbc") == (-44.0, h3_at)
    assert bench.worst_harmonic(results, 400, "h2_dbc") == (-30.0, "rated")


def test_figures_at_steps(bench):
    table = bench.figures_at_steps(run_levels(), (200,))
    assert sorted(table) == ["h2_dbc", "h3_dbc", "ic_full_pct", "pae_10dbm_pct", "pae_pct", "pout_dbm",
                             "vcb_q2_peak_v", "vce_q1_peak_v"]
    assert table["pout_dbm"] == {200: (11.5, "rated")}
    assert table["pae_pct"][200][0] == pytest.approx(24.25, abs=1e-12)
    assert table["pae_pct"][200][1] == "9.5 dBm"
    assert table["pae_10dbm_pct"][200][0] == pytest.approx(26.75, abs=1e-12)
    assert table["pae_10dbm_pct"][200][1] == "10 dBm"
    assert table["h2_dbc"] == {200: (-38.0, "rated")}
    assert table["h3_dbc"] == {200: (-44.0, "low2")}
    assert table["vce_q1_peak_v"] == {200: (3.21, "Q1.2")}
    assert table["vcb_q2_peak_v"] == {200: (4.05, "Q2.1")}
    assert table["ic_full_pct"] == {200: (61.0, "full")}


def test_no_pae_below_rated_output(bench):
    results = [level("low1", -20.0, -6.0, 1.0, -45.0, -50.0), level("low2", -15.0, -1.0, 3.0, -42.0, -44.0),
               level("rated", 0.0, 9.4, 30.0, -38.0, -48.0), level("full", 8.0, 9.3, 29.0, -20.0, -25.0, **FULL)]
    table = bench.figures_at_steps(results, (200,))
    assert "pae_pct" not in table and "pae_10dbm_pct" not in table
    assert table["pout_dbm"] == {200: (9.4, "rated")}


# TERMINALS OF THE CORE
def test_core_terminals():
    terminals, devices = pt.core_terminals((CASES / "core.spice").read_text())
    assert [(t.transistor, t.index, t.terminal, t.net, t.node) for t in terminals] == [
        ("Q1", 0, "C", "v(xdut.mid)", "v(xdut.q1_0_c)"),
        ("Q1", 0, "B", "v(rfin)", "v(xdut.q1_0_b)"),
        ("Q1", 0, "E", "0", "v(xdut.q1_0_e)"),
        ("Q1", 1, "C", "v(xdut.mid)", "v(xdut.q1_1_c)"),
        ("Q1", 1, "B", "v(vt)", "v(xdut.q1_1_b)"),
        ("Q1", 1, "E", "v(vpa)", "v(xdut.q1_1_e)"),
        ("Q2", 0, "C", "v(coll)", "v(xdut.q2_0_c)"),
        ("Q2", 0, "B", "v(vb2)", "v(xdut.q2_0_b)"),
        ("Q2", 0, "E", "v(xdut.mid)", "v(xdut.q2_0_e)")]
    assert [t.ohm for t in terminals] == pytest.approx([0.41, 2.41, 0.33, 0.41, 4.2, 0.48, 0.67, 1.89, 0.18])
    assert [(d.transistor, d.index, d.nx) for d in devices] == [("Q1", 0, 4), ("Q1", 1, 2), ("Q2", 0, 4)]
    assert [d.le_um for d in devices] == pytest.approx([5.0, 2.5, 5.0])
    assert [d.emitter_um2 for d in devices] == pytest.approx([2.4, 0.6, 2.4])
    assert pt.vectors(terminals)[:3] == ["v(coll)", "v(rfin)", "v(vb2)"]
    assert len(pt.vectors(terminals)) == 15


@pytest.mark.parametrize("name", ["no_resistors.spice", "garbled_value.spice", "open_terminal.spice",
                                  "no_core.spice"])
def test_bad_core_refused(name):
    with pytest.raises(PaTranError):
        pt.core_terminals((CASES / name).read_text())


@pytest.mark.parametrize("old, new", [("RFIN q1_0_b 2.41", "RFIN q1_0_b 0"),
                                      ("RFIN q1_0_b 2.41", "RFIN q1_0_b -2.41"),
                                      ("RFIN q1_0_b 2.41", "RFIN q1_0_b 2.41 m=2"),
                                      ("RFIN q1_0_b 2.41", "RFIN q1_1_b 2.41"),
                                      ("nx=2\n+ le=2.5u", "nx=2"),
                                      ("VPA GND", "VPA"),
                                      (".ends pa_core", "")])
def test_altered_core_refused(old, new):
    text = (CASES / "core.spice").read_text()
    assert old in text
    with pytest.raises(PaTranError):
        pt.core_terminals(text.replace(old, new))


def test_terminal_on_global_ground():
    text = (CASES / "core.spice").read_text().replace("RSq1_0_e GND q1_0_e", "RSq1_0_e 0 q1_0_e")
    terminals, _ = pt.core_terminals(text)
    assert terminals[2].net == "0"


@pytest.mark.parametrize("old, new", [("X135 q1_0_c q1_0_b q1_0_e", "X135 q1_0_c q1_0_e q1_0_b"),
                                      ("X136 q1_1_c q1_1_b", "X136 q1_1_c q1_0_b")])
def test_device_on_foreign_node_refused(old, new):
    with pytest.raises(PaTranError):
        pt.core_terminals((CASES / "core.spice").read_text().replace(old, new))


# TIME-STEP RULE
@pytest.mark.parametrize("name, coarse, fine", [("pout_dbm", 11.345, 11.329), ("h2_dbc", -40.19, -40.29),
                                                ("pae_pct", 38.2, 37.6), ("vce_q1_peak_v", 3.1, 3.4)])
def test_carried_difference_gives_the_held_figure(name, coarse, fine):
    held = pt.held(name, coarse, fine)
    carried = pt.carried(name, coarse, pt.step_difference(name, coarse, fine))
    assert tuple(carried) == pytest.approx(tuple(held), abs=1e-9)


def test_unknown_figure_refused():
    for call in (lambda: pt.held("pout_mw", 1.0, 1.1), lambda: pt.carried("pout_mw", 1.0, 0.1),
                 lambda: pt.step_difference("pout_mw", 1.0, 1.1)):
        with pytest.raises(PaTranError):
            call()


def test_carried_power_must_remain():
    assert pt.carried("h2_dbc", -40.0, 0.999).fine == pytest.approx(-70.0, abs=1e-9)
    with pytest.raises(PaTranError):
        pt.carried("h2_dbc", -40.0, 1.0)
    with pytest.raises(PaTranError):
        pt.carried("pae_pct", 38.2, math.nan)


# SLOWEST TIME CONSTANT
def test_period_means_of_a_ramp():
    time = np.linspace(0.0, 5.0, 501)
    assert pt.period_means(time, time, 1.0).tolist() == pytest.approx([0.5, 1.5, 2.5, 3.5, 4.5], abs=1e-12)
    assert pt.period_means(time, time, 1.0, 2).tolist() == pytest.approx([2.5, 3.5, 4.5], abs=1e-12)
    with pytest.raises(PaTranError):
        pt.period_means(time, time, 1.0, 3)


def settling_means(tau, amplitude=0.05, size=100):
    return 0.8 + amplitude * np.exp(-np.arange(size) / tau)


@pytest.mark.parametrize("amplitude", [0.05, -0.05])
def test_exponential_gives_its_time_constant(amplitude):
    assert pt.time_constant(settling_means(7.3, amplitude), 20, 30) == pytest.approx(7.3, abs=1e-9)
    assert pt.time_constant(settling_means(7.3, amplitude, 90), 20, 30) == pytest.approx(7.3, abs=1e-9)


@pytest.mark.parametrize("size, first, spacing", [(89, 20, 30), (100, -1, 30), (100, 20, 0), (100, 0, 46)])
def test_windows_outside_the_means_refused(size, first, spacing):
    with pytest.raises(PaTranError, match="do not fit"):
        pt.time_constant(settling_means(7.3, size=size), first, spacing)


def test_series_that_does_not_decay_refused():
    bump = np.zeros(100)
    bump[50:60] = 1e-3
    for means in (np.arange(100.0), 0.8 - 1e-6 * np.exp(np.arange(100) / 30), np.full(100, 0.8), bump,
                  np.where(np.arange(100) == 70, math.nan, 0.8)):
        with pytest.raises(PaTranError):
            pt.time_constant(means, 20, 30)


@pytest.mark.parametrize("slow, fast", [("ivpa", "vb1"), ("vb1", "ivpa")])
def test_slower_series_reported_greater(slow, fast):
    ripple = 1e-4 * (-1.0) ** np.arange(100)
    found, left = pt.slowest({slow: settling_means(9.0), fast: settling_means(5.0),
                              "ib2": settling_means(7.0, 1e-5) + ripple}, 20, 30)
    assert found == pytest.approx({slow: 9.0, fast: 5.0}, abs=1e-6)
    assert max(found, key=found.get) == slow
    assert list(left) == ["ib2"] and left["ib2"].startswith("its last two windows differ")


@pytest.mark.parametrize("scale, counted", [(0.99, True), (1.01, False)])
def test_ripple_limit(scale, counted):
    # A ripple of r alternating each period leaves the 10-period windows alone and reads r as its deviation
    means = settling_means(7.0, 1e-3)
    late = np.mean(means[50:60]) - np.mean(means[80:90])
    found, left = pt.slowest({"vb1": means + scale * late / 5 * (-1.0) ** np.arange(100)}, 20, 30)
    assert ("vb1" in found) is counted and ("vb1" in left) is not counted


def test_short_or_garbled_series_refused():
    with pytest.raises(PaTranError):
        pt.slowest({"vb1": settling_means(7.0, size=19)}, 0, 3, length=3)
    with pytest.raises(PaTranError):
        pt.slowest({"vb1": np.where(np.arange(100) == 3, math.inf, settling_means(7.0))}, 20, 30)


# NGSPICE'S FOURIER TABLE
# fourier.log is ngspice-45's own log of fourier.sp, with tables for v(coll) and v(out).
@pytest.fixture(scope="module")
def fourier_log():
    return (CASES / "fourier.log").read_text()


def test_fourier_table_read(fourier_log):
    assert pt.parse_fourier(fourier_log, "v(out)") == [0.999901, 0.0999602, 0.00999105]
    assert pt.parse_fourier(fourier_log, "v(coll)") == [0.999901, 9.67478e-10, 4.72962e-10]
    assert pt.parse_fourier(fourier_log, "v(out)", 9)[-1] == 6.30896e-11


def test_fourier_table_missing_or_garbled(fourier_log):
    with pytest.raises(PaTranError, match="no Fourier analysis"):
        pt.parse_fourier(fourier_log, "v(xdut.b1)")
    with pytest.raises(PaTranError, match="no harmonic 10"):
        pt.parse_fourier(fourier_log, "v(out)", 10)
    cut = fourier_log[:fourier_log.index(" 3       7.32e+09    0.00999105")]
    with pytest.raises(PaTranError, match="no harmonic 3"):
        pt.parse_fourier(cut, "v(out)")
    with pytest.raises(PaTranError, match="unparsed"):
        pt.parse_fourier(fourier_log.replace("0.0999602 ", "0.09996O2 "), "v(out)")


def test_equal_analyses_agree(fourier_log):
    theirs = pt.parse_fourier(fourier_log, "v(out)")
    assert pt.compare_fourier(list(theirs), theirs) == {"fundamental_pct": 0.0, "h2_db": 0.0, "h3_db": 0.0}


@pytest.mark.parametrize("ours, agree", [([2.0, 0.2, 0.02], False), ([1.00501, 0.1, 0.01], False),
                                         ([1.00499, 0.1, 0.01], True), ([0.99499, 0.1, 0.01], False),
                                         ([1.0, 0.01, 0.1], False)])
def test_fundamental_and_harmonic_order(ours, agree):
    theirs = [1.0, 0.1, 0.01]
    if agree:
        assert pt.compare_fourier(ours, theirs)["fundamental_pct"] == pytest.approx(100 * (ours[0] - 1))
    else:
        with pytest.raises(PaTranError):
            pt.compare_fourier(ours, theirs)


@pytest.mark.parametrize("h2, h3, agree", [(0.01, 0.0085, True), (0.01, 0.0084, False), (1e-4, 1e-5, True),
                                           (1.0001e-4, 1e-5, False)])
def test_swapped_harmonics(h2, h3, agree):
    # 20 log(0.85) is -1.41 dB and 20 log(0.84) is -1.51 dB
    for ours, theirs in (([1.0, h3, h2], [1.0, h2, h3]), ([1.0, h2, h3], [1.0, h3, h2])):
        if agree:
            pt.compare_fourier(ours, theirs)
        else:
            with pytest.raises(PaTranError):
                pt.compare_fourier(ours, theirs)


@pytest.mark.parametrize("ours, theirs", [([1.0, 0.1], [1.0, 0.1, 0.01]), ([1.0, 0.1, 0.01], [1.0, 0.1]),
                                          ([0.0, 0.1, 0.01], [1.0, 0.1, 0.01])])
def test_fourier_without_harmonics_refused(ours, theirs):
    with pytest.raises(PaTranError):
        pt.compare_fourier(ours, theirs)


# BENCH COMMAND
def typical_summary(**changes):
    summary = {"corner": "typ", "carrier_hz": 2.44e9, "sample": False, "levels": [],
               "figures": {"differences": {"pout_dbm": 0.0012, "pae_pct": 0.31}}}
    summary.update(changes)
    return summary


def test_record_writes_the_step_file(bench, tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "STEPS_FILE", tmp_path / "pa_tran_steps.json")
    source = tmp_path / "pa_tran.json"
    source.write_text(json.dumps(typical_summary()))
    assert bench.record(source) == 0
    text = (tmp_path / "pa_tran_steps.json").read_text()
    assert text.splitlines()[0] == f'{{"generator": "python benches/pa_tran.py record {source}",'
    assert json.loads(text)["differences"] == {"pae_pct": 0.31, "pout_dbm": 0.0012}


@pytest.mark.parametrize("changes", [{"corner": "ws"}, {"sample": True}, {"carrier_hz": 2.402e9},
                                     {"carrier_hz": 2.44e9 * (1 + 2e-9)}, {"figures": {}}])
def test_record_refuses_other_runs(bench, tmp_path, monkeypatch, changes):
    monkeypatch.setattr(bench, "STEPS_FILE", tmp_path / "pa_tran_steps.json")
    source = tmp_path / "pa_tran.json"
    source.write_text(json.dumps(typical_summary(**changes)))
    with pytest.raises(bench.BenchError):
        bench.record(source)
    assert not (tmp_path / "pa_tran_steps.json").exists()


def test_unknown_command(bench, capsys):
    assert bench.main(["bogus"]) == 1
    out, err = capsys.readouterr()
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("pa_tran:")


# WAVEFORM FILES
@pytest.mark.parametrize("text", [None, "", "time v(out) i(vpa)\n0 0.1 -0.04\n1e-12 0.2 x\n"])
def test_bad_waveform_file_refused(tmp_path, text):
    path = tmp_path / "pa_tran.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SpectrumError):
        read_table(path)


# PEAK LEVEL
def peaking_sweep(top_dbm):
    return [(pin, min(top_dbm, pin + 20.0) - 0.1 * max(0.0, pin + 9.0)) for pin in range(-18, 2)]


def test_peak_level_where_no_level_reaches_the_rated_output(bench):
    pa_tran = bench
    points = peaking_sweep(9.7)
    chosen = [pa_tran.Level("p95", -10.55, 25), pa_tran.Level("rated", 0.0, 60)]
    peak = pa_tran.peak_level(points, chosen)
    assert peak.name == "peak" and peak.pavail_dbm == max(points, key=lambda point: point[1])[0]


def test_no_peak_level_where_a_level_reaches_the_rated_output(bench):
    pa_tran = bench
    points = peaking_sweep(11.0)
    chosen = [pa_tran.Level("p95", -10.55, 25), pa_tran.Level("rated", 0.0, 60)]
    assert pa_tran.peak_level(points, chosen) is None


def test_no_peak_level_below_the_rated_output(bench):
    pa_tran = bench
    assert pa_tran.peak_level(peaking_sweep(9.4), [pa_tran.Level("rated", 0.0, 60)]) is None


# CARRIED DIFFERENCE ON THE TYPICAL RUN
def test_carried_error_without_pae(bench, tmp_path, monkeypatch, capsys):
    steps = tmp_path / "steps.json"
    steps.write_text('{"generator": "by hand",\n "differences": {"pout_dbm": 0.005, "pae_pct": 0.01}}\n')
    monkeypatch.setattr(bench, "STEPS_FILE", steps)
    bench.carried_error({"pout_dbm": {200: (6.58, "rated"), 400: (6.57, "rated")}})
    printed = capsys.readouterr().out
    assert "carried_pout_db = " in printed and "carried_pae_pct" not in printed
    assert "pae_pct: not measured" in printed


def test_carried_error_by_hand(bench, tmp_path, monkeypatch, capsys):
    steps = tmp_path / "steps.json"
    steps.write_text('{"generator": "by hand",\n "differences": {"pout_dbm": 0.0, "pae_pct": 0.4}}\n')
    monkeypatch.setattr(bench, "STEPS_FILE", steps)
    bench.carried_error({"pout_dbm": {200: (10.0, "rated"), 400: (10.0, "rated")},
                         "pae_pct": {200: (30.0, "9.5 dBm"), 400: (30.0, "9.5 dBm")}})
    printed = capsys.readouterr().out
    # own rule: 30.0 held; carried: f* 30.4, correction 0.4, held 30.0 -> no error; pout identical
    assert "carried_pout_db = 0\n" in printed and "carried_pae_pct = 0\n" in printed


# AMMETERS
def ammeter_figures(collector=37.91, base1=1.2587, base2=2.7443):
    return {"currents": {"Q2/C": (collector, 48.5), "Q1/B": (base1, 13.6), "Q2/B": (base2, 32.8)},
            "ivpa_ma": 37.91, "ivt_ma": 1.2587, "ib2_ma": 2.7443}


def test_ammeters_that_agree():
    assert pt.check_ammeters(ammeter_figures())["Q2/C"] == 0


@pytest.mark.parametrize("edit", [{"collector": 37.91 * 1.006}, {"collector": 37.91 * 0.994},
                                  {"base1": 1.2587 * 1.006}, {"base2": 2.7443 * 2}])
def test_ammeters_that_part(edit):
    with pytest.raises(PaTranError):
        pt.check_ammeters(ammeter_figures(**edit))


def test_ammeters_just_inside():
    assert pt.check_ammeters(ammeter_figures(collector=37.91 * 1.004, base1=1.2587 * 1.004))


def test_ammeters_without_a_source():
    figures = ammeter_figures()
    del figures["ib2_ma"]
    with pytest.raises(PaTranError):
        pt.check_ammeters(figures)


# UNSETTLED LEVELS
def test_unsettled_level_leaves_out_what_reads_it(bench):
    levels = run_levels()
    names = set(bench.figures_at_steps(levels, (200,)))
    assert {"pout_dbm", "pae_pct", "h2_dbc", "h3_dbc"} <= names
    for row in levels:
        if row["level"] == "low2":
            row["settled"] = False
    table = bench.figures_at_steps(levels, (200,))
    assert "pout_dbm" in table
    assert not {"pae_pct", "pae_10dbm_pct", "h2_dbc", "h3_dbc"} & set(table)


def test_unsettled_rated_level_gives_no_pout(bench):
    levels = run_levels()
    for row in levels:
        if row["level"] == "rated":
            row["settled"] = False
    assert "pout_dbm" not in bench.figures_at_steps(levels, (200,))
