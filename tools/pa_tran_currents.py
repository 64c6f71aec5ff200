#!/usr/bin/env python3

import argparse
import json
import math
import re
import shlex
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OUT = ROOT / "views" / "pa_core.currents.json"
SAMPLE = re.compile(r"_sample_\d+$")
NOTE = ("greatest held DC (by magnitude, sign kept) and greatest held RMS current of every terminal of pa_tran at "
        "full drive over the runs, mA, with the corner and carrier of each; python -m akelay check current "
        "--currents reads it")


class CollectError(Exception):
    pass


def finite(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


# ONE RUN
def read_run(folder):
    """Corner, carrier and full-drive currents of one run folder's pa_tran.json."""
    path = folder / "pa_tran.json"
    if not path.is_file():
        raise CollectError(f"{path} is missing")
    try:
        summary = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CollectError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(summary, dict):
        raise CollectError(f"{path} is not a pa_tran summary")

    corner, carrier = summary.get("corner"), summary.get("carrier_hz")
    if not (isinstance(corner, str) and corner and corner.isprintable()):
        raise CollectError(f"{path}: corner {corner!r} is not a name")
    if not (finite(carrier) and carrier > 0):
        raise CollectError(f"{path}: carrier_hz {carrier!r} is not a frequency")
    table = summary.get("currents_full")
    if not isinstance(table, dict) or not table:
        raise CollectError(f"{path} holds no currents_full, so the run gave no full-drive currents")

    currents = {}
    for name, entry in table.items():
        dc = entry.get("dc_ma") if isinstance(entry, dict) else None
        rms = entry.get("rms_ma") if isinstance(entry, dict) else None
        if not (finite(dc) and finite(rms) and rms >= 0):
            raise CollectError(f"{path}: currents_full {name} holds no finite dc_ma and rms_ma")
        currents[name] = (float(dc), float(rms))
    return corner, float(carrier), currents


# WORST OVER THE RUNS
def collect(top):
    top = Path(top)
    if not top.is_dir():
        raise CollectError(f"{top} is not a folder")
    folders = sorted(path for path in top.iterdir() if path.is_dir() and not SAMPLE.search(path.name))
    if not folders:
        raise CollectError(f"{top} holds no run folder")
    runs = {folder.name: read_run(folder) for folder in folders}

    names = None
    for run, (_, _, currents) in runs.items():
        if names is None:
            names, first = set(currents), run
        elif set(currents) != names:
            odd = sorted(names ^ set(currents))
            raise CollectError(f"runs {first} and {run} differ in their terminals: {', '.join(odd)}")

    worst = {}
    for name in sorted(names):
        dc_run = max(runs, key=lambda run: abs(runs[run][2][name][0]))
        rms_run = max(runs, key=lambda run: runs[run][2][name][1])
        worst[name] = {"dc_ma": runs[dc_run][2][name][0], "dc_corner": runs[dc_run][0],
                       "dc_carrier_hz": runs[dc_run][1], "dc_run": dc_run,
                       "rms_ma": runs[rms_run][2][name][1], "rms_corner": runs[rms_run][0],
                       "rms_carrier_hz": runs[rms_run][1], "rms_run": rms_run}
    return list(runs), worst


def text(generator, runs, worst):
    lines = ["{" + f'"generator": {json.dumps(generator)},',
             f' "note": {json.dumps(NOTE)},',
             f' "runs": {json.dumps(runs)},',
             ' "currents_full": {']
    entries = [f"  {json.dumps(name)}: {json.dumps(entry)}" for name, entry in worst.items()]
    lines.append(",\n".join(entries))
    lines += [" }", "}"]
    return "\n".join(lines) + "\n"


def main(argv=None):
    words = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="tools/pa_tran_currents.py")
    parser.add_argument("folder", help="folder of pa_tran's run folders, one per corner and carrier")
    parser.add_argument("--out", type=Path, default=OUT)
    arguments = parser.parse_args(words)
    try:
        runs, worst = collect(arguments.folder)
        generator = "python tools/pa_tran_currents.py " + " ".join(map(shlex.quote, words))
        arguments.out.parent.mkdir(parents=True, exist_ok=True)
        arguments.out.write_text(text(generator, runs, worst))
    except (CollectError, OSError) as error:
        print(f"pa_tran_currents: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {len(worst)} currents over {len(runs)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
