import argparse
import sys

import klayout.db as db

from .mirror import mirror
from .mos import mos_finger
from .pair import pair
from .resistor import resistor_array
from .ring import guard_ring


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"oshmirror: {message}", file=sys.stderr)
        sys.exit(2)


def parser():
    top = Parser(prog="python -m oshmirror", description="Draw one primitive into OUT/gds, OUT/spice and OUT/pins.")
    kinds = top.add_subparsers(dest="primitive", required=True, parser_class=Parser)

    mos = device(kinds, "mos_finger", "a 5 V transistor drawn as fingers in its guard ring", length=1.0)
    mos.add_argument("--fingers", type=int, default=1)
    mos.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end")

    current = device(kinds, "mirror", "a common-centroid current mirror with dummies", length=2.0)
    current.add_argument("--ratio", type=ratio, default=(1, 10), help="unit counts, input first, such as 1:10 or 1:10:10")
    current.add_argument("--dummies", type=int, default=1, help="dummy fingers at each row end and dummy rows above and below")
    current.add_argument("--cascode", type=float, nargs=2, metavar=("W", "L"), help="a cascode of this finger size, um")
    current.add_argument("--cascoded", type=branches, help="branches under a cascode, 0 being the input, such as 1,2 "
                                                           "(default: all)")
    current.add_argument("--middles", type=branches, default=(), help="branches whose middle node is a port MIDn")
    current.add_argument("--current", type=float, default=20.0, help="largest current of one unit, uA, which sizes "
                                                                     "the source straps")

    matched = device(kinds, "pair", "two interdigitated devices with a shared source", length=1.0)
    matched.add_argument("--fingers", type=int, default=4, help="fingers of each device")
    matched.add_argument("--pattern", default="ABBA")
    matched.add_argument("--dummies", type=int, default=1, help="dummy fingers at each end")

    resistors = kinds.add_parser("resistor_array", help="equal res_high_po segments with dummies in a P-tap ring")
    resistors.add_argument("--width", type=float, default=0.35, help="width class, um: 0.35, 0.69, 1.41, 2.85 or 5.73")
    resistors.add_argument("--length", type=float, default=10.0, help="body length of one segment, um")
    resistors.add_argument("--count", type=int, default=2, help="segments with ports")
    resistors.add_argument("--dummies", type=int, default=1, help="dummy segments at each end")
    resistors.add_argument("--ring", default="ptap")
    resistors.add_argument("--taps", type=tap, nargs="*", metavar="NAME=SEGMENTS",
                           help="join the segments into a chain with ports A and Z at its ends and a port NAME after "
                                "SEGMENTS segments, such as VOC=20; alone, a chain without taps")
    resistors.add_argument("--name")
    resistors.add_argument("--out", default="build")

    ring = kinds.add_parser("guard_ring", help="a closed P-tap or N-well ring around a box")
    ring.add_argument("--kind", default="ptap")
    ring.add_argument("--box", type=float, nargs=4, metavar=("LEFT", "BOTTOM", "RIGHT", "TOP"), required=True)
    ring.add_argument("--name")
    ring.add_argument("--out", default="build")
    return top


def device(kinds, name, description, length):
    """a primitive's parser with the options that every transistor primitive shares"""
    primitive = kinds.add_parser(name, help=description)
    primitive.add_argument("--kind", default="nfet")
    primitive.add_argument("--w", type=float, default=5.0, help="width of one finger, um")
    primitive.add_argument("--l", type=float, default=length, help="gate length, um")
    primitive.add_argument("--ring")
    primitive.add_argument("--name")
    primitive.add_argument("--out", default="build")
    return primitive


def ratio(text):
    try:
        return tuple(int(part) for part in text.split(":"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not unit counts joined by colons, such as 1:10") from None


def branches(text):
    try:
        return tuple(int(part) for part in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not branch numbers joined by commas, such as 1,2") from None


def tap(text):
    name, equals, segments = text.partition("=")
    try:
        return name, int(segments)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a port name and a segment count joined by =, "
                                         f"such as VOC=20") from None


def chain_taps(pairs):
    """--taps as a mapping of port name to segments; None without the option"""
    if pairs is None:
        return None
    taps = {}
    for name, segments in pairs:
        if name in taps:
            raise ValueError(f"taps: {name} is given twice")
        taps[name] = segments
    return taps


def main(argv=None):
    arguments = parser().parse_args(argv)
    layout = db.Layout()
    try:
        if arguments.primitive == "mos_finger":
            cell = mos_finger(layout, kind=arguments.kind, w=arguments.w, l=arguments.l, fingers=arguments.fingers,
                              dummies=arguments.dummies, ring=arguments.ring, name=arguments.name)
        elif arguments.primitive == "mirror":
            cell = mirror(layout, kind=arguments.kind, w=arguments.w, l=arguments.l, ratio=arguments.ratio,
                          dummies=arguments.dummies, ring=arguments.ring, name=arguments.name,
                          cascode=arguments.cascode and tuple(arguments.cascode), cascoded=arguments.cascoded,
                          middles=arguments.middles, current=arguments.current)
        elif arguments.primitive == "pair":
            cell = pair(layout, kind=arguments.kind, w=arguments.w, l=arguments.l, fingers=arguments.fingers,
                        dummies=arguments.dummies, ring=arguments.ring, name=arguments.name, pattern=arguments.pattern)
        elif arguments.primitive == "resistor_array":
            cell = resistor_array(layout, width=arguments.width, length=arguments.length, count=arguments.count,
                                  dummies=arguments.dummies, ring=arguments.ring, name=arguments.name,
                                  taps=chain_taps(arguments.taps))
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
