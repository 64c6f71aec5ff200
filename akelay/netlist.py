import json
import math
import re
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

TERMINALS = ("C", "B", "E")
TRANSISTOR_OF_BASE = {"b1": "Q1", "vb2": "Q2"}
TRANSISTORS = ("Q1", "Q2")
MODEL = "npn13g2v"
GLOBAL_NODES = {"0"}
COMMAND = "python -m akelay netlist series"


class NetlistError(ValueError):
    pass


@dataclass
class Subckt:
    name: str
    ports: list
    parameters: list
    body: list


@dataclass
class Device:
    name: str
    nodes: list        # C, B, E, substrate
    model: str
    parameters: list
    transistor: str
    index: int


# READING
def logical_lines(text):
    """Lines with comments removed and continuation lines joined to the line they continue."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation line with no line before it: {raw.strip()}")
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def parse(text):
    """Subcircuit definitions by lower-case name, and the logical lines outside them, as token lists."""
    definitions, outside, current = {}, [], None
    for line in logical_lines(text):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt in {current.name}: {line}")
            if len(tokens) < 2:
                raise NetlistError(f"unparsed line: {line}")
            current = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t],
                             [t for t in tokens[2:] if "=" in t], [])
            definitions[tokens[1].lower()] = current
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f".ends without .subckt: {line}")
            current = None
        elif current is not None:
            current.body.append(tokens)
        else:
            outside.append(tokens)
    if current is not None:
        raise NetlistError(f"no .ends for .subckt {current.name}")
    return definitions, outside


def element_nodes(tokens):
    """Node positions of one element line, as indices into tokens."""
    kind = tokens[0][0].upper()
    positional = [i for i, token in enumerate(tokens) if i > 0 and "=" not in token]
    if kind == "X" and len(positional) >= 2:
        return positional[:-1]
    if kind in "RCLVI" and len(positional) >= 3:
        return positional[:2]
    raise NetlistError(f"unparsed element line: {' '.join(tokens)}")


# FLATTENING
def flatten(definitions, name, prefix="", mapping=None, calling=()):
    """Body of one subcircuit with every subcircuit of the same file expanded in place."""
    if name.lower() not in definitions:
        raise NetlistError(f"no .subckt {name} in the netlist")
    if name.lower() in calling:
        raise NetlistError(f"subcircuit {name} calls itself through {' '.join(calling)}")
    subckt = definitions[name.lower()]
    mapping = mapping or {port.lower(): port for port in subckt.ports}
    lines = []
    for tokens in subckt.body:
        if tokens[0].startswith("."):
            raise NetlistError(f"unsupported line inside .subckt {subckt.name}: {' '.join(tokens)}")
        positions = element_nodes(tokens)
        nets = {}
        for i in positions:
            net = tokens[i]
            if net.lower() in GLOBAL_NODES:
                nets[i] = net
            else:
                nets[i] = mapping.get(net.lower(), f"{prefix}{net}")
        target = tokens[positions[-1] + 1].lower() if tokens[0][0].upper() == "X" else None
        if target in definitions:
            child = definitions[target]
            if child.parameters or any("=" in token for token in tokens[1:]):
                raise NetlistError(f"parameters of subcircuit {child.name} are not supported: {' '.join(tokens)}")
            if len(positions) != len(child.ports):
                raise NetlistError(f"{len(positions)} nodes for the {len(child.ports)} ports of {child.name}: "
                                   f"{' '.join(tokens)}")
            child_mapping = {port.lower(): nets[i] for port, i in zip(child.ports, positions)}
            lines += flatten(definitions, target, f"{prefix}{tokens[0][1:]}_", child_mapping,
                             (*calling, name.lower()))
        else:
            renamed = list(tokens)
            renamed[0] = f"{tokens[0][0]}{prefix}{tokens[0][1:]}" if prefix else tokens[0]
            for i, net in nets.items():
                renamed[i] = net
            lines.append(renamed)
    return lines


# HBT DEVICES
def find_devices(body):
    """The npn13G2v calls of a flat body, grouped into Q1 and Q2 by base net and numbered in file order."""
    devices, found = [], dict.fromkeys(TRANSISTORS, 0)
    for tokens in body:
        if not any("npn13g2" in token.lower() for token in tokens):
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if tokens[0][0].upper() != "X" or len(positional) != 5 or positional[4].lower() != MODEL:
            raise NetlistError(f"unparsed device line: {' '.join(tokens)}")
        base = positional[1].lower()
        if base not in TRANSISTOR_OF_BASE:
            raise NetlistError(f"base net {positional[1]} is neither B1 nor VB2: {' '.join(tokens)}")
        transistor = TRANSISTOR_OF_BASE[base]
        devices.append(Device(tokens[0], positional[:4], positional[4], [t for t in tokens[1:] if "=" in t],
                              transistor, found[transistor]))
        found[transistor] += 1

    for transistor, count in found.items():
        if count == 0:
            raise NetlistError(f"{transistor} has no npn13G2v device")
        nets = {tuple(net.lower() for net in device.nodes) for device in devices if device.transistor == transistor}
        if len(nets) != 1:
            raise NetlistError(f"the devices of {transistor} do not share their nets: {sorted(nets)}")
    return devices


def all_nodes(ports, body):
    nodes = {port.lower() for port in ports}
    for tokens in body:
        nodes.update(tokens[i].lower() for i in element_nodes(tokens))
    return nodes


def with_series(ports, body, series):
    """A copy of a flat body with one element in series with each C, B and E terminal of every device.

    series(device, terminal, net, node) returns the element line that joins net to the new node.
    """
    devices = find_devices(body)
    by_name = {device.name: device for device in devices}
    taken = all_nodes(ports, body)
    lines = []
    for tokens in body:
        device = by_name.get(tokens[0])
        if device is None:
            lines.append(" ".join(tokens))
            continue
        nodes = list(device.nodes)
        added = []
        for position, terminal in enumerate(TERMINALS):
            node = f"{device.transistor}_{device.index}_{terminal}".lower()
            if node in taken:
                raise NetlistError(f"node {node} already exists in the netlist")
            added.append(series(device, terminal, nodes[position], node))
            nodes[position] = node
        lines.append(" ".join([device.name, *nodes, device.model, *device.parameters]))
        lines += added
    return devices, lines


# TERMINAL RESISTANCES
def load_resistances(text, source="the resistance file"):
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise NetlistError(f"{source} is not JSON: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("generator"), str):
        raise NetlistError(f"{source} has no 'generator' string")
    entries = data.get("devices")
    if not isinstance(entries, list):
        raise NetlistError(f"{source} has no 'devices' list")

    values = {}
    for entry in entries:
        if not isinstance(entry, dict):
            raise NetlistError(f"{source}: device entry {entry!r} is not an object")
        transistor, index = entry.get("transistor"), entry.get("index")
        if transistor not in TRANSISTORS or type(index) is not int or index < 0:
            raise NetlistError(f"{source}: entry {entry!r} needs transistor Q1 or Q2 and an index of 0 or more")
        if (transistor, index) in values:
            raise NetlistError(f"{source}: {transistor} index {index} is given twice")
        extra = set(entry) - {"transistor", "index", *TERMINALS}
        if extra:
            raise NetlistError(f"{source}: {transistor} index {index} has unknown keys {sorted(extra)}")
        ohms = {}
        for terminal in TERMINALS:
            value = entry.get(terminal)
            if value is None:
                raise NetlistError(f"{source}: {transistor} index {index} has no {terminal} value")
            if type(value) not in (int, float) or not math.isfinite(value) or value < 0:
                raise NetlistError(f"{source}: {transistor} index {index} {terminal} = {value!r} "
                                   "is not a finite value of 0 ohm or more")
            ohms[terminal] = float(value)
        values[(transistor, index)] = ohms

    # indices of a transistor run from 0 without a gap
    for transistor in TRANSISTORS:
        indices = sorted(index for name, index in values if name == transistor)
        if not indices:
            raise NetlistError(f"{source}: no entry for {transistor}")
        for index in range(indices[-1]):
            if (transistor, index) not in values:
                raise NetlistError(f"{source}: no entry for {transistor} index {index}")
    return data["generator"], values


def match_resistances(devices, values):
    """Every device found has exactly one entry of the resistance file, and every entry has its device."""
    for transistor in TRANSISTORS:
        found = sorted(device.index for device in devices if device.transistor == transistor)
        given = sorted(index for name, index in values if name == transistor)
        if found != given:
            plural = "" if len(found) == 1 else "s"
            raise NetlistError(f"{transistor} has {len(found)} npn13G2v device{plural} in the netlist and "
                               f"{len(given)} in the resistance file")


# SERIES COPY
def series_netlist(text, values, title):
    definitions, outside = parse(text)
    if "pa_core" not in definitions:
        raise NetlistError("no .subckt pa_core in the netlist")
    core = definitions["pa_core"]

    def resistor(device, terminal, net, node):
        return f"RS{node} {net} {node} {values[(device.transistor, device.index)][terminal]!r}"

    match_resistances(find_devices(core.body), values)
    _, body = with_series(core.ports, core.body, resistor)
    names = Counter(line.split()[0].lower() for line in body)
    repeated = sorted(name for name, count in names.items() if count > 1)
    if repeated:
        raise NetlistError(f"element names used twice in pa_core: {' '.join(repeated)}")

    lines = [f"* {title}"]
    lines += [" ".join(tokens) for tokens in outside]
    for key, subckt in definitions.items():
        lines.append(" ".join([".subckt", subckt.name, *subckt.ports, *subckt.parameters]))
        lines += body if key == "pa_core" else [" ".join(tokens) for tokens in subckt.body]
        lines.append(f".ends {subckt.name}")
    return "\n".join(lines) + "\n"


def read_text(path):
    try:
        return Path(path).read_text()
    except UnicodeDecodeError:
        raise NetlistError(f"{path} is not a text file") from None


def write_series(netlist, resistances, out):
    """Write the series copy of NETLIST to OUT and return the number of resistors added."""
    netlist, resistances = Path(netlist), Path(resistances)
    generator, values = load_resistances(read_text(resistances), str(resistances))
    title = (f"pa_core with series resistors at every npn13G2v terminal, written by {COMMAND} "
             f"from {netlist.name} and {resistances.name} ({generator})")
    text = series_netlist(read_text(netlist), values, title)
    Path(out).write_text(text)
    return len(TERMINALS) * len(values)
