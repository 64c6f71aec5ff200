import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from akelay import netlist as series
from akelay.netlist import NetlistError
from conftest import akelay_cli

ROOT = Path(__file__).resolve().parents[1]

# Q2 comes first and one Q1 line is continued, so neither the order nor the line form may matter.
NETLIST = """* pa_core, extracted by hand
.subckt pa_core B1 VB2 RFOUT VPA GND
X0 GND__1 VPA__1 cap_cmim l=29u w=29u
X36 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
X37 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
X32 mid B1 GND GND npn13g2v nx=4 le=5e-06
X33 mid B1 GND GND npn13g2v nx=4
+ le=5e-06
X38 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
X34 mid B1 GND GND npn13g2v nx=4 le=5e-06
X35 mid B1 GND GND npn13g2v nx=4 le=5e-06
X39 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06
Rw1 VPA VPA__1 0.0111
Rw28 GND GND__1 0.0286
Cw0 B1 GND 5.24e-14
.ends pa_core
"""


def made_up():
    devices = []
    for number, transistor in enumerate(("Q1", "Q2")):
        for index in range(4):
            devices.append({"transistor": transistor, "index": index, "C": 0.5 + index + 10 * number,
                            "B": 2.0 + index + 10 * number, "E": 0.125 * (index + 1) + 10 * number})
    return {"generator": "made-up values for the tests", "devices": devices}


def values_of(data):
    return series.load_resistances(json.dumps(data), "test")[1]


def copied(data=None, netlist=NETLIST):
    return series.series_netlist(netlist, values_of(data or made_up()), "test copy")


def lines_of(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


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


def test_copy_of_the_committed_schematic_after_flattening():
    definitions, _ = series.parse((ROOT / "views" / "pa_core.spice").read_text())
    flat = series.flatten(definitions, "pa_core")
    devices = series.find_devices(flat)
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


# BAD NETLISTS
def swap(old, new, count=1):
    assert NETLIST.count(old) >= count
    return NETLIST.replace(old, new, count)


@pytest.mark.parametrize("netlist, message", [
    (swap("X35 mid B1 GND GND npn13g2v nx=4 le=5e-06\n", ""), "Q1 has 3"),
    (swap("X35 mid B1", "X35 mid B1 GND GND npn13g2v nx=4 le=5e-06\nX40 mid B1"), "Q1 has 5"),
    (swap("X39 RFOUT VB2 mid GND npn13g2v nx=4 le=5e-06\n", ""), "Q2 has 3"),
    (swap("X35 mid B1 GND GND npn13g2v", "X35 mid B1 GND npn13g2v"), "unparsed device line"),
    (swap("X35 mid B1 GND GND npn13g2v", "Q35 mid B1 GND npn13g2v"), "unparsed device line"),
    (swap("X35 mid B1 GND GND npn13g2v", "X35 mid B1 GND GND npn13g2"), "unparsed device line"),
    (swap("X35 mid B1", "X35 mid VPA"), "neither B1 nor VB2"),
    (swap("X35 mid B1 GND GND", "X35 mid2 B1 GND GND"), "do not share"),
    (swap(".subckt pa_core", ".subckt pa_top"), "no .subckt pa_core"),
    (swap(".ends pa_core\n", ""), "no .ends"),
])
def test_bad_netlist_fails(netlist, message):
    with pytest.raises(NetlistError, match=message):
        copied(netlist=netlist)


def test_new_node_that_exists_fails():
    with pytest.raises(NetlistError, match="already exists"):
        copied(netlist=swap("Rw1 VPA VPA__1", "Rw1 VPA q1_0_c"))


# BAD RESISTANCE FILES
def changed(name, position, **fields):
    data = made_up()
    entry = next(e for e in data["devices"] if e["transistor"] == name and e["index"] == position)
    for key, value in fields.items():
        if value is None:
            del entry[key]
        else:
            entry[key] = value
    return data


def dropped(transistor, index):
    data = made_up()
    data["devices"] = [e for e in data["devices"] if (e["transistor"], e["index"]) != (transistor, index)]
    return data


@pytest.mark.parametrize("data, message", [
    (dropped("Q2", 3), "no entry for Q2 index 3"),
    (dropped("Q1", 0), "no entry for Q1 index 0"),
    (changed("Q1", 1, B=None), "has no B value"),
    (changed("Q2", 2, E=None), "has no E value"),
    (changed("Q1", 2, C=-0.001), "not a finite value"),
    (changed("Q2", 0, B=float("nan")), "not a finite value"),
    (changed("Q2", 1, E=float("inf")), "not a finite value"),
    (changed("Q1", 3, C="0.5"), "not a finite value"),
    (changed("Q1", 3, C=True), "not a finite value"),
    (changed("Q1", 3, index=4), "index 0 to 3"),
    (changed("Q1", 3, transistor="Q3"), "Q1 or Q2"),
    (changed("Q1", 3, index=2), "given twice"),
    (changed("Q1", 3, S=1.0), "unknown keys"),
    ({"devices": made_up()["devices"]}, "generator"),
    ({"generator": "x"}, "devices"),
])
def test_bad_resistances_fail(data, message):
    with pytest.raises(NetlistError, match=message):
        values_of(data)


def test_zero_is_accepted():
    assert values_of(changed("Q1", 0, E=0))[("Q1", 0)]["E"] == 0.0


def test_text_that_is_not_json_fails():
    with pytest.raises(NetlistError, match="not JSON"):
        series.load_resistances("{'generator': 1", "test")


# COMMAND LINE
def run_script(*arguments):
    return akelay_cli("netlist", "series", *arguments)


def test_command_writes_the_copy(tmp_path):
    (tmp_path / "pa_core.spice").write_text(NETLIST)
    (tmp_path / "r.json").write_text(json.dumps(made_up()))
    result = run_script(tmp_path / "pa_core.spice", tmp_path / "r.json", "--out", tmp_path / "out.spice")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out.spice").read_text()
    assert text.startswith("* pa_core with series resistors")
    assert "made-up values for the tests" in text.splitlines()[0]
    assert sum(line.startswith("RS") for line in text.splitlines()) == 24


def test_command_with_a_bad_file_writes_nothing(tmp_path):
    (tmp_path / "pa_core.spice").write_text(NETLIST)
    (tmp_path / "r.json").write_text(json.dumps(changed("Q1", 0, C=-1)))
    result = run_script(tmp_path / "pa_core.spice", tmp_path / "r.json", "--out", tmp_path / "out.spice")
    assert result.returncode == 2
    assert "Q1 index 0 C" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_command_with_a_missing_file_fails(tmp_path):
    (tmp_path / "r.json").write_text(json.dumps(made_up()))
    result = run_script(tmp_path / "none.spice", tmp_path / "r.json", "--out", tmp_path / "out.spice")
    assert result.returncode == 2
    assert not (tmp_path / "out.spice").exists()


# THROUGH NGSPICE
def kit_spiceinit():
    pdk_root = Path(os.environ.get("PDK_ROOT", ""))
    spiceinit = pdk_root / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    assert spiceinit.is_file(), f"no kit .spiceinit under PDK_ROOT={pdk_root}"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    return spiceinit


DECK = """series copy at rest
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.include pa_core.spice
VPA vpa 0 2.0
VB2 vb2 0 1.4
VB1 b1 0 0.78
XPA b1 vb2 vpa vpa 0 pa_core
.control
set num_threads=1
op
let drop = v(xpa.q1_2_e)
let supply = i(vpa)
echo "drop=$&drop"
echo "supply=$&supply"
.endc
.end
"""


def test_copy_runs_in_ngspice_with_the_drop_of_its_resistor(tmp_path):
    shutil.copy(kit_spiceinit(), tmp_path)
    (tmp_path / "pa_core.spice").write_text(copied())
    (tmp_path / "deck.sp").write_text(DECK)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    values = dict(line.split("=") for line in run.stdout.splitlines() if line.startswith(("drop=", "supply=")))
    drop, supply = float(values["drop"]), float(values["supply"])
    # RFOUT is tied to VPA, so each Q1 emitter carries about a quarter of the supply current,
    # and Q1[2] E has 0.375 ohm to GND
    assert drop == pytest.approx(-supply / 4 * 0.375, rel=0.05)

