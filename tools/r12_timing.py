#!/usr/bin/env python3

import argparse
import collections
import datetime
import hashlib
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PORTS = ["B1", "VB2", "RFOUT", "VPA", "GND"]
NPN_MODELS = {"npn13g2", "npn13g2l", "npn13g2v"}
POUT_LIMIT_DB = 0.2
CURRENT_LIMIT_PCT = 2.0


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[;$]", " " + line, maxsplit=1)[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line:
            lines.append(line)
    return lines


def subckt_definitions(lines):
    definitions, name = {}, None
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            name = tokens[1].lower()
            definitions[name] = ([token for token in tokens[2:] if "=" not in token], [])
        elif keyword == ".ends":
            name = None
        elif name:
            definitions[name][1].append(tokens)
    return definitions


def count_elements(definitions, name):
    """Leaf elements of one subcircuit, with the subcircuits defined in the same file expanded."""
    ports, body = definitions[name]
    counts = collections.Counter()
    nodes = {port.lower() for port in ports}
    inner_nodes = 0
    for tokens in body:
        kind = tokens[0][0].upper()
        positional = [token.lower() for token in tokens[1:] if "=" not in token]
        if kind == "X":
            target = positional[-1]
            nodes.update(positional[:-1])
            if target in definitions:
                child_counts, child_nodes = count_elements(definitions, target)
                counts.update(child_counts)
                counts["X, local subcircuit"] += 1
                inner_nodes += child_nodes - len(definitions[target][0])
            elif target in NPN_MODELS:
                counts["X, npn"] += 1
            elif target == "cap_cmim":
                counts["X, MIM (cap_cmim)"] += 1
            else:
                counts[f"X, {target}"] += 1
        elif kind in "RCLQDM":
            nodes.update(positional[:2] if kind in "RCL" else positional[:-1])
            counts[{"R": "resistor", "C": "capacitor"}.get(kind, kind)] += 1
        else:
            raise SystemExit(f"unknown element {tokens[0]} in {name}: {' '.join(tokens)}")
    return counts, len(nodes) + inner_nodes


def prepare(run_dir, netlist, periods, steps):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SystemExit("PDK_ROOT is not set")
    shutil.copy(Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", run_dir)
    deck = (ROOT / "benches/r12_tran.sp").read_text()
    for name, value in (("periods", periods), ("steps_per_period", steps)):
        deck, replaced = re.subn(rf"^let {name} = \d+$", f"let {name} = {value}", deck, flags=re.M)
        if replaced != 1:
            raise SystemExit(f"no single 'let {name}' line in benches/r12_tran.sp")
    (run_dir / "r12_tran.sp").write_text(deck)
    shutil.copy(ROOT / "benches/pa_network_q40.inc", run_dir)
    shutil.copy(netlist, run_dir / "pa_core.spice")


def run(run_dir):
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", "r12_tran.sp"], cwd=run_dir, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    process_seconds = time.monotonic() - started
    (run_dir / "ngspice.log").write_text(result.stdout)
    if result.returncode != 0:
        raise SystemExit(f"ngspice failed ({result.returncode}), see {run_dir / 'ngspice.log'}")
    return result.stdout, process_seconds


def figure(log, pattern):
    match = re.search(pattern, log)
    if not match:
        raise SystemExit(f"no match for {pattern!r} in the ngspice log")
    return float(match.group(1))


def fourier_pout_dbm(log, load_ohms=50.0):
    """Output power from the fundamental row of ngspice's fourier table."""
    table = log.split("Fourier analysis for v(out)", 1)
    if len(table) != 2:
        raise SystemExit("no fourier table for v(out) in the ngspice log")
    match = re.search(r"^\s*1\s+\S+\s+(\S+)\s", table[1], re.M)
    if not match:
        raise SystemExit("no fundamental row in the fourier table")
    try:
        magnitude = float(match.group(1))
    except ValueError:
        raise SystemExit(f"fundamental magnitude {match.group(1)!r} is not a number")
    if not magnitude > 0:
        raise SystemExit(f"fundamental magnitude {magnitude} V is not positive")
    return 10 * math.log10(magnitude ** 2 / (2 * load_ohms) / 1e-3)


def measure(netlist, label, periods, steps):
    definitions = subckt_definitions(logical_lines(netlist.read_text()))
    if "pa_core" not in definitions:
        raise SystemExit(f"no .subckt pa_core in {netlist}")
    ports = definitions["pa_core"][0]
    counts, node_count = count_elements(definitions, "pa_core")
    if [port.upper() for port in ports] != PORTS:
        raise SystemExit(f"pa_core ports are {ports}, the deck expects {PORTS}")

    run_dir = Path(tempfile.mkdtemp(prefix="r12_"))
    prepare(run_dir, netlist, periods, steps)
    load_before = os.getloadavg()
    log, process_seconds = run(run_dir)

    tran_seconds = figure(log, r"r12_tran_end=([\d.]+)") - figure(log, r"r12_tran_start=([\d.]+)")
    digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]

    print(f"netlist        {label}, sha256 {digest}")
    print(f"machine        nproc {os.cpu_count()}, load average before the run {load_before[0]:.2f}")
    print(f"run folder     {run_dir}")

    print("\nELEMENTS OF pa_core, LOCAL SUBCIRCUITS EXPANDED")
    for kind in sorted(counts):
        print(f"  {kind:32s} {counts[kind]}")
    print(f"  {'nodes, ports included':32s} {node_count}")

    print(f"\nTRANSIENT, {periods} PERIODS, STEP T/{steps}")
    patterns = [
        ("CPU seconds (rusage)", r"Transient analysis time = ([-+.eE0-9]+)", "{:.2f}"),
        ("circuit equations", r"Circuit Equations = (\d+)", "{:.0f}"),
        ("accepted timepoints", r"Accepted timepoints = (\d+)", "{:.0f}"),
        ("rejected timepoints", r"Rejected timepoints = (\d+)", "{:.0f}"),
        ("Newton iterations", r"Transient iterations = (\d+)", "{:.0f}"),
    ]
    rows = [
        ("wall seconds", f"{tran_seconds:.2f}"),
        ("wall seconds per period", f"{tran_seconds / periods:.4f}"),
        ("wall seconds, whole ngspice run", f"{process_seconds:.2f}"),
    ]
    rows += [(name, style.format(figure(log, pattern))) for name, pattern, style in patterns]
    for name, value in rows:
        print(f"  {name:32s} {value}")

    results = {"iq": figure(log, r"r12_iq_ma=([-+.eE0-9]+)")}
    print(f"\nREST POINT, NO DRIVE\n  {'VPA mA':32s} {results['iq']:.3f}")

    first = periods - 9
    print(f"\nOUTPUT AT 0 dBm AVAILABLE, {periods}-PERIOD RUN, NOT SETTLED")
    for window, span in (("last", f"{first}-{first + 9}"), ("previous", f"{first - 10}-{first - 1}")):
        pout = figure(log, rf"r12_pout_dbm_{window}=([-+.eE0-9]+)")
        current = figure(log, rf"r12_ipa_ma_{window}=([-+.eE0-9]+)")
        results.setdefault("pout", pout)
        results.setdefault("ipa", current)
        print(f"  {'pout dBm, periods ' + span:32s} {pout:.3f}")
        print(f"  {'VPA mA, periods ' + span:32s} {current:.2f}")
    print(f"  {'pout dBm, fourier of period ' + str(periods):32s} {fourier_pout_dbm(log):.3f}")
    return results


def changes(before, after):
    """Pout change in dB and current changes in per cent, each with a flag when past its limit."""
    rows = [("pout dBm, last 10 periods", after["pout"] - before["pout"], "dB", POUT_LIMIT_DB)]
    for key, name in (("ipa", "VPA mA, last 10 periods"), ("iq", "quiescent VPA mA")):
        if before[key] == 0:
            raise SystemExit(f"{name} is zero without the resistors, so its change cannot be given")
        rows.append((name, 100 * (after[key] / before[key] - 1), "%", CURRENT_LIMIT_PCT))
    return [(name, change, unit, abs(change) > limit) for name, change, unit, limit in rows]


def main():
    parser = argparse.ArgumentParser(description="Time one transient of benches/r12_tran.sp on a pa_core netlist.")
    parser.add_argument("--netlist", type=Path, default=ROOT / "build/extracted/pa_core.spice")
    parser.add_argument("--label", help="how the netlist is named in the printout")
    parser.add_argument("--periods", type=int, default=60)
    parser.add_argument("--steps", type=int, default=50, help="time steps per period")
    parser.add_argument("--series", type=Path,
                        help="JSON of npn13G2v terminal resistances; runs the netlist without and with them")
    arguments = parser.parse_args()
    if arguments.periods < 20:
        parser.error("the output is measured over the last 20 periods, so at least 20 are needed")

    netlist = arguments.netlist.resolve()
    if not netlist.is_file():
        raise SystemExit(f"no netlist {netlist}")
    label = arguments.label or (str(netlist.relative_to(ROOT)) if netlist.is_relative_to(ROOT) else netlist.name)
    version = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, text=True).stdout
    version = re.search(r"(ngspice-\S+)", version).group(1)
    print(f"date           {datetime.datetime.now().astimezone().isoformat(timespec='seconds')}")
    print(f"simulator      {version}, OMP_NUM_THREADS=1, num_threads=1")
    if not arguments.series:
        measure(netlist, label, arguments.periods, arguments.steps)
        return 0

    # WITHOUT AND WITH THE SERIES RESISTORS
    # npn_series imports this file, so it is imported here and not at the top.
    import npn_series

    resistances = arguments.series.resolve()
    if not resistances.is_file():
        raise SystemExit(f"no file {resistances}")
    generator, values = npn_series.load_resistances(resistances.read_text(), str(resistances))
    title = (f"pa_core with series resistors at every npn13G2v terminal, written by tools/npn_series.py "
             f"from {netlist.name} and {resistances.name} ({generator})")
    series_dir = Path(tempfile.mkdtemp(prefix="r12_series_"))
    series_netlist = series_dir / "pa_core.spice"
    series_netlist.write_text(npn_series.series_netlist(netlist.read_text(), values, title))
    digest = hashlib.sha256(resistances.read_bytes()).hexdigest()[:12]

    print(f"\n{'=' * 20} WITHOUT THE SERIES RESISTORS")
    before = measure(netlist, label, arguments.periods, arguments.steps)
    print(f"\n{'=' * 20} WITH THE SERIES RESISTORS OF {resistances.name}, sha256 {digest}")
    after = measure(series_netlist, f"{label} with {resistances.name}", arguments.periods, arguments.steps)

    print("\nCHANGE WITH THE SERIES RESISTORS")
    for name, change, unit, past in changes(before, after):
        limit = f"{POUT_LIMIT_DB} dB" if unit == "dB" else f"{CURRENT_LIMIT_PCT} %"
        note = f"   LARGER THAN {limit}" if past else ""
        print(f"  {name:32s} {change:+.3f} {unit}{note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
