"""SG13_dev PCells, run in KLayout and cached as one GDS per parameter set and kit version."""

import hashlib
import itertools
import json
import os
import shlex
import shutil
import subprocess
from pathlib import Path

import gdstk

from . import kit

BUILD = Path(os.environ.get("AKELAY_BUILD", "build"))
SCRIPT = Path(__file__).with_name("klayout_pcell.py")
PCELL_SOURCES = Path("libs.tech/klayout/python/sg13g2_pycell_lib")

_loaded = {}


class PCellError(RuntimeError):
    pass


def _value(value):
    """Lengths go to the PCell as strings ('5u'); counts such as Nx must stay integers."""
    if isinstance(value, bool):
        raise PCellError(f"PCell parameter {value!r} is not a length or a count")
    return value if isinstance(value, int) else str(value)


def kit_version(root):
    """Hash of the kit's PCell library sources, which decide every shape a PCell draws."""
    library = Path(root) / PCELL_SOURCES
    files = sorted(path for path in library.rglob("*") if path.is_file() and path.suffix in (".py", ".json"))
    if not any(path.suffix == ".py" for path in files):
        raise PCellError(f"no PCell library sources (*.py) under {library}; "
                         "the PCell cache can't be keyed to the kit version")
    digest = hashlib.sha1()
    try:
        for path in files:
            data = path.read_bytes()
            digest.update(f"{path.relative_to(library).as_posix()}\0{len(data)}\0".encode())
            digest.update(data)
    except OSError as error:
        raise PCellError(f"cannot read the kit's PCell library: {error}") from error
    return digest.hexdigest()[:12]


def _key(name, params, version):
    text = json.dumps([name, sorted(params.items()), version])
    return f"{name}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


def _cache_path(name, params, version):
    return BUILD / "pcell" / f"{_key(name, params, version)}.gds"


def cache_path(name, params, kit_name=kit.KIT):
    return _cache_path(name, params, kit_version(kit.kit_root(kit_name)))


def _run_folder():
    """A new folder under the cache for one KLayout run, holding its request, log and private TMPDIR."""
    cache = BUILD / "pcell"
    try:
        cache.mkdir(parents=True, exist_ok=True)
        for number in itertools.count():
            folder = cache / f"run.{os.getpid()}.{number}"
            try:
                folder.mkdir()
            except FileExistsError:
                continue
            (folder / "tmp").mkdir()
            return folder.absolute()
    except OSError as error:
        raise PCellError(f"cannot make a KLayout run folder under {cache}: {error.strerror or error}") from error


def _text(output):
    if output is None:
        return ""
    return output.decode(errors="replace") if isinstance(output, bytes) else output


def _last_line(*outputs):
    for output in outputs:
        lines = [line.strip() for line in _text(output).splitlines() if line.strip()]
        if lines:
            return lines[-1]
    return "no output"


def _keep_failed(folder, rerun, stdout, stderr):
    """Leave the request, KLayout's log and tmp/ for a rerun by hand, but no half-written GDS."""
    for partial in folder.glob("*.gds"):
        partial.unlink()
    (folder / "klayout.log").write_text(f"{rerun}\n\n{_text(stdout)}\n{_text(stderr)}")


def generate(requests, kit_name=kit.KIT):
    """Make the GDS of every (name, params) not yet cached, in one KLayout run."""
    root = kit.kit_root(kit_name)
    version = kit_version(root)
    missing = {}
    for name, params in requests:
        params = {key: _value(value) for key, value in params.items()}
        path = _cache_path(name, params, version)
        if not path.exists():
            missing[str(path)] = {"name": name, "params": params, "cell": _key(name, params, version),
                                  "path": str(path)}
    missing = list(missing.values())
    if not missing:
        return
    if shutil.which("klayout") is None:
        raise PCellError("klayout is not on PATH")

    # RUN FOLDER
    # The kit's PCell library writes its preprocessed modules under fixed names into the temporary
    # folder and removes them again, so KLayout runs that share a temporary folder break each other.
    folder = _run_folder()
    temporary = folder / "tmp"
    for item in missing:
        item["partial"] = str(folder / f"{item['cell']}.gds")
    request_file = folder / "request.json"
    try:
        request_file.write_text(json.dumps({"library": kit.PCELL_LIBRARY, "technology": kit.TECHNOLOGY,
                                            "tmp": str(temporary), "cells": missing}))
    except OSError as error:
        raise PCellError(f"cannot write {request_file}: {error.strerror or error}") from error
    env = dict(os.environ, KLAYOUT_PATH=str(root / "libs.tech" / "klayout"),
               TMPDIR=str(temporary), TMP=str(temporary), TEMP=str(temporary))

    # KLAYOUT
    command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"requests={request_file}"]
    rerun = shlex.join([f"{name}={env[name]}" for name in ("KLAYOUT_PATH", "TMPDIR", "TMP", "TEMP")] + command)
    try:
        run = subprocess.run(command, env=env, capture_output=True, text=True, timeout=600)
    except subprocess.TimeoutExpired as error:
        _keep_failed(folder, rerun, error.stdout, error.stderr)
        raise PCellError(f"KLayout did not finish {len(missing)} PCell(s) in {error.timeout:g} s "
                         f"(run kept in {folder})") from error
    if run.returncode == 0:
        for item in missing:
            if Path(item["partial"]).is_file():
                os.replace(item["partial"], item["path"])

    # CLEAN-UP
    # A failed run keeps its folder, because the request file and the log repeat the failure by hand.
    failed = [item["path"] for item in missing if not Path(item["path"]).exists()]
    if run.returncode != 0 or failed:
        _keep_failed(folder, rerun, run.stdout, run.stderr)
        raise PCellError(f"KLayout exited with {run.returncode} and did not make {len(failed)} of "
                         f"{len(missing)} PCell(s): {_last_line(run.stderr, run.stdout)} (run kept in {folder})")
    shutil.rmtree(folder)


def load(name, params, kit_name=kit.KIT):
    """The gdstk cell of one PCell variant, shared by every caller in this process."""
    params = {key: _value(value) for key, value in params.items()}
    path = cache_path(name, params, kit_name)
    if str(path) in _loaded:
        return _loaded[str(path)]
    generate([(name, params)], kit_name)
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise PCellError(f"{path} holds {len(tops)} top cells")
    _loaded[str(path)] = tops[0]
    return tops[0]
