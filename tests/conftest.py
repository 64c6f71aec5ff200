import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from akelay import pcell  # noqa: E402

STEM_SUFFIXES = (".gds", ".spice", ".pins.json")
_saved = {}


# PCELL CACHE
# One cache folder outside build/ serves the whole run, in this process and in every CLI call.
# Each PCell variant is then made by KLayout once per run, and the project's build/pcell is left alone.
# PCells that make gds has already made are copied in, because each new variant costs a KLayout run of
# about 5 s and the two blocks use about eighty of them.
def pytest_configure(config):
    build = Path(tempfile.mkdtemp(prefix="akelay_build_"))
    made = sorted((ROOT / "build" / "pcell").glob("*.gds"))
    if made:
        (build / "pcell").mkdir()
        for path in made:
            shutil.copyfile(path, build / "pcell" / path.name)
    _saved.update(build=build, pcell=pcell.BUILD, env=os.environ.get("AKELAY_BUILD"))
    pcell.BUILD = build
    os.environ["AKELAY_BUILD"] = str(build)


def pytest_unconfigure(config):
    if not _saved:
        return
    pcell.BUILD = _saved["pcell"]
    if _saved["env"] is None:
        os.environ.pop("AKELAY_BUILD", None)
    else:
        os.environ["AKELAY_BUILD"] = _saved["env"]
    shutil.rmtree(_saved["build"], ignore_errors=True)


# FILE SETS AND THE COMMAND LINE
def file_set(stem):
    stem = Path(stem)
    return [stem.with_suffix(suffix) for suffix in STEM_SUFFIXES]


def leftovers(stem):
    return [path.name for path in file_set(stem) if path.exists()]


def akelay_cli(*args):
    return subprocess.run([sys.executable, "-m", "akelay", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=300)


@pytest.fixture
def small_cell_stem(tmp_path):
    """File set of a hand-drawn cell with one pinned port and a loose substrate, made without KLayout."""
    from akelay import Cell, kit

    cell = Cell("blk", ["A", "SUB"])
    cell.unpinned.add("SUB")
    cell.rect(kit.METAL1, ((0, 0), (2, 2)))
    cell.pin("A", "Metal1", ((0, 0), (1, 2)))
    cell.device("R1 A SUB 1k")
    stem = tmp_path / "blk"
    cell.write(stem)
    return stem


# CASE FILES
def put_case(case, destination):
    shutil.copyfile(CASES / case, destination)
    return destination


# BLOCKS
# Each built once for the run, for the tests that check its current paths and rings
def built_block(tmp_path_factory, name):
    stem = tmp_path_factory.mktemp(name) / name
    built = akelay_cli("block", name, "--out", stem)
    assert built.returncode == 0, built.stderr
    return stem


@pytest.fixture(scope="session")
def core(tmp_path_factory):
    return built_block(tmp_path_factory, "pa_core")


@pytest.fixture(scope="session")
def bias_layout(tmp_path_factory):
    return built_block(tmp_path_factory, "bias_gen")
