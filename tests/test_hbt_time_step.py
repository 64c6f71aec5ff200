import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

from akelay.analysis.spectrum import SpectrumError

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "hbt_time_step.py"
CASES = ROOT / "tests" / "cases" / "hbt_time_step"

spec = importlib.util.spec_from_file_location("hbt_time_step", SCRIPT)
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)


def read(name):
    return (CASES / name).read_text()


def run_cli(*args, environment=None):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, env=environment or dict(os.environ), timeout=120)


# MODEL CARDS
def test_diagnostic_card_changes_npn13g2v_only():
    text = study.card_variant(read("card.lib"), study.CARDS["diagnostic"])
    lines = text.splitlines()
    assert lines.count("+ gamm = 0") == 2
    assert lines.count("+ qco = 0") == 2
    assert "+ gamm = 2.25E-14" in lines and "+ qco = 1.00E-18" in lines
    assert lines.count("+ rth = 'selft*1.55E+03*(2.5/El)**1*(4/Nx)**0.88'") == 2
    assert len(lines) == len(read("card.lib").splitlines())


def test_rth_card_changes_rth_only():
    lines = study.card_variant(read("card.lib"), study.CARDS["rth0"]).splitlines()
    assert lines.count("+ rth = 0") == 2
    assert lines.count("+ gamm = 3.30E-12") == 2
    assert "+ rth = '1*selft*3.26E+03*(4/Nx)**0.9'" in lines


@pytest.mark.parametrize("name", ["card_no_gamm.lib", "card_gamm_twice.lib"])
def test_card_without_exactly_one_parameter_refused(name):
    with pytest.raises(study.RunError):
        study.card_variant(read(name), study.CARDS["diagnostic"])


def test_corner_library_points_at_the_copy():
    text = study.corner_variant(read("corner.lib"), "sg13g2_hbt_mod_diagnostic.lib")
    assert text.count(".include sg13g2_hbt_mod_diagnostic.lib") == 3
    assert ".include sg13g2_hbt_mod_mismatch.lib" in text


def test_corner_library_with_two_includes_refused():
    with pytest.raises(study.RunError):
        study.corner_variant(read("corner_two.lib"), "sg13g2_hbt_mod_diagnostic.lib")


# NETLIST
def test_series_netlist_devices():
    found = study.devices(read("series.spice"))
    assert [device.name for device in found] == ["Q1.0", "Q1.1", "Q2.0", "Q2.1"]
    assert found[1] == study.Device("Q1", "Q1.1", "xpa.q1_1_c", "xpa.q1_1_b", "xpa.q1_1_e")
    assert found[3] == study.Device("Q2", "Q2.1", "xpa.q2_1_c", "xpa.q2_1_b", "xpa.q2_1_e")


def test_schematic_devices_map_ports_to_the_testbench():
    found = study.devices(read("schematic.spice"))
    assert found == [study.Device("Q1", "Q1", "xpa.mid", "xpa.b1", "0"),
                     study.Device("Q2", "Q2", "coll", "vb2", "xpa.mid")]
    assert study.node_vectors(found) == ["v(coll)", "v(vb2)", "v(xpa.b1)", "v(xpa.mid)"]


@pytest.mark.parametrize("name", ["unnamed.spice", "five_ports.spice", "no_q2.spice", "no_core.spice"])
def test_netlist_refused(name):
    with pytest.raises(study.RunError):
        study.devices(read(name))


# DECK LINES
def test_deck_line_must_match_once():
    with pytest.raises(study.RunError):
        study.replace_line("VT vt 0 0.8\nVT vt 0 0.9\n", r"^VT vt 0 .*$", "VT vt 0 0.7", "deck")
    with pytest.raises(study.RunError):
        study.replace_line("VB2 vb2 0 1.4\n", r"^VT vt 0 .*$", "VT vt 0 0.7", "deck")


def test_core_deck_takes_the_corner():
    deck = (ROOT / "benches" / "pa_time_step.sp").read_text()
    run = study.core_run(Path("pa_core.spice"), "x", study.CORNERS["ws"], "full", 400, "kit", deck, ["v(coll)"])
    for line in (".lib cornerHBT.lib hbt_wcs", ".lib cornerCAP.lib cap_wcs", ".lib cornerRES.lib res_wcs",
                 ".temp 85", "VPA vpa 0 1.9", "VT vt 0 0.73749", "VB2 vb2 0 1.35333",
                 "VRF source 0 dc 0 sin(0 1.58865647 2.44e+09)", "let steps = 400",
                 "wrdata pa_time_step.txt v(out) i(vpa) i(vb2) v(coll)"):
        assert line in run.text.splitlines(), line


# LOGS
def test_timestep_too_small_fails_the_run():
    failure = study.log_failure(0, read("timestep_too_small.log"))
    assert "Timestep too small" in failure


def test_clean_log_passes_and_exit_status_counts():
    assert study.log_failure(0, read("device.log")) is None
    assert study.log_failure(1, read("device.log")) == "ngspice exit status 1"


def test_device_figures():
    figures = study.device_figures(read("device.log"), CASES / "device_table.txt")
    assert figures["dc_ma"] == pytest.approx(8.394830987492)
    assert figures["tran_ma"] == pytest.approx(8.3533, abs=1e-4)


def test_device_table_ending_early_refused():
    with pytest.raises(study.RunError):
        study.device_figures(read("device.log"), CASES / "device_table_short.txt")


def test_device_operating_point_unreadable_refused():
    with pytest.raises(study.RunError):
        study.device_figures(read("device_nan.log"), CASES / "device_table.txt")
    with pytest.raises(study.RunError):
        study.device_figures(read("core.log"), CASES / "device_table.txt")


# CORE FIGURES
# The synthetic run of make_core_table.py: 1 V at f0 into 50 ohm, 2 f0 at 0.01 V and 3 f0 at 0.001 V,
# 20 mA from VPA, 1.5 mA into VB2, Q1's vCE 0.6 - 0.4 cos, Q2's 1.4 - 1.3 cos.
@pytest.fixture
def schematic():
    return study.devices(read("schematic.spice"))


def test_core_figures_by_hand(schematic):
    figures = study.core_figures(read("core.log"), CASES / "core_table.txt", schematic, study.CORNERS["typ"],
                                 "rated")
    assert figures["pout_mw"] == pytest.approx(10.0, rel=1e-6)
    assert figures["pout_dbm"] == pytest.approx(10.0, abs=1e-6)
    assert figures["h2_dbc"] == pytest.approx(-40.0, abs=1e-4)
    assert figures["h3_dbc"] == pytest.approx(-60.0, abs=1e-3)
    assert figures["ivpa_ma"] == pytest.approx(20.0, rel=1e-6)
    assert figures["ib2_ma"] == pytest.approx(1.5, rel=1e-6)
    # (10 mW - 1 mW) / (2.0 V x 20 mA)
    assert figures["pae_pct"] == pytest.approx(22.5, rel=1e-6)
    assert figures["vce_q1_v"] == pytest.approx(0.2, abs=1e-8)
    assert figures["vce_q2_v"] == pytest.approx(0.1, abs=1e-8)
    # vBC of Q1 is 0.18 + 0.5 cos, of Q2 -0.6 + 1.7 cos
    assert figures["vbc_q1_v"] == pytest.approx(0.68, abs=1e-8)
    assert figures["vbc_q2_v"] == pytest.approx(1.1, abs=1e-8)
    # vCE of Q1 peaks at 1.0 V, vCB of Q2 at 3.7 - 1.4 V
    assert figures["vce_q1_peak_v"] == pytest.approx(1.0, abs=1e-8)
    assert figures["vcb_q2_peak_v"] == pytest.approx(2.3, abs=1e-8)
    assert figures["tran_cpu_s"] == pytest.approx(20.3365)
    assert figures["timepoints"] == 16163


def test_core_figures_full_drive(schematic):
    # At +8 dBm available, 6.3096 mW, PAE is (10 - 6.3096) / 40 = 9.226 %
    figures = study.core_figures(read("core.log"), CASES / "core_table.txt", schematic, study.CORNERS["typ"],
                                 "full")
    assert figures["pae_pct"] == pytest.approx(100 * (10 - 10 ** 0.8) / 40, rel=1e-6)


@pytest.mark.parametrize("table, log", [("core_table_no_vb2.txt", "core.log"),
                                        ("core_table_short.txt", "core.log"),
                                        ("core_table.txt", "core_garbled.log"),
                                        ("core_table.txt", "core_twice.log"),
                                        ("core_table.txt", "device.log")])
def test_core_garbled_refused(schematic, table, log):
    with pytest.raises((study.RunError, SpectrumError)):
        study.core_figures(read(log), CASES / table, schematic, study.CORNERS["typ"], "rated")


def test_core_figures_refuse_a_missing_node():
    found = study.devices(read("series.spice"))
    with pytest.raises(study.RunError):
        study.core_figures(read("core.log"), CASES / "core_table.txt", found, study.CORNERS["typ"], "rated")


# BREAKDOWN PEAKS
# Two devices per transistor, from make_series_table.py. Q1.0 and Q1.1 peak at 1.4 and 1.3 V in vCE,
# Q2.0 and Q2.1 at 2.24 and 2.37 V in vCB, and the swapped table exchanges the devices.
@pytest.fixture
def series():
    return study.devices(read("series.spice"))


@pytest.mark.parametrize("table, q1, q2", [("series_table.txt", "Q1.0", "Q2.1"),
                                           ("series_table_swapped.txt", "Q1.1", "Q2.0")])
def test_peaks_take_the_greatest_device(series, table, q1, q2):
    figures = study.core_figures(read("core.log"), CASES / table, series, study.CORNERS["typ"], "full")
    assert figures["vce_q1_peak_v"] == pytest.approx(1.4, abs=1e-8)
    assert figures["vce_q1_peak_at"] == q1
    assert figures["vcb_q2_peak_v"] == pytest.approx(2.37, abs=1e-8)
    assert figures["vcb_q2_peak_at"] == q2
    # the least vCE of Q1 is on the other device
    assert figures["vce_q1_v"] == pytest.approx(0.1, abs=1e-8)
    assert figures["vce_q1_at"] != q1


def test_peak_without_a_node_refused(series):
    with pytest.raises(study.RunError, match="q2_1_b"):
        study.core_figures(read("core.log"), CASES / "series_table_no_q2_base.txt", series,
                           study.CORNERS["typ"], "full")


def test_senses_of_the_figures():
    senses = {key: sense for key, _, sense, _ in study.FIGURES}
    assert senses["pout_dbm"] == senses["pae_pct"] == "min"
    assert senses["h2_dbc"] == senses["h3_dbc"] == "max"
    assert senses["vce_q1_peak_v"] == senses["vcb_q2_peak_v"] == "max"


# RULE TABLE
def rule_run(steps, values):
    figures = {key: 1.0 for key, _, _, _ in study.FIGURES}
    figures.update(values)
    case = {"kind": "core", "tag": "x", "card": "kit", "corner": "typ", "drive": "full", "steps": steps}
    return study.Run(f"t{steps}", "pa_time_step.sp", "", "kit", "pa_time_step.txt", case=case,
                     figures=figures)


def rule_row(output, key):
    rows = [line for line in output.splitlines() if line.startswith(f"| {key} ")]
    assert len(rows) == 1, output
    return [cell.strip() for cell in rows[0].strip("|").split("|")]


@pytest.mark.parametrize("key, coarse, fine, estimate, correction, held", [
    ("vce_q1_peak_v", 1.2, 1.3, "1.1000", "0.1000", "1.2000"),
    ("vce_q1_peak_v", 1.3, 1.2, "1.4000", "0.1000", "1.5000"),
    ("vcb_q2_peak_v", 2.4, 2.6, "2.2000", "0.2000", "2.4000"),
    ("vcb_q2_peak_v", 2.6, 2.4, "2.8000", "0.2000", "3.0000")])
def test_peaks_held_as_a_maximum(capsys, key, coarse, fine, estimate, correction, held):
    study.rule_tables([rule_run(200, {key: coarse}), rule_run(400, {key: fine})])
    row = rule_row(capsys.readouterr().out, key)
    assert row[1:7] == ["max", f"{coarse:.4f}", f"{fine:.4f}", estimate, correction, held]


# Held 1.5 V against the T/400, T/800 limit 2.4 - f(T/800), once just below it and once just above
@pytest.mark.parametrize("finest, safe", [(0.9001, "yes"), (0.8999, "no")])
def test_peak_safe_side(capsys, finest, safe):
    key = "vce_q1_peak_v"
    study.rule_tables([rule_run(200, {key: 1.3}), rule_run(400, {key: 1.2}), rule_run(800, {key: finest})])
    row = rule_row(capsys.readouterr().out, key)
    assert row[6] == "1.5000"
    assert row[-2] == safe


# COMMAND LINE
@pytest.mark.parametrize("args", [["--jobs", "4", "device"], ["--jobs", "0", "device"], ["core", "--steps", "0"],
                                  ["core", "--steps", "two"], ["device", "--vbe", "nan"],
                                  ["core", "--corners", "ff"], ["core", "--netlist", CASES / "missing.spice"],
                                  ["core", "--netlist", CASES / "five_ports.spice"], ["sweep"], []])
def test_bad_command_line(args):
    result = run_cli(*args)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1, result.stderr
    assert result.stdout == ""


def test_kit_is_required():
    environment = {key: value for key, value in os.environ.items() if key != "PDK_ROOT"}
    result = run_cli("device", environment=environment)
    assert result.returncode == 2
    assert "PDK_ROOT" in result.stderr and len(result.stderr.strip().splitlines()) == 1


def test_step_limit_by_hand():
    # T/200 and T/400 give the rule's own f*; T/800 and T/3200 give (4 f(T/800) - f(T/3200)) / 3
    assert study.step_limit((200, 400), (13.7962, 13.7273)) == pytest.approx(2 * 13.7962 - 13.7273)
    assert study.step_limit((800, 3200), (13.5872, 12.9293)) == pytest.approx((4 * 13.5872 - 12.9293) / 3)
    assert study.step_limit((800, 3200), (12.9293, 13.5872)) == pytest.approx((4 * 12.9293 - 13.5872) / 3)
