import argparse
import sys

import klayout.db as db

from .mos import mos_finger
from .ring import guard_ring


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"oshmirror: {message}", file=sys.stderr)
        sys.exit(2)


def parser():
    top = Parser(prog="python -m oshmirror", description="Draw one primitive into OUT/gds, OUT/spice and OUT/pins.")
    kinds = top.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    mos = kinds.add_parser("mos_finger", help="a 5 V transistor drawn as fingers in its guard ring")
    mos.add_argument("--kind", default="nfet")
    mos.add_argument("--w", type=float, default=5.0, help="width of one finger, um")
    mos.add_argument("--l", type=float, default=1.0, help="gate length, um")
    mos.add_argument("--fingers", type=int, default=1)
    mos.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end")
    mos.add_argument("--ring")
    mos.add_argument("--name")
    mos.add_argument("--out", default="build")

    ring = kinds.add_parser("guard_ring", help="a closed P-tap or N-well ring around a box")
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--box", type=float, nargs=4, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"), required=True)
    ring.add_argument("--name")
    ring.add_argument("--out", default="build")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    layout = db.Layout()
    try:
        if arguments.primitive == "mos_finger":
            cell = mos_finger(layout, kind=arguments.kind, w=arguments.w, l=arguments.l, fingers=arguments.fingers,
                              dummies=arguments.dummies, ring=arguments.ring, name=arguments.name)
        else:
            cell = guard_ring(layout, kind=arguments.kind, box=tuple(arguments.box), name=arguments.name)
    except ValueError as error:
        print(f"oshmirror: {error}", file=sys.stderr)
        return 2
    for path in cell.write(arguments.out).values():
        print(path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
