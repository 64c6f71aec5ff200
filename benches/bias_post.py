#!/usr/bin/env python3
import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from akelay.analysis import wrdata  # noqa: E402
from akelay.analysis.response import ResponseError, last_time_outside, step_response, value_at  # noqa: E402

TEMPERATURES_C = (-40.0, 27.0, 85.0)
TEMPERATURE_REACH_C = 1e-3
LOAD_LOCKED_A = 2e-3                # the locked row's load, sunk and sourced
LOAD_REACH = 1e-6                   # share of an end of the load sweep that it may fall short by
# The load is swept from zero both ways, because on the extracted netlist the operating point at 2 mA sunk
# does not converge from scratch
LOAD_TABLES = ("load_sink.txt", "load_source.txt")
SUPPLY_BAND = 0.01
SETTLE_AFTER_SUPPLY_S = 50e-6
START_CASES = ("ramp10us", "ramp10ms", "dip")
STEP_CASES = ("vt", "vb1", "rc", "vb2", "vb2_full")
RESPONSES = ("vt", "vb1", "vb2")
LOOP_CASES = ("vt", "vb1", "rc")    # steps that reach the replica loop
LOOP_RESPONSES = ("vt", "vb1")
SLOW_RESPONSES = ("vt", "vb2")
# A response that moves less than this is left out of the worst figures, because its overshoot and time
# constant then come from numerical noise; 0.1 mV on VT or VB1 moves Q1's current by about 0.4 %.
MOVED_V = 1e-4


class PostError(ValueError):
    pass


# TABLES
def read_table(path, scale, unit, columns, rows=2, falling=False):
    """{column: values} of a wrdata table, the scale under the key 'scale'."""
    header_number, names, table = wrdata.read(path, scale, unit, PostError, falling=falling)
    duplicates = sorted({name for name in names if names.count(name) > 1})
    if duplicates:
        raise PostError(f"{path}:{header_number}: {', '.join(duplicates)} written more than once")
    missing = [name for name in columns if name not in names[1:]]
    if missing:
        raise PostError(f"{path}:{header_number}: no column {', '.join(missing)} "
                        f"(the header holds {' '.join(names)})")
    if len(table) < rows:
        raise PostError(f"{path} holds {len(table)} data rows, at least {rows} are needed")
    values = {name: table[:, index] for index, name in enumerate(names[1:], 1)}
    values["scale"] = table[:, 0]
    return values


def over(scale, values, low, high):
    """The values from LOW to HIGH of the scale, both ends interpolated."""
    inside = (scale > low) & (scale < high)
    return np.concatenate((np.interp([low, high], scale, values), values[inside]))


def reaches(scale, point, reach):
    return scale[0] <= point + reach and scale[-1] >= point - reach


def clamp(scale, point):
    return min(max(point, scale[0]), scale[-1])


# BIAS_DC
def dc_figures(folder):
    path = folder / "dc_temp.txt"
    table = read_table(path, None, "C", ("iq1",))
    temperature, iq1 = table["scale"], table["iq1"]
    for point in TEMPERATURES_C:
        if not reaches(temperature, point, TEMPERATURE_REACH_C):
            raise PostError(f"{path}: the sweep runs from {temperature[0]:.6g} to {temperature[-1]:.6g} C "
                            f"and misses {point:.6g} C")

    typical = float(np.interp(27.0, temperature, iq1))
    if not typical > 0:
        raise PostError(f"{path}: iq1 at 27 C is {typical:.6g} A, not positive")
    current = over(temperature, iq1, clamp(temperature, TEMPERATURES_C[0]), clamp(temperature, TEMPERATURES_C[-1]))
    return {"iq_spread_pct": 100 * (current.max() - current.min()) / typical}


# BIAS_LOAD
def load_figures(folder, full_ma=None):
    tables = [read_table(folder / name, None, "A", ("vb2", "gate", "vdd33"), falling=name == LOAD_TABLES[0])
              for name in LOAD_TABLES]
    path = folder / LOAD_TABLES[0]
    table = {key: np.concatenate([part[key] for part in tables]) for key in ("scale", "vb2", "gate", "vdd33")}
    order = np.argsort(table["scale"], kind="stable")
    table = {key: values[order] for key, values in table.items()}
    load, vb2 = table["scale"], table["vb2"]

    def span_mv(high):
        for point in (-LOAD_LOCKED_A, high):
            if not reaches(load, point, LOAD_REACH * abs(point)):
                raise PostError(f"{path}: the load sweep runs from {load[0] * 1e3:.6g} to {load[-1] * 1e3:.6g} mA "
                                f"and misses {point * 1e3:.6g} mA")
        held = over(load, vb2, clamp(load, -LOAD_LOCKED_A), clamp(load, high))
        return 1e3 * (held.max() - held.min())

    figures = {"vb2_shift_mv": span_mv(LOAD_LOCKED_A)}
    if full_ma is not None:
        figures["vb2_shift_full_mv"] = span_mv(full_ma * 1e-3)
    figures["vb2_headroom_v"] = float(np.min(table["vdd33"] - table["gate"]))
    return figures


# BIAS_START
def start_figures(folder):
    path = folder / "start_op.txt"
    table = read_table(path, None, "", ("iq1",), rows=1)
    if len(table["iq1"]) != 1:
        raise PostError(f"{path} holds {len(table['iq1'])} rows, the operating point is one")
    reference = float(table["iq1"][0])
    if not reference > 0:
        raise PostError(f"{path}: iq1 of the operating point is {reference:.6g} A, not positive")

    figures = {}
    for case in START_CASES:
        path = folder / f"start_{case}.txt"
        table = read_table(path, "time", "s", ("vdd33", "iq1"))
        time, supply = table["scale"], table["vdd33"]
        final = float(supply[-1])
        if not final > 0:
            raise PostError(f"{path}: vdd33 ends at {final:.6g} V")
        settled = last_time_outside(time, supply, final, SUPPLY_BAND * final) + SETTLE_AFTER_SUPPLY_S
        if settled > time[-1]:
            raise PostError(f"{path} ends at {time[-1]:.6g} s, before its settled time {settled:.6g} s "
                            f"({SETTLE_AFTER_SUPPLY_S * 1e6:.0f} us after vdd33 last reaches {final:.6g} V)")
        figures[f"iq_settled_{case}_pct"] = 100 * value_at(time, table["iq1"], settled) / reference

    worst = max(START_CASES, key=lambda case: abs(figures[f"iq_settled_{case}_pct"] - 100))
    return {"iq_settled_pct": figures[f"iq_settled_{worst}_pct"], **figures}


# BIAS_STEP
def step_figures(folder):
    overshoot, tau, deviation = {}, {}, {}
    for case in STEP_CASES:
        path = folder / f"step_{case}.txt"
        table = read_table(path, "time", "s", ("stim",))
        unknown = sorted(set(table) - {"scale", "stim", *RESPONSES})
        if unknown:
            raise PostError(f"{path}: column {', '.join(unknown)} is none of stim, {', '.join(RESPONSES)}")
        needed = LOOP_RESPONSES if case in LOOP_CASES else ("vb2",)
        if not any(name in table for name in needed):
            raise PostError(f"{path}: no column {' or '.join(needed)}")

        for name in RESPONSES:
            if name in table:
                try:
                    step = step_response(table["scale"], table["stim"], table[name], name)
                except ResponseError as error:
                    raise PostError(f"{path}: {error}") from None
                overshoot[case, name] = 100 * step.overshoot
                tau[case, name] = 1e9 * step.tau
                deviation[case, name] = step.deviation

    moved = [key for key in overshoot if deviation[key] >= MOVED_V]
    loop = [overshoot[key] for key in moved if key[0] in LOOP_CASES and key[1] in LOOP_RESPONSES]
    slow = [tau[key] for key in moved if key[1] in SLOW_RESPONSES]
    if not loop:
        raise PostError(f"no response of cases {', '.join(LOOP_CASES)} moves by {1e3 * MOVED_V:g} mV or more")
    if not slow:
        raise PostError(f"no response {' or '.join(SLOW_RESPONSES)} moves by {1e3 * MOVED_V:g} mV or more")
    for key in (("vb2", "vb2"), ("vb2_full", "vb2")):
        if deviation[key] < MOVED_V:
            raise PostError(f"step_{key[0]}.txt: vb2 moves by {1e3 * deviation[key]:.3g} mV, "
                            f"less than {1e3 * MOVED_V:g} mV")
    figures = {
        "vb1_overshoot_pct": max(loop),
        "vb2_overshoot_pct": overshoot["vb2", "vb2"],
        "vb2_full_overshoot_pct": overshoot["vb2_full", "vb2"],
        "tau_slow_ns": max(slow),
    }
    for case, name in overshoot:
        figures[f"overshoot_{case}_{name}_pct"] = overshoot[case, name]
        figures[f"tau_{case}_{name}_ns"] = tau[case, name]
        figures[f"deviation_{case}_{name}_mv"] = 1e3 * deviation[case, name]
    return figures


def unmoved(figures):
    """Lines that name the responses left out of the worst figures."""
    lines = []
    for case in STEP_CASES:
        for name in RESPONSES:
            value = figures.get(f"deviation_{case}_{name}_mv")
            if value is not None and value < 1e3 * MOVED_V:
                lines.append(f"note: {name} after the {case} step moves {value:.3g} mV, under {1e3 * MOVED_V:g} mV, "
                             "and is left out of vb1_overshoot_pct and tau_slow_ns")
    return lines


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"bias_post: {message}\n")


def positive(text):
    value = float(text)
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive current")
    return value


def main(argv=None):
    parser = Parser(prog="bias_post")
    commands = parser.add_subparsers(dest="bench", required=True)
    commands.add_parser("dc")
    load = commands.add_parser("load")
    load.add_argument("--full-ma", type=positive, help="full-drive load current that VB2 sources (mA)")
    commands.add_parser("start")
    commands.add_parser("step")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ".")
    try:
        if args.bench == "dc":
            figures = dc_figures(folder)
        elif args.bench == "load":
            figures = load_figures(folder, args.full_ma)
        elif args.bench == "start":
            figures = start_figures(folder)
        else:
            figures = step_figures(folder)
            for line in unmoved(figures):
                print(line, file=sys.stderr)
    except ValueError as error:
        print(f"bias_post: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
