import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "r12_timing.py"

spec = importlib.util.spec_from_file_location("r12_timing", SCRIPT)
r12 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(r12)

NETLIST = """* hand-counted pa_core
.subckt cap2 a b
C1 a b 1p
C2 a b 1p
.ends
.subckt pa_core B1 VB2 RFOUT VPA GND
XQ1 mid B1 GND GND npn13G2v Nx=4 le=5e-6
XQ2 RFOUT VB2 mid GND npn13G2v Nx=4
+ le=5e-6
XC1 VPA GND cap_cmim w=29e-6 l=29e-6
XD VB2 GND cap2
R1 mid mid__1 2.5 $ a wire
C9 mid__1 GND 3f
.ends
"""


def counted(text):
    definitions = r12.subckt_definitions(r12.logical_lines(text))
    return r12.count_elements(definitions, "pa_core")


def test_counts_match_a_hand_count():
    counts, nodes = counted(NETLIST)
    assert counts["X, npn"] == 2
    assert counts["X, MIM (cap_cmim)"] == 1
    assert counts["X, local subcircuit"] == 1
    assert counts["capacitor"] == 3
    assert counts["resistor"] == 1
    # ports, mid and mid__1
    assert nodes == 7


def test_missing_figure_fails():
    with pytest.raises(SystemExit):
        r12.figure("r12_tran_start=12.5\n", r"r12_tran_end=([\d.]+)")


def test_garbled_figure_fails():
    with pytest.raises(SystemExit):
        r12.figure("r12_tran_end=abc\n", r"r12_tran_end=([\d.]+)")


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)


def test_missing_netlist_fails(tmp_path):
    assert run_script("--netlist", str(tmp_path / "none.spice")).returncode != 0


def test_wrong_ports_fail(tmp_path):
    netlist = tmp_path / "pa_core.spice"
    netlist.write_text(NETLIST.replace("B1 VB2 RFOUT VPA GND", "VB2 B1 RFOUT VPA GND"))
    result = run_script("--netlist", str(netlist))
    assert result.returncode != 0
    assert "ports" in result.stderr


def test_too_few_periods_fail(tmp_path):
    assert run_script("--periods", "19").returncode != 0


@pytest.mark.parametrize("line", ["K1 L1 L2 0.5", "B1 mid GND V=v(mid)*0.1", "E1 mid GND VB2 GND 2"])
def test_unknown_element_fails(line):
    with pytest.raises(SystemExit, match=line.split()[0]):
        counted(NETLIST.replace("C9 mid__1 GND 3f", "C9 mid__1 GND 3f\n" + line))


FOURIER = """
Fourier analysis for v(out):
  No. Harmonics: 10, THD: 7.74658 %, Gridsize: 200, Interpolation Degree: 1

Harmonic Frequency   Magnitude   Phase       Norm. Mag   Norm. Phase
-------- ---------   ---------   -----       ---------   -----------
 0       0           -0.00052499 0           0           0
 1       2.44e+09    1.13666     42.4991     1           0
 2       4.88e+09    0.00204161  25.9751     0.00179615  -16.524
"""


def test_fourier_fundamental():
    # 1.13666 V peak into 50 ohm is 12.920 mW
    assert r12.fourier_pout_dbm(FOURIER) == pytest.approx(11.1126, abs=1e-4)


@pytest.mark.parametrize("log", [
    "",
    FOURIER.replace("Fourier analysis for v(out)", "Fourier analysis for v(coll)"),
    FOURIER.replace(" 1       2.44e+09    1.13666", " 1       2.44e+09    1.1x666"),
    FOURIER.replace(" 1       2.44e+09    1.13666", " 1       2.44e+09    0"),
    FOURIER.split(" 1       2.44e+09")[0],
])
def test_missing_or_garbled_fourier_fails(log):
    with pytest.raises(SystemExit):
        r12.fourier_pout_dbm(log)


def figures(pout, ipa, iq):
    return {"pout": pout, "ipa": ipa, "iq": iq}


def test_changes_just_past_each_limit():
    rows = r12.changes(figures(11.0, 27.0, 5.0), figures(10.79, 27.0 * 1.021, 5.0 * 0.979))
    assert [past for *_, past in rows] == [True, True, True]
    rows = r12.changes(figures(11.0, 27.0, 5.0), figures(11.19, 27.0 * 0.981, 5.0 * 1.019))
    assert [past for *_, past in rows] == [False, False, False]
    assert rows[0][1] == pytest.approx(0.19)
    assert rows[1][1] == pytest.approx(-1.9)


def test_changes_in_both_directions():
    up = r12.changes(figures(11.0, 27.0, 5.0), figures(11.21, 27.0, 5.0))
    down = r12.changes(figures(11.21, 27.0, 5.0), figures(11.0, 27.0, 5.0))
    assert up[0][3] and down[0][3]


def test_change_of_a_zero_current_fails():
    with pytest.raises(SystemExit):
        r12.changes(figures(11.0, 27.0, 0.0), figures(11.0, 27.0, 1.0))


def test_bad_series_file_fails_before_any_run(tmp_path):
    netlist = tmp_path / "pa_core.spice"
    netlist.write_text(NETLIST)
    series = tmp_path / "r.json"
    series.write_text('{"generator": "made up", "devices": []}')
    result = run_script("--netlist", str(netlist), "--series", str(series))
    assert result.returncode != 0
    assert "no entry for Q1 index 0" in result.stderr
