import json
import shutil
import subprocess
from pathlib import Path

import gdstk
import pytest

from akelay import kit, pcell

PARAMS = {"w": "5u", "l": "5u"}


@pytest.fixture
def fake_kit(tmp_path, monkeypatch):
    """A kit folder with a two-file PCell library, and a private cache."""
    library = tmp_path / "pdk" / kit.KIT / pcell.PCELL_SOURCES
    (library / "ihp").mkdir(parents=True)
    (library / "ihp" / "cmim_code.py").write_text("w_min = 1.14\n")
    (library / "sg13g2_tech.json").write_text('{"grid": 0.005}\n')
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setattr(pcell, "BUILD", tmp_path / "build")
    monkeypatch.setattr(pcell, "_loaded", {})
    return library


def fake_klayout(monkeypatch, write, returncode=0):
    """Replace the KLayout run by WRITE, called once for every requested variant."""
    calls = []

    def run(command, **options):
        request = next(arg.split("=", 1)[1] for arg in command if arg.startswith("requests="))
        for item in json.loads(Path(request).read_text())["cells"]:
            write(item)
        calls.append(command)
        return subprocess.CompletedProcess(command, returncode, "", "")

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


# CACHE KEY
def test_key_follows_kit_version(fake_kit):
    first = pcell.cache_path("cmim", PARAMS)
    assert pcell.cache_path("cmim", PARAMS) == first

    source = fake_kit / "ihp" / "cmim_code.py"
    source.write_text("w_min = 1.15\n")
    second = pcell.cache_path("cmim", PARAMS)
    assert second != first
    assert second.parent == first.parent and second.name.startswith("cmim_")

    (fake_kit / "sg13g2_tech.json").write_text('{"grid": 0.001}\n')
    assert pcell.cache_path("cmim", PARAMS) not in (first, second)

    source.write_text("w_min = 1.14\n")
    (fake_kit / "sg13g2_tech.json").write_text('{"grid": 0.005}\n')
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


# PARTIAL FILES
def test_complete_run_is_renamed_into_place(fake_kit, monkeypatch, tmp_path):
    def write(item):
        assert not item["partial"].endswith(".gds")
        Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"]))

    calls = fake_klayout(monkeypatch, write)
    cell = pcell.load("cmim", PARAMS)
    path = pcell.cache_path("cmim", PARAMS)

    assert cell.name == path.stem and len(cell.polygons) == 1
    assert len(calls) == 1
    assert [file.name for file in path.parent.iterdir()] == [path.name]


@pytest.mark.parametrize("returncode", [1, -9])
def test_interrupted_run_leaves_no_cache_file(fake_kit, monkeypatch, tmp_path, returncode):
    def write(item):
        Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"])[:100])

    fake_klayout(monkeypatch, write, returncode)
    with pytest.raises(pcell.PCellError, match=f"exited with {returncode}"):
        pcell.load("cmim", PARAMS)
    path = pcell.cache_path("cmim", PARAMS)
    assert not path.exists()
    assert list(path.parent.iterdir()) == []


def test_timed_out_run_leaves_no_cache_file(fake_kit, monkeypatch, tmp_path):
    def run(command, **options):
        request = next(arg.split("=", 1)[1] for arg in command if arg.startswith("requests="))
        for item in json.loads(Path(request).read_text())["cells"]:
            Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"])[:100])
        raise subprocess.TimeoutExpired(command, options["timeout"])

    monkeypatch.setattr(pcell.shutil, "which", lambda name: name)
    monkeypatch.setattr(pcell.subprocess, "run", run)
    with pytest.raises(pcell.PCellError, match="did not finish"):
        pcell.load("cmim", PARAMS)
    path = pcell.cache_path("cmim", PARAMS)
    assert list(path.parent.iterdir()) == []


def test_half_written_partial_is_never_loaded(fake_kit, monkeypatch, tmp_path):
    # Left by a killed run under exactly the name this process will use
    path = pcell.cache_path("cmim", PARAMS)
    path.parent.mkdir(parents=True)
    partial = pcell.partial_path(path)
    partial.write_bytes(gds_bytes(tmp_path, path.stem)[:100])
    stale = path.with_name(f"{path.name}.1.partial")
    stale.write_bytes(gds_bytes(tmp_path, path.stem)[:100])

    # KLayout exits cleanly but writes nothing
    calls = fake_klayout(monkeypatch, lambda item: None)
    with pytest.raises(pcell.PCellError, match="did not make 1 of 1"):
        pcell.load("cmim", PARAMS)
    assert len(calls) == 1
    assert not path.exists() and not partial.exists()

    # The next good run is the one loaded, and another process's partial file is left alone
    fake_klayout(monkeypatch, lambda item: Path(item["partial"]).write_bytes(gds_bytes(tmp_path, item["cell"])))
    cell = pcell.load("cmim", PARAMS)
    assert len(cell.polygons) == 1
    assert stale.exists()


# KLAYOUT
def test_klayout_leaves_only_cache_files():
    pcell.load("cmim", PARAMS)
    folder = pcell.BUILD / "pcell"
    assert pcell.cache_path("cmim", PARAMS).is_file()
    assert not [path.name for path in folder.iterdir() if not path.name.endswith(".gds")]
