import argparse
import sys

from . import kit
from .cell import CellError, read
from .pcell import PCellError
from .primitives.guard_ring import guard_ring
from .primitives.hbt_array import hbt_array
from .primitives.mim_array import mim_array
from .route import StrapError


def grid_length(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a length in um") from None
    if not kit.on_grid(value):
        raise argparse.ArgumentTypeError(f"{text} um is off the {kit.GRID} um grid")
    return value


def parser():
    top = argparse.ArgumentParser(prog="python -m akelay")
    top.add_argument("--kit", default=kit.KIT, help="process kit under PDK_ROOT")
    commands = top.add_subparsers(dest="command", required=True)

    cell = commands.add_parser("cell", help="write one primitive as STEM.gds, STEM.spice, STEM.pins.json")
    kinds = cell.add_subparsers(dest="primitive", required=True)

    hbt = kinds.add_parser("hbt_array")
    hbt.add_argument("--device", default="npn13G2v")
    hbt.add_argument("--nx", type=int, default=4)
    hbt.add_argument("--count", type=int, default=4)
    hbt.add_argument("--le", type=grid_length, default=5.0, help="emitter length, um")
    hbt.add_argument("--current", type=float, default=50.0, help="emitter current of the array, mA")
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

    ring = kinds.add_parser("guard_ring")
    ring.add_argument("--around", required=True, help="STEM of a cell written before")
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--width", type=grid_length, default=1.0)
    ring.add_argument("--margin", type=grid_length, default=1.0)
    ring.add_argument("--net", default=None)
    ring.add_argument("--out", default=None, help="default: STEM_ring")

    block = commands.add_parser("block", help="write one block")
    block.add_argument("block", choices=["pa_core"])
    block.add_argument("--out", required=True)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        kit.kit_root(args.kit)
        if args.command == "block":
            from .blocks.pa_core import pa_core
            made, out = pa_core(), args.out
        elif args.primitive == "hbt_array":
            made = hbt_array(device=args.device, nx=args.nx, count=args.count, le=args.le,
                             current_ma=args.current, base_current_ma=args.base_current,
                             emitter_metal=args.emitter_metal, collector_metal=args.collector_metal,
                             base_metal=args.base_metal)
            out = args.out
        elif args.primitive == "mim_array":
            made, out = mim_array(units=args.units, unit=args.unit, columns=args.columns), args.out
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
    except (CellError, StrapError, PCellError, kit.KitError) as error:
        print(f"akelay: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
