import argparse
import math
import numbers
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import real

SWEEP_DEGREES = tuple(range(20, 361, 10))  # Figure 16.2b
PLOT_DEGREES = tuple(range(20, 361))
SMALL_HALF_ANGLE = 1e-2  # rad; below it the closed forms lose digits to cancellation
HARMONICS = (2, 3)


class ConductionError(ValueError):
    pass


# INPUTS


def check_angle(alpha_deg):
    """The conduction angle in degrees, refused outside (0, 360]."""
    alpha_deg = real(alpha_deg, "conduction angle", ConductionError)
    if not 0 < alpha_deg <= 360:
        raise ConductionError(f"conduction angle {alpha_deg:.9g} degrees lies outside (0, 360]")
    return alpha_deg


def check_swing(swing):
    """V1/VCC, refused unless a finite number in (0, 1]."""
    swing = real(swing, "swing V1/VCC", ConductionError)
    if not 0 < swing <= 1:
        raise ConductionError(f"swing V1/VCC {swing:.9g} lies outside (0, 1]")
    return swing


def check_order(n):
    if isinstance(n, bool) or not isinstance(n, numbers.Integral):
        raise ConductionError(f"harmonic order {n!r} is not a whole number")
    if n < 1:
        raise ConductionError(f"harmonic order {n} is below 1")
    return int(n)


def _half_angle(alpha_deg):
    return math.radians(check_angle(alpha_deg)) / 2


# SERIES FOR NARROW PULSES
def _x_minus_sin(x):
    if abs(x) < 2 * SMALL_HALF_ANGLE:
        x2 = x * x
        return x * x2 / 6 * (1 - x2 / 20 * (1 - x2 / 42 * (1 - x2 / 72)))
    return x - math.sin(x)


def _sin_minus_x_cos(x):
    if abs(x) < SMALL_HALF_ANGLE:
        x2 = x * x
        return x * x2 / 3 * (1 - x2 / 10 * (1 - x2 / 28 * (1 - x2 / 54)))
    return math.sin(x) - x * math.cos(x)


def _one_minus_cos(x):
    return 2 * math.sin(x / 2) ** 2


# PULSE OF PEAK IMAX AND CONDUCTION ANGLE ALPHA (EQ. 16.3)
def dc(alpha_deg, imax=1.0):
    """DC current of the clipped cosine pulse."""
    theta = _half_angle(alpha_deg)
    return real(imax, "peak current", ConductionError) * _sin_minus_x_cos(theta) / (math.pi * _one_minus_cos(theta))


def fundamental(alpha_deg, imax=1.0):
    """Peak amplitude of the fundamental of the clipped cosine pulse."""
    theta = _half_angle(alpha_deg)
    return real(imax, "peak current", ConductionError) * _x_minus_sin(2 * theta) / (2 * math.pi * _one_minus_cos(theta))


def harmonic(alpha_deg, n, imax=1.0):
    """Cosine coefficient of harmonic n of the pulse centred on zero phase, signed, so a negative value is a
    harmonic in antiphase with the fundamental."""
    n = check_order(n)
    if n == 1:
        return fundamental(alpha_deg, imax)
    theta = _half_angle(alpha_deg)
    imax = real(imax, "peak current", ConductionError)
    scale = 2 * imax / (math.pi * _one_minus_cos(theta))

    # Narrow pulses are integrated by Gauss-Legendre on a form without cancellation, because the Fourier
    # series subtracts terms of order theta to leave one of order theta cubed.
    if theta < SMALL_HALF_ANGLE:
        nodes, weights = np.polynomial.legendre.leggauss(16)
        phase = theta * (nodes + 1) / 2
        pulse = 2 * np.sin((theta + phase) / 2) * np.sin((theta - phase) / 2)
        return float(scale * theta / 2 * np.sum(weights * pulse * np.cos(n * phase)))

    series = 0.5 * (math.sin((n - 1) * theta) / (n - 1) + math.sin((n + 1) * theta) / (n + 1)) \
        - math.cos(theta) * math.sin(n * theta) / n
    return scale * series


def harmonic_dbc(alpha_deg, n):
    """Harmonic n of the current against its fundamental, dBc; -inf where it vanishes."""
    ratio = abs(harmonic(alpha_deg, n)) / fundamental(alpha_deg)
    return 20 * math.log10(ratio) if ratio > 0 else -math.inf


# EFFICIENCY AND POWER (EQ. 16.4)
def efficiency(alpha_deg, swing=1.0):
    """Collector efficiency as a fraction, at the swing V1/VCC."""
    theta = _half_angle(alpha_deg)
    return check_swing(swing) * _x_minus_sin(2 * theta) / (4 * _sin_minus_x_cos(theta))


class Backoff(NamedTuple):
    drive: float           # drive amplitude against full drive
    angle_deg: float       # conduction angle at that drive, 0 where the device no longer conducts
    swing: float           # V1/VCC
    efficiency: float


def check_backoff(backoff_db):
    backoff_db = real(backoff_db, "back-off", ConductionError)
    if backoff_db < 0:
        raise ConductionError(f"back-off {backoff_db:.9g} dB is negative")
    return backoff_db


def backoff_swing(backoff_db):
    return 10 ** (-check_backoff(backoff_db) / 20)


def _at_drive(cos_full, drive):
    """DC and fundamental current, in units of gm times the full drive amplitude, and the conduction angle
    at a drive amplitude scaled by drive, with the bias held where it gives cos(alpha/2) = cos_full at full
    drive."""
    edge = cos_full / drive
    if edge <= -1:
        return -cos_full, drive, 360.0
    if edge >= 1:
        return 0.0, 0.0, 0.0
    angle = math.degrees(2 * math.acos(edge))
    peak = drive - cos_full
    return dc(angle, peak), fundamental(angle, peak), angle


def backoff(alpha_deg, backoff_db):
    """Efficiency backoff_db below full swing with the bias and the load held, so only the drive falls.
    The angle then opens towards 360 degrees in class AB and closes in class C, and Eq. 16.7 is the result
    for class A and class B."""
    cos_full = math.cos(_half_angle(alpha_deg))
    swing = backoff_swing(backoff_db)
    _, full, _ = _at_drive(cos_full, 1.0)
    if swing == 1:
        return Backoff(1.0, check_angle(alpha_deg), 1.0, efficiency(alpha_deg))

    # The fundamental rises with the drive, so bisection finds the drive that gives the swing.
    low, high = max(cos_full, 0.0), 1.0
    for _ in range(200):
        middle = (low + high) / 2
        if _at_drive(cos_full, middle)[1] < swing * full:
            low = middle
        else:
            high = middle
    drive = (low + high) / 2
    idc, i1, angle = _at_drive(cos_full, drive)
    return Backoff(drive, angle, swing, swing * i1 / (2 * idc))


def backoff_efficiency(alpha_deg, backoff_db):
    return backoff(alpha_deg, backoff_db).efficiency


def current_against_class_a_db(alpha_deg):
    """Fundamental current against class A at the same peak current, 20 log10(2 I1/Imax). This is the curve
    that Figure 16.2b labels as output power relative to class A, and it is the power ratio into one fixed
    load resistance."""
    return 20 * math.log10(2 * fundamental(alpha_deg))


def power_against_class_a_db(alpha_deg):
    """Output power against class A at the same peak current when each class has the load that gives full
    swing, V1 = VCC. Pout is then VCC I1 / 2, so the ratio is 10 log10(2 I1/Imax), half the dB of
    current_against_class_a_db."""
    return 10 * math.log10(2 * fundamental(alpha_deg))


# TABLE
COLUMNS = (
    ("angle_deg", "{:9.1f}"),
    ("idc_imax", "{:9.5f}"),
    ("i1_imax", "{:9.5f}"),
    ("efficiency_pct", "{:15.2f}"),
    ("current_vs_a_db", "{:16.3f}"),
    ("power_vs_a_db", "{:14.3f}"),
    ("h2_dbc", "{:8.2f}"),
    ("h3_dbc", "{:8.2f}"),
)


def row(alpha_deg, swing=1.0):
    return {
        "angle_deg": check_angle(alpha_deg),
        "idc_imax": dc(alpha_deg),
        "i1_imax": fundamental(alpha_deg),
        "efficiency_pct": 100 * efficiency(alpha_deg, swing),
        "current_vs_a_db": current_against_class_a_db(alpha_deg),
        "power_vs_a_db": power_against_class_a_db(alpha_deg),
        "h2_dbc": harmonic_dbc(alpha_deg, 2),
        "h3_dbc": harmonic_dbc(alpha_deg, 3),
    }


def table(angles=SWEEP_DEGREES, swing=1.0):
    rows = [row(angle, swing) for angle in angles]
    lines = ["".join(f"{name:>{len(form.format(0))}}" for name, form in COLUMNS)]
    for values in rows:
        lines.append("".join(form.format(values[name]) for name, form in COLUMNS))
    return rows, lines


def plot(rows, path):
    """Figure 16.2b from the table rows: efficiency on the left axis, dB figures on the right."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    angles = [values["angle_deg"] for values in rows]
    figure, left = pyplot.subplots(figsize=(7, 4.5))
    left.plot(angles, [values["efficiency_pct"] for values in rows], color="black", label="efficiency")
    left.set_xlabel("conduction angle (degrees)")
    left.set_ylabel("collector efficiency (%)")
    left.set_xlim(0, 360)
    left.set_ylim(0, 100)
    right = left.twinx()
    right.plot(angles, [values["current_vs_a_db"] for values in rows], color="tab:blue",
               label="Pout vs class A, same load (dB)")
    right.plot(angles, [values["power_vs_a_db"] for values in rows], color="tab:blue", linestyle=":",
               label="Pout vs class A, full swing (dB)")
    right.plot(angles, [values["h2_dbc"] for values in rows], color="tab:orange", label="H2 (dBc)")
    right.plot(angles, [values["h3_dbc"] for values in rows], color="tab:green", label="H3 (dBc)")
    right.set_ylabel("dB")
    right.set_ylim(-60, 5)
    lines = left.get_lines() + right.get_lines()
    left.legend(lines, [line.get_label() for line in lines], loc="lower left", fontsize=8)
    left.grid(True, alpha=0.3)
    figure.tight_layout()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=120)
    pyplot.close(figure)
    return path


# COMMAND LINE
class OneLineParser(argparse.ArgumentParser):
    def error(self, message):
        self.exit(2, f"{self.prog}: {message}\n")


def _argument(check, kind):
    def parse(text):
        try:
            value = float(text) if kind is float else int(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not a {'number' if kind is float else 'whole number'}") \
                from None
        try:
            return check(value)
        except ConductionError as error:
            raise argparse.ArgumentTypeError(str(error)) from None
    return parse


def parser():
    top = OneLineParser(prog="python -m akelay.analysis.conduction",
                        description="Efficiency, power and harmonics of a clipped cosine collector current "
                                    "(Power Amplifiers, Section 16.2).")
    top.add_argument("--angle", type=_argument(check_angle, float), help="conduction angle, degrees")
    level = top.add_mutually_exclusive_group()
    level.add_argument("--swing", type=_argument(check_swing, float), default=1.0, help="V1/VCC, default 1")
    level.add_argument("--backoff-db", type=_argument(check_backoff, float),
                       metavar="DB", help="output back-off from full swing, dB, with the bias and load held")
    top.add_argument("--harmonic", type=_argument(check_order, int), action="append", default=[],
                     metavar="N", help="also print harmonic N in dBc; may be repeated")
    top.add_argument("--sweep", action="store_true",
                     help="print Figure 16.2b from 20 to 360 degrees and plot it into the build folder")
    return top


def main(argv=None):
    top = parser()
    args = top.parse_args(sys.argv[1:] if argv is None else argv)
    if args.sweep == (args.angle is not None):
        top.error("give either --angle or --sweep")

    if args.sweep:
        if args.backoff_db is not None or args.harmonic:
            top.error("--sweep takes --swing only")
        _, lines = table(swing=args.swing)
        print("\n".join(lines))
        build = Path(os.environ.get("AKELAY_BUILD", "build"))
        try:
            fine, _ = table(angles=PLOT_DEGREES, swing=args.swing)
            print(plot(fine, build / "conduction_angle.png"))
        except OSError as error:
            print(f"{top.prog}: {error}", file=sys.stderr)
            return 2
        return 0

    values = row(args.angle, args.swing)
    values["swing"] = args.swing
    for n in args.harmonic:
        values[f"h{n}_dbc"] = harmonic_dbc(args.angle, n)
    if args.backoff_db is not None:
        reduced = backoff(args.angle, args.backoff_db)
        values.update(backoff_db=args.backoff_db, backoff_drive=reduced.drive,
                      backoff_angle_deg=reduced.angle_deg, backoff_swing=reduced.swing,
                      backoff_efficiency_pct=100 * reduced.efficiency)
    for name, value in values.items():
        print(f"{name:22s} {value:.6g}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
