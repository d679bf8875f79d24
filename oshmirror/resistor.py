import numbers
import re
from collections.abc import Mapping

import klayout.db as db

from . import parameters, tech
from .cell import new_cell
from .mos import enclose
from .parameters import choice, nanometres, snap
from .ring import cuts
from .rows import BUS, BUS_PITCH, LEVEL, VIA, VIA2, VIA2_PAD, inner_box, length_text, via2

R = tech.RULES
MODEL = "sky130_fd_pr__res_high_po"
# licon slots in each head, by width class
SLOTS = {R["rpm.1b"]: R["rpm.1g"], R["rpm.1c"]: R["rpm.1h"], R["rpm.1d"]: R["rpm.1i"],
         R["rpm.1e"]: R["rpm.1j"], R["rpm.1f"]: R["rpm.1k"]}
# poly beyond the body at each end: the slot and its far enclosure
HEAD = R["licon.1c"] + R["licon.8a"]
# Magic reads the body less licon.8a at each end as xhrpoly, so P+ poly.1a binds its length; the kit's
# generator allows 0.5 um, which fails its own Magic rules
LEAST = R["P+ poly.1a"] + 2 * R["licon.8a"]

# tt figures of the kit's model of each width class, from the subcircuits sky130_fd_pr__res_high_po_0p35 to _5p73
# (libs.ref/sky130_fd_pr/spice/sky130_fd_pr__res_high_po_0pXX.model.spice, which
# libs.tech/ngspice/sky130_fd_pr__model__linear.model.spice includes): rsheet in ohm per um of body length,
# and rcon, both ends together, in ohm
SHEET = {350: 1112.41, 690: 491.36, 1410: 230.05, 2850: 113.56, 5730: 56.46}
END = {350: 589.99, 690: 389.90, 1410: 254.77, 2850: 130.36, 5730: 68.05}


def model(width):
    return f"{MODEL}_{length_text(width).replace('.', 'p')}"


def resistor_array(layout, width=0.35, length=10.0, count=2, dummies=1, ring="ptap", name=None, taps=None):
    """count equal segments of sky130_fd_pr__res_high_po side by side, with dummies dummy segments at each end,
    in a P-tap guard ring.

    width is one of the kit's width classes (0.35, 0.69, 1.41, 2.85 or 5.73 um) and length the body between the
    contact slots in um, which is the model's l. The segments stand at the least spacing, poly.9. Segment n has
    port An at its top end and Bn at its bottom end; B is the ring and the substrate. The ports are metal 2
    stubs that end on the top edge. Both ends of each dummy are tied by metal 1 to the ring, so the dummies sit
    on B and nothing floats.

    With taps, a mapping of port name to a number of segments such as {"VOC": 20}, the segments are joined end
    to end into one chain instead, by metal 1 straps between neighbouring heads, alternately at the bottom and
    the top. The chain's ports are A at the top end of the first segment, Z at the free end of the last one
    (the top end for an even count), each tap at the joint after its number of segments, and B. Each tap must lie
    strictly between 0 and count, every name must be its own, also in SPICE, which ignores case, and none may be
    A, Z, B or an inner node N1 to N(count - 1). An empty mapping gives a chain with A and Z only. The subcircuit
    lists every segment of the chain as an instance of its own.

    resistance is one segment's resistance in ohm at tt: rcon + rsheet l, the end and body terms of the kit's
    model of the width class. It leaves out the model's voltage coefficients, which grow in short segments: the
    model agrees within 3 % from l = 5 um with 0.1 to 3 V across the segment, and from 2 um with 1 to 1.5 V,
    but is up to 92 % higher at 0.51 um and 0.1 V.
    """
    size = nanometres("width", width)
    if size not in SLOTS:
        classes = ", ".join(length_text(value) for value in SLOTS)
        raise ValueError(f"width: {width} um is not one of the kit's widths {classes} um (rpm.1b to rpm.1f)")
    body = nanometres("length", length, LEAST, "P+ poly.1a")
    count = parameters.count("count", count, 1)
    dummies = parameters.count("dummies", dummies, 0)
    ring = choice("ring", ring, ("ptap",))
    taps = _taps(taps, count)
    if not name:
        name = f"res_w{length_text(size).replace('.', 'p')}_l{length_text(body).replace('.', 'p')}_c{count}_d{dummies}"
        if taps is not None:
            name += "_chain" + "".join(f"_{place}" for place in sorted(taps.values()))
    array = new_cell(layout, name)
    _draw(array, size, body, count, dummies, ring, taps)
    array.resistance = END[size] + SHEET[size] * body / 1000
    return array


def _taps(taps, count):
    """taps as {name: segments}, or ValueError that names the rule it breaks"""
    if taps is None:
        return None
    if not isinstance(taps, Mapping):
        raise ValueError(f"taps: {taps!r} is not a mapping of port name to segments, such as {{'VOC': 20}}")
    inner = {f"N{place}" for place in range(1, count)}
    names, places = {}, {}
    for name, place in taps.items():
        if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9_]*", name):
            raise ValueError(f"taps: {name!r} must start with a letter and hold only letters, digits and underscores")
        # SPICE folds case, so VOC and voc would be one node
        folded = name.upper()
        if folded in ("A", "Z", "B"):
            raise ValueError(f"taps: {name} is one of the chain's own ports A, Z and B")
        if folded in inner:
            raise ValueError(f"taps: {name} is an inner node of the chain (N1 to N{count - 1})")
        if folded in names:
            raise ValueError(f"taps: {names[folded]} and {name} are one name in SPICE, which ignores case")
        if isinstance(place, bool) or not isinstance(place, numbers.Integral):
            raise ValueError(f"taps: {name} at {place!r} is not a whole number of segments")
        if not 0 < place < count:
            raise ValueError(f"taps: {name} at {place} is not strictly between 0 and count ({count})")
        if place in places:
            raise ValueError(f"taps: {places[place]} and {name} both sit after {place} segments")
        names[folded], places[place] = name, name
    return {name: int(place) for name, place in taps.items()}


def _draw(array, width, length, count, dummies, ring, taps):
    # poly.9 between segments too, as the kit's generator spaces them; both decks check only poly.2 there
    lefts = [index * (width + R["poly.9"]) for index in range(count + 2 * dummies)]
    active = lefts[dummies:dummies + count]
    tied = lefts[:dummies] + lefts[dummies + count:]
    for x in lefts:
        _segment(array, x, width, length)
    poly = db.Region(array.cell.begin_shapes_rec(array.layout.layer(*tech.LAYERS["poly"]))).bbox()
    implant = poly.enlarged(R["rpm.3"], R["rpm.3"])
    # widened to rpm.1a about the array, half on each side
    grow_x, grow_y = (-snap(-max(0, R["rpm.1a"] - side) // 2) for side in (implant.width(), implant.height()))
    implant = implant.enlarged(grow_x, grow_y)
    array.rectangle("rpm", implant.left, implant.bottom, implant.right, implant.top)

    turn = length + HEAD // 2
    if taps is None:
        ports = [port for number in range(1, count + 1) for port in (f"A{number}", f"B{number}")]
        tops = {f"A{number}": x for number, x in enumerate(active, 1)}
        bottoms = {f"B{number}": x for number, x in enumerate(active, 1)}
    else:
        # node k follows k segments, the even ones at the top and the odd ones at the bottom
        nodes = ["A"] + [f"N{place}" for place in range(1, count)] + ["Z"]
        for port, place in taps.items():
            nodes[place] = port

        # metal 1 straps across the poly.9 gap between joined heads
        for place in range(1, count):
            head = (-HEAD, R["li.5"]) if place % 2 else (length - R["li.5"], length + HEAD)
            array.rectangle("met1", active[place - 1], head[0], active[place] + width, head[1])
        places = sorted([0, count] + list(taps.values()))
        ports = [nodes[place] for place in places]
        tops = {nodes[place]: active[max(place, 1) - 1] for place in places if place % 2 == 0}
        bottoms = {nodes[place]: active[place - 1] for place in places if place % 2}
    stubs = _top_ends(array, tops, width, turn)
    stubs.update(_bottom_ends(array, bottoms, width, turn))

    box = inner_box(array) + poly.enlarged(R["poly.9"], R["poly.9"]) + array.bbox()
    # Segments wider than HugeM make huge metal 1: the straps down to the lower tracks, and the dummy ties with
    # the ring they join. The ring then keeps m1.3b and m1.3a from the other metal 1 in place of m1.2; the
    # segments already stand poly.9 apart.
    if width > R["HugeM"]:
        metal = db.Region(array.cell.begin_shapes_rec(array.layout.layer(*tech.LAYERS["met1"])))
        box += metal.sized(max(R["m1.3a"], R["m1.3b"])).bbox()
    # psdm fills the ring to meet the ring's own, which poly.9 leaves under psd.2 away
    array.rectangle("psdm", box.left, box.bottom, box.right, box.top)
    # own box, since poly.9 keeps the resistors further from the tap than inner_box allows for
    guard = enclose(array, ring, {port: stubs[port] for port in ports}, box=box)

    # dummies tied to the ring at both ends
    for x in tied:
        array.rectangle("met1", x, guard.outer.bottom, x + width, -HEAD // 2)
        array.rectangle("met1", x, length + HEAD // 2, x + width, guard.outer.top)

    if taps is None:
        segments = [(f"XR{number}", f"A{number} B{number}") for number in range(1, count + 1)]
    else:
        segments = [(f"XR{number}", f"{nodes[number - 1]} {nodes[number]}") for number in range(1, count + 1)]
    instances = [(f"XDUMMY{index + 1}", "B B") for index in range(dummies)] + segments
    instances += [(f"XDUMMY{index + 1}", "B B") for index in range(dummies, 2 * dummies)]
    lines = [f"{label} {ends} B {model(width)} w={length_text(width)} l={length_text(length)}" for label, ends in instances]
    array.subcircuit = "\n".join([f".subckt {array.name} {' '.join(ports)} B"] + lines + [".ends", ""])
    array.width, array.length, array.model = width, length, model(width)


def _top_ends(array, ends, width, turn):
    """a via row on each named segment's top head, at x in ends, and the foot of its port stub straight above"""
    stubs = {}
    for port, x in ends.items():
        pad = _via_row(array, x, width, turn)
        stubs[port] = (x + width // 2, pad.bottom)
    return stubs


def _bottom_ends(array, ends, width, turn):
    """metal 1 from each named bottom head down to a track of its own, metal 2 to a metal 3 bus at the right and
    up to the top heads' level, where its port stub starts"""
    stubs = {}
    first_bus = array.bbox().right + R["m2.2"] + VIA2 // 2 + R["via2.4a"]
    for level, (port, x) in enumerate(ends.items()):
        track = -HEAD // 2 - level * LEVEL
        bus = first_bus + level * BUS_PITCH
        array.rectangle("met1", x, track - VIA // 2 - R["via.5a"], x + width, -HEAD // 2)
        pad = _via_row(array, x, width, track)
        array.rectangle("met2", pad.left, pad.bottom, bus + VIA2 // 2 + R["via2.4a"], pad.top)
        via2(array, bus, track)
        array.rectangle("met3", bus - BUS // 2, track - BUS // 2, bus + BUS - BUS // 2, turn + BUS - BUS // 2)
        via2(array, bus, turn)
        stubs[port] = (bus, turn - VIA2_PAD // 2)
    return stubs


def _segment(array, x, width, length):
    """one segment: body from y = 0 to length between the inner ends of the contact slots, a head at each end"""
    poly = array.rectangle("poly", x, -HEAD, x + width, length + HEAD)
    array.rectangle("polyres", x, 0, x + width, length)
    array.region("npc", db.Region(poly.enlarged(R["rpm.5"], R["rpm.5"])))
    # slots spread evenly over the head
    number = SLOTS[width]
    size = R["licon.1b"]
    step = snap((width - 2 * R["licon.8a"] - size) // max(number - 1, 1))
    used = (number - 1) * step + size
    slots = [x + snap((width - used) // 2) + index * step for index in range(number)]
    # li and metal 1 reach li.5 over the body, as Magic's xpc does
    for bottom, top, li_bottom, li_top in ((-R["licon.1c"], 0, -HEAD, R["li.5"]),
                                           (length, length + R["licon.1c"], length - R["li.5"], length + HEAD)):
        array.cuts("licon", slots, [bottom], size, top - bottom)
        array.rectangle("li", x, li_bottom, x + width, li_top)
        array.rectangle("met1", x, li_bottom, x + width, li_top)
        array.cuts("mcon", cuts(x + R["m1.5"], x + width - R["m1.5"], R["ct.1"], R["ct.2"]),
                   cuts(li_bottom + R["m1.5"], li_top - R["m1.5"], R["ct.1"], R["ct.2"]), R["ct.1"])


def _via_row(array, x, width, y):
    """vias across a segment's metal 1 centred on y, under a metal 2 pad that it returns"""
    vias = cuts(x + R["via.5a"], x + width - R["via.5a"], VIA, R["via.2"])
    array.cuts("via", vias, [y - VIA // 2], VIA)
    return array.rectangle("met2", vias[0] - R["m2.5"], y - VIA // 2 - R["m2.4"], vias[-1] + VIA + R["m2.5"],
                           y + VIA - VIA // 2 + R["m2.4"])
