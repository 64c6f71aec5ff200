import argparse
import json
import sys
from pathlib import Path

from . import kit
from .cell import CellError, read
from .checks.current import CurrentError
from .checks.current import largest as largest_currents
from .checks.current import overloaded
from .checks.report import ReportError
from .checks.report import check as check_current
from .checks.report import terminals as terminal_resistance
from .checks.rings import RingError
from .checks.rings import check as check_rings
from .netlist import NetlistError, write_series
from .pcell import PCellError
from .primitives.guard_ring import guard_ring
from .primitives.hbt_array import hbt_array
from .primitives.mim_array import mim_array
from .primitives.mirror import mirror
from .primitives.mos_pair import mos_pair
from .primitives.rppd_array import rppd_array
from .route import StrapError
from .router import RouteError


def grid_length(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a length in um") from None
    if not kit.on_grid(value):
        raise argparse.ArgumentTypeError(f"{text} um is off the {kit.GRID} um grid")
    return value


class Parser(argparse.ArgumentParser):
    """A usage error is one line on stderr, as every other refusal of the command line is."""

    def error(self, message):
        self.exit(2, f"akelay: {self.prog}: {message}\n")


def parser():
    top = Parser(prog="python -m akelay")
    top.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT")
    commands = top.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="write one primitive as STEM.gds, STEM.spice, STEM.pins.json")
    kinds = cell.add_subparsers(dest="primitive", required=True)

    hbt = kinds.add_parser("hbt_array")
    hbt.add_argument("--device", default="npn13G2v")
    hbt.add_argument("--nx", type=int, default=4)
    hbt.add_argument("--count", type=int, default=4)
    hbt.add_argument("--le", type=grid_length, default=5.0, help="emitter length, um")
    hbt.add_argument("--current", type=float, default=None,
                     help="emitter current of the array, mA (default: what the devices' own metal carries)")
    hbt.add_argument("--base-current", type=float, default=None, help="base current, mA")
    hbt.add_argument("--emitter-metal", default="TopMetal1")
    hbt.add_argument("--collector-metal", default="TopMetal2")
    hbt.add_argument("--base-metal", default="Metal2")
    hbt.add_argument("--out", required=True)

    mim = kinds.add_parser("mim_array")
    mim.add_argument("--units", type=int, default=16)
    mim.add_argument("--unit", type=grid_length, default=30.0, help="side of one unit, um")
    mim.add_argument("--columns", type=int, default=None)
    mim.add_argument("--out", required=True)

    rppd = kinds.add_parser("rppd_array")
    rppd.add_argument("--w", type=grid_length, default=4.0, help="segment width, um")
    rppd.add_argument("--l", type=grid_length, default=3.0, help="segment length, um")
    rppd.add_argument("--segments", type=int, default=2)
    rppd.add_argument("--mode", default="parallel", help="series or parallel")
    rppd.add_argument("--dummies", type=int, default=1, help="dummy segments at each end")
    rppd.add_argument("--current", type=float, default=None,
                      help="DC current from PLUS to MINUS, mA (default: the kit's limit of the segments)")
    rppd.add_argument("--out", required=True)

    # Values of the MOS cells are read as text and checked by the generator, so that every bad one
    # gives a single line
    pair = kinds.add_parser("mos_pair")
    pair.add_argument("--device", default="nmos", help="nmos or pmos (sg13_hv)")
    pair.add_argument("--w", default="2", help="width of one finger, um")
    pair.add_argument("--l", default="0.5", help="gate length, um")
    pair.add_argument("--fingers", default="2", help="fingers of each half")
    pair.add_argument("--out", required=True)

    matched = kinds.add_parser("mirror")
    matched.add_argument("--device", default="nmos", help="nmos or pmos (sg13_hv)")
    matched.add_argument("--w", default="2", help="width of one finger, um")
    matched.add_argument("--l", default="1", help="gate length, um")
    matched.add_argument("--units", default="1,1", help="units on each drain, the reference first (1,4)")
    matched.add_argument("--fingers", default="1", help="fingers of each unit")
    matched.add_argument("--out", required=True)

    ring = kinds.add_parser("guard_ring")
    ring.add_argument("--around", required=True, help="STEM of a cell written before")
    ring.add_argument("--kind", default="ptap", help="ptap or ntap")
    ring.add_argument("--width", type=grid_length, default=None, help="um (default 1)")
    ring.add_argument("--margin", type=grid_length, default=None,
                      help="um (default 1 for ptap, the least that NBL.c allows for ntap)")
    ring.add_argument("--net", default=None, help="default for ptap: the inner cell's substrate port; "
                                                  "needed for ntap")
    ring.add_argument("--out", default=None, help="default: STEM_ring")

    check = commands.add_parser("check", help="check a written file set")
    checks = check.add_subparsers(dest="check", required=True)
    current = checks.add_parser("current", help="DC current density of every drawn path")
    current.add_argument("stem", help="STEM of a file set written with current paths")
    current.add_argument("--pending", default="signoff/pending", help="open items that may fail")
    current.add_argument("--levels", action="store_true", help="also print every level with its mean and RMS current")
    current.add_argument("--currents", default=None,
                         help="simulated full-drive currents (tools/pa_tran_currents.py) in place of the pin file's")
    terminals = checks.add_parser("terminals", help="series resistance of each device terminal")
    terminals.add_argument("stem")
    terminals.add_argument("--json", default=None, help="also write the figures to this file")
    rings = checks.add_parser("rings", help="a closed, tied and connected guard ring around every device")
    rings.add_argument("stem", help="STEM of a file set; only STEM.gds is read")
    rings.add_argument("--substrate", default="GND", help="net of every ptap ring")
    rings.add_argument("--devices", default="mos,hbt,resistor",
                       help="comma-separated groups that must sit in rings (mos, hbt, resistor; default all)")

    block = commands.add_parser("block", help="write one block")
    block.add_argument("block", choices=["pa_core", "bias_gen"])
    block.add_argument("--out", required=True)

    netlist = commands.add_parser("netlist", help="rewrite an extracted netlist")
    edits = netlist.add_subparsers(dest="edit", required=True)
    series = edits.add_parser("series", help="copy pa_core with a resistor in series with every HBT terminal")
    series.add_argument("extracted", help="netlist that holds .subckt pa_core")
    series.add_argument("terminals", help="JSON of terminal resistances, ohm (check terminals --json)")
    series.add_argument("--out", required=True)
    return top


def _number(text, what):
    try:
        return float(text)
    except ValueError:
        raise CellError(f"{what} {text!r} is not a number") from None


def _whole(text, what):
    try:
        return int(text)
    except ValueError:
        raise CellError(f"{what} {text!r} is not a whole number") from None


def _refuse_overloaded(cell):
    """A cell asked for by hand must carry its current on every level, the PCell's own included."""
    worst = overloaded(cell.current_report)
    if worst is not None:
        largest = {terminal: value for terminal, (value, _) in largest_currents(cell.current_report).items()}
        raise CellError(f"{worst['label']} ({worst['level']}) carries {worst['current_ma']:.3g} mA and holds "
                        f"{worst['capacity_ma']:.3g} mA; the drawn paths carry at most "
                        + ", ".join(f"{value:.3g} mA on {terminal}" for terminal, value in sorted(largest.items())))


def _check(args):
    if args.check == "current":
        lines, verdict = check_current(args.stem, args.pending, levels=args.levels, currents=args.currents)
        print("\n".join(lines))
        return 1 if verdict == "FAIL" else 0
    if args.check == "rings":
        lines, failed = check_rings(args.stem, args.substrate, tuple(word for word in args.devices.split(",") if word))
        print("\n".join(lines))
        return 1 if failed else 0
    name, devices = terminal_resistance(args.stem)
    print(f"series resistance of each device terminal of {name} out to its port, ohm")
    print(f"{'device':10s} {'C':>8s} {'B':>8s} {'E':>8s}")
    for device in devices:
        print(f"{device['transistor']} {device['index'] + 1:<7d} {device['C']:8.4f} {device['B']:8.4f} {device['E']:8.4f}")
    if args.json:
        words = " ".join(sys.argv[1:]) if sys.argv[1:] else f"check terminals {args.stem}"
        text = json.dumps({"generator": f"python -m akelay {words}", "devices": devices}, indent=1) + "\n"
        Path(args.json).write_text(text)
        print(args.json)
    return 0


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        if args.command == "netlist":
            count = write_series(args.extracted, args.terminals, args.out)
            print(f"wrote {args.out} with {count} series resistors")
            return 0
        kit.kit_root(args.kit)
        if args.command == "check":
            return _check(args)
        if args.command == "block":
            from .blocks.bias_gen import bias_gen
            from .blocks.pa_core import pa_core
            made, out = {"pa_core": pa_core, "bias_gen": bias_gen}[args.block](), args.out
        elif args.primitive == "hbt_array":
            made = hbt_array(device=args.device, nx=args.nx, count=args.count, le=args.le,
                             current_ma=args.current, base_current_ma=args.base_current,
                             emitter_metal=args.emitter_metal, collector_metal=args.collector_metal,
                             base_metal=args.base_metal)
            out = args.out
            _refuse_overloaded(made)
        elif args.primitive == "mim_array":
            made, out = mim_array(units=args.units, unit=args.unit, columns=args.columns), args.out
        elif args.primitive == "mos_pair":
            made = mos_pair(device=args.device, w=_number(args.w, "w"), l=_number(args.l, "l"),
                            fingers=_whole(args.fingers, "fingers"))
            out = args.out
        elif args.primitive == "mirror":
            units = tuple(_whole(text, "units entry") for text in args.units.split(","))
            made = mirror(device=args.device, w=_number(args.w, "w"), l=_number(args.l, "l"), units=units,
                          fingers=_whole(args.fingers, "fingers"))
            out = args.out
        elif args.primitive == "rppd_array":
            made = rppd_array(w=args.w, l=args.l, segments=args.segments, mode=args.mode, dummies=args.dummies,
                              current_ma=args.current)
            out = args.out
        else:
            inner = read(args.around)
            made = guard_ring(inner, kind=args.kind, width=args.width, margin=args.margin, net=args.net)
            out = args.out or f"{args.around}_ring"
        words = list(sys.argv[1:] if argv is None else argv)
        if "--out" in words:
            del words[words.index("--out"):words.index("--out") + 2]
        generator = "python -m akelay " + " ".join(words)
        for path in made.write(out, generator=generator):
            print(path)
    except (CellError, StrapError, RouteError, PCellError, kit.KitError, CurrentError, ReportError, NetlistError,
            RingError) as error:
        print(f"akelay: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        where = f"{error.filename}: " if error.filename else ""
        print(f"akelay: {where}{error.strerror or error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
