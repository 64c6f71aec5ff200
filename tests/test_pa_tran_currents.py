import importlib.util
import json
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT, akelay_cli
from test_check_cli import DELETE, edited, status_of
from test_cli import check_one_line

SCRIPT = ROOT / "tools" / "pa_tran_currents.py"
CASES = ROOT / "tests" / "cases" / "pa_tran_currents"
PENDING = ROOT / "signoff" / "pending"
GOOD = CASES / "core.currents.json"

spec = importlib.util.spec_from_file_location("pa_tran_currents", SCRIPT)
collector = importlib.util.module_from_spec(spec)
spec.loader.exec_module(collector)


def run_collector(*args):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], cwd=ROOT, capture_output=True,
                          text=True, timeout=120)


def run_folder(top, name, case=None, summary=None):
    folder = top / name
    folder.mkdir(parents=True)
    if case:
        shutil.copyfile(CASES / case, folder / "pa_tran.json")
    if summary is not None:
        (folder / "pa_tran.json").write_text(json.dumps(summary, indent=1) + "\n")
    return folder


def summary(corner, carrier_hz, values):
    """run.json at CORNER and CARRIER_HZ, with (dc, rms) of some of its names replaced."""
    data = json.loads((CASES / "run.json").read_text())
    data["corner"], data["carrier_hz"] = corner, carrier_hz
    for name, (dc, rms) in values.items():
        data["currents_full"][name].update(dc_ma=dc, rms_ma=rms)
    return data


def refused(top, out, named):
    run = run_collector(top, "--out", out)
    assert run.returncode != 0, run.stdout
    assert len(run.stderr.splitlines()) == 1 and run.stderr.startswith("pa_tran_currents: "), run.stderr
    assert named in run.stderr, run.stderr
    assert not out.exists()


# COLLECTOR
@pytest.mark.parametrize("dc_in, rms_in", [("typ", "typ"), ("typ", "ws"), ("ws", "typ"), ("ws", "ws")])
def test_worst_dc_and_rms_are_taken_from_either_run(tmp_path, dc_in, rms_in):
    top = tmp_path / "pa_tran"
    high = {"typ": (45.0, 60.0), "ws": (46.0, 61.0)}
    typ = (45.0 if dc_in == "typ" else 44.0, 60.0 if rms_in == "typ" else 59.0)
    ws = (46.0 if dc_in == "ws" else 44.5, 61.0 if rms_in == "ws" else 58.0)
    run_folder(top, "typ_f0_2440000000.0", summary=summary("typ", 2.44e9, {"Q1/E": typ}))
    run_folder(top, "ws_f0_2402000000.0", summary=summary("ws", 2.402e9, {"Q1/E": ws}))
    out = tmp_path / "currents.json"
    run = run_collector(top, "--out", out)
    assert run.returncode == 0, run.stderr

    entry = json.loads(out.read_text())["currents_full"]["Q1/E"]
    carrier = {"typ": 2.44e9, "ws": 2.402e9}
    assert (entry["dc_ma"], entry["dc_corner"], entry["dc_carrier_hz"]) == (high[dc_in][0], dc_in, carrier[dc_in])
    assert (entry["rms_ma"], entry["rms_corner"], entry["rms_carrier_hz"]) == (high[rms_in][1], rms_in,
                                                                                carrier[rms_in])


def test_written_file_names_its_generator_first(tmp_path):
    top = tmp_path / "pa_tran"
    run_folder(top, "typ_f0_2440000000.0", "run.json")
    run_folder(top, "typ_f0_2440000000.0_sample_1", "sample.json")
    out = tmp_path / "currents.json"
    run = run_collector(top, "--out", out)
    assert run.returncode == 0, run.stderr
    first = out.read_text().splitlines()[0]
    assert first == '{"generator": "python tools/pa_tran_currents.py ' + f'{top} --out {out}",'
    data = json.loads(out.read_text())
    assert data["runs"] == ["typ_f0_2440000000.0"]
    assert sorted(data["currents_full"]) == ["Q1.0/E", "Q1/E", "Q2/B", "RT"]


def test_dc_of_greatest_magnitude_keeps_its_sign(tmp_path):
    top = tmp_path / "pa_tran"
    run_folder(top, "typ_f0_2440000000.0", summary=summary("typ", 2.44e9, {"Q2/B": (3.0, 30.0)}))
    run_folder(top, "ws_f0_2440000000.0", summary=summary("ws", 2.44e9, {"Q2/B": (-4.0, 20.0)}))
    runs, worst = collector.collect(top)
    assert (worst["Q2/B"]["dc_ma"], worst["Q2/B"]["dc_corner"]) == (-4.0, "ws")
    assert (worst["Q2/B"]["rms_ma"], worst["Q2/B"]["rms_corner"]) == (30.0, "typ")


@pytest.mark.parametrize("case, named", [(None, "pa_tran.json is missing"), ("garbled.json", "not readable JSON"),
                                         ("no_currents.json", "no currents_full"),
                                         ("sample.json", "no currents_full")])
def test_bad_run_fails(tmp_path, case, named):
    top = tmp_path / "pa_tran"
    run_folder(top, "typ_f0_2440000000.0", "run.json")
    run_folder(top, "ws_f0_2440000000.0", case)
    refused(top, tmp_path / "currents.json", named)


@pytest.mark.parametrize("odd", ["typ_f0_2440000000.0", "ws_f0_2440000000.0"])
def test_name_missing_from_one_run_fails(tmp_path, odd):
    top = tmp_path / "pa_tran"
    for name, corner in (("typ_f0_2440000000.0", "typ"), ("ws_f0_2440000000.0", "ws")):
        data = summary(corner, 2.44e9, {})
        if name == odd:
            del data["currents_full"]["RT"]
        run_folder(top, name, summary=data)
    refused(top, tmp_path / "currents.json", "RT")


@pytest.mark.parametrize("folders", [[], ["typ_f0_2440000000.0_sample_1"]])
def test_no_run_folder_fails(tmp_path, folders):
    top = tmp_path / "pa_tran"
    top.mkdir()
    for name in folders:
        run_folder(top, name, "sample.json")
    refused(top, tmp_path / "currents.json", "no run folder")


def test_missing_top_folder_fails(tmp_path):
    refused(tmp_path / "absent", tmp_path / "currents.json", "not a folder")


# CHECK AT THE SIMULATED CURRENTS
def rewritten(data, path):
    """DATA written as the collector writes it, the generator on the first line."""
    rest = {key: value for key, value in data.items() if key != "generator"}
    path.write_text('{"generator": ' + json.dumps(data.get("generator")) + ",\n" + json.dumps(rest, indent=1)[1:])
    return path


def with_dc(path, terminal, dc):
    data = json.loads(GOOD.read_text())
    data["currents_full"][terminal]["dc_ma"] = dc
    return rewritten(data, path)


def terminal_row(out, terminal):
    """Held and carried mA of TERMINAL in the check's first table, and its limiting level."""
    lines = out.splitlines()
    table = lines[next(index for index, line in enumerate(lines) if line.startswith("terminal ")):]
    line = next(line for line in table if line.startswith(f"{terminal} "))
    words = line.split()
    return float(words[1]), float(words[2]), line.split("  ", 1)[1].strip()


def test_core_at_schematic_figures_stays_open(core):
    run = akelay_cli("check", "current", core, "--pending", PENDING, "--currents", GOOD)
    assert run.returncode == 0, run.stdout + run.stderr
    assert f"currents from {GOOD} (by hand: the full-drive figures of doc/pa_currents.md" in run.stdout
    assert "held at 1.25 times the DC current of its terminal" in run.stdout
    assert run.stdout.splitlines()[-1].startswith("current OPEN pa_core: 13 of 15 items hold")
    assert status_of(run.stdout, "pa_core:em:base_path").endswith("OPEN (pending list, unbuilt:check:strap_current)")
    held, _, _ = terminal_row(run.stdout, "Q1/C")
    assert held == pytest.approx(1.25 * 42.631, abs=1e-3)
    # the VT strap prints RT's RMS from the file
    assert status_of(run.stdout, "pa_core:em:vt_strap").split()[-2:] == ["8.680", "pass"]


@pytest.mark.parametrize("factor, code, status", [(1.0002, 1, "FAIL"), (0.9998, 0, "pass")])
def test_emitter_contacts_fail_just_past_their_current(core, tmp_path, factor, code, status):
    base = akelay_cli("check", "current", core, "--pending", PENDING, "--currents", GOOD)
    _, carried, level = terminal_row(base.stdout, "Q1/E")
    assert "emitter contacts" in level
    currents = with_dc(tmp_path / "currents.json", "Q1/E", factor * carried / 1.25)
    run = akelay_cli("check", "current", core, "--pending", PENDING, "--currents", currents)
    assert run.returncode == code, run.stdout + run.stderr
    line = status_of(run.stdout, "pa_core:em:emitter_path")
    assert line.endswith(status) and " emitter contacts, " in line, line
    last = run.stdout.splitlines()[-1]
    if status == "FAIL":
        assert last.startswith("current FAIL pa_core:") and last.endswith("failed: pa_core:em:emitter_path")
    else:
        assert last.startswith("current OPEN pa_core: 13 of 15 items hold")


def test_margin_of_the_pin_file_scales_the_held_current(core, tmp_path):
    base = akelay_cli("check", "current", core, "--pending", PENDING, "--currents", GOOD)
    _, carried, _ = terminal_row(base.stdout, "Q1/E")
    currents = with_dc(tmp_path / "currents.json", "Q1/E", 0.99 * carried / 1.25)
    copy = edited(core, tmp_path, [("current_paths.margin", 1.3, "")])
    run = akelay_cli("check", "current", copy, "--pending", PENDING, "--currents", currents)
    assert run.returncode == 1, run.stdout + run.stderr
    assert status_of(run.stdout, "pa_core:em:emitter_path").endswith("FAIL")


def garbled_edits():
    found = []
    for line in (CASES / "garbled_currents.txt").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, value, word = line.split()
            found.append((key, None if value == "-" else json.loads(value), value == "-", word))
    return found


@pytest.mark.parametrize("key, value, delete, word", garbled_edits(), ids=[edit[0] for edit in garbled_edits()])
def test_garbled_currents_file_cannot_run(core, tmp_path, key, value, delete, word):
    data = json.loads(GOOD.read_text())
    *path, last = key.split(".")
    place = data
    for part in path:
        place = place[part]
    if delete:
        del place[last]
    else:
        place[last] = value
    currents = rewritten(data, tmp_path / "currents.json")
    run = akelay_cli("check", "current", core, "--pending", PENDING, "--currents", currents)
    assert run.returncode == 2, run.stdout + run.stderr
    assert run.stdout == ""
    check_one_line(run)
    assert word in run.stderr


@pytest.mark.parametrize("case, named", [("cut_short.json", "not readable JSON"),
                                         ("generator_not_first.json", "first line"),
                                         ("absent.json", "is missing")])
def test_unreadable_currents_file_cannot_run(core, case, named):
    run = akelay_cli("check", "current", core, "--pending", PENDING, "--currents", CASES / case)
    assert run.returncode == 2, run.stdout + run.stderr
    check_one_line(run)
    assert named in run.stderr


@pytest.mark.parametrize("margin, named", [(None, "gives no margin"), (0.9, "margin 0.9"), ("1.25", "margin")])
def test_pin_file_without_a_good_margin_cannot_run(core, tmp_path, margin, named):
    change = ("current_paths.margin", margin, "") if margin is not None else ("current_paths.margin", DELETE, "")
    copy = edited(core, tmp_path, [change])
    run = akelay_cli("check", "current", copy, "--pending", PENDING, "--currents", GOOD)
    assert run.returncode == 2, run.stdout + run.stderr
    check_one_line(run)
    assert named in run.stderr


def test_without_currents_the_check_prints_no_source(core):
    run = akelay_cli("check", "current", core, "--pending", PENDING)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "currents from" not in run.stdout
    held, _, _ = terminal_row(run.stdout, "Q1/C")
    assert held == pytest.approx(55.57)
