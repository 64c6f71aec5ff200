import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

from akelay import kit, pcell
from conftest import ROOT, akelay_cli, leftovers

CASES = Path(__file__).with_name("cases") / "pcell"
PARAMS = {"w": "5u", "l": "5u"}


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit folder with a two-file PCell library, and a private cache."""
    library = tmp_path / "pdk" / kit.KIT / pcell.PCELL_SOURCES
    shutil.copytree(CASES / "pycell_lib", library)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(pcell, "BUILD", tmp_path / "build")
    monkeypatch.setattr(pcell, "_loaded", {})
    return library


@pytest.fixture
def own_cache(tmp_path, monkeypatch):
    """An empty cache for the real kit."""
    monkeypatch.setattr(pcell, "BUILD", tmp_path / "build")
    monkeypatch.setattr(pcell, "_loaded", {})
    return tmp_path / "build" / "pcell"


def read_request(command):
    return Path(next(arg.split("=", 1)[1] for arg in command if arg.startswith("requests=")))


def fake_klayout(monkeypatch, write, returncode=0, stdout="", stderr=""):
    """Replace the KLayout run by WRITE, called once for every requested variant."""
    calls = []

    def run(command, **options):
        request_file = read_request(command)
        request = json.loads(request_file.read_text())
        temporary = Path(request["tmp"])
        assert temporary.is_dir() and temporary.parent == request_file.parent
        assert request_file.parent.parent == pcell.BUILD / "pcell"
        assert all(options["env"][name] == str(temporary) for name in ("TMPDIR", "TMP", "TEMP"))
        for item in request["cells"]:
            assert Path(item["partial"]).parent == request_file.parent
            write(item)
        calls.append(command)
        return subprocess.CompletedProcess(command, returncode, stdout, stderr)

    monkeypatch.setattr(pcell.shutil, "which", lambda name: name)
    monkeypatch.setattr(pcell.subprocess, "run", run)
    return calls


def gds_bytes(tmp_path, cell_name):
    library = gdstk.Library()
    cell = library.new_cell(cell_name)
    cell.add(gdstk.rectangle((0, 0), (5, 5), layer=36))
    path = tmp_path / "whole.gds"
    library.write_gds(str(path))
    return path.read_bytes()


def kept_run(folder):
    """Files of the one run folder that a failed run leaves in the cache."""
    runs = list(folder.iterdir())
    assert [path.name.startswith(f"run.{os.getpid()}.") for path in runs] == [True]
    return sorted(path.name for path in runs[0].iterdir())


# CACHE KEY
def test_key_follows_kit_version(fake_kit):
    first = pcell.cache_path("cmim", PARAMS)
    assert pcell.cache_path("cmim", PARAMS) == first

    source = fake_kit / "ihp" / "cmim_code.py"
    shutil.copy(CASES / "cmim_code_edited.py", source)
    second = pcell.cache_path("cmim", PARAMS)
    assert second != first
    assert second.parent == first.parent and second.name.startswith("cmim_")

    shutil.copy(CASES / "sg13g2_tech_edited.json", fake_kit / "sg13g2_tech.json")
    assert pcell.cache_path("cmim", PARAMS) not in (first, second)

    shutil.copy(CASES / "pycell_lib" / "ihp" / "cmim_code.py", source)
    shutil.copy(CASES / "pycell_lib" / "sg13g2_tech.json", fake_kit / "sg13g2_tech.json")
    assert pcell.cache_path("cmim", PARAMS) == first


def test_key_follows_name_and_params(fake_kit):
    paths = {pcell.cache_path("cmim", PARAMS), pcell.cache_path("cmim", {"w": "5u", "l": "6u"}),
             pcell.cache_path("rfcmim", PARAMS)}
    assert len(paths) == 3


def test_real_kit_has_version():
    version = pcell.kit_version(kit.kit_root())
    assert len(version) == 12 and version == pcell.kit_version(kit.kit_root())


# MISSING VERSION SOURCE
def test_missing_pcell_library_fails(fake_kit, monkeypatch):
    calls = fake_klayout(monkeypatch, lambda item: pytest.fail("KLayout ran without a kit version"))
    shutil.rmtree(fake_kit)

    with pytest.raises(pcell.PCellError, match="sg13g2_pycell_lib"):
        pcell.cache_path("cmim", PARAMS)
    with pytest.raises(pcell.PCellError, match="kit version"):
        pcell.load("cmim", PARAMS)
    with pytest.raises(pcell.PCellError, match="kit version"):
        pcell.generate([("cmim", PARAMS)])
    assert calls == []


def test_pcell_library_without_python_fails(fake_kit):
    (fake_kit / "ihp" / "cmim_code.py").unlink()
    with pytest.raises(pcell.PCellError, match="kit version"):
        pcell.kit_version(kit.kit_root())


# RUN FOLDER AND PARTIAL FILES
def test_complete_run_is_renamed_into_place(fake_kit, monkeypatch, tmp_path):
    calls = fake_klayout(monkeypatch, lambda item: Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"])))
    cell = pcell.load("cmim", PARAMS)
    path = pcell.cache_path("cmim", PARAMS)

    assert cell.name == path.stem and len(cell.polygons) == 1
    assert len(calls) == 1
    assert [file.name for file in path.parent.iterdir()] == [path.name]


@pytest.mark.parametrize("returncode", [1, -9])
def test_interrupted_run_leaves_no_cache_file(fake_kit, monkeypatch, tmp_path, returncode):
    def write(item):
        Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"])[:100])

    fake_klayout(monkeypatch, write, returncode, stdout="line one\nline two\n")
    with pytest.raises(pcell.PCellError, match=f"exited with {returncode}.*line two") as error:
        pcell.load("cmim", PARAMS)
    assert "\n" not in str(error.value)
    path = pcell.cache_path("cmim", PARAMS)
    assert not path.exists()
    assert kept_run(path.parent) == ["klayout.log", "request.json", "tmp"]
    rerun = next(path.parent.glob("run.*/klayout.log")).read_text().splitlines()[0]
    assert "TMPDIR=" in rerun and rerun.endswith("request.json")


def test_timed_out_run_leaves_no_cache_file(fake_kit, monkeypatch, tmp_path):
    def run(command, **options):
        for item in json.loads(read_request(command).read_text())["cells"]:
            Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"])[:100])
        raise subprocess.TimeoutExpired(command, options["timeout"], output=b"partly\n")

    monkeypatch.setattr(pcell.shutil, "which", lambda name: name)
    monkeypatch.setattr(pcell.subprocess, "run", run)
    with pytest.raises(pcell.PCellError, match="did not finish"):
        pcell.load("cmim", PARAMS)
    path = pcell.cache_path("cmim", PARAMS)
    assert kept_run(path.parent) == ["klayout.log", "request.json", "tmp"]


def test_stale_run_folder_is_never_loaded(fake_kit, monkeypatch, tmp_path):
    # Left by a killed run of a process that had this process's id
    path = pcell.cache_path("cmim", PARAMS)
    stale = path.parent / f"run.{os.getpid()}.0"
    (stale / "tmp").mkdir(parents=True)
    (stale / path.name).write_bytes(gds_bytes(tmp_path, path.stem)[:100])

    # KLayout exits cleanly but writes nothing
    calls = fake_klayout(monkeypatch, lambda item: None)
    with pytest.raises(pcell.PCellError, match="did not make 1 of 1"):
        pcell.load("cmim", PARAMS)
    assert len(calls) == 1 and not path.exists()
    assert f"run.{os.getpid()}.1" in str(read_request(calls[0]))

    # The next good run is the one loaded, and the stale folder is left alone
    fake_klayout(monkeypatch, lambda item: Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"])))
    cell = pcell.load("cmim", PARAMS)
    assert len(cell.polygons) == 1
    assert (stale / path.name).exists()


# REFUSAL OF AN UNUSABLE CACHE
@pytest.mark.parametrize("file", ["build", "build/pcell"])
def test_run_folder_that_cannot_be_made_stops(fake_kit, monkeypatch, tmp_path, file):
    (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / file).write_text("not a folder\n")
    calls = fake_klayout(monkeypatch, lambda item: pytest.fail("KLayout ran without a run folder"))

    with pytest.raises(pcell.PCellError, match="cannot make a KLayout run folder") as error:
        pcell.load("cmim", PARAMS)
    assert "\n" not in str(error.value)
    assert calls == []


@pytest.mark.parametrize("file", ["build", "build/pcell"])
def test_cli_refuses_unusable_cache(monkeypatch, tmp_path, file):
    (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / file).write_text("not a folder\n")
    monkeypatch.setenv("AKELAY_BUILD", str(tmp_path / "build"))

    stem = tmp_path / "mim"
    run = akelay_cli("cell", "mim_array", "--units", 1, "--unit", 5, "--out", stem)
    assert run.returncode == 2
    assert len(run.stderr.splitlines()) == 1 and "cannot make a KLayout run folder" in run.stderr
    assert leftovers(stem) == []


# PRIVATE TEMPORARY FOLDER IN KLAYOUT
def test_klayout_refuses_shared_temporary_folder(tmp_path):
    # TMPDIR names a missing folder, and Python takes TEMP instead. TEMP is kept private to this test,
    # because the kit's library writes into whichever folder Python settles on.
    (tmp_path / "elsewhere").mkdir()
    env = dict(os.environ, KLAYOUT_PATH=str(kit.kit_root() / "libs.tech" / "klayout"),
               TMPDIR=str(tmp_path / "tmp"), TEMP=str(tmp_path / "elsewhere"), TMP=str(tmp_path / "elsewhere"))
    run = subprocess.run(["klayout", "-zz", "-r", str(pcell.SCRIPT), "-rd",
                          f"requests={CASES / 'request_tmp_check.json'}"],
                         cwd=tmp_path, env=env, capture_output=True, text=True, timeout=300)

    assert run.returncode != 0
    assert run.stderr.strip().splitlines() == [
        f"klayout_pcell: the temporary folder is {tmp_path / 'elsewhere'}, not this run's own tmp"]
    assert not (tmp_path / "cmim_tmp_check.gds").exists()


def test_lost_temporary_folder_fails_the_run(own_cache, monkeypatch, tmp_path):
    real_run = subprocess.run
    (tmp_path / "elsewhere").mkdir()

    def run(command, **options):
        shutil.rmtree(read_request(command).parent / "tmp")
        options["env"].update(TEMP=str(tmp_path / "elsewhere"), TMP=str(tmp_path / "elsewhere"))
        return real_run(command, **options)

    monkeypatch.setattr(pcell.subprocess, "run", run)
    with pytest.raises(pcell.PCellError, match="exited with 1 .*temporary folder is .*elsewhere") as error:
        pcell.load("cmim", PARAMS)
    assert "\n" not in str(error.value)
    assert kept_run(own_cache) == ["klayout.log", "request.json"]
    assert [path.name for path in own_cache.glob("*.gds")] == []


# KLAYOUT
def test_klayout_leaves_only_cache_files():
    pcell.load("cmim", PARAMS)
    folder = pcell.BUILD / "pcell"
    assert pcell.cache_path("cmim", PARAMS).is_file()
    assert not [path.name for path in folder.iterdir() if not path.name.endswith(".gds")]


# Each process starts KLayout twice, so that the kit's library loads in both at about the same time.
CONCURRENT = """
import sys, time
from akelay import pcell
start = time.monotonic()
pcell.generate([("cmim", {"w": "6.2u", "l": "6.2u"}), ("cmim", {"w": "7.3u", "l": "7.3u"})])
pcell.generate([("rppd", {"w": "1.1u", "l": "4.4u", "b": 0}), ("cmim", {"w": "8.4u", "l": "8.4u"})])
print(start, time.monotonic())
"""


def test_two_generations_at_once(tmp_path):
    runs = []
    for name in ("first", "second"):
        env = dict(os.environ, AKELAY_BUILD=str(tmp_path / name))
        runs.append(subprocess.Popen([sys.executable, "-c", CONCURRENT], cwd=ROOT, env=env, text=True,
                                     stdout=subprocess.PIPE, stderr=subprocess.PIPE))
    outputs = [run.communicate(timeout=300) for run in runs]

    assert [run.returncode for run in runs] == [0, 0], [error[-2000:] for _, error in outputs]
    (first_start, first_end), (second_start, second_end) = (map(float, out.split()) for out, _ in outputs)
    assert first_start < second_end and second_start < first_end

    first, second = (sorted((tmp_path / name / "pcell").iterdir()) for name in ("first", "second"))
    assert len(first) == 4 and all(path.suffix == ".gds" for path in first)
    assert [path.name for path in first] == [path.name for path in second]
    assert [path.read_bytes() for path in first] == [path.read_bytes() for path in second]
