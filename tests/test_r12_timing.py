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
