"""Full-drive terminal currents of a simulation, as tools/pa_tran_currents.py writes them."""

import json
from pathlib import Path

from . import current as paths

WHERE = ("dc_corner", "dc_run", "rms_corner", "rms_run")


def read(path):
    """The file's generator line, runs and currents; a CurrentError names the first thing that is wrong."""
    path = Path(path)
    if not path.is_file():
        raise paths.CurrentError(f"currents file {path} is missing")
    try:
        text = path.read_text()
        data = json.loads(text)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise paths.CurrentError(f"currents file {path} is not readable JSON: {error}") from None

    # The generator stands on the first line, as in every generated file that we commit
    first = text.splitlines()[0] if text else ""
    if not (isinstance(data, dict) and first.startswith('{"generator": ') and _name(data.get("generator"))):
        raise paths.CurrentError(f"currents file {path} does not name its generator on its first line")
    runs = data.get("runs")
    if not (isinstance(runs, list) and runs and all(map(_name, runs))):
        raise paths.CurrentError(f"currents file {path} names no runs")
    table = data.get("currents_full")
    if not (isinstance(table, dict) and table):
        raise paths.CurrentError(f"currents file {path} holds no currents_full")

    for name, entry in table.items():
        if not isinstance(entry, dict):
            raise paths.CurrentError(f"currents file {path}: {name} is {paths.short(entry)}, not a table")
        if not (paths.number(entry.get("dc_ma")) and entry["dc_ma"] != 0):
            raise paths.CurrentError(f"currents file {path}: dc_ma of {name} is {paths.short(entry.get('dc_ma'))}, "
                                     "not a finite nonzero number of mA")
        if not paths.positive(entry.get("rms_ma")):
            raise paths.CurrentError(f"currents file {path}: rms_ma of {name} is "
                                     f"{paths.short(entry.get('rms_ma'))}, not a finite positive number of mA")
        for key in ("dc_carrier_hz", "rms_carrier_hz"):
            if not paths.positive(entry.get(key)):
                raise paths.CurrentError(f"currents file {path}: {key} of {name} is garbled")
        for key in WHERE:
            if not _name(entry.get(key)):
                raise paths.CurrentError(f"currents file {path}: {key} of {name} is garbled")
    return {"path": str(path), "generator": data["generator"], "runs": runs, "currents": table}


def needed(drive, names):
    """The entries of NAMES; a name that the file lacks makes it incomplete."""
    missing = sorted(set(names) - set(drive["currents"]))
    if missing:
        raise paths.CurrentError(f"currents file {drive['path']} is incomplete: no {', '.join(missing)}")
    return {name: drive["currents"][name] for name in sorted(set(names))}


def _name(value):
    return isinstance(value, str) and bool(value.strip()) and value.isprintable()
