"""SG13_dev PCells, run in KLayout and cached as one GDS per parameter set."""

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

_loaded = {}


class PCellError(RuntimeError):
    pass


def _value(value):
    """Lengths go to the PCell as strings ('5u'); counts such as Nx must stay integers."""
    if isinstance(value, bool):
        raise PCellError(f"PCell parameter {value!r} is not a length or a count")
    return value if isinstance(value, int) else str(value)


def _key(name, params):
    text = json.dumps([name, sorted(params.items())])
    return f"{name}_{hashlib.sha1(text.encode()).hexdigest()[:10]}"


def cache_path(name, params):
    return BUILD / "pcell" / f"{_key(name, params)}.gds"


def generate(requests, kit_name=kit.KIT):
    """Make the GDS of every (name, params) not yet cached, in one KLayout run."""
    root = kit.kit_root(kit_name)
    missing = []
    for name, params in requests:
        params = {key: _value(value) for key, value in params.items()}
        path = cache_path(name, params)
        if not path.exists():
            missing.append({"name": name, "params": params, "cell": _key(name, params), "path": str(path)})
    if not missing:
        return
    if shutil.which("klayout") is None:
        raise PCellError("klayout is not on PATH")
    (BUILD / "pcell").mkdir(parents=True, exist_ok=True)
    with tempfile.NamedTemporaryFile("w", suffix=".json", dir=BUILD / "pcell", delete=False) as handle:
        json.dump({"library": kit.PCELL_LIBRARY, "technology": kit.TECHNOLOGY, "cells": missing}, handle)
        request_file = handle.name
    env = dict(os.environ, KLAYOUT_PATH=str(root / "libs.tech" / "klayout"))
    try:
        run = subprocess.run(["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"requests={request_file}"],
                             env=env, capture_output=True, text=True, timeout=600)
    finally:
        os.unlink(request_file)
    failed = [item["path"] for item in missing if not Path(item["path"]).exists()]
    if run.returncode != 0 or failed:
        raise PCellError(f"KLayout could not make {len(failed)} PCell(s): {run.stdout[-2000:]} {run.stderr[-2000:]}")


def load(name, params, kit_name=kit.KIT):
    """The gdstk cell of one PCell variant, shared by every caller in this process."""
    params = {key: _value(value) for key, value in params.items()}
    path = cache_path(name, params)
    if str(path) in _loaded:
        return _loaded[str(path)]
    generate([(name, params)], kit_name)
    library = gdstk.read_gds(str(path))
    tops = library.top_level()
    if len(tops) != 1:
        raise PCellError(f"{path} holds {len(tops)} top cells")
    _loaded[str(path)] = tops[0]
    return tops[0]
