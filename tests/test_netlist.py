import os
import shutil
import subprocess
from pathlib import Path

import pytest

from akelay import netlist
from akelay.netlist import NetlistError
from conftest import akelay_cli

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"
TITLE = ("* pa_core with series resistors at every npn13G2v terminal, written by python -m akelay netlist series "
         "from pa_core.spice and terminals.json (made-up values for the tests)")


def case(name):
    return (CASES / name).read_text()


def values_of(name):
    return netlist.load_resistances(case(name), name)[1]


# Q2 comes first in pa_core.spice and one Q1 line is continued, so neither the order nor the line form may matter.
def copied(core="pa_core.spice", terminals="terminals.json"):
    return netlist.series_netlist(case(core), values_of(terminals), "test copy")


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# READING
def test_comments_and_continuations():
    definitions, outside = netlist.parse(case("comments.spice"))
    assert outside == []
    assert definitions["top"].ports == ["A", "B"]
    assert definitions["top"].body == [["R1", "A", "B", "1k"], ["C1", "A", "B", "1p"]]


@pytest.mark.parametrize("name, message", [
    ("continuation_first.spice", "continuation line with no line before it"),
    ("nested_subckt.spice", "nested .subckt in pa_core"),
    ("ends_alone.spice", ".ends without .subckt"),
    ("subckt_without_name.spice", "unparsed line: .subckt"),
    ("no_ends.spice", "no .ends for .subckt pa_core"),
])
def test_garbled_structure_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        netlist.parse(case(name))


# FLATTENING
def test_two_levels_are_flattened():
    definitions, _ = netlist.parse(case("hierarchy.spice"))
    flat = [" ".join(tokens) for tokens in netlist.flatten(definitions, "top")]
    assert flat == [
        "RL1_1 A L1_mid 100",
        "XL1_C1 L1_mid B cap_cmim w=5e-6 l=5e-6",
        "RL2_1 B L2_mid 100",
        "XL2_C1 L2_mid 0 cap_cmim w=5e-6 l=5e-6",
        "C9 A 0 1p",
    ]


@pytest.mark.parametrize("name, top, message", [
    ("self_call.spice", "first", "subcircuit first calls itself through first second"),
    ("port_count.spice", "top", "1 nodes for the 2 ports of leg"),
    ("subckt_parameters.spice", "top", "parameters of subcircuit leg are not supported"),
    ("hierarchy.spice", "bottom", "no .subckt bottom"),
])
def test_bad_hierarchy_fails(name, top, message):
    definitions, _ = netlist.parse(case(name))
    with pytest.raises(NetlistError, match=message):
        netlist.flatten(definitions, top)


def test_copy_of_the_committed_schematic_after_flattening():
    definitions, _ = netlist.parse((ROOT / "views" / "pa_core.spice").read_text())
    flat = netlist.flatten(definitions, "pa_core")
    devices = netlist.find_devices(flat)
    assert [(device.name, device.transistor, device.index) for device in devices[:5]] == [
        ("XQ1_Q1", "Q1", 0), ("XQ1_Q2", "Q1", 1), ("XQ1_Q3", "Q1", 2), ("XQ1_Q4", "Q1", 3), ("XQ2_Q1", "Q2", 0)]
    assert devices[4].nodes == ["RFOUT", "VB2", "MID", "GND"]
    # 8 HBTs; C2, CPA, two CIN and three C1 arrays of 16 units and the one-unit CS; RT and RS of four
    # segments and RD of eight, each with one dummy at either end
    models = [[token for token in tokens if "=" not in token][-1] for tokens in flat]
    assert models.count("npn13G2v") == 8
    assert models.count("cap_cmim") == 2 * 16 + 5 * 16 + 1
    assert models.count("rppd") == (4 + 2) + (4 + 2) + (8 + 2)
    assert len(flat) == 8 + 113 + 22


# SERIES COPY
def test_resistor_in_series_with_every_terminal():
    lines = lines_of(copied())
    resistors = [line for line in lines if line.startswith("RS")]
    assert len(resistors) == 24
    # X32 is the first Q1 device, X34 the third, X36 the first Q2 device
    assert "X32 q1_0_c q1_0_b q1_0_e GND npn13g2v nx=4 le=5e-06" in lines
    assert "RSq1_0_c mid q1_0_c 0.5" in resistors
    assert "RSq1_0_b B1 q1_0_b 2.0" in resistors
    assert "RSq1_0_e GND q1_0_e 0.125" in resistors
    assert "X34 q1_2_c q1_2_b q1_2_e GND npn13g2v nx=4 le=5e-06" in lines
    assert "RSq1_2_e GND q1_2_e 0.375" in resistors
    assert "X36 q2_0_c q2_0_b q2_0_e GND npn13g2v nx=4 le=5e-06" in lines
    assert "RSq2_0_c RFOUT q2_0_c 10.5" in resistors
    assert "RSq2_3_e mid q2_3_e 10.5" in resistors
    assert "RSq2_3_b VB2 q2_3_b 15.0" in resistors


def test_continued_device_line_is_joined():
    lines = lines_of(copied())
    assert "X33 q1_1_c q1_1_b q1_1_e GND npn13g2v nx=4 le=5e-06" in lines
    assert not any(line.startswith("+") for line in lines)


def test_other_lines_are_kept():
    lines = lines_of(copied())
    for line in ("X0 GND__1 VPA__1 cap_cmim l=29u w=29u", "Rw1 VPA VPA__1 0.0111", "Cw0 B1 GND 5.24e-14",
                 ".subckt pa_core B1 VB2 RFOUT VPA GND", ".ends pa_core"):
        assert line in lines
    assert len(lines) == 2 + 1 + 8 + 24 + 3


def test_first_line_names_the_generator():
    assert copied().splitlines()[0] == "* test copy"


@pytest.mark.parametrize("name, message", [
    ("q1_three_devices.spice", "Q1 has 3 npn13G2v devices in the netlist and 4 in the resistance file"),
    ("q1_five_devices.spice", "Q1 has 5 npn13G2v devices in the netlist and 4 in"),
    ("q2_three_devices.spice", "Q2 has 3 npn13G2v devices in the netlist and 4 in"),
    ("q2_no_devices.spice", "Q2 has no npn13G2v device"),
    ("device_three_nodes.spice", "unparsed device line"),
    ("device_as_q_element.spice", "unparsed device line"),
    ("device_npn13g2.spice", "unparsed device line"),
    ("base_on_vpa.spice", "neither B1 nor VB2"),
    ("collector_apart.spice", "do not share"),
    ("element_one_node.spice", "unparsed element line: Cw0 B1 5.24e-14"),
    ("no_pa_core.spice", "no .subckt pa_core"),
    ("no_ends.spice", "no .ends"),
    ("node_taken.spice", "node q1_0_c already exists"),
    ("name_taken.spice", "element names used twice in pa_core: rsq1_0_c"),
])
def test_bad_netlist_fails(name, message):
    with pytest.raises(NetlistError, match=message):
        copied(core=name)


# ONE Q1 DEVICE
def test_single_q1_device_gets_its_own_resistors():
    lines = lines_of(copied("q1_one_device.spice", "terminals_q1_one.json"))
    resistors = [line for line in lines if line.startswith("RS")]
    assert len(resistors) == 15
    assert "X32 q1_0_c q1_0_b q1_0_e GND npn13g2v nx=4 le=5e-06" in lines
    assert "RSq1_0_b B1 q1_0_b 2.5" in resistors
    assert not any(line.startswith("RSq1_1") for line in resistors)
    assert "RSq2_3_b VB2 q2_3_b 15.0" in resistors


# Every device of the netlist needs its entry and every entry its device, in both directions.
@pytest.mark.parametrize("core, terminals, message", [
    ("q1_one_device.spice", "terminals.json", "Q1 has 1 npn13G2v device in the netlist and 4 in the resistance file"),
    ("pa_core.spice", "terminals_q1_one.json", "Q1 has 4 npn13G2v devices in the netlist and 1 in the resistance file"),
    ("pa_core.spice", "terminals_no_q2_3.json", "Q2 has 4 npn13G2v devices in the netlist and 3 in"),
    ("q1_three_devices.spice", "terminals_q1_one.json", "Q1 has 3 npn13G2v devices in the netlist and 1 in"),
])
def test_devices_and_entries_that_differ_fail(core, terminals, message):
    with pytest.raises(NetlistError, match=message):
        copied(core, terminals)


# TERMINAL RESISTANCES
@pytest.mark.parametrize("name, message", [
    ("terminals_no_q1_0.json", "no entry for Q1 index 0"),
    ("terminals_index_4.json", "no entry for Q1 index 3"),
    ("terminals_no_q2.json", "no entry for Q2$"),
    ("terminals_no_b.json", "Q1 index 1 has no B value"),
    ("terminals_no_e.json", "Q2 index 2 has no E value"),
    ("terminals_negative.json", "Q1 index 2 C = -0.001 is not a finite value"),
    ("terminals_nan.json", "Q2 index 0 B = nan is not a finite value"),
    ("terminals_infinite.json", "Q2 index 1 E = inf is not a finite value"),
    ("terminals_string.json", "Q1 index 3 C = '0.5' is not a finite value"),
    ("terminals_true.json", "Q1 index 3 C = True is not a finite value"),
    ("terminals_index_minus_1.json", "an index of 0 or more"),
    ("terminals_q3.json", "Q1 or Q2"),
    ("terminals_twice.json", "Q1 index 2 is given twice"),
    ("terminals_unknown_key.json", r"unknown keys \['S'\]"),
    ("terminals_entry_number.json", "device entry 7 is not an object"),
    ("terminals_no_generator.json", "no 'generator' string"),
    ("terminals_list.json", "no 'generator' string"),
    ("terminals_no_devices.json", "no 'devices' list"),
    ("terminals_not_json.json", "is not JSON"),
])
def test_bad_resistances_fail(name, message):
    with pytest.raises(NetlistError, match=message):
        values_of(name)


def test_zero_is_accepted():
    assert values_of("terminals_zero.json")[("Q1", 0)]["E"] == 0.0


def test_any_count_from_index_0_is_accepted():
    assert sorted(values_of("terminals_q1_one.json")) == [("Q1", 0), ("Q2", 0), ("Q2", 1), ("Q2", 2), ("Q2", 3)]
    assert len(values_of("terminals_no_q2_3.json")) == 7


def test_netlist_error_is_a_value_error():
    assert issubclass(NetlistError, ValueError)


# COMMAND LINE
def series_command(tmp_path, core="pa_core.spice", terminals="terminals.json"):
    out = tmp_path / "out.spice"
    return out, akelay_cli("netlist", "series", CASES / core, CASES / terminals, "--out", out)


def test_command_writes_the_copy_with_one_q1_device(tmp_path):
    out, result = series_command(tmp_path, "q1_one_device.spice", "terminals_q1_one.json")
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"wrote {out} with 15 series resistors\n"


def test_command_writes_the_copy(tmp_path):
    out, result = series_command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout == f"wrote {out} with 24 series resistors\n"
    text = out.read_text()
    assert text.splitlines()[0] == TITLE
    assert text.splitlines()[1:] == copied().splitlines()[1:]


@pytest.mark.parametrize("core, terminals, message", [
    ("pa_core.spice", "terminals_negative.json", "Q1 index 2 C = -0.001"),
    ("q1_three_devices.spice", "terminals.json", "Q1 has 3 npn13G2v devices"),
    ("q1_one_device.spice", "terminals.json", "Q1 has 1 npn13G2v device in the netlist and 4"),
    ("pa_core.spice", "terminals_not_json.json", "is not JSON"),
    ("not_text.spice", "terminals.json", "not_text.spice is not a text file"),
    ("none.spice", "terminals.json", "none.spice: No such file or directory"),
    ("pa_core.spice", "none.json", "none.json: No such file or directory"),
])
def test_command_with_a_bad_input_fails_with_one_line(tmp_path, core, terminals, message):
    out, result = series_command(tmp_path, core, terminals)
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("akelay: ") and message in result.stderr
    assert not out.exists()


def test_command_into_a_missing_folder_fails(tmp_path):
    out = tmp_path / "none" / "out.spice"
    result = akelay_cli("netlist", "series", CASES / "pa_core.spice", CASES / "terminals.json", "--out", out)
    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1


# THROUGH NGSPICE
def kit_spiceinit():
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit under PDK_ROOT={pdk_root}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return spiceinit


def at_rest(folder, core_text, deck):
    """Figures that the deck echoes as NAME=VALUE, with core_text as pa_core.spice."""
    folder.mkdir()
    shutil.copy(kit_spiceinit(), folder)
    (folder / "pa_core.spice").write_text(core_text)
    shutil.copy(CASES / deck, folder / "deck.sp")
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=120,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    return {name: float(value) for name, value in
            (line.split("=") for line in run.stdout.splitlines() if line.startswith(("drop=", "supply=")))}


def test_copy_runs_in_ngspice_with_the_drop_of_its_resistor(tmp_path):
    figures = at_rest(tmp_path / "copy", copied(), "rest_drop.sp")
    # RFOUT is tied to VPA, so each Q1 emitter carries about a quarter of the supply current,
    # and Q1[2] E has 0.375 ohm to GND
    assert figures["drop"] == pytest.approx(-figures["supply"] / 4 * 0.375, rel=0.05)


def test_rest_current_falls_with_the_resistors(tmp_path):
    without = at_rest(tmp_path / "without", case("pa_core.spice"), "rest.sp")["supply"]
    with_resistors = at_rest(tmp_path / "with", copied(), "rest.sp")["supply"]
    assert without < 0 and with_resistors < 0
    # 0.125 to 0.5 ohm in Q1's emitters and 2 to 5 ohm in its bases must show at a fixed VB1
    assert with_resistors / without < 0.99
