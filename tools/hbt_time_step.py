#!/usr/bin/env python3

import argparse
import collections
import concurrent.futures
import datetime
import hashlib
import math
import os
import re
import shlex
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akelay.analysis import pa_tran, spectrum, timestep  # noqa: E402
from akelay.analysis.ngspice import log_failure  # noqa: E402
from akelay.analysis.spectrum import SpectrumError  # noqa: E402
from akelay.analysis.timestep import TimeStepError  # noqa: E402
from akelay.netlist import NetlistError, logical_lines  # noqa: E402

KIT = "ihp-sg13g2"
OUT = ROOT / "build" / "hbt_time_step"
MOST_JOBS = 3

F0 = 2.44e9
PERIODS = 80
MEASURED = 10
SOURCE_OHM = 50.0

# DEVICE CASE
DEVICE_VBE = (0.80, 0.85, 0.90)
DEVICE_STEPS_PS = (4.0, 2.0, 1.0, 0.5)
DEVICE_STOP = 400e-12
SETTLED = (200e-12, 280e-12, 360e-12)  # two halves of the window that gives the settled current

# MODEL CARDS
# Each variant is a copy of the kit's HBT card with these npn13G2v parameters replaced, written into the
# run folder at run time. 'kit' is the card as it is, read from the kit itself.
CARD_FILE = "sg13g2_hbt_mod.lib"
CORNER_FILE = "cornerHBT.lib"
CARD_SUBCIRCUITS = ("npn13g2v", "npn13g2v_5t")
CARDS = {
    "kit": {},
    "rth0": {"rth": "0"},
    "diagnostic": {"gamm": "0", "qco": "0"},
}


@dataclass(frozen=True)
class Corner:
    name: str
    section: str       # hbt, cap and res sections of the kit
    temperature: float
    vpa: float
    vt: float
    vb2: float


# Rest bias of doc/pa_sp.md
CORNERS = {
    "typ": Corner("typ", "typ", 27, 2.0, 0.78356, 1.40025),
    "ws": Corner("ws", "wcs", 85, 1.9, 0.73749, 1.35333),
    "bs": Corner("bs", "bcs", -40, 2.1, 0.83909, 1.45607),
}
DRIVES = {"rated": 0.0, "full": 8.0}  # dBm available from 50 ohm

# Figure, unit, the sense in which it is held, and whether it is a power in dB
FIGURES = (
    ("pout_dbm", "dBm", "min", True),
    ("pout_mw", "mW", "min", False),
    ("pae_pct", "%", "min", False),
    ("h2_dbc", "dBc", "max", True),
    ("h3_dbc", "dBc", "max", True),
    ("ivpa_ma", "mA", "max", False),
    ("ib2_ma", "mA", "max", False),
    ("vce_q1_v", "V", "min", False),
    ("vce_q2_v", "V", "min", False),
    ("vce_q1_peak_v", "V", "max", False),
    ("vcb_q2_peak_v", "V", "max", False),
)

class RunError(Exception):
    pass


class BadArgument(Exception):
    pass


@dataclass
class Run:
    name: str
    deck: str                 # file name in the run folder
    text: str                 # the deck as written
    card: str
    table: str                # wrdata file written by the deck
    files: dict = field(default_factory=dict)   # name in the run folder: source path
    case: dict = field(default_factory=dict)
    folder: Path = None
    wall: float = None
    figures: dict = None
    error: str = None
    warnings: list = field(default_factory=list)


# DECK TEXT
def replace_line(text, pattern, line, deck):
    """The one line of text that matches pattern, replaced by line."""
    found = re.findall(pattern, text, flags=re.M)
    if len(found) != 1:
        raise RunError(f"{deck}: {len(found)} lines match {pattern!r}, one is needed")
    return re.sub(pattern, lambda match: line, text, flags=re.M)


# MODEL CARDS
def kit_models():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise BadArgument("PDK_ROOT is not set")
    models = Path(pdk_root) / KIT / "libs.tech" / "ngspice"
    if not (models / ".spiceinit").is_file():
        raise BadArgument(f"no ngspice set-up of {KIT} under PDK_ROOT ({models})")
    return models


def card_variant(text, overrides):
    """The HBT card with the npn13G2v parameters of overrides replaced in every npn13G2v subcircuit."""
    lines, inside = [], None
    replaced = collections.Counter()
    for line in text.splitlines(keepends=True):
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            inside = tokens[1].lower() if len(tokens) > 1 and tokens[1].lower() in CARD_SUBCIRCUITS else None
        elif keyword == ".ends":
            inside = None
        elif inside:
            match = re.match(r"\+\s*(\w+)\s*=", line)
            if match and match.group(1).lower() in overrides:
                name = match.group(1).lower()
                line = f"+ {name} = {overrides[name]}\n"
                replaced[inside, name] += 1
        lines.append(line)
    for subcircuit in CARD_SUBCIRCUITS:
        for name in overrides:
            if replaced[subcircuit, name] != 1:
                raise RunError(f"{CARD_FILE}: {name} found {replaced[subcircuit, name]} times in "
                               f".subckt {subcircuit}, once is needed")
    return "".join(lines)


def corner_variant(text, card_name):
    pattern = rf"^\.include\s+{re.escape(CARD_FILE)}\s*$"
    found = re.findall(pattern, text, flags=re.M | re.I)
    if len(found) < 3:
        raise RunError(f"{CORNER_FILE}: {len(found)} '.include {CARD_FILE}' lines, the three corners need one each")
    return re.sub(pattern, f".include {card_name}", text, flags=re.M | re.I)


def write_card(folder, models, variant):
    """The corner library that the deck names for this card: the kit's own, or a copy that includes a
    changed card, both written into the run folder."""
    if variant == "kit":
        return CORNER_FILE
    card_name = f"sg13g2_hbt_mod_{variant}.lib"
    corner_name = f"cornerHBT_{variant}.lib"
    card = (models / "models" / CARD_FILE).read_text(encoding="latin-1")
    corner = (models / "models" / CORNER_FILE).read_text(encoding="latin-1")
    (folder / card_name).write_text(card_variant(card, CARDS[variant]), encoding="latin-1")
    (folder / corner_name).write_text(corner_variant(corner, card_name), encoding="latin-1")
    return corner_name


# NETLIST
@dataclass(frozen=True)
class Device:
    transistor: str
    name: str
    collector: str
    base: str
    emitter: str


def devices(text):
    """The npn13G2v devices of Q1 and Q2 in pa_core, with their own collector, base and emitter nodes as
    ngspice names them from the testbench (XPA). The extraction with terminal resistors names them
    q1_K_c and so on; the schematic places Q1 and Q2 as calls of pa_q1 and pa_q2."""
    try:
        lines = logical_lines(text)
    except NetlistError as error:
        raise RunError(str(error)) from None
    body, ports, inside = [], None, False
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt" and len(tokens) > 1 and tokens[1].lower() == "pa_core":
            ports, inside = [token.lower() for token in tokens[2:] if "=" not in token], True
        elif keyword == ".ends":
            inside = False
        elif inside:
            body.append(tokens)
    if ports is None:
        raise RunError("the netlist has no .subckt pa_core")
    if len(ports) != 6:
        raise RunError(f"pa_core has ports {' '.join(ports)}, the deck expects RFIN VT VB2 RFOUT VPA GND")
    top = dict(zip(ports, ("rfin", "vt", "vb2", "coll", "vpa", "0")))

    def node(name):
        name = name.lower()
        if name in top:
            return top[name]
        return "0" if name == "0" else f"xpa.{name}"

    found = []
    for tokens in body:
        if tokens[0][0].upper() != "X":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        target = positional[-1].lower() if positional else ""
        if target == "npn13g2v":
            if len(positional) != 5:
                raise RunError(f"unparsed device line: {' '.join(tokens)}")
            match = re.fullmatch(r"q([12])_(\d+)_c", positional[0].lower())
            if not match:
                raise RunError(f"cannot tell whether {tokens[0]} belongs to Q1 or Q2 "
                               f"(collector node {positional[0]})")
            found.append(Device(f"Q{match.group(1)}", f"Q{match.group(1)}.{match.group(2)}",
                                *(node(name) for name in positional[:3])))
        elif target in ("pa_q1", "pa_q2"):
            if len(positional) != 5:
                raise RunError(f"unparsed call: {' '.join(tokens)}")
            transistor = "Q1" if target == "pa_q1" else "Q2"
            found.append(Device(transistor, transistor, *(node(name) for name in positional[:3])))
    for transistor in ("Q1", "Q2"):
        if not any(device.transistor == transistor for device in found):
            raise RunError(f"no device of {transistor} found in pa_core")
    return found


def node_vectors(found):
    names = {name for device in found for name in (device.collector, device.base, device.emitter)}
    return [f"v({name})" for name in sorted(names - {"0"})]


# RUNS
def device_run(variant, vbe, step_ps, deck):
    name = f"device_{variant}_vbe{vbe:.2f}_{step_ps:g}ps"
    text = replace_line(deck, r"^VB b 0 .*$", f"VB b 0 {vbe:g}", "npn_step_constant.sp")
    text = replace_line(text, r"^let step = .*$", f"let step = {step_ps:g}e-12", "npn_step_constant.sp")
    return Run(name, "npn_step_constant.sp", text, variant, "npn_step_constant.txt",
               case={"kind": "device", "card": variant, "vbe": vbe, "step_ps": step_ps})


def core_run(netlist, tag, corner, drive, steps, variant, deck, vectors):
    name = f"core_{tag}_{variant}_{corner.name}_{drive}_t{steps}"
    amplitude = math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (DRIVES[drive] / 10))
    where = "pa_time_step.sp"
    text = deck
    for kind in ("HBT", "CAP", "RES"):
        prefix = kind.lower()
        text = replace_line(text, rf"^\.lib corner{kind}\.lib {prefix}_\w+$",
                            f".lib corner{kind}.lib {prefix}_{corner.section}", where)
    text = replace_line(text, r"^\.temp .*$", f".temp {corner.temperature:g}", where)
    text = replace_line(text, r"^VPA vpa 0 .*$", f"VPA vpa 0 {corner.vpa:g}", where)
    text = replace_line(text, r"^VT vt 0 .*$", f"VT vt 0 {corner.vt:g}", where)
    text = replace_line(text, r"^VB2 vb2 0 .*$", f"VB2 vb2 0 {corner.vb2:g}", where)
    text = replace_line(text, r"^VRF source 0 .*$", f"VRF source 0 dc 0 sin(0 {amplitude:.9g} {F0:g})", where)
    text = replace_line(text, r"^let steps = .*$", f"let steps = {steps}", where)
    text = replace_line(text, r"^let stop = .*$", f"let stop = {PERIODS}*period", where)
    text = replace_line(text, r"^let start = .*$", f"let start = {PERIODS - MEASURED - 1}*period", where)
    text = replace_line(text, r"^wrdata .*$", f"wrdata pa_time_step.txt v(out) i(vpa) i(vb2) {' '.join(vectors)}",
                        where)
    return Run(name, where, text, variant, "pa_time_step.txt",
               files={"pa_core.spice": netlist, "pa_network.inc": ROOT / "benches" / "pa_network.inc"},
               case={"kind": "core", "card": variant, "corner": corner.name, "drive": drive, "steps": steps,
                     "tag": tag})


def prepare(run, out, models):
    run.folder = out / run.name
    if run.folder.exists():
        shutil.rmtree(run.folder)
    run.folder.mkdir(parents=True)
    shutil.copy(models / ".spiceinit", run.folder)
    text = run.text
    corner_name = write_card(run.folder, models, run.card)
    if corner_name != CORNER_FILE:
        text, count = re.subn(r"^\.lib cornerHBT\.lib ", f".lib {corner_name} ", text, flags=re.M)
        if count != 1:
            raise RunError(f"{run.deck}: {count} '.lib cornerHBT.lib' lines, one is needed")
    (run.folder / run.deck).write_text(text)
    for name, source in run.files.items():
        shutil.copy(source, run.folder / name)


def execute(run):
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", run.deck], cwd=run.folder, env=environment,
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    run.wall = time.monotonic() - started
    (run.folder / "ngspice.log").write_text(result.stdout)
    return result.returncode, result.stdout


# LOG AND TABLE
def log_number(log, pattern, what):
    found = re.findall(pattern, log, flags=re.M)
    if len(found) != 1:
        raise RunError(f"{what}: {len(found)} lines match in the log, one is needed")
    try:
        value = float(found[0])
    except ValueError:
        raise RunError(f"{what}: {found[0]!r} is not a number") from None
    if not math.isfinite(value):
        raise RunError(f"{what}: {found[0]} is not finite")
    return value


def column(columns, name, path):
    if name not in columns:
        raise RunError(f"{path}: no column {name}")
    return columns[name]


def device_figures(log, table_path):
    dc = log_number(log, r"^npn_dc_ic_ma = (\S+)\s*$", "operating point, npn_dc_ic_ma")
    time_points, columns = spectrum.read_table(table_path)
    if time_points[-1] < DEVICE_STOP * (1 - 1e-9):
        raise RunError(f"{table_path}: the transient ends at {time_points[-1]:.6g} s, not at {DEVICE_STOP:g} s")
    current = -1e3 * column(columns, "i(vc)", table_path)
    first = spectrum.mean(time_points, current, SETTLED[0], SETTLED[1])
    second = spectrum.mean(time_points, current, SETTLED[1], SETTLED[2])
    return {"dc_ma": dc, "tran_ma": (first + second) / 2, "drift_ma": second - first}


def core_figures(log, table_path, found, corner, drive):
    time_points, columns = spectrum.read_table(table_path)
    # ngspice substitutes $&stop with six digits, so the run ends within about 1e-6 of 80 periods.
    stop = PERIODS / F0
    if abs(time_points[-1] - stop) > 1e-3 / F0:
        raise RunError(f"{table_path}: the transient ends at {time_points[-1]:.9g} s, not at {stop:.9g} s")
    start, stop = spectrum.last_periods(time_points, F0, MEASURED)

    try:
        figures = pa_tran.load_figures(time_points, columns, F0, start, stop, corner.vpa, DRIVES[drive])
    except pa_tran.PaTranError as error:
        raise RunError(f"{table_path}: {error}") from None
    del figures["gain_db"]
    figures["ib2_ma"] = -1e3 * spectrum.mean(time_points, column(columns, "i(vb2)", table_path), start, stop)

    def node(name):
        if name == "0":
            return 0.0
        _, values = spectrum.window(time_points, column(columns, f"v({name})", table_path), start, stop)
        return values

    # Saturation depth
    for transistor in ("Q1", "Q2"):
        least, greatest = [], []
        for device in found:
            if device.transistor != transistor:
                continue
            collector = node(device.collector)
            least.append((float((collector - node(device.emitter)).min()), device.name))
            greatest.append((float((node(device.base) - collector).max()), device.name))
        figures[f"vce_{transistor.lower()}_v"], figures[f"vce_{transistor.lower()}_at"] = min(least)
        figures[f"vbc_{transistor.lower()}_v"], figures[f"vbc_{transistor.lower()}_at"] = max(greatest)

    # Breakdown peaks
    peaks = {"vce_q1_peak": [], "vcb_q2_peak": []}
    for device in found:
        collector = node(device.collector)
        if device.transistor == "Q1":
            peaks["vce_q1_peak"].append((float((collector - node(device.emitter)).max()), device.name))
        else:
            peaks["vcb_q2_peak"].append((float((collector - node(device.base)).max()), device.name))
    for key, values in peaks.items():
        figures[f"{key}_v"], figures[f"{key}_at"] = max(values)

    figures["tran_cpu_s"] = log_number(log, r"^Transient analysis time = (\S+)\s*$", "rusage trantime")
    figures["timepoints"] = log_number(log, r"^Transient timepoints = (\S+)\s*$", "rusage tranpoints")
    figures["iterations"] = log_number(log, r"^Transient iterations = (\S+)\s*$", "rusage traniter")
    return figures


def finish(run, returncode, log, found=None):
    failure = log_failure(returncode, log)
    if failure:
        run.error = failure
        if run.case["kind"] == "device":
            # The operating point comes before the transient, so it is kept for the table.
            try:
                run.figures = {"dc_ma": log_number(log, r"^npn_dc_ic_ma = (\S+)\s*$", "npn_dc_ic_ma")}
            except RunError:
                pass
        return run
    run.warnings = sorted(set(re.findall(r"^.*received NaN.*$", log, flags=re.M)))
    try:
        if run.case["kind"] == "device":
            run.figures = device_figures(log, run.folder / run.table)
        else:
            corner = CORNERS[run.case["corner"]]
            run.figures = core_figures(log, run.folder / run.table, found, corner, run.case["drive"])
    except (RunError, SpectrumError) as error:
        run.error = str(error)
    return run


def perform(runs, out, models, jobs, found=None):
    for run in runs:
        prepare(run, out, models)

    def one(run):
        returncode, log = execute(run)
        return finish(run, returncode, log, found)

    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs))


# TABLES
def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def cell(run, key, style):
    if run is None:
        return "not run"
    if run.error:
        return "fails"
    return style.format(run.figures[key])


def device_tables(runs):
    by_case = {(run.case["card"], run.case["vbe"], run.case["step_ps"]): run for run in runs}
    cards = [card for card in CARDS if any(run.case["card"] == card for run in runs)]
    vbes = sorted({run.case["vbe"] for run in runs})
    steps = sorted({run.case["step_ps"] for run in runs}, reverse=True)

    header = ["card", "VBE (V)", "DC (mA)"] + [f"{step:g} ps" for step in steps] + ["2 f(4 ps) - f(2 ps)"]
    currents, departures, drifts = [], [], []
    for card in cards:
        for vbe in vbes:
            row = [by_case.get((card, vbe, step)) for step in steps]
            done = [run for run in row if run is not None and run.figures]
            dc = done[0].figures["dc_ma"] if done else None
            extrapolated = "n/a"
            coarse, fine = by_case.get((card, vbe, 4.0)), by_case.get((card, vbe, 2.0))
            if coarse and fine and not coarse.error and not fine.error:
                value = timestep.estimate(coarse.figures["tran_ma"], fine.figures["tran_ma"])
                extrapolated = f"{value:.4f} ({100 * (value / dc - 1):+.3f} %)"
            currents.append([card, f"{vbe:.2f}", f"{dc:.4f}" if dc else "n/a"]
                            + [cell(run, "tran_ma", "{:.4f}") for run in row] + [extrapolated])
            departures.append([card, f"{vbe:.2f}", ""]
                              + [f"{100 * (run.figures['tran_ma'] / run.figures['dc_ma'] - 1):+.3f}"
                                 if run and not run.error else cell(run, "", "") for run in row] + [""])
            drifts.append([card, f"{vbe:.2f}", ""]
                          + [f"{1e3 * run.figures['drift_ma']:+.3f}" if run and not run.error
                             else cell(run, "", "") for run in row] + [""])

    print("\nSETTLED COLLECTOR CURRENT, mA (mean over 200 to 360 ps)")
    print(markdown(header, currents))
    print("\nDEPARTURE FROM THE OPERATING POINT, %")
    print(markdown(header[:2] + [""] + header[3:-1] + [""], departures))
    print("\nDRIFT FROM 200-280 ps TO 280-360 ps, uA")
    print(markdown(header[:2] + [""] + header[3:-1] + [""], drifts))


def core_tables(runs):
    print("\nFIGURES AT EACH STEP (last 10 of 80 periods)")
    header = ["netlist", "card", "corner", "drive", "step", "Pout (dBm)", "Pout (mW)", "PAE (%)", "H2 (dBc)",
              "H3 (dBc)", "VPA (mA)", "Q2 base (mA)", "least vCE Q1 (V)", "least vCE Q2 (V)",
              "greatest vBC Q1 (V)", "greatest vBC Q2 (V)", "greatest vCE Q1 (V)", "greatest vCB Q2 (V)"]
    rows = []
    for run in runs:
        case = run.case
        row = [case["tag"], case["card"], case["corner"], case["drive"], f"T/{case['steps']}"]
        if run.error:
            rows.append(row + ["fails"] * (len(header) - len(row)))
            continue
        figures = run.figures
        rows.append(row + [f"{figures['pout_dbm']:.3f}", f"{figures['pout_mw']:.3f}", f"{figures['pae_pct']:.2f}",
                           f"{figures['h2_dbc']:.1f}", f"{figures['h3_dbc']:.1f}", f"{figures['ivpa_ma']:.3f}",
                           f"{figures['ib2_ma']:.3f}",
                           f"{figures['vce_q1_v']:.3f} ({figures['vce_q1_at']})",
                           f"{figures['vce_q2_v']:.3f} ({figures['vce_q2_at']})",
                           f"{figures['vbc_q1_v']:.3f}", f"{figures['vbc_q2_v']:.3f}",
                           f"{figures['vce_q1_peak_v']:.3f} ({figures['vce_q1_peak_at']})",
                           f"{figures['vcb_q2_peak_v']:.3f} ({figures['vcb_q2_peak_at']})"])
    print(markdown(header, rows))

    print("\nTIME OF EACH RUN")
    header = ["netlist", "card", "corner", "drive", "step", "wall (s)", "wall per period (s)",
              "transient CPU (s)", "time points", "Newton iterations"]
    rows = []
    for run in runs:
        case = run.case
        row = [case["tag"], case["card"], case["corner"], case["drive"], f"T/{case['steps']}",
               f"{run.wall:.1f}", f"{run.wall / PERIODS:.3f}"]
        if run.error:
            rows.append(row + ["fails"] * 3)
        else:
            rows.append(row + [f"{run.figures['tran_cpu_s']:.1f}", f"{run.figures['timepoints']:.0f}",
                               f"{run.figures['iterations']:.0f}"])
    print(markdown(header, rows))

    rule_tables(runs)


def step_limit(steps, values):
    """The large-step limit of a figure from two steps per period, if its error is proportional to the
    number of steps per period (1/step)."""
    (coarse_steps, coarse), (fine_steps, fine) = zip(steps, values)
    return (fine_steps * coarse - coarse_steps * fine) / (fine_steps - coarse_steps)


def rule_tables(runs):
    groups = collections.defaultdict(dict)
    for run in runs:
        case = run.case
        groups[case["tag"], case["card"], case["corner"], case["drive"]][case["steps"]] = run
    for (tag, card, corner, drive), by_steps in groups.items():
        coarse, fine = by_steps.get(200), by_steps.get(400)
        if not coarse or not fine:
            continue
        print(f"\nTHE RULE, {tag}, {card} card, {corner}, {drive} drive")
        if coarse.error or fine.error:
            print("no figures, because the T/200 or the T/400 run fails")
            continue
        done = sorted(steps for steps in by_steps if not by_steps[steps].error)
        others = [steps for steps in done if steps not in (200, 400)]
        pairs = [pair for pair in zip(done, done[1:]) if pair != (200, 400)]
        header = (["figure", "sense", "f(T/200)", "f(T/400)", "f*", "correction", "held"]
                  + [f"f(T/{steps})" for steps in others]
                  + [f"limit from T/{first} and T/{second}" for first, second in pairs]
                  + ["held on the safe side of the T/400, T/800 limit"]
                  + (["change T/400 to T/800 over change T/200 to T/400"] if 800 in done else []))
        rows = []
        for key, unit, sense, in_db in FIGURES:
            hold = timestep.hold_db if in_db else timestep.hold
            try:
                held = hold(coarse.figures[key], fine.figures[key], sense)
            except TimeStepError as error:
                rows.append([f"{key} ({unit})", sense, "fails", str(error)] + [""] * (len(header) - 4))
                continue
            row = [f"{key} ({unit})", sense, f"{held.coarse:.4f}", f"{held.fine:.4f}", f"{held.estimate:.4f}",
                   f"{held.correction:.4f}", f"{held.held:.4f}"]
            row += [f"{by_steps[steps].figures[key]:.4f}" for steps in others]
            # T/100 does not resolve the waveform, and by T/3200 the error no longer grows as 1/step, so only
            # the next pair after the rule's own is used to judge the held figure.
            safe = "n/a"
            for pair in pairs:
                values = [by_steps[steps].figures[key] for steps in pair]
                try:
                    if in_db:
                        limit = timestep.to_db(step_limit(pair, [timestep.to_linear(value) for value in values]))
                    else:
                        limit = step_limit(pair, values)
                except TimeStepError:
                    row.append("none")
                    continue
                row.append(f"{limit:.4f}")
                if pair == (400, 800):
                    safe = "yes" if timestep.meets(limit, held.held, sense) else "no"
            row.append(safe)

            # A pure 1/step error gives 2 here, because the step count grows by 400 against 200.
            if 800 in done:
                values = [by_steps[steps].figures[key] for steps in (200, 400, 800)]
                if in_db:
                    values = [timestep.to_linear(value) for value in values]
                first, second = values[0] - values[1], values[1] - values[2]
                row.append(f"{second / first:.2f}" if first else "n/a")
            rows.append(row)
        print(markdown(header, rows))


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise BadArgument(message)


def positive_steps(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number of steps per period") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{text} steps per period is not positive")
    return value


def positive_number(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive number")
    return value


def parser():
    top = Parser(prog="tools/hbt_time_step.py",
                 description="The npn13G2v time-step study: one device at constant bias, and the PA core.")
    top.add_argument("--out", type=Path, default=OUT, help="folder of the run folders")
    top.add_argument("--jobs", type=int, default=MOST_JOBS, help=f"ngspice runs at once, 1 to {MOST_JOBS}")
    commands = top.add_subparsers(dest="command", required=True)

    device = commands.add_parser("device", help="one npn13G2v at constant VBE and VCE 0.2 V, ws")
    device.add_argument("--cards", nargs="+", choices=list(CARDS), default=["rth0", "kit", "diagnostic"])
    device.add_argument("--vbe", nargs="+", type=positive_number, default=list(DEVICE_VBE))
    device.add_argument("--steps-ps", nargs="+", type=positive_number, default=list(DEVICE_STEPS_PS))

    core = commands.add_parser("core", help="the PA core at 2.44 GHz")
    core.add_argument("--netlist", type=Path, default=ROOT / "build" / "pa_core.series.spice")
    core.add_argument("--card", choices=list(CARDS), default="kit")
    core.add_argument("--corners", nargs="+", choices=list(CORNERS), default=list(CORNERS))
    core.add_argument("--drives", nargs="+", choices=list(DRIVES), default=list(DRIVES))
    core.add_argument("--steps", nargs="+", type=positive_steps, default=[200, 400, 800],
                      help="time steps per period")
    return top


def ngspice_version():
    if not shutil.which("ngspice"):
        raise BadArgument("ngspice is not on PATH")
    text = subprocess.run(["ngspice", "-v"], stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True).stdout
    match = re.search(r"(ngspice-\S+)", text)
    return match.group(1) if match else "ngspice, version not printed"


def shown(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else path.name


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        if not 1 <= arguments.jobs <= MOST_JOBS:
            raise BadArgument(f"--jobs {arguments.jobs} is outside 1 to {MOST_JOBS}")
        models = kit_models()
        version = ngspice_version()
        if arguments.command == "core":
            netlist = arguments.netlist.resolve()
            if not netlist.is_file():
                raise BadArgument(f"no netlist {arguments.netlist}")
            text = netlist.read_text()
            found = devices(text)
    except BadArgument as error:
        print(f"hbt_time_step: {error}", file=sys.stderr)
        return 2
    except RunError as error:
        print(f"hbt_time_step: {arguments.netlist}: {error}", file=sys.stderr)
        return 2

    out = arguments.out.resolve()
    executable = Path(sys.executable).absolute()
    executable = str(executable.relative_to(ROOT)) if executable.is_relative_to(ROOT) else "python3"
    command = " ".join([executable, "tools/hbt_time_step.py",
                        *(shlex.quote(str(arg)) for arg in (argv or sys.argv[1:]))])
    started = datetime.datetime.now(datetime.timezone.utc)
    print(f"command     {command}")
    print(f"date        {started:%Y-%m-%d %H:%M} UTC, load average {os.getloadavg()[0]:.2f} before the runs, "
          f"nproc {os.cpu_count()}")
    print(f"simulator   {version}, OMP_NUM_THREADS=1, num_threads=1, {arguments.jobs} runs at once")
    print(f"run folders {shown(out)}")

    try:
        if arguments.command == "device":
            deck = (ROOT / "benches" / "npn_step_constant.sp").read_text()
            runs = [device_run(card, vbe, step, deck) for card in arguments.cards for vbe in arguments.vbe
                    for step in arguments.steps_ps]
            runs = perform(runs, out, models, arguments.jobs)
            device_tables(runs)
        else:
            digest = hashlib.sha256(netlist.read_bytes()).hexdigest()[:12]
            tag = re.sub(r"\W", "_", netlist.name.removesuffix(".spice"))
            print(f"netlist     {shown(netlist)}, sha256 {digest}, "
                  f"{sum(device.transistor == 'Q1' for device in found)} Q1 and "
                  f"{sum(device.transistor == 'Q2' for device in found)} Q2 nodes sets read")
            deck = (ROOT / "benches" / "pa_time_step.sp").read_text()
            vectors = node_vectors(found)
            runs = [core_run(netlist, tag, CORNERS[corner], drive, steps, arguments.card, deck, vectors)
                    for corner in arguments.corners for drive in arguments.drives for steps in arguments.steps]
            runs = perform(runs, out, models, arguments.jobs, found)
            core_tables(runs)
    except RunError as error:
        print(f"hbt_time_step: {error}", file=sys.stderr)
        return 1

    warned = [run.name for run in runs if run.warnings]
    if warned:
        print(f"\nngspice reported a NaN in the model's temperature limiter in: {', '.join(warned)}")
    failed = [run for run in runs if run.error]
    for run in failed:
        print(f"hbt_time_step: {run.name} fails: {run.error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
