import json
import shutil
import subprocess
from pathlib import Path

import pytest

from akelay import Cell, kit
from akelay.__main__ import main
from conftest import ROOT, akelay_cli, file_set
from test_cli import check_one_line, check_refused

CASES = Path(__file__).parent / "cases" / "current"
PENDING = CASES / "pending"
DELETE = object()


# CASE FILES
def edits(name):
    """(dotted key, new value or DELETE, word) from a case file of pin-file edits."""
    found = []
    for line in (CASES / name).read_text().splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, value, word = line.split()
        found.append((key, DELETE if value == "-" else json.loads(value), word))
    return found


def values(name):
    lines = (CASES / name).read_text().splitlines()
    return [json.loads(line) for line in lines if line.strip() and not line.startswith("#")]


def edited(stem, folder, changes):
    """A copy of STEM's file set in FOLDER with CHANGES made to its pin file."""
    copy = Path(folder) / stem.name
    for source, target in zip(file_set(stem), file_set(copy)):
        shutil.copy(source, target)
    pins = copy.with_suffix(".pins.json")
    info = json.loads(pins.read_text())
    for key, value, _ in changes:
        *path, last = key.split(".")
        place = info
        for part in path:
            place = place[int(part)] if isinstance(place, list) else place[part]
        last = int(last) if isinstance(place, list) else last
        if value is DELETE:
            del place[last]
        else:
            place[last] = value
    pins.write_text(json.dumps(info))
    return copy


def in_process(capsys, *args):
    """Exit status, stdout and stderr of the command line run in this process."""
    status = main([str(arg) for arg in args])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# CELLS
@pytest.fixture(scope="module")
def q1(tmp_path_factory):
    stem = tmp_path_factory.mktemp("cells") / "q1"
    run = akelay_cli("cell", "hbt_array", "--device", "npn13G2v", "--nx", "4", "--count", "4", "--out", stem)
    assert run.returncode == 0, run.stderr
    return stem


@pytest.fixture(scope="module")
def resistor(tmp_path_factory):
    stem = tmp_path_factory.mktemp("cells") / "r"
    run = akelay_cli("cell", "rppd_array", "--w", "4", "--l", "3", "--segments", "2", "--out", stem)
    assert run.returncode == 0, run.stderr
    return stem


@pytest.fixture(scope="module")
def strap(tmp_path_factory):
    """The hand-drawn cell of strap_cell.json, with an item of every kind, RMS currents and series wiring."""
    info = json.loads((CASES / "strap_cell.json").read_text())
    cell = Cell(info["cell"], info["ports"])
    layers = dict(kit.METAL_LAYER, **kit.CUT_LAYER)
    for layer, box in info["shapes"]:
        cell.rect(layers[layer], box)
    for name, metal, box in info["pins"]:
        cell.pin(name, metal, box)
    data = info["current_paths"]
    cell.paths, cell.currents, cell.required = data["items"], data["currents"], data["required"]
    cell.rms, cell.series = data["rms"], data["series"]
    stem = tmp_path_factory.mktemp("cells") / info["cell"]
    cell.write(stem)
    return stem


# THE COMMANDS OF THE README
def test_default_array_carries_what_its_own_metal_carries(q1):
    info = json.loads(q1.with_suffix(".pins.json").read_text())
    # the 0.85 um inner finger pairs take a quarter of each device's current: 3.4 mA per device if all
    # of it leaves at the top, 6.8 mA if the two ends share it equally
    assert 4 * 3.4 < info["current_paths"]["currents"]["C"] < 4 * 6.8
    run = akelay_cli("check", "current", q1, "--pending", PENDING / "empty")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1].startswith("current PASS q1")


def test_ring_around_the_array_keeps_its_paths(q1):
    run = akelay_cli("cell", "guard_ring", "--around", q1, "--kind", "ptap")
    assert run.returncode == 0, run.stderr
    ring = q1.with_name("q1_ring")
    check = akelay_cli("check", "current", ring, "--pending", PENDING / "empty")
    assert check.returncode == 0, check.stdout + check.stderr


def test_strap_cell_passes_and_prints_its_rms(strap, capsys):
    status, out, err = in_process(capsys, "check", "current", strap, "--pending", PENDING / "empty", "--levels")
    assert (status, err) == (0, ""), out
    assert out.splitlines()[-1] == "current PASS strap: 4 of 4 items hold"
    assert "printed and not held" in out
    level = next(line for line in out.splitlines() if "strap Metal2, 2.000 um" in line and "strap:em:strap " in line)
    assert level.split()[-3:] == ["1.000", "4.000", "0.500"]  # mean, capacity, RMS of TAP
    terminal = next(line for line in out.splitlines() if line.startswith("A "))
    assert terminal.split()[1:4] == ["1.000", "1.200", "2.000"]


def test_rms_not_given_is_printed_as_such(strap, tmp_path, capsys):
    copy = edited(strap, tmp_path, [("current_paths.rms", DELETE, ""), ("current_paths.items.2.rms", DELETE, "")])
    status, out, err = in_process(capsys, "check", "current", copy, "--pending", PENDING / "empty")
    assert status == 0, err
    table = [line for line in out.splitlines() if line.startswith("strap:em:")]
    assert table and all("not given" in line for line in table)
    assert " 0.000 " not in "".join(table)


def test_terminals_of_the_strap_cell(strap, capsys):
    status, out, err = in_process(capsys, "check", "terminals", strap)
    assert status == 0, err
    # 20 um by 2 um: 10 squares of Metal2 and of Metal1; two passes through three Via1 of 9 ohm
    assert out.splitlines()[-1].split()[2:] == ["0.8800", "6.0000", "1.1000"]


def renumbered(strap, folder, indices):
    """A copy of the strap cell with the wiring of its one device under each of INDICES."""
    series = json.loads(strap.with_suffix(".pins.json").read_text())["current_paths"]["series"]
    changes = [(f"current_paths.series.Q/{terminal}/0", DELETE, "") for terminal in "CBE"]
    changes += [(f"current_paths.series.Q/{terminal}/{index}", series[f"Q/{terminal}/0"], "")
                for index in indices for terminal in "CBE"]
    return edited(strap, folder, changes)


def test_terminals_of_two_devices(strap, tmp_path, capsys):
    status, out, err = in_process(capsys, "check", "terminals", renumbered(strap, tmp_path, [0, 1]))
    assert status == 0, err
    assert [line.split()[:2] for line in out.splitlines()[-2:]] == [["Q", "1"], ["Q", "2"]]


@pytest.mark.parametrize("indices, word", [([1], "none for device 0"), ([0, 2], "none for device 1")])
def test_terminals_with_a_gap_in_the_devices_fail(strap, tmp_path, capsys, indices, word):
    json_out = tmp_path / "t.json"
    status, out, err = in_process(capsys, "check", "terminals", renumbered(strap, tmp_path, indices),
                                  "--json", json_out)
    assert status == 2 and out == ""
    assert len(err.splitlines()) == 1 and word in err, err
    assert not json_out.exists()


# GARBLED PIN FILES
@pytest.mark.parametrize("command", ["current", "terminals"])
@pytest.mark.parametrize("key, value, word", edits("garbled_strap.txt"),
                         ids=[f"{key}={value!r}" for key, value, _ in edits("garbled_strap.txt")])
def test_garbled_number_is_refused(strap, tmp_path, capsys, command, key, value, word):
    copy = edited(strap, tmp_path, [(key, value, word)])
    extra = ["--pending", PENDING / "empty"] if command == "current" else []
    status, out, err = in_process(capsys, "check", command, copy, *extra)
    assert status == 2, out + err
    assert out == ""
    assert len(err.splitlines()) == 1 and err.startswith("akelay: "), err
    assert word in err


@pytest.mark.parametrize("value", values("review_currents.txt"))
def test_review_currents_are_refused(resistor, tmp_path, value):
    copy = edited(resistor, tmp_path, [("current_paths.currents.PLUS", value, "PLUS")])
    run = akelay_cli("check", "current", copy, "--pending", PENDING / "empty")
    assert run.returncode == 2, run.stdout + run.stderr
    check_one_line(run)
    assert "PLUS" in run.stderr


@pytest.mark.parametrize("key, value, word", edits("garbled_q1.txt"))
def test_check_of_garbled_paths_fails(q1, tmp_path, key, value, word):
    copy = edited(q1, tmp_path, [(key, value, word)])
    run = akelay_cli("check", "current", copy, "--pending", PENDING / "empty")
    assert run.returncode == 2, run.stdout + run.stderr
    check_one_line(run)
    assert word in run.stderr


# CHECK ON BAD INPUT
def test_check_without_pending_list_fails(q1, tmp_path):
    run = akelay_cli("check", "current", q1, "--pending", tmp_path / "none")
    assert run.returncode == 2
    check_one_line(run)


def test_check_with_a_pending_list_that_is_not_text_fails(q1):
    run = akelay_cli("check", "current", q1, "--pending", PENDING / "not_text")
    assert run.returncode == 2
    check_one_line(run)


def test_check_of_a_missing_file_set_fails(tmp_path):
    run = akelay_cli("check", "current", tmp_path / "absent", "--pending", PENDING / "empty")
    assert run.returncode == 2
    check_one_line(run)


def test_terminals_of_a_cell_without_wiring_fail(q1, tmp_path):
    run = akelay_cli("check", "terminals", q1, "--json", tmp_path / "t.json")
    assert run.returncode == 2
    check_one_line(run)
    assert not (tmp_path / "t.json").exists()


def test_ring_keeps_the_rms_currents(strap, tmp_path, capsys):
    run = akelay_cli("cell", "guard_ring", "--around", strap, "--kind", "ptap", "--out", tmp_path / "strap_ring")
    assert run.returncode == 0, run.stderr
    inner = json.loads(strap.with_suffix(".pins.json").read_text())["current_paths"]["rms"]
    ring = json.loads((tmp_path / "strap_ring.pins.json").read_text())["current_paths"]["rms"]
    assert ring == inner and ring
    status, out, err = in_process(capsys, "check", "current", tmp_path / "strap_ring", "--pending",
                                  PENDING / "empty", "--levels")
    assert (status, err) == (0, ""), out
    assert "not given" not in out


def test_ring_around_garbled_paths_fails(q1, tmp_path):
    copy = edited(q1, tmp_path, edits("garbled_ring.txt"))
    run = check_refused(tmp_path, ["cell", "guard_ring", "--around", copy, "--out", tmp_path / "ring"],
                        "current paths")
    check_one_line(run)


# PENDING ROWS
def status_of(out, key):
    return next(line for line in out.splitlines() if line.startswith(key + " "))


def test_listed_item_that_holds_fails(q1):
    run = akelay_cli("check", "current", q1, "--pending", PENDING / "listed_holds")
    assert run.returncode == 1
    assert "FAIL (listed in the pending list, but holds)" in status_of(run.stdout, "q1:em:emitter_strap")


def test_row_that_names_no_item_fails(resistor):
    run = akelay_cli("check", "current", resistor, "--pending", PENDING / "misspelt")
    assert run.returncode == 1, run.stdout + run.stderr
    assert "names no item of r" in status_of(run.stdout, "r:em:plus_straps")
    assert run.stdout.splitlines()[-1].startswith("current FAIL r:")
    assert "r:em:plus_straps" in run.stdout.splitlines()[-1]


def test_rows_of_other_cells_and_checks_are_left_alone(resistor):
    run = akelay_cli("check", "current", resistor, "--pending", PENDING / "other_rows")
    assert run.returncode == 0, run.stdout + run.stderr
    assert run.stdout.splitlines()[-1] == "current PASS r: 4 of 4 items hold"


@pytest.mark.parametrize("pending, row", [("item_wildcard", "r:em:plus_*"), ("name_wildcard", "*:em:plus_strap")])
def test_wildcard_row_over_items_that_hold_fails(resistor, pending, row):
    run = akelay_cli("check", "current", resistor, "--pending", PENDING / pending)
    assert run.returncode == 1, run.stdout + run.stderr
    assert f"FAIL (listed under {row}, but holds)" in status_of(run.stdout, "r:em:plus_strap")
    assert status_of(run.stdout, "r:em:minus_strap").endswith("pass")


def test_row_without_item_covers_the_whole_cell(resistor):
    run = akelay_cli("check", "current", resistor, "--pending", PENDING / "whole_cell")
    assert run.returncode == 1
    assert run.stdout.splitlines()[-1].startswith("current FAIL r: 0 of 4 items hold")


@pytest.mark.parametrize("pending, row", [("contacts_wildcard", "r:em:cont*"), ("contacts_any_cell", "*:em:contacts"),
                                          ("whole_cell", "r:em")])
def test_wildcard_row_over_a_failing_item_opens_it(resistor, tmp_path, pending, row):
    copy = edited(resistor, tmp_path, edits("overdriven_r.txt"))
    bare = akelay_cli("check", "current", copy, "--pending", PENDING / "empty")
    assert bare.returncode == 1
    assert bare.stdout.splitlines()[-1].endswith("failed: r:em:contacts")
    run = akelay_cli("check", "current", copy, "--pending", PENDING / pending)
    assert run.returncode == 0, run.stdout + run.stderr
    assert status_of(run.stdout, "r:em:contacts").endswith(f"OPEN (pending list, {row})")
    assert run.stdout.splitlines()[-1] == "current OPEN r: 3 of 4 items hold; open: r:em:contacts"


# ITEMS FILED UNDER A WIDER ROW
# Each Metal2 strap of filed_group.json is 1 um wide and holds 2 mA; only A's strap names a row.
@pytest.fixture(scope="module")
def filed(tmp_path_factory):
    info = json.loads((CASES / "filed_group.json").read_text())
    cell = Cell(info["cell"], info["ports"])
    for layer, box in info["shapes"]:
        cell.rect(kit.METAL_LAYER[layer], box)
    for name, metal, box in info["pins"]:
        cell.pin(name, metal, box)
    cell.paths, cell.currents = info["current_paths"]["items"], info["current_paths"]["currents"]
    stem = tmp_path_factory.mktemp("cells") / info["cell"]
    cell.write(stem)
    return stem


@pytest.mark.parametrize("a_ma, b_ma, pending, code, status, label", [
    (2.1, 1.9, "filed", 0, "OPEN (pending list, unbuilt:check:strap_current)", "A strap"),
    (1.9, 2.1, "filed", 1, "FAIL", "B strap"),
    (2.4, 2.1, "filed", 1, "FAIL", "B strap"),
    (2.1, 2.4, "filed", 1, "FAIL", "B strap"),
    (2.1, 1.9, "empty", 1, "FAIL", "A strap"),
    (1.9, 1.9, "filed", 0, "pass", "A strap"),
])
def test_filed_items_open_their_group_only_when_every_failing_level_is_filed(filed, tmp_path, a_ma, b_ma,
                                                                             pending, code, status, label):
    copy = edited(filed, tmp_path, [("current_paths.currents.A", a_ma, ""), ("current_paths.currents.B", b_ma, "")])
    run = akelay_cli("check", "current", copy, "--pending", PENDING / pending)
    assert run.returncode == code, run.stdout + run.stderr
    line = status_of(run.stdout, "filed:em:shared")
    assert line.endswith(status) and f" {label}, " in line, line


def test_core_base_path_opens_on_q2_filed_items(core):
    run = akelay_cli("check", "current", core, "--pending", ROOT / "signoff" / "pending")
    assert run.returncode == 0, run.stdout + run.stderr
    assert status_of(run.stdout, "pa_core:em:base_path").endswith("OPEN (pending list, unbuilt:check:strap_current)")


def test_doubled_q1_base_shares_fail_the_core(core, tmp_path):
    # Q1's base fingers then carry about 2.3 mA against 1.36 mA, and Q2's filed items share their group
    info = json.loads(core.with_suffix(".pins.json").read_text())
    doubled = [("current_paths.items.%d.share" % index, 2 * entry["share"], "")
               for index, entry in enumerate(info["current_paths"]["items"])
               if entry["terminal"] == "Q1/B" and entry["group"] == "base_path"]
    assert len(doubled) == 8
    copy = edited(core, tmp_path, doubled)
    run = akelay_cli("check", "current", copy, "--pending", ROOT / "signoff" / "pending")
    assert run.returncode == 1, run.stdout + run.stderr
    line = status_of(run.stdout, "pa_core:em:base_path")
    assert line.endswith("FAIL") and line.startswith("pa_core:em:base_path               Q1 device")
    assert "failed: pa_core:em:base_path" in run.stdout.splitlines()[-1]


# REFUSED ARRAYS
def test_array_whose_own_metal_cannot_carry_the_current(tmp_path):
    run = check_refused(tmp_path, ["cell", "hbt_array", "--device", "npn13G2v", "--nx", "1", "--count", "1",
                                   "--le", "2.5", "--current", "5", "--collector-metal", "Metal2",
                                   "--out", tmp_path / "q"], "emitter contacts")
    check_one_line(run)
    assert "2.4 mA on E" in run.stderr


def test_metal2_emitter_strap(tmp_path):
    run = check_refused(tmp_path, ["cell", "hbt_array", "--device", "npn13G2v", "--nx", "4", "--count", "1",
                                   "--le", "5", "--current", "14", "--emitter-metal", "Metal2",
                                   "--collector-metal", "Metal3", "--out", tmp_path / "q"], "Metal2")
    check_one_line(run)


# PA CORE: A HALVED GND BAR MUST FAIL THE CURRENT CHECK
def patched(tmp_path_factory, fault):
    copy = tmp_path_factory.mktemp("copy")
    shutil.copytree(ROOT / "akelay", copy / "akelay", ignore=shutil.ignore_patterns("__pycache__"))
    patch = ROOT / "tests" / "faults" / f"{fault}.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    return copy


@pytest.fixture(scope="module")
def patched_core(tmp_path_factory):
    return patched(tmp_path_factory, "gnd_bar_halved")


def test_halved_gnd_bar_fails_the_current_check(patched_core, tmp_path):
    import os
    import sys
    stem = tmp_path / "pa_core"
    environment = dict(os.environ, PYTHONPATH=str(patched_core))
    built = subprocess.run([sys.executable, "-m", "akelay", "block", "pa_core", "--out", str(stem)],
                           cwd=patched_core, env=environment, capture_output=True, text=True, timeout=600)
    assert built.returncode == 0, built.stderr
    run = subprocess.run([sys.executable, "-m", "akelay", "check", "current", str(stem),
                          "--pending", str(ROOT / "signoff" / "pending")],
                         cwd=patched_core, env=environment, capture_output=True, text=True, timeout=600)
    assert run.returncode == 1, run.stdout + run.stderr
    assert "pa_core:em:gnd_strap" in run.stdout.splitlines()[-1]
    # the VT strap prints RT's RMS current at ws full drive
    assert status_of(run.stdout, "pa_core:em:vt_strap").split()[-2:] == ["8.680", "pass"]


# PA CORE WITH ONE Q1 DEVICE: every device keeps its own terminal wiring
def test_terminals_of_a_core_with_one_q1_device(tmp_path_factory, tmp_path):
    import os
    import sys
    copy = patched(tmp_path_factory, "q1_one_instance")
    stem, table = tmp_path / "pa_core", tmp_path / "terminals.json"
    environment = dict(os.environ, PYTHONPATH=str(copy))
    for command in (["block", "pa_core", "--out", str(stem)], ["check", "terminals", str(stem), "--json", str(table)]):
        run = subprocess.run([sys.executable, "-m", "akelay", *command], cwd=copy, env=environment,
                             capture_output=True, text=True, timeout=600)
        assert run.returncode == 0, run.stdout + run.stderr
    devices = json.loads(table.read_text())["devices"]
    assert [(device["transistor"], device["index"]) for device in devices] == [
        ("Q1", 0), ("Q2", 0), ("Q2", 1), ("Q2", 2), ("Q2", 3)]
    # only Q2's first device lies under the MID plate, the others reach it along their emitter strap
    emitters = [device["E"] for device in devices[1:]]
    assert emitters == sorted(emitters) and emitters[0] < emitters[-1]
