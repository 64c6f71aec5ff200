#!/usr/bin/env python3
"""The command of bench pa_tran: the PA core's large-signal figures at one corner, carrier and sample.

signoff runs it once for each corner, carrier and mismatch sample, in the project's root, with the header
(models, temperature and parameters) and the cells in $SIGNOFF_HEADER and $SIGNOFF_NETLIST. It runs
benches/pa_tran_sweep.sp once to find the drives that give +9.5 and +10 dBm, then benches/pa_tran.sp once
for every drive level and time step, a few at a time, and prints the figures held by the time-step rule of
doc/hbt_time_step.md. A failed simulation, a level that does not settle, or a missing or garbled table ends
it with a nonzero exit status.

    python benches/pa_tran.py                    as signoff runs it for bench pa_tran
    python benches/pa_tran.py settle             as signoff runs it for bench pa_settle: the slowest time
                                                 constant, from one long run at full drive and T/200
    python benches/pa_tran.py record FILE        writes benches/pa_tran_steps.json from a typical run's
                                                 pa_tran.json (the step differences that samples carry)
"""
import concurrent.futures
import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from akelay.analysis import pa_tran as pt  # noqa: E402
from akelay.analysis import spectrum  # noqa: E402
from akelay.analysis.ngspice import log_failure, printed  # noqa: E402

DECK = ROOT / "benches" / "pa_tran.sp"
SWEEP = ROOT / "benches" / "pa_tran_sweep.sp"
NETWORK = ROOT / "benches" / "pa_network.inc"
STEPS_FILE = ROOT / "benches" / "pa_tran_steps.json"
KIT_INIT = Path("ihp-sg13g2") / "libs.tech" / "ngspice" / ".spiceinit"  # under $PDK_ROOT

STEPS = (200, 400)       # T/200 and T/400, the rule of doc/hbt_time_step.md
SAMPLE_STEPS = (200,)    # mismatch samples run at the base step and carry the typical corner's difference
SAMPLE_FIGURES = ("pout_dbm", "pae_pct")  # the figures of the locked mismatch rows
SWEEP_FIRST_DBM, SWEEP_STEP_DB, SWEEP_LEVELS = -18.0, 1.0, 20
# The slowest time constant that the settling windows are set for, three of them apart. pa_settle measures
# it at every corner, and the row settle_tau of signoff/pa.toml holds that measurement to this value.
TAU_NS = 9.0
SETTLE_TAUS = 3
RATED_DBM, FULL_DBM = 0.0, 8.0
RATED_OUTPUT_DBM, TEN_DBM = 9.5, 10.0
AIM_BELOW_DB = 0.05      # the +9.5 dBm level aims this far below, so that +10 dBm's level lies above it


class BenchError(Exception):
    pass


class Level:
    """One drive level: its name, available power (None until the sweep finds it) and the periods it runs
    before the first settling window."""

    def __init__(self, name, pavail_dbm, warm, aim=None):
        self.name, self.pavail_dbm, self.warm, self.aim = name, pavail_dbm, warm, aim


def levels(sample):
    if sample:
        return [Level("p95", None, 25, RATED_OUTPUT_DBM - AIM_BELOW_DB), Level("rated", RATED_DBM, 60)]
    return [Level("low1", -20.0, 25), Level("low2", -15.0, 25),
            Level("p95", None, 25, RATED_OUTPUT_DBM - AIM_BELOW_DB), Level("p10", None, 35, TEN_DBM),
            Level("rated", RATED_DBM, 60), Level("full", FULL_DBM, 70)]


def peak_level(points, chosen):
    """A level at the sweep's greatest output, where the sweep reaches +9.5 dBm but none of the chosen levels
    is expected to, so that PAE at +9.5 dBm has a level on each side. None where it is not needed."""
    drives = [pin for pin, _ in sorted(points)]
    outputs = [pout for _, pout in sorted(points)]
    best = max(range(len(points)), key=lambda index: outputs[index])
    if outputs[best] < RATED_OUTPUT_DBM:
        return None
    expected = [float(np.interp(level.pavail_dbm, drives, outputs)) for level in chosen]
    if any(value >= RATED_OUTPUT_DBM for value in expected):
        return None
    return Level("peak", drives[best], 35)


def settle_periods(frequency):
    return math.ceil(SETTLE_TAUS * TAU_NS * 1e-9 * frequency - 1e-9)


# DECKS
def set_line(text, pattern, line, deck):
    text, count = re.subn(pattern, line, text, flags=re.M)
    if count != 1:
        raise BenchError(f"{deck}: {count} lines match {pattern!r}, expected one")
    return text


def prepare(folder, text, header, cells):
    folder.mkdir(parents=True, exist_ok=True)
    for name, target in (("header.spice", header), ("cells.spice", cells), ("pa_network.inc", NETWORK)):
        link = folder / name
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(target).resolve())
    if not os.environ.get("SPICE_USERINIT_DIR"):
        if not os.environ.get("PDK_ROOT"):
            raise BenchError("neither SPICE_USERINIT_DIR nor PDK_ROOT is set, so ngspice would run without "
                             "the kit's init")
        (folder / ".spiceinit").write_text((Path(os.environ["PDK_ROOT"]) / KIT_INIT).read_text())
    (folder / "deck.sp").write_text(text)


def level_deck(level, steps, periods, saved, extra_vectors):
    text = DECK.read_text()
    text = set_line(text, r"^\.param pavail_dbm = .*$", f".param pavail_dbm = {level.pavail_dbm:.6f}", DECK.name)
    text = set_line(text, r"^\.csparam steps = .*$", f".csparam steps = {steps}", DECK.name)
    text = set_line(text, r"^\.csparam periods = .*$", f".csparam periods = {periods}", DECK.name)
    text = set_line(text, r"^\.csparam saved = .*$", f".csparam saved = {saved}", DECK.name)
    line = re.search(r"^wrdata pa_tran\.txt (.*)$", text, flags=re.M)
    if not line:
        raise BenchError(f"{DECK.name}: no wrdata line for pa_tran.txt")
    written = set(line.group(1).lower().split())
    added = [vector for vector in extra_vectors if vector.lower() not in written]
    return set_line(text, r"^(wrdata pa_tran\.txt .*)$", r"\1 " + " ".join(added), DECK.name)


def run_ngspice(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1", PDK="ihp-sg13g2")
    with open(folder / "deck.log", "w") as log:
        completed = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
    text = (folder / "deck.log").read_text(errors="replace")
    failure = log_failure(completed.returncode, text)
    if failure:
        raise BenchError(f"{folder.name}: {failure}")
    return text


def check_rest(log, folder):
    iq1, mid = printed(log, "rest_iq1_ma", BenchError, folder.name), printed(log, "rest_mid_v", BenchError, folder.name)
    if abs(iq1 / 5.67 - 1) > 1e-4 or abs(mid - 0.618526) > 1e-4:
        raise BenchError(f"{folder.name}: the bias search ended at Q1 {iq1:.6g} mA and MID {mid:.6g} V, not at "
                         "5.67 mA and 0.618526 V")
    return iq1


# SWEEP
def sweep(out, header, cells, frequency):
    folder = out / "sweep"
    prepare(folder, SWEEP.read_text(), header, cells)
    log = run_ngspice(folder)
    check_rest(log, folder)
    time, columns = spectrum.read_table(folder / "pa_tran_sweep.txt")
    step_periods = 6
    points = []
    for k in range(SWEEP_LEVELS):
        stop = (k + 1) * step_periods / frequency
        start = stop - 3 / frequency
        fundamental = spectrum.harmonic(time, pt.column(columns, "v(out)"), frequency, 1, start, stop)
        if not fundamental > 0:
            raise BenchError(f"sweep: no output at step {k}")
        pout_mw = 1e3 * fundamental ** 2 / (2 * pt.LOAD_OHM)
        points.append((SWEEP_FIRST_DBM + k * SWEEP_STEP_DB, 10 * math.log10(pout_mw)))
    return points


# ONE LEVEL AT ONE STEP
def run_level(job):
    level, steps, out, header, cells, frequency, terminals, devices, vpa, vdd33 = job
    separation = settle_periods(frequency)
    periods = level.warm + separation + pt.WINDOW_PERIODS
    saved = level.warm  # saving starts a period before the first window, as ngspice ends the run a little early
    folder = out / f"{level.name}_t{steps}"
    prepare(folder, level_deck(level, steps, periods, saved, pt.vectors(terminals)), header, cells)
    log = run_ngspice(folder)
    check_rest(log, folder)
    try:
        time, columns = spectrum.read_table(folder / "pa_tran.txt")
        if abs(time[-1] * frequency - periods) > 1e-3:
            raise BenchError(f"{folder.name}: the transient ends at {time[-1] * frequency:.6f} periods, not {periods}")
        settle = pt.settling(time, columns, frequency, separation / frequency)
        figures = pt.level_figures(time, columns, frequency, terminals, devices, vpa, vdd33, level.pavail_dbm)
        # ngspice's fourier takes the last period of the run
        ours = [spectrum.harmonic(time, pt.column(columns, "v(out)"), frequency, n, time[-1] - 1 / frequency, time[-1])
                for n in (1, 2, 3)]
        fourier = pt.compare_fourier(ours, pt.parse_fourier(log, "v(out)"))
        pt.check_ammeters(figures)
    except (spectrum.SpectrumError, pt.PaTranError) as error:
        raise BenchError(f"{folder.name}: {error}") from None
    figures.update(settle)
    figures.update({f"fourier_{key}": value for key, value in fourier.items()})
    figures.update(level=level.name, pavail_dbm=level.pavail_dbm, steps=steps, periods=periods,
                   separation_periods=separation)
    return figures


def jobs():
    try:
        cores = len(os.sched_getaffinity(0))
    except AttributeError:
        cores = os.cpu_count() or 1
    return max(1, min(4, cores // 2))


# FIGURES OVER THE LEVELS
def per_step(results, steps):
    return [result for result in results if result["steps"] == steps]


def by_level(results, steps):
    return {result["level"]: result for result in per_step(results, steps)}


def worst_harmonic(results, steps, name):
    """The greatest harmonic over the levels up to rated drive, at one step."""
    values = [(result[name], result["level"]) for result in per_step(results, steps)
              if result["pavail_dbm"] <= RATED_DBM + 1e-9]
    return max(values)


def figures_at_steps(results, steps_run):
    """Each figure at each step: {name: {steps: (value, where)}}. A figure is left out at a step where a level
    that it reads has not settled: Pout reads rated drive, PAE every level, the harmonics every level up to
    rated drive and the full-drive figures full drive."""
    table = {}

    def put(name, steps, value, where):
        table.setdefault(name, {})[steps] = (value, where)

    for steps in steps_run:
        levels_run = by_level(results, steps)
        rows = per_step(results, steps)
        if "rated" in levels_run and levels_run["rated"]["settled"]:
            put("pout_dbm", steps, levels_run["rated"]["pout_dbm"], "rated")
        if rows and all(row["settled"] for row in rows):
            for target, name in ((RATED_OUTPUT_DBM, "pae_pct"), (TEN_DBM, "pae_10dbm_pct")):
                value = pt.at_output(rows, target, "pae_pct")
                if value is not None:
                    put(name, steps, value, f"{target:g} dBm")
        low = [row for row in rows if row["pavail_dbm"] <= RATED_DBM + 1e-9]
        if "low1" in levels_run and all(row["settled"] for row in low):
            for name in ("h2_dbc", "h3_dbc"):
                value, where = worst_harmonic(results, steps, name)
                put(name, steps, value, where)
        if "full" in levels_run and levels_run["full"]["settled"]:
            full = levels_run["full"]
            put("vcb_q2_peak_v", steps, full["vcb_q2_peak_v"], full["vcb_q2_peak_at"])
            put("vce_q1_peak_v", steps, full["vce_q1_peak_v"], full["vce_q1_peak_at"])
            put("ic_full_pct", steps, full["ic_full_pct"], "full")
    return table


def main_run():
    out, header, cells, frequency, vpa, vdd33 = environment()
    sample = bool(os.environ.get("SIGNOFF_SEED"))
    corner = os.environ.get("SIGNOFF_CORNER", "")
    terminals, devices = read_cells(cells)

    points = sweep(out, header, cells, frequency)
    print("sweep at T/100, not settled (available dBm, output dBm): "
          + ", ".join(f"{pin:g} {pout:.3f}" for pin, pout in points))
    chosen = []
    for level in levels(sample):
        if level.pavail_dbm is None:
            try:
                level.pavail_dbm = pt.drive_for(points, level.aim)
            except pt.PaTranError as error:
                raise BenchError(f"sweep: {error}") from None
            if level.pavail_dbm is None:
                print(f"level {level.name}: no drive of the sweep reaches {level.aim:g} dBm of output, "
                      "so it is not run")
                continue
        chosen.append(level)
    peak = peak_level(points, chosen)
    if peak is not None:
        print(f"level peak: the sweep reaches {RATED_OUTPUT_DBM:g} dBm only between the other levels, so a level "
              f"at its greatest output ({peak.pavail_dbm:g} dBm available) is run too")
        chosen.append(peak)

    steps_run = SAMPLE_STEPS if sample else STEPS
    work = [(level, steps, out, header, cells, frequency, terminals, devices, vpa, vdd33)
            for level in chosen for steps in steps_run]
    results, failures = [], []
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs()) as pool:
        for job, future in zip(work, [pool.submit(run_level, job) for job in work]):
            try:
                results.append(future.result())
            except (BenchError, OSError) as error:
                failures.append(str(error))
    if failures:
        raise BenchError("; ".join(failures))

    # A level that has not settled gives no figure, so the rows that read it fail as not measured
    report(results, steps_run, corner, frequency, vdd33, sample)
    unsettled = [f"{r['level']} at T/{r['steps']}" for r in results if not r["settled"]]
    if unsettled:
        print("pa_tran: not settled, so the figures that read these levels are left out: " + ", ".join(unsettled),
              file=sys.stderr)
    return 0


def report(results, steps_run, corner, frequency, vdd33, sample):
    print(f"settling windows {pt.WINDOW_PERIODS} periods long, {settle_periods(frequency)} periods apart "
          f"({SETTLE_TAUS} x {TAU_NS:g} ns)")
    print("level  step  drive (dBm)  Pout (dBm)  gain (dB)  PAE (%)  H2 (dBc)  H3 (dBc)  VPA (mA)  VT moved (mV)  "
          "VB1 moved (mV)  VB2 moved (mV)  VPA moved (%)  settled")
    for r in sorted(results, key=lambda r: (r["pavail_dbm"], r["steps"])):
        print(f"{r['level']:6s} T/{r['steps']}  {r['pavail_dbm']:9.3f}  {r['pout_dbm']:9.4f}  {r['gain_db']:8.3f}  "
              f"{r['pae_pct']:7.3f}  {r['h2_dbc']:8.2f}  {r['h3_dbc']:8.2f}  {r['ivpa_ma']:8.3f}  "
              f"{r['vt_moved_mv']:.4f}  {r['vb1_moved_mv']:.4f}  {r['vb2_moved_mv']:.4f}  {r['ivpa_moved_pct']:.4f}  "
              f"{'yes' if r['settled'] else 'no'}")
    print(f"PAE counts VDD33 at {pt.BIAS_BUDGET_MA:g} mA and {vdd33:g} V, the bias generator's budget, until the "
          "generator is in the core")

    table = figures_at_steps(results, steps_run)
    summary = {"corner": corner, "carrier_hz": frequency, "sample": sample, "levels": results, "figures": {}}
    if sample:
        carried = json.loads(STEPS_FILE.read_text())["differences"]
    for name, at_steps in sorted(table.items()):
        if 200 not in at_steps:
            print(f"{name}: no figure at T/200, so it is left out")
            continue
        coarse, where = at_steps[200]
        if sample:
            if name not in SAMPLE_FIGURES:
                continue
            if name not in carried:
                raise BenchError(f"{STEPS_FILE.name} holds no difference for {name}")
            rule = pt.carried(name, coarse, carried[name])
            print(f"{name}: T/200 {coarse:.6g} at {where}, typical difference {carried[name]:.6g}, "
                  f"f* {rule.estimate:.6g}, correction {rule.correction:.6g}, held {rule.held:.6g}")
        else:
            if 400 not in at_steps:
                print(f"{name}: no figure at T/400, so it is left out")
                continue
            fine = at_steps[400][0]
            rule = pt.held(name, coarse, fine)
            print(f"{name}: T/200 {coarse:.6g}, T/400 {fine:.6g} at {where}, f* {rule.estimate:.6g}, "
                  f"correction {rule.correction:.6g}, held {rule.held:.6g}")
            summary["figures"].setdefault("differences", {})[name] = pt.step_difference(name, coarse, fine)
        summary["figures"][name] = rule._asdict()
        print(f"{name} = {rule.held:.6g}")
    if corner == "typ" and not sample and abs(frequency / 2.44e9 - 1) < 1e-9:
        carried_error(table)
    if not sample and all(level.get("full", {}).get("settled") for level in
                          (by_level(results, steps) for steps in steps_run)):
        write_currents(results, summary)
    (Path(os.environ["SIGNOFF_DIR"]) / "pa_tran.json").write_text(json.dumps(summary, indent=1, default=str) + "\n")


def carried_error(table):
    """How far the mismatch samples' rule, with the differences committed in the steps file, lands from the
    rule's own figure on this typical run: the committed file must follow the design."""
    committed = json.loads(STEPS_FILE.read_text())["differences"]
    for name, unit in (("pout_dbm", "db"), ("pae_pct", "pct")):
        if name not in table:
            print(f"{name}: not measured, so its committed difference is not checked")
            continue
        if name not in committed:
            raise BenchError(f"{STEPS_FILE.name} holds no difference for {name}")
        coarse, fine = table[name][200][0], table[name][400][0]
        own = pt.held(name, coarse, fine).held
        carried = pt.carried(name, coarse, committed[name]).held
        print(f"{name}: held {own:.6g} by its own T/400 run, {carried:.6g} with the difference of {STEPS_FILE.name}")
        print(f"carried_{name.split('_')[0]}_{unit} = {abs(carried - own):.6g}")


def write_currents(results, summary):
    """The DC and RMS current of every device terminal and of each transistor's terminals at full drive,
    each held by the rule as a max figure, into the summary that python -m akelay check current reads."""
    coarse, fine = by_level(results, 200)["full"]["currents"], by_level(results, 400)["full"]["currents"]
    held = {}
    for key in sorted(coarse):
        # a negative DC current is held away from zero too
        sense = "max" if coarse[key][0] >= 0 else "min"
        dc = pt.hold(coarse[key][0], fine[key][0], sense)
        rms = pt.hold(coarse[key][1], fine[key][1], "max")
        held[key] = {"dc_ma": dc.held, "rms_ma": rms.held, "dc_ma_t200": coarse[key][0], "dc_ma_t400": fine[key][0],
                     "rms_ma_t200": coarse[key][1], "rms_ma_t400": fine[key][1]}
        print(f"current {key}: DC T/200 {coarse[key][0]:.4f}, T/400 {fine[key][0]:.4f}, held {dc.held:.4f} mA; "
              f"RMS T/200 {coarse[key][1]:.4f}, T/400 {fine[key][1]:.4f}, held {rms.held:.4f} mA")
    summary["currents_full"] = held


# SLOWEST TIME CONSTANT
# Full drive is switched on at t = 0 from the rest point, the largest step of dissipation and of Q1's base
# current. The period means of VB1, of the VPA current and of the currents of VT (Q1's base) and VB2 (Q2's
# base) each give a time constant from three windows late in the run, where the fast parts have died away,
# and the slowest of them is printed.
SETTLE_RUN = dict(first=20, spacing=30, periods=100, steps=200)
SETTLE_SIGNALS = {"vb1": "v(xdut.b1)", "ivpa": "i(vpa)", "ivt": "i(vt)", "ib2": "i(vb2)"}


def main_settle():
    out, header, cells, frequency, vpa, vdd33 = environment()
    terminals, devices = read_cells(cells)
    level = Level("settle", FULL_DBM, 0)
    folder = out / "settle_t200"
    prepare(folder, level_deck(level, SETTLE_RUN["steps"], SETTLE_RUN["periods"], 1, []), header, cells)
    log = run_ngspice(folder)
    check_rest(log, folder)
    try:
        time, columns = spectrum.read_table(folder / "pa_tran.txt")
        means = {name: pt.period_means(time, pt.column(columns, vector), frequency)
                 for name, vector in SETTLE_SIGNALS.items()}
        found, left = pt.slowest(means, SETTLE_RUN["first"], SETTLE_RUN["spacing"])
    except (spectrum.SpectrumError, pt.PaTranError) as error:
        raise BenchError(f"{folder.name}: {error}") from None
    for name, values in means.items():
        shown = ", ".join(f"{k}: {values[k]:.7g}" for k in range(0, len(values), 10))
        print(f"{name} period means at periods {shown}")
    print(f"windows of {pt.WINDOW_PERIODS} periods from period {SETTLE_RUN['first']}, {SETTLE_RUN['spacing']} apart")
    for name, periods in found.items():
        print(f"{name}: {periods:.3f} periods, {periods / frequency * 1e9:.4f} ns")
    for name, why in left.items():
        print(f"{name}: left out, {why}")
    if "vb1" not in found and "ivpa" not in found:
        raise BenchError("neither VB1 nor the VPA current gives a time constant")
    slowest = max(found.values())
    print(f"the settling windows of pa_tran are set for {TAU_NS:g} ns")
    print(f"tau_slow_ns = {slowest / frequency * 1e9:.6g}")
    return 0


def environment():
    needed = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_VDD33", "SIGNOFF_F0")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; signoff runs this command")
    return (Path(os.environ["SIGNOFF_DIR"]), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
            float(os.environ["SIGNOFF_F0"]), float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDD33"]))


def read_cells(cells):
    try:
        return pt.core_terminals(Path(cells).read_text())
    except (OSError, pt.PaTranError) as error:
        raise BenchError(f"{cells}: {error}") from None


def record(path):
    summary = json.loads(Path(path).read_text())
    differences = summary.get("figures", {}).get("differences")
    if summary.get("corner") != "typ" or summary.get("sample") or not differences:
        raise BenchError(f"{path} is not a typical run's summary with step differences")
    if abs(summary["carrier_hz"] / 2.44e9 - 1) > 1e-9:
        raise BenchError(f"{path} is at {summary['carrier_hz']:.6g} Hz, not at 2.44 GHz")
    lines = ['{"generator": ' + json.dumps(f"python benches/pa_tran.py record {path}") + ",",
             ' "note": "f(T/200) - f(T/400) at the typical corner and 2.44 GHz; in dB figures, that difference of '
             'the linear values over the T/200 one",',
             ' "differences": ' + json.dumps({key: differences[key] for key in sorted(differences)}) + "}"]
    STEPS_FILE.write_text("\n".join(lines) + "\n")
    return 0


def main(argv):
    try:
        if argv[:1] == ["record"] and len(argv) == 2:
            return record(argv[1])
        if argv == ["settle"]:
            return main_settle()
        if argv:
            raise BenchError("usage: pa_tran.py [settle | record FILE]")
        return main_run()
    except (BenchError, OSError, ValueError, KeyError) as error:
        print(f"pa_tran: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
