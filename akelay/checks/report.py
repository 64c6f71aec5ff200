"""The current check of a written file set, against the pending list, and its terminal resistances."""

import json
import math
import re
from pathlib import Path

import gdstk

from . import current as paths
from . import simulated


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
        if not (isinstance(name, str) and name.isprintable()):
            raise ValueError(f"cell {paths.short(name)} is not a name")
        if not (isinstance(currents, dict) and currents and isinstance(items, list) and items):
            raise ValueError("currents and items have the wrong types or are empty")
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"{pins} holds no current paths: {error}") from None
    try:
        _validate(data)
    except paths.CurrentError as error:
        raise ReportError(f"{pins}: {error}") from None
    try:
        library = gdstk.read_gds(str(gds))
    except (OSError, RuntimeError) as error:
        raise ReportError(f"{gds} is not a readable GDS file: {error}") from None
    cells = {cell.name: cell for cell in library.cells}
    if name not in cells:
        raise ReportError(f"{gds} has no cell {name}")
    return name, paths.Shapes(cells[name]), data


def _validate(data):
    """Every number of the current paths: currents, required and RMS currents, items and series elements."""
    paths.currents(data["currents"])
    paths.currents(data.get("required", {}), "required current")
    margin = data.get("margin", 1.0)
    if not (paths.number(margin) and margin >= 1):
        raise paths.CurrentError(f"margin {paths.short(margin)} must be a finite number of 1 or more")
    rms = paths.currents(data.get("rms", {}), "RMS current")
    for entry in data["items"]:
        paths.checked(entry)
        if entry.get("rms") and entry["rms"] not in rms:
            raise paths.CurrentError(f"{entry['label']}: no RMS current is given for {entry['rms']}")
    series = data.get("series", {})
    if not isinstance(series, dict):
        raise paths.CurrentError(f"series {paths.short(series)} is not a table of terminals")
    for key, elements in series.items():
        if not (isinstance(key, str) and key.isprintable()):
            raise paths.CurrentError(f"series names a terminal {paths.short(key)}")
        if not (isinstance(elements, list) and elements):
            raise paths.CurrentError(f"series {key} is {paths.short(elements)}, not a list of elements")
        for element in elements:
            paths.checked(element)
            if not paths.positive(element.get("weight")):
                raise paths.CurrentError(f"{element['label']}: weight {paths.short(element.get('weight'))} "
                                         "must be a finite positive number")


# PENDING LIST
def pending_rows(path):
    """Keys of the pending list, first word of every line that is not a comment."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing, so the open items are unknown")
    try:
        text = path.read_text()
    except (OSError, ValueError) as error:
        raise ReportError(f"{path} cannot be read: {error}") from None
    return [line.split()[0] for line in text.splitlines() if line.strip() and not line.lstrip().startswith("#")]


def matches(pattern, name):
    """Only * is special, as in signoff's own rows, and it may stand for nothing."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def own_rows(keys, name):
    """Rows NAME:em:ITEM of this cell, as {key: item pattern}; a row without ITEM covers every item."""
    rows = {}
    for key in keys:
        cell, check, item = (key.split(":", 2) + ["", ""])[:3]
        if check == "em" and matches(cell, name):
            rows[key] = item or "*"
    return rows


def _devices(results, terminal):
    return len({result["device"] for result in results if result["terminal"] == terminal
                and result["device"] is not None}) or 1


def _rms(value, width):
    return f"{value:{width}.3f}" if value is not None else f"{'not given':>{width}s}"


def _simulated(data, path, pins):
    """Held, required and RMS currents from a file of simulated currents, and the lines that name it.

    The pin file's currents are its generator's sizing currents, the required ones times the margin. Only the
    required currents are replaced here, so every level is still held at the margin times them.
    """
    drive = simulated.read(path)
    if "margin" not in data:
        raise ReportError(f"{pins} gives no margin, so the currents of {path} cannot stand in for its own")
    margin = data["margin"]
    terminals = {entry["terminal"] for entry in data["items"]}
    table = simulated.needed(drive, terminals | {entry["rms"] for entry in data["items"] if entry.get("rms")})
    required = {terminal: abs(table[terminal]["dc_ma"]) for terminal in terminals}
    asked = {terminal: margin * value for terminal, value in required.items()}
    rms = {key: entry["rms_ma"] for key, entry in table.items()}

    lines = ["", f"currents from {drive['path']} ({drive['generator']}), the greatest over "
             f"{len(drive['runs'])} runs",
             f"Each level is held at {margin:g} times the DC current of its terminal, the margin of the pin file.",
             "The pin file's own full-drive figures (pin DC, pin RMS) are printed beside them and not used.",
             "", f"{'name':10s} {'pin DC':>9s} {'DC mA':>9s} {'at':16s} {'pin RMS':>9s} {'RMS mA':>9s} at"]
    for key, entry in table.items():
        dc_at = f"{entry['dc_corner']} {entry['dc_carrier_hz'] / 1e9:.3f} GHz"
        rms_at = f"{entry['rms_corner']} {entry['rms_carrier_hz'] / 1e9:.3f} GHz"
        lines.append(f"{key:10s} {_rms(data.get('required', {}).get(key), 9)} {entry['dc_ma']:9.3f} {dc_at:16s} "
                     f"{_rms(data.get('rms', {}).get(key), 9)} {entry['rms_ma']:9.3f} {rms_at}")
    return asked, required, rms, lines


def check(stem, pending, levels=False, currents=None):
    """Printed lines and the verdict (PASS, OPEN or FAIL) of the current check of STEM.

    CURRENTS is a file of simulated full-drive currents (tools/pa_tran_currents.py) that stands in for the
    required currents of the pin file.
    """
    name, shapes, data = load(stem)
    keys = pending_rows(pending)
    rows = own_rows(keys, name)
    asked, required, rms, source = data["currents"], data.get("required", {}), data.get("rms", {}), []
    if currents is not None:
        asked, required, rms, source = _simulated(data, currents, Path(stem).with_suffix(".pins.json"))
    results = paths.judge(paths.evaluate(shapes, data["items"]), asked, rms)
    lines = [f"current check of {name}: DC limits of the process specification, Section 2.15",
             "The mean current is held to these limits.",
             "RMS at full drive is printed and not held, because the specification gives DC limits only.",
             *source,
             "", f"{'terminal':10s} {'asked mA':>9s} {'carried mA':>11s} {'RMS mA':>9s}  limiting level"]
    for terminal, (value, result) in sorted(paths.largest(results).items()):
        lines.append(f"{terminal:10s} {asked[terminal]:9.3f} {value:11.3f} {_rms(rms.get(terminal), 9)}  "
                     f"{result['label']} ({result['level']})")

    lines += ["", "largest DC current per device that the drawn path carries:"]
    for group in sorted({result["group"] for result in results if result["device"] is not None}):
        for terminal, (value, result) in sorted(paths.largest(results, lambda r: r["group"] == group).items()):
            count = _devices(results, terminal)
            need = required.get(terminal)
            text = f"; full drive needs {need / count:.3f} mA" if need is not None else ""
            lines.append(f"  {terminal:8s} {group:18s} {value / count:8.3f} mA ({result['level']}){text}")

    groups = sorted({result["group"] for result in results})
    failing = {group for group in groups
               if not all(result["holds"] for result in results if result["group"] == group)}

    # A block may file some items under a wider row of the pending list, which each of them names. Items of other
    # terminals share their group, so the group opens that way only when every failing level in it is filed.
    filed = {}
    for group in failing:
        named = {result["listed_as"] for result in results if result["group"] == group and not result["holds"]}
        if None not in named and named <= set(keys):
            filed[group] = ", ".join(sorted(named))
    covered = {key: [group for group in groups if matches(pattern, group)] for key, pattern in rows.items()}
    idle = {key for key, under in covered.items() if not set(under) & failing}

    failed, opened, stale = [], [], []
    lines += ["", f"{'item':34s} {'worst level':60s} {'mA':>8s} {'holds mA':>9s} {'RMS mA':>9s}  status"]
    for group in groups:
        members = [result for result in results if result["group"] == group]
        worst = max(members, key=lambda result: result["current_ma"] / max(result["capacity_ma"], 1e-12))
        key = f"{name}:em:{group}"
        listed = [row for row, under in covered.items() if group in under]
        wider = ", ".join(row for row in listed if row != key)
        if group not in failing:
            status = "pass"
            if any(row in idle for row in listed):
                status = f"FAIL (listed under {wider}, but holds)" if wider else \
                    "FAIL (listed in the pending list, but holds)"
                stale.append(key)
        elif listed:
            status = f"OPEN (pending list, {wider})" if wider else "OPEN (pending list)"
            opened.append(key)
        elif group in filed:
            status = f"OPEN (pending list, {filed[group]})"
            opened.append(key)
        else:
            status = "FAIL"
            failed.append(key)
            # name the level that fails the group, not a filed one that may load it more
            unfiled = [result for result in members if not result["holds"] and result["listed_as"] is None]
            worst = max(unfiled or members,
                        key=lambda result: result["current_ma"] / max(result["capacity_ma"], 1e-12))
        lines.append(f"{key:34s} {worst['label'][:60]:60s} {worst['current_ma']:8.3f} "
                     f"{worst['capacity_ma']:9.3f} {_rms(worst['rms_ma'], 9)}  {status}")

    # a row of this cell that matches no item is as wrong as one whose items hold
    unmatched = sorted(key for key, under in covered.items() if not under)
    if unmatched:
        lines.append("")
        lines += [f"{key:34s} FAIL (pending row that names no item of {name})" for key in unmatched]

    if levels:
        lines += ["", f"{'item':34s} {'level':60s} {'mA':>8s} {'holds mA':>9s} {'RMS mA':>9s}"]
        for result in sorted(results, key=lambda result: result["group"]):
            lines.append(f"{name + ':em:' + result['group']:34s} {result['label'][:60]:60s} "
                         f"{result['current_ma']:8.3f} {result['capacity_ma']:9.3f} {_rms(result['rms_ma'], 9)}")

    problems = failed + stale + unmatched
    verdict = "FAIL" if problems else "OPEN" if opened else "PASS"
    holding = len(groups) - len(failed) - len(opened) - len(stale)
    lines += ["", f"current {verdict} {name}: {holding} of {len(groups)} items hold"
              + (f"; open: {', '.join(opened)}" if opened else "")
              + (f"; failed: {', '.join(problems)}" if problems else "")]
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
    # the netlist numbers the devices of a transistor from 0, so a gap would pair them wrongly
    for transistor in {transistor for transistor, _ in devices}:
        last = max(index for name, index in devices if name == transistor)
        missing = [index for index in range(last) if (transistor, index) not in devices]
        if missing:
            raise ReportError(f"{transistor} has wiring for device {last} but none for device {missing[0]}")
    return name, [dict(transistor=transistor, index=index, **values)
                  for (transistor, index), values in sorted(devices.items())]
