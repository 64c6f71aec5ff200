#!/usr/bin/env python3
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from akelay.analysis import conduction, ngspice, spectrum  # noqa: E402

DECK = ROOT / "benches" / "conduction.sp"
TABLE = "conduction.txt"
COLUMNS = ("i(vq)", "i(vcc)", "i(vload)", "v(col)", "v(vcc)", "freq", "angle")
MEASURED_PERIODS = 10
PERIODS = 100                   # length of the transient in the deck
STEPS_PER_PERIOD = 2000         # T/tmax in the deck
TIMEPOINT_LIMIT = PERIODS * STEPS_PER_PERIOD * 21 // 20
PARALLEL_RUNS = 2
GUARD_S = 600                   # only against a hung ngspice, TIMEPOINT_LIMIT bounds a run
# The ideal transconductor is off at exactly zero and leaves zero with a finite slope, so this threshold
# moves each edge by 1e-8 tan(alpha/4) rad. Only class A touches zero with zero slope, and reads at most
# 4 sqrt(1e-8) rad (0.023 degrees) short.
FRACTION = 1e-8
SETTLED = 1e-4                  # change of V1 between the halves of the window, relative
DC_BALANCE = 1e-4               # supply DC against the transconductor's own, relative
POWER_BALANCE = 1e-4            # supply power against the device's and the load's, relative
# Near a null of Eq. 16.3 the harmonic in dB follows the error of the measured angle, not the pulse
# shape, so an equation harmonic below this gets no difference.
VANISHING_DBC = -60.0
MAX_PP = 0.3


class PostError(ValueError):
    pass


# TABLE
def constant(columns, name, path):
    values = columns[name]
    if not (values.min() == values.max() and values[0] > 0):
        raise PostError(f"{path}: column {name} runs from {values.min():.9g} to {values.max():.9g}, "
                        "it must hold one positive value")
    return float(values[0])


def measure(path):
    """Figures of one wrdata table of benches/conduction.sp over its last periods."""
    try:
        time, columns = spectrum.read_table(path)
    except spectrum.SpectrumError as error:
        raise PostError(str(error)) from None
    missing = [name for name in COLUMNS if name not in columns]
    if missing:
        raise PostError(f"{path}: no column {', '.join(missing)}")
    frequency = constant(columns, "freq", path)
    requested = constant(columns, "angle", path)
    span = (time[-1] - time[0]) * frequency
    if span < MEASURED_PERIODS:
        raise PostError(f"{path} spans {span:.6g} periods, {MEASURED_PERIODS} are needed")

    current = columns["i(vq)"]
    supply = columns["v(vcc)"]
    collector = columns["v(col)"] - supply
    try:
        start, stop = spectrum.last_periods(time, frequency, MEASURED_PERIODS)
        middle = start + MEASURED_PERIODS // 2 / frequency
        angle = spectrum.conduction_angle(time, current, frequency, start, stop, FRACTION)
        imax = float(spectrum.window(time, current, start, stop)[1].max())
        idc = -spectrum.mean(time, columns["i(vcc)"], start, stop)
        idc_device = spectrum.mean(time, current, start, stop)
        vcc = spectrum.mean(time, supply, start, stop)
        pdc = -spectrum.mean(time, supply * columns["i(vcc)"], start, stop)
        dissipated = spectrum.mean(time, columns["v(col)"] * current, start, stop)
        delivered = spectrum.mean(time, collector * columns["i(vload)"], start, stop)
        v1 = spectrum.phasor(time, collector, frequency, 1, start, stop)
        load = spectrum.phasor(time, columns["i(vload)"], frequency, 1, start, stop)
        i1, i2, i3 = (spectrum.harmonic(time, current, frequency, n, start, stop) for n in (1, 2, 3))
        early = spectrum.harmonic(time, collector, frequency, 1, start, middle)
        late = spectrum.harmonic(time, collector, frequency, 1, middle, stop)
    except spectrum.SpectrumError as error:
        raise PostError(f"{path}: {error}") from None

    pout = 0.5 * (v1 * load.conjugate()).real
    for name, value, unit in (("IDC", idc, "A"), ("VCC", vcc, "V"), ("PDC", pdc, "W"), ("Pout", pout, "W"),
                              ("I1", i1, "A")):
        if not value > 0:
            raise PostError(f"{path}: {name} is {value:.6g} {unit}, not positive")
    if abs(idc - idc_device) > DC_BALANCE * idc:
        raise PostError(f"{path}: the supply delivers {idc * 1e3:.6g} mA and the transconductor draws "
                        f"{idc_device * 1e3:.6g} mA, more than {DC_BALANCE:g} apart")
    if abs(early - late) > SETTLED * abs(v1):
        raise PostError(f"{path}: V1 moves from {early:.9g} to {late:.9g} V within the window, the run "
                        "has not settled")
    if abs(pdc - dissipated - delivered) > POWER_BALANCE * pdc:
        raise PostError(f"{path}: the supply delivers {pdc * 1e3:.6g} mW, the transconductor takes "
                        f"{dissipated * 1e3:.6g} mW and the load {delivered * 1e3:.6g} mW, which do not add up")

    return {
        "end_periods": time[-1] * frequency,
        "requested_deg": requested,
        "angle_deg": angle,
        "imax_ma": 1e3 * imax,
        "idc_ma": 1e3 * idc,
        "pdc_mw": 1e3 * pdc,
        "pout_mw": 1e3 * pout,
        "v1_v": abs(v1),
        "swing": abs(v1) / vcc,
        "efficiency_pct": 100 * pout / pdc,
        "idc_imax": idc / imax,
        "i1_imax": i1 / imax,
        "h2_dbc": 20 * math.log10(i2 / i1) if i2 > 0 else -math.inf,
        "h3_dbc": 20 * math.log10(i3 / i1) if i3 > 0 else -math.inf,
    }


# EQ. 16.3 AND 16.4 AT THE MEASURED ANGLE AND SWING
def equations(figures):
    angle = figures["angle_deg"]

    # Eq. 16.4 is linear in the swing, which a lossless tank can leave a hair above 1
    # where conduction.efficiency refuses it.
    equation = {
        "idc_imax": conduction.dc(angle),
        "i1_imax": conduction.fundamental(angle),
        "efficiency_pct": 100 * conduction.efficiency(angle) * figures["swing"],
        "h2_dbc": conduction.harmonic_dbc(angle, 2),
        "h3_dbc": conduction.harmonic_dbc(angle, 3),
    }
    difference = {
        "idc_imax": 100 * (figures["idc_imax"] - equation["idc_imax"]),
        "i1_imax": 100 * (figures["i1_imax"] - equation["i1_imax"]),
        "efficiency_pct": figures["efficiency_pct"] - equation["efficiency_pct"],
    }
    for name in ("h2_dbc", "h3_dbc"):
        vanishing = equation[name] < VANISHING_DBC or not math.isfinite(figures[name])
        difference[name] = None if vanishing else figures[name] - equation[name]
    return equation, difference


# NGSPICE RUNS
def run_folder(build, angle):
    return build / ("alpha_" + f"{angle:.12g}".replace(".", "p"))


def deck_text(angle):
    text = DECK.read_text()
    text, count = re.subn(r"^\.param alpha = .*$", f".param alpha = {angle:.12g}", text, flags=re.M)
    if count != 1:
        raise PostError(f"{DECK}: {count} '.param alpha' lines, one is needed")
    return text


def simulate(angle, build):
    folder = run_folder(build, angle)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / DECK.name).write_text(deck_text(angle))

    # -n keeps a user's .spiceinit out, because the deck needs no models
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "-n", DECK.name], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace",
                                timeout=GUARD_S)
    except FileNotFoundError:
        raise PostError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise PostError(f"{folder}: ngspice still runs after the {GUARD_S} s guard") from None
    log_path = folder / "ngspice.log"
    log_path.write_text(result.stdout)
    failure = ngspice.log_failure(result.returncode, result.stdout)
    if failure:
        raise PostError(f"{log_path}: {failure}")

    timepoints = ngspice.printed(result.stdout, "Transient timepoints", PostError, log_path)
    if timepoints > TIMEPOINT_LIMIT:
        raise PostError(f"{log_path}: {timepoints:.0f} time points, more than the limit of {TIMEPOINT_LIMIT}")
    figures = measure(folder / TABLE)
    if abs(figures["end_periods"] - PERIODS) > 1e-6:
        raise PostError(f"{folder / TABLE} ends after {figures['end_periods']:.9g} periods, not {PERIODS}")
    if abs(figures["requested_deg"] - angle) > 1e-9 * angle:
        raise PostError(f"{folder / TABLE}: the angle column holds {figures['requested_deg']:.12g} degrees, "
                        f"not {angle:g}")
    return figures, ngspice.printed(result.stdout, "Transient analysis time", PostError, log_path)


def simulate_all(angles, build):
    with concurrent.futures.ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(simulate, angle, build) for angle in angles]
    rows, failures = [], []
    for angle, future in zip(angles, futures):
        try:
            figures, seconds = future.result()
        except PostError as error:
            failures.append(f"alpha {angle:g}: {error}")
            continue
        figures["tran_s"] = seconds
        rows.append(figures)
    if failures:
        more = f" (and {len(failures) - 1} more failed runs)" if len(failures) > 1 else ""
        raise PostError(failures[0] + more)
    return rows


# PRINTING
def optional(value, form):
    return "-" if value is None else form.format(value)


def print_rows(rows):
    timed = all("tran_s" in figures for figures in rows)
    measured = (("requested_deg", "{:.1f}"), ("angle_deg", "{:.3f}"), ("imax_ma", "{:.4f}"), ("idc_ma", "{:.4f}"),
                ("pdc_mw", "{:.4f}"), ("pout_mw", "{:.4f}"), ("v1_v", "{:.5f}"), ("swing", "{:.6f}"),
                ("efficiency_pct", "{:.3f}")) + ((("tran_s", "{:.2f}"),) if timed else ())
    table([name for name, _ in measured],
          [[form.format(figures[name]) for name, form in measured] for figures in rows])

    print("\nagainst Eq. 16.3 and 16.4 at the measured angle and swing (differences in points and dB)")
    compared = (("idc_imax", "{:.5f}", "{:+.4f}"), ("i1_imax", "{:.5f}", "{:+.4f}"),
                ("efficiency_pct", "{:.3f}", "{:+.4f}"), ("h2_dbc", "{:.3f}", "{:+.4f}"),
                ("h3_dbc", "{:.3f}", "{:+.4f}"))
    header = ["angle_deg"]
    for name, _, _ in compared:
        header += [name, "eq", "diff"]
    lines = []
    for figures in rows:
        equation, difference = equations(figures)
        line = [f"{figures['angle_deg']:.3f}"]
        for name, form, signed in compared:
            line += [form.format(figures[name]), form.format(equation[name]), optional(difference[name], signed)]
        lines.append(line)
    table(header, lines)

    reference = [figures for figures in rows if figures["requested_deg"] == 360]
    if reference:
        print("\noutput power against the 360 degree run at the same peak current (dB)")
        lines = [[f"{figures['requested_deg']:.1f}", f"{figures['angle_deg']:.3f}",
                  f"{10 * math.log10(figures['pout_mw'] / reference[0]['pout_mw']):+.4f}",
                  f"{conduction.power_against_class_a_db(figures['angle_deg']):+.4f}",
                  f"{conduction.current_against_class_a_db(figures['angle_deg']):+.4f}"] for figures in rows]
        table(["requested_deg", "angle_deg", "pout_vs_360_db", "power_vs_a_db", "current_vs_a_db"], lines)


def table(header, lines):
    widths = [max(len(cell) for cell in column) for column in zip(header, *lines)]
    for line in [header] + lines:
        print("  ".join(cell.rjust(width) for cell, width in zip(line, widths)))


# COMMAND LINE
class Parser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"conduction_post: {message}\n")


def angle_argument(text):
    try:
        return conduction.check_angle(float(text))
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error) if isinstance(error, conduction.ConductionError)
                                         else f"{text!r} is not an angle") from None


def points_argument(text):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number of points")
    return value


def main(argv=None):
    parser = Parser(prog="conduction_post",
                    description="Runs benches/conduction.sp at each angle and compares it with Eq. 16.3 and 16.4.")
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--angle", type=angle_argument, nargs="+", metavar="A", help="conduction angles, degrees")
    source.add_argument("--table", type=Path, metavar="FILE", help="measure one table that was written before")
    parser.add_argument("--max-pp", type=points_argument, default=MAX_PP, metavar="X",
                        help=f"largest efficiency difference from Eq. 16.4, points (default {MAX_PP})")
    args = parser.parse_args(argv)

    try:
        if args.table is not None:
            rows = [measure(args.table)]
        else:
            repeated = sorted({angle for angle in args.angle if args.angle.count(angle) > 1})
            if repeated:
                parser.error(f"angle {', '.join(f'{angle:g}' for angle in repeated)} given more than once")
            build = Path(os.environ.get("AKELAY_BUILD", "build")) / "conduction"
            rows = simulate_all(args.angle, build)
    except (PostError, OSError) as error:
        print(f"conduction_post: {error}", file=sys.stderr)
        return 2
    print_rows(rows)

    status = 0
    for figures in rows:
        _, difference = equations(figures)
        if abs(difference["efficiency_pct"]) > args.max_pp:
            print(f"conduction_post: the efficiency at {figures['angle_deg']:.3f} degrees differs from Eq. 16.4 "
                  f"by {difference['efficiency_pct']:+.4f} points, more than {args.max_pp:g}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
