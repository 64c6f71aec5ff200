"""The current check of a written file set, against the pending list, and its terminal resistances."""

import json
import math
import re
from pathlib import Path

import gdstk

from . import current as paths


class ReportError(ValueError):
    pass


def load(stem):
    """Layout shapes, cell name and current paths of STEM.gds and STEM.pins.json."""
    stem = Path(stem)
    gds, pins = stem.with_suffix(".gds"), stem.with_suffix(".pins.json")
    for path in (gds, pins):
        if not path.is_file():
            raise ReportError(f"{path} is missing")
    try:
        info = json.loads(pins.read_text())
        name, data = info["cell"], info["current_paths"]
        currents, items = data["currents"], data["items"]
        if not (isinstance(currents, dict) and isinstance(items, list) and items):
            raise ValueError("currents and items have the wrong types or are empty")
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{pins} holds no current paths: {error}") from None
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise ReportError(f"{gds} is not a readable GDS file: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ReportError(f"{gds} has no cell {name}")
    return name, paths.Shapes(cells[name]), data


def pending_keys(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the open items are unknown")
    keys = set()
    for line in path.read_text().splitlines():
        line = line.strip()
        if line and not line.startswith("#"):
            keys.add(line.split()[0])
    return keys


def _devices(results, terminal):
    return len({result["device"] for result in results if result["terminal"] == terminal
                and result["device"] is not None}) or 1


def check(stem, pending):
    """Printed lines and the verdict (PASS, OPEN or FAIL) of the current check of STEM."""
    name, shapes, data = load(stem)
    listed = pending_keys(pending)
    results = paths.judge(paths.evaluate(shapes, data["items"]), data["currents"])
    required = data.get("required", {})
    lines = [f"current check of {name}: DC limits of the process specification, Section 2.15",
             "", f"{'terminal':10s} {'asked mA':>9s} {'carried mA':>11s}  limiting level"]
    for terminal, (value, result) in sorted(paths.largest(results).items()):
        lines.append(f"{terminal:10s} {data['currents'][terminal]:9.3f} {value:11.3f}  "
                     f"{result['label']} ({result['level']})")

    lines += ["", "largest DC current per device that the drawn path carries:"]
    for group in sorted({result["group"] for result in results if result["device"] is not None}):
        for terminal, (value, result) in sorted(paths.largest(results, lambda r: r["group"] == group).items()):
            count = _devices(results, terminal)
            need = required.get(terminal)
            text = f"; full drive needs {need / count:.3f} mA" if need is not None else ""
            lines.append(f"  {terminal:8s} {group:18s} {value / count:8.3f} mA ({result['level']}){text}")

    # a block may file a group under a wider row of the pending list, which it names in the item
    covers = {}
    for entry in data["items"]:
        if entry.get("listed_as"):
            covers[entry["group"]] = entry["listed_as"]
    failed, opened, stale = [], [], []
    groups = sorted({result["group"] for result in results})
    lines += ["", f"{'item':34s} {'worst level':60s} {'mA':>8s} {'holds mA':>9s}  status"]
    for group in groups:
        members = [result for result in results if result["group"] == group]
        worst = max(members, key=lambda result: result["current_ma"] / max(result["capacity_ma"], 1e-12))
        key = f"{name}:em:{group}"
        if all(result["holds"] for result in members):
            status = "pass"
            if key in listed:
                status = "FAIL (listed in the pending list, but holds)"
                stale.append(key)
        elif key in listed:
            status = "OPEN (pending list)"
            opened.append(key)
        elif covers.get(group) in listed:
            status = f"OPEN (pending list, {covers[group]})"
            opened.append(key)
        else:
            status = "FAIL"
            failed.append(key)
        lines.append(f"{key:34s} {worst['label'][:60]:60s} {worst['current_ma']:8.3f} "
                     f"{worst['capacity_ma']:9.3f}  {status}")
    verdict = "FAIL" if failed or stale else "OPEN" if opened else "PASS"
    lines += ["", f"current {verdict} {name}: {len(groups) - len(failed) - len(opened) - len(stale)} of "
              f"{len(groups)} items hold" + (f"; open: {', '.join(opened)}" if opened else "")
              + (f"; failed: {', '.join(failed + stale)}" if failed or stale else "")]
    return lines, verdict


def terminals(stem):
    """Series resistance of every device terminal out to its port, from the drawn layout."""
    name, shapes, data = load(stem)
    series = data.get("series")
    if not series:
        raise ReportError(f"{name} has no terminal wiring in its pin file")
    devices = {}
    for key, elements in series.items():
        match = re.fullmatch(r"(\w+)/([CBE])/(\d+)", key)
        if not match:
            raise ReportError(f"terminal key {key!r} is not TRANSISTOR/TERMINAL/INDEX")
        transistor, terminal, index = match.group(1), match.group(2), int(match.group(3))
        ohm = paths.resistance(shapes, elements)
        if not math.isfinite(ohm):
            raise ReportError(f"{key}: the drawn path is open")
        devices.setdefault((transistor, index), {})[terminal] = ohm
    for key, values in devices.items():
        if set(values) != {"C", "B", "E"}:
            raise ReportError(f"{key[0]} device {key[1]} lacks a terminal: {sorted(values)}")
    return name, [dict(transistor=transistor, index=index, **values)
                  for (transistor, index), values in sorted(devices.items())]
