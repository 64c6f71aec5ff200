"""SG13_dev PCells, run in KLayout and cached as one GDS per parameter set and kit version."""

import hashlib
import json
import os
import shutil
import subprocess
import tempfile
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


def partial_path(path):
    """Name KLayout writes to; it is renamed to PATH only after KLayout has exited cleanly."""
    path = Path(path)
    return path.with_name(f"{path.name}.{os.getpid()}.partial")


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
                                  "path": str(path), "partial": str(partial_path(path))}
    missing = list(missing.values())
    if not missing:
        return
    if shutil.which("klayout") is None:
        raise PCellError("klayout is not on PATH")
    (BUILD / "pcell").mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".json", dir=BUILD / "pcell", delete=False) as handle:
        json.dump({"library": kit.PCELL_LIBRARY, "technology": kit.TECHNOLOGY, "cells": missing}, handle)
        request_file = handle.name
    env = dict(os.environ, KLAYOUT_PATH=str(root / "libs.tech" / "klayout"))

    # A partial file can be left by a killed run of a process with the same id, so it is removed
    # first. Otherwise a clean exit that wrote nothing would rename the old, truncated file into place.
    partials = [Path(item["partial"]) for item in missing]
    try:
        for partial in partials:
            partial.unlink(missing_ok=True)
        try:
            run = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"requests={request_file}"],
                                 env=env, capture_output=True, text=True, timeout=600)
        except subprocess.TimeoutExpired as error:
            raise PCellError(f"KLayout did not finish {len(missing)} PCell(s) in {error.timeout:g} s") from error
        if run.returncode == 0:
            for item in missing:
                if Path(item["partial"]).is_file():
                    os.replace(item["partial"], item["path"])
    finally:
        os.unlink(request_file)
        for partial in partials:
            partial.unlink(missing_ok=True)

    failed = [item["path"] for item in missing if not Path(item["path"]).exists()]
    if run.returncode != 0 or failed:
        raise PCellError(f"KLayout exited with {run.returncode} and did not make {len(failed)} of "
                         f"{len(missing)} PCell(s): {run.stdout[-2000:]} {run.stderr[-2000:]}")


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
