#!/usr/bin/env python3

import argparse
import hashlib
import json
import math
import os
import shlex
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "pa"
NETLIST = ROOT / "build" / "pa_core.series.spice"
LIMITS = ROOT / "signoff" / "pa.limits.toml"
SCHEMATIC = ROOT / "views" / "pa_core.spice"
OUT = ROOT / "doc" / "pa_core.md"

CARRIER_HZ = 2.44e9   # the design carrier, which gets the full level table
STEPS = (200, 400)
REPORT_KEYS = ("name", "verdict", "release", "not_run")
LEVEL_NUMBERS = ("pavail_dbm", "pout_dbm", "gain_db", "pae_pct", "h2_dbc", "h3_dbc", "ivpa_ma",
                 "vb1_moved_mv", "ivpa_moved_pct")
HELD_KEYS = ("coarse", "fine", "estimate", "correction", "held")

# held row figures, with heading and decimals
FIGURES = (("pout_dbm", "Pout at rated drive (dBm)", 3),
           ("pae_pct", "PAE at +9.5 dBm (%)", 2),
           ("h2_dbc", "H2 (dBc)", 1),
           ("h3_dbc", "H3 (dBc)", 1),
           ("vce_q1_peak_v", "Peak vCE of Q1 (V)", 3),
           ("vcb_q2_peak_v", "Peak vCB of Q2 (V)", 3),
           ("ic_full_pct", "Q1 current at full drive (% of ICMAX)", 1),
           ("pae_10dbm_pct", "PAE at +10 dBm (%)", 2))

PORTS = {
    "RFIN": ("input", "RF input. CIN couples it to Q1's base, and the off-chip series inductor LIN is placed in "
                      "front of it."),
    "VT": ("bias input", "Base bias of Q1 through RT, held at RF by C1."),
    "VB2": ("bias input", "Base bias of Q2, held at RF by C2."),
    "RFOUT": ("output", "Collector of Q2, into the off-chip output network and 50 ohm. RD loads it towards VPA "
                        "and the RS-CS snubber towards GND."),
    "VPA": ("supply", "Collector supply, fed to RFOUT through the network's feed inductor and decoupled on chip "
                      "by CPA."),
    "GND": ("ground", "Emitter of Q1, the ptap ring and the decoupling capacitors."),
}

CROSSINGS = ("The crossings of passive against HBT corners that are run outside CI are not in this datasheet. "
             "Those of the small-signal bench are given in Input side, damping and the small-signal bench of the "
             "PA core, section Crossings run outside CI, and those of pa_tran belong in the pa_tran note.")


class DatasheetError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"pa_datasheet: {message}", file=sys.stderr)
        sys.exit(2)


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def read_json(path):
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise DatasheetError(f"{shown(path)} is not readable JSON: {error}") from None
    if not isinstance(data, dict):
        raise DatasheetError(f"{shown(path)} does not hold a JSON object")
    return data


# ONE PA_TRAN RUN
@dataclass
class Level:
    name: str
    coarse: dict   # the row at T/200
    fine: dict     # the row at T/400

    @property
    def drive(self):
        return self.coarse["pavail_dbm"]

    @property
    def settled(self):
        return self.coarse["settled"] and self.fine["settled"]


@dataclass
class Run:
    folder: str
    corner: str
    carrier_hz: float
    levels: list   # in order of drive
    held: dict
    cells: Path


def read_level(path, entry):
    if not isinstance(entry, dict):
        raise DatasheetError(f"{shown(path)}: a level is not a JSON object")
    name, steps = entry.get("level"), entry.get("steps")
    if not (isinstance(name, str) and name.isidentifier()):
        raise DatasheetError(f"{shown(path)}: level name {name!r} is not a name")
    if steps not in STEPS or isinstance(steps, bool):
        raise DatasheetError(f"{shown(path)}: level {name} has steps {steps!r}, not 200 or 400")
    for key in LEVEL_NUMBERS:
        if not finite(entry.get(key)):
            raise DatasheetError(f"{shown(path)}: level {name} at T/{steps} holds no finite {key}")
    if not isinstance(entry.get("settled"), bool):
        raise DatasheetError(f"{shown(path)}: level {name} at T/{steps} does not say whether it settled")
    return name, steps


def read_run(folder):
    path = folder / "pa_tran.json"
    summary = read_json(path)

    corner, carrier = summary.get("corner"), summary.get("carrier_hz")
    if not (isinstance(corner, str) and corner.isidentifier()):
        raise DatasheetError(f"{shown(path)}: corner {corner!r} is not a name")
    if not (finite(carrier) and carrier > 0):
        raise DatasheetError(f"{shown(path)}: carrier_hz {carrier!r} is not a frequency")

    entries = summary.get("levels")
    if not isinstance(entries, list) or not entries:
        raise DatasheetError(f"{shown(path)} holds no levels")
    rows = {}
    for entry in entries:
        key = read_level(path, entry)
        if key in rows:
            raise DatasheetError(f"{shown(path)} holds level {key[0]} at T/{key[1]} twice")
        rows[key] = entry

    levels = []
    for name in {name for name, _ in rows}:
        missing = [f"T/{steps}" for steps in STEPS if (name, steps) not in rows]
        if missing:
            raise DatasheetError(f"{shown(path)}: level {name} has no row at {' or '.join(missing)}")
        level = Level(name, rows[(name, 200)], rows[(name, 400)])
        if level.coarse["pavail_dbm"] != level.fine["pavail_dbm"]:
            raise DatasheetError(f"{shown(path)}: level {name} runs at two drives")
        levels.append(level)
    levels.sort(key=lambda level: (level.drive, level.name))

    figures = summary.get("figures")
    if not isinstance(figures, dict):
        raise DatasheetError(f"{shown(path)} holds no figures")
    held = {}
    for name, _, _ in FIGURES:
        if name not in figures:
            continue
        figure = figures[name]
        if not (isinstance(figure, dict) and all(finite(figure.get(key)) for key in HELD_KEYS)):
            raise DatasheetError(f"{shown(path)}: figure {name} is not a held figure")
        held[name] = figure["held"]
    return Run(folder.name, corner, float(carrier), levels, held, folder / "cells.spice")


def read_runs(run_folder, corner_order, limits):
    top = run_folder / "spec" / "pa_tran"
    if not top.is_dir():
        raise DatasheetError(f"{shown(top)} is missing, so the run holds no pa_tran runs")
    folders = sorted(path for path in top.iterdir() if path.is_dir() and "_sample_" not in path.name)
    if not folders:
        raise DatasheetError(f"{shown(top)} holds no pa_tran run")
    samples = sum(1 for path in top.iterdir() if path.is_dir() and "_sample_" in path.name)

    runs, seen = [], {}
    for folder in folders:
        run = read_run(folder)
        if run.corner not in corner_order:
            raise DatasheetError(f"{shown(folder)}: corner {run.corner} is not a corner of {shown(limits)}")
        key = (run.corner, run.carrier_hz)
        if key in seen:
            raise DatasheetError(f"{seen[key]} and {folder.name} are both {run.corner} at {ghz(run.carrier_hz)}")
        seen[key] = folder.name
        runs.append(run)
    runs.sort(key=lambda run: (corner_order.index(run.corner), run.carrier_hz))
    return runs, samples


# THE OTHER INPUTS
def read_limits(path):
    try:
        limits = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{shown(path)} is not readable TOML: {error}") from None

    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise DatasheetError(f"{shown(path)} names no corner")
    for corner in corners:
        name = corner.get("name", "?")
        vdd33 = corner.get("params", {}).get("vdd33")
        if not all(finite(corner.get(key)) for key in ("temp", "vdd")) or not finite(vdd33):
            raise DatasheetError(f"{shown(path)}: corner {name} lacks temp, vdd or params.vdd33")
        if not isinstance(corner.get("process"), str):
            raise DatasheetError(f"{shown(path)}: corner {name} names no process")

    carriers, rated_output = set(), None
    for row in limits.get("spec", []):
        if not str(row.get("figure", "")).startswith("pa_tran.") or "samples" in row:
            continue
        f0 = row.get("at", {}).get("f0", [])
        carriers.update(f0 if isinstance(f0, list) else [f0])
        if row.get("name") == "pout":
            rated_output = row.get("min")
    if not carriers or not finite(rated_output):
        raise DatasheetError(f"{shown(path)} gives no pa_tran carriers or no pout row with a min")
    return corners, sorted(carriers), rated_output


def read_ports(path):
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(path)} is not readable: {error}") from None
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == "pa_core":
            ports = words[2:]
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            unknown = [port for port in ports if port not in PORTS]
            if unknown:
                raise DatasheetError(f"{shown(path)}: port {', '.join(unknown)} of pa_core has no description here")
            return ports
    raise DatasheetError(f"{shown(path)} holds no subcircuit pa_core")


def read_report(run_folder):
    path = run_folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{shown(path)} is missing (a folder of signoff sim needs --sim)")
    report = read_json(path)
    missing = [key for key in REPORT_KEYS if key not in report]
    if missing:
        raise DatasheetError(f"{shown(path)} lacks {', '.join(missing)}")
    if not (isinstance(report["verdict"], str) and report["verdict"].strip()):
        raise DatasheetError(f"{shown(path)}: verdict {report['verdict']!r} is not a word")
    if not (isinstance(report["not_run"], list) and all(isinstance(item, str) for item in report["not_run"])):
        raise DatasheetError(f"{shown(path)}: not_run is not a list of checks")
    return report


def code_lines(text):
    return "\n".join(line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*"))


def check_netlist(path, runs):
    """sha256 of the netlist, and the runs whose own copy could not be compared with it."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise DatasheetError(f"netlist {shown(path)} is not readable: {error.strerror}") from None

    # signoff rewrites the comment lines of its copy, so only the code lines are compared
    body = "\n" + code_lines(data.decode(errors="replace")) + "\n"
    unchecked = []
    for run in runs:
        if not run.cells.is_file():
            unchecked.append(run.folder)
        elif body not in "\n" + code_lines(run.cells.read_text(errors="replace")) + "\n":
            raise DatasheetError(f"{shown(path)} is not the netlist that {run.folder} read; was it rebuilt "
                                 "after the run?")
    return hashlib.sha256(data).hexdigest()[:12], unchecked


def commit():
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                              check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"git cannot name the commit: {error}") from None
    return head + ("-dirty" if changes.strip() else "")


def written(path):
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return stamp.strftime("%Y-%m-%d %H:%M UTC")


# FORMATTING
def ghz(hertz):
    return f"{hertz / 1e9:g} GHz"


def dbm(value):
    return f"{value:+g} dBm" if value else "0 dBm"


def fixed(value, places):
    return f"{value:.{places}f}"


def table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def listed(words):
    words = list(words)
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def level_name(level):
    return level.name if level.settled else f"{level.name} (not settled)"


# SECTIONS
def block_section(carrier_hz):
    return [
        f"pa_core is the power amplifier core for {ghz(carrier_hz)}, a cascode of two npn13G2v transistors, Q1 "
        "in common emitter and Q2 in common base above it. Each transistor is four devices of Nx 4 and le 5 um. "
        "With the off-chip network of benches/pa_network.inc it drives a 50 ohm load. The bias generator is not "
        "in the core yet, so VT and VB2 are ideal bench sources, set at rest for 5.67 mA in Q1 and 0.6185 V at "
        "MID (Q1's collector). PAE charges VDD33 with the generator's budget of 2 mA at the corner's VDD33.",
        ""]


def run_section(source):
    lines = ["## Run", ""]
    if source["sim"]:
        lines += ["These figures come from `signoff sim`, not from a signoff run, so they carry no verdict and "
                  "sign nothing off.", ""]
    rows = [("Run folder", f"`{source['folder']}`"),
            ("Verdict", source["verdict"]),
            ("Commit", source["commit"]),
            (source["stamp_of"], source["stamp"]),
            ("Netlist", f"`{source['netlist']}`, sha256 {source['sha']}")]
    return lines + table(("Item", "Value"), rows) + [""]


def ports_section(ports):
    rows = [(port, *PORTS[port]) for port in ports]
    return ["## Ports", "", *table(("Port", "Direction", "Function"), rows), ""]


def conditions_section(corners, carriers, rated_output, runs):
    rows = [(corner["name"], corner["process"],
             *(corner.get(part, "typ") for part in ("hbt", "res", "cap")),
             f"{corner['temp']:g}", f"{corner['vdd']:g}", f"{corner['params']['vdd33']:g}")
            for corner in corners]
    lines = ["## Operating conditions", "",
             *table(("Corner", "Process", "HBT", "RES", "CAP", "Temperature (C)", "VPA (V)", "VDD33 (V)"), rows),
             ""]

    def drives(name):
        values = sorted({level.drive for run in runs for level in run.levels if level.name == name})
        return listed(dbm(value) for value in values) + " available" if values else "not in the run"

    rows = [("Carriers", listed(f"{hertz / 1e9:g}" for hertz in carriers) + " GHz"),
            ("Rated drive", drives("rated")),
            ("Rated output", dbm(rated_output)),
            ("Full drive", drives("full")),
            ("Source and load", "50 ohm"),
            ("HBT self-heating", "on (the kit's default)")]
    return lines + table(("Condition", "Value"), rows) + [""]


def signoff_section(spec_table):
    return ["## Signoff table", "",
            "This is signoff's specification table as the run named above wrote it.", "",
            *spec_table.rstrip("\n").splitlines(), ""]


def level_rows(level):
    coarse, fine = level.coarse, level.fine
    return (level_name(level), fixed(level.drive, 2),
            fixed(coarse["pout_dbm"], 3), fixed(fine["pout_dbm"], 3), fixed(coarse["gain_db"], 2),
            fixed(coarse["pae_pct"], 2), fixed(fine["pae_pct"], 2),
            fixed(coarse["h2_dbc"], 1), fixed(coarse["h3_dbc"], 1), fixed(coarse["ivpa_ma"], 2))


def drive_section(runs, corners):
    settled = [level for run in runs for level in run.levels if level.settled]
    lines = ["## Output power, gain and PAE against drive", "",
             "Each level ran at T/200 and at T/400 (T = 1/f0). Every figure below is that of one settled level at "
             "one step, taken at the end of its run, with gain, H2, H3 and the VPA current at T/200. low1 and low2 are "
             "fixed drives, and p95 and p10 are the drives at which the bench's sweep reaches +9.45 and +10 dBm "
             "of output, so they move with corner and carrier. The PAE row is interpolated at +9.5 dBm between "
             "p95 and p10.", "",
             "These are the figures of each step as run. The figures of the signoff rows are held from the two "
             "steps by the rule of Time step of the HBT transients, section The rule, and are listed under Held "
             "figures.", ""]
    if settled:
        moved_b1 = max(max(level.coarse["vb1_moved_mv"], level.fine["vb1_moved_mv"]) for level in settled)
        moved_vpa = max(max(level.coarse["ivpa_moved_pct"], level.fine["ivpa_moved_pct"]) for level in settled)
        lines += [f"Between the two settling windows of a settled level, B1 moved by {moved_b1:.3f} mV at most and "
                  f"the VPA current by {moved_vpa:.3f} % at most. A level marked not settled moved by more at one "
                  "step or both, and its figures are shown for reference only.", ""]

    heading = ("Level", "Available (dBm)", "Pout T/200 (dBm)", "Pout T/400 (dBm)", "Gain (dB)",
               "PAE T/200 (%)", "PAE T/400 (%)", "H2 (dBc)", "H3 (dBc)", "VPA (mA)")
    compact = ("Carrier (GHz)", "Level", "Available (dBm)", "Pout (dBm)", "Gain (dB)", "PAE (%)", "H2 (dBc)",
               "H3 (dBc)", "VPA (mA)")
    for corner in corners:
        own = [run for run in runs if run.corner == corner["name"]]
        if not own:
            continue
        lines += [f"### {corner['name']}", ""]
        main = [run for run in own if run.carrier_hz == CARRIER_HZ]
        if main:
            lines += [f"At {ghz(CARRIER_HZ)}:", "",
                      *table(heading, [level_rows(level) for level in main[0].levels]), ""]
        else:
            lines += [f"No run at {ghz(CARRIER_HZ)}.", ""]
        others = [run for run in own if run.carrier_hz != CARRIER_HZ]
        if others:
            rows = [(f"{run.carrier_hz / 1e9:g}", *(level_rows(level)[i] for i in (0, 1, 2, 4, 5, 7, 8, 9)))
                    for run in others for level in run.levels]
            carriers = listed(f"{run.carrier_hz / 1e9:g}" for run in others)
            lines += [f"At {carriers} GHz, T/200 only:", "", *table(compact, rows), ""]
    return lines


def held_section(runs):
    present = [figure for figure in FIGURES if any(figure[0] in run.held for run in runs)]
    rows = [(run.corner if all(level.settled for level in run.levels) else f"{run.corner} (not settled)",
             f"{run.carrier_hz / 1e9:g}",
             *(fixed(run.held[name], places) if name in run.held else "not given" for name, _, places in present))
            for run in runs]
    return ["## Held figures", "",
            "Each run's figures as held by the time-step rule, which signoff holds against the rows. H2 and H3 "
            "are the worst over the levels up to rated drive. A run marked not settled holds a level that did not "
            "settle. The two steps, the estimate and the correction of each figure are in the run's pa_tran.json.",
            "",
            *table(("Corner", "Carrier (GHz)", *(label for _, label, _ in present)), rows), ""]


def gaps_section(source, runs, corners, carriers, samples):
    gaps = ["The bias generator is not in the core. VT and VB2 are ideal sources, and VDD33 is charged its "
            "budget of 2 mA rather than a measured current.", CROSSINGS]
    if samples:
        gaps.append("The mismatch samples appear only in the signoff table." if samples > 1 else
                    "The mismatch sample appears only in the signoff table.")

    have = {(run.corner, run.carrier_hz) for run in runs}
    for corner in corners:
        lost = [ghz(hertz) for hertz in carriers if (corner["name"], hertz) not in have]
        if lost:
            gaps.append(f"{corner['name']} has no pa_tran run at {listed(lost)}.")
    names = {level.name for run in runs for level in run.levels}
    for run in runs:
        lost = sorted(names - {level.name for level in run.levels})
        if lost:
            gaps.append(f"{run.corner} at {ghz(run.carrier_hz)} has no level {listed(lost)}.")
        unsettled = [level for level in run.levels if not level.settled]
        for level in unsettled:
            moved_b1 = max(level.coarse["vb1_moved_mv"], level.fine["vb1_moved_mv"])
            moved_vpa = max(level.coarse["ivpa_moved_pct"], level.fine["ivpa_moved_pct"])
            gaps.append(f"{level.name} at {run.corner} and {ghz(run.carrier_hz)} did not settle (B1 moved by "
                        f"{moved_b1:.3f} mV and the VPA current by {moved_vpa:.3f} %).")
        lost = [name for name, _, _ in FIGURES if name not in run.held]
        if lost:
            gaps.append(f"{run.corner} at {ghz(run.carrier_hz)} gives no held {listed(lost)}.")

    if source["unchecked"]:
        gaps.append(f"The netlist was not compared with the copy that {listed(source['unchecked'])} read, "
                    "because no cells.spice was kept there.")
    if source["not_run"]:
        gaps.append(f"Signoff did not run {listed(source['not_run'])}.")
    return ["## Not covered", "", *(f"- {gap}" for gap in gaps), ""]


# DATASHEET
def datasheet(arguments, generator):
    run_folder = arguments.run
    if not run_folder.is_dir():
        raise DatasheetError(f"run folder {shown(run_folder)} is missing")
    spec_path = run_folder / "spec" / "table.md"
    if not spec_path.is_file():
        raise DatasheetError(f"{shown(spec_path)} is missing, so the run has no signoff table")
    try:
        spec_table = spec_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{shown(spec_path)} is not readable: {error}") from None

    if arguments.sim:
        if (run_folder / "report.json").exists():
            raise DatasheetError(f"{shown(run_folder)} holds report.json, so it is a signoff run; drop --sim")
        verdict, not_run = "none (signoff sim)", []
        stamp_of, stamp = "spec/table.md written", written(spec_path)
    else:
        report = read_report(run_folder)
        verdict = report["verdict"].strip()
        verdict = verdict if verdict.startswith("SIGNOFF") else f"SIGNOFF {verdict}"
        verdict += " (release run)" if report["release"] is True else ""
        not_run = report["not_run"]
        stamp_of, stamp = "report.json written", written(run_folder / "report.json")

    corners, carriers, rated_output = read_limits(arguments.limits)
    ports = read_ports(SCHEMATIC)
    runs, samples = read_runs(run_folder, [corner["name"] for corner in corners], arguments.limits)
    sha, unchecked = check_netlist(arguments.netlist, runs)

    source = {"sim": arguments.sim, "folder": shown(run_folder), "verdict": verdict, "commit": commit(),
              "stamp_of": stamp_of, "stamp": stamp, "netlist": shown(arguments.netlist), "sha": sha,
              "unchecked": unchecked, "not_run": not_run}
    lines = [f"<!-- Generated by {generator}; do not edit -->", "# pa_core datasheet", "",
             *block_section(CARRIER_HZ),
             *run_section(source),
             *ports_section(ports),
             *conditions_section(corners, carriers, rated_output, runs),
             *signoff_section(spec_table),
             *drive_section(runs, corners),
             *held_section(runs),
             *gaps_section(source, runs, corners, carriers, samples)]
    return "\n".join(lines).rstrip("\n") + "\n"


def write(path, text):
    """Write through a temporary file, so that a failed run leaves the old datasheet in place."""
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    parser = Parser(prog="tools/pa_datasheet.py")
    parser.add_argument("--run", type=Path, default=RUN, help="signoff run folder (default build/signoff/pa)")
    parser.add_argument("--sim", action="store_true", help="the folder comes from signoff sim and has no report.json")
    parser.add_argument("--netlist", type=Path, default=NETLIST,
                        help="extracted netlist that the run read (default build/pa_core.series.spice)")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the corners")
    parser.add_argument("--out", type=Path, default=OUT, help="datasheet to write (default doc/pa_core.md)")
    arguments = parser.parse_args(words)

    generator = " ".join(["python tools/pa_datasheet.py", *map(shlex.quote, words)])
    try:
        text = datasheet(arguments, generator)
        write(arguments.out, text)
    except (DatasheetError, OSError) as error:
        message = " ".join(str(error).split())
        print(f"pa_datasheet: {message}", file=sys.stderr)
        return 1
    print(f"{shown(arguments.out)}: {len(text.splitlines())} lines from {shown(arguments.run)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
