import argparse
import dataclasses
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

from .tech import LAYERS

CONDUCTORS = ("poly", "sd", "tap", "li", "met1", "met2", "met3")
CUTS = {"licon": ("poly", "sd", "tap", "li"), "mcon": ("li", "met1"), "via": ("met1", "met2"),
        "via2": ("met2", "met3")}
RINGS = {"nfet": "ptap", "pfet": "ntap"}
RING_NAMES = {"ptap": "a P-tap ring", "ntap": "an N-tap ring", None: "a tap ring that is neither P-tap nor N-tap"}
AXES = ("x", "y")
SIDES = (("left", -1, 0), ("right", 1, 0), ("bottom", 0, -1), ("top", 0, 1))


@dataclasses.dataclass
class Gate:
    box: db.Box
    kind: str | None
    poly: int | None
    probes: tuple
    axis: int | None
    sides: tuple = (None, None)
    hole: int | None = None

    @property
    def dummy(self):
        return self.poly is not None and self.sides[0] == self.sides[1] == self.poly


@dataclasses.dataclass
class Row:
    box: db.Box
    gates: list
    axis: int
    mixed: bool

    def span(self):
        return (min(_low(gate.box, self.axis) for gate in self.gates),
                max(_high(gate.box, self.axis) for gate in self.gates))


@dataclasses.dataclass
class Segment:
    box: db.Box
    axis: int | None
    ends: tuple
    hole: int | None = None
    ring_net: int | None = None

    @property
    def dummy(self):
        return self.ring_net is not None and self.ends[0] == self.ends[1] == self.ring_net


@dataclasses.dataclass
class SegmentRow:
    box: db.Box
    segments: list
    axis: int | None


@dataclasses.dataclass
class Ring:
    polygon: db.Polygon
    kind: str | None


@dataclasses.dataclass
class Hole:
    polygon: db.Polygon
    ring: int


class Parser(argparse.ArgumentParser):
    def error(self, message):
        print(f"{self.prog}: {message}", file=sys.stderr)
        sys.exit(2)


def check_file(path):
    """(lines, passed) for one GDS file: a pass line for each clean top cell, a line for each fault."""
    path = Path(path)
    if not path.exists():
        return [f"{path}: no such file"], False
    if not path.is_file():
        return [f"{path}: not a file"], False
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).splitlines()[0] if str(error) else "unknown error"
        return [f"{path}: cannot be read as a layout ({reason})"], False
    tops = layout.top_cells()
    if not tops:
        return [f"{path}: no top cell"], False
    lines, passed = [], True
    for cell in tops:
        faults, counts = check_cell(layout, cell)
        if faults:
            lines += [f"{cell.name}: {fault}" for fault in faults]
            passed = False
        else:
            lines.append(f"{cell.name}: pass ({counts[0]} rows, {counts[1]} devices, {counts[2]} rings)")
    return lines, passed


def check_cell(layout, cell):
    """Faults of one top cell, flattened, and its counts (rows, devices, rings)."""
    layers = {name: _region(layout, cell, name) for name in LAYERS}
    gates = layers["poly"] & layers["diff"]
    bodies = (layers["poly"] & layers["polyres"]).merged()
    if gates.is_empty() and bodies.is_empty():
        return ["no devices: no poly (66/20) over diffusion (65/20) or under polyres (66/13)"], (0, 0, 0)
    layers["sd"] = layers["diff"] - gates
    place = _Place(layout.dbu)
    nets = _Nets(cell.name, layout.dbu, layers)
    rings = _rings(layers)
    holes = [Hole(db.Polygon(list(ring.polygon.each_point_hole(index))), number)
             for number, ring in enumerate(rings) for index in range(ring.polygon.holes())]
    rows = _rows(layers, nets, holes)
    segment_rows = _segment_rows(bodies, nets, holes, rings)
    wells = layers["nwell"].merged()
    faults = []
    for row in rows:
        faults += _row_ends(row, place) + _ring_faults(row, holes, rings, place) + _well_faults(row, holes, rings,
                                                                                               wells, place)
    for row in segment_rows:
        faults += _segment_row_ends(row, place) + _segment_ring_faults(row, holes, rings, place)
    guarded = [gate.hole for row in rows for gate in row.gates]
    guarded += [segment.hole for row in segment_rows for segment in row.segments]
    faults += _contact_faults(guarded, holes, rings, layers["licon"], place)
    faults += _array_faults(rows, holes, rings, place)
    counts = (len(rows) + len(segment_rows),
              sum(len(row.gates) for row in rows) + sum(len(row.segments) for row in segment_rows), len(rings))
    return list(dict.fromkeys(faults)), counts


class _Place:
    def __init__(self, dbu):
        self.dbu = dbu

    def __call__(self, box):
        centre = box.center()
        return f"({centre.x * self.dbu:.3f}, {centre.y * self.dbu:.3f}) um"

    def span(self, low, high):
        return f"{low * self.dbu:.3f} to {high * self.dbu:.3f} um"


class _Nets:
    """Nets of the flattened cell, extracted once, compared by probing a point inside a shape."""

    def __init__(self, name, dbu, layers):
        # copies, since the extractor takes ownership of what it registers
        self.layers = {layer: layers[layer].dup() for layer in CONDUCTORS + tuple(CUTS)}
        # a resistor body parts its two heads
        self.layers["poly"] -= layers["polyres"]
        self.extractor = db.LayoutToNetlist(name, dbu)
        for layer, region in self.layers.items():
            self.extractor.register(region, layer)
            self.extractor.connect(region)
        for cut, joined in CUTS.items():
            for layer in joined:
                self.extractor.connect(self.layers[cut], self.layers[layer])
        self.extractor.extract_netlist()

    def at(self, layer, point):
        net = self.extractor.probe_net(self.layers[layer], point)
        return None if net is None else net.cluster_id


def _region(layout, cell, name):
    index = layout.find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def _low(box, axis):
    return box.left if axis == 0 else box.bottom


def _high(box, axis):
    return box.right if axis == 0 else box.top


def _centre(box, axis):
    return (_low(box, axis) + _high(box, axis)) / 2


def _inside(polygon):
    """A point inside polygon: the mean of the corners of its first convex part."""
    points = list(polygon.decompose_convex()[0].each_point())
    return db.Point(sum(point.x for point in points) // len(points), sum(point.y for point in points) // len(points))


def _covered(polygon, region):
    return (db.Region(polygon) - region).is_empty()


def _rings(layers):
    """Closed tap polygons and their kind.

    The merge keeps shapes that touch only at a corner apart, so a ring must close through overlap or abutment
    along an edge; KLayout's default merge would join kissing corners into a hole.
    """
    rings = []
    for tap in layers["tap"].merged(True, 0).each():
        if not tap.holes():
            continue
        if _covered(tap, layers["psdm"]) and (layers["nwell"] & db.Region(tap)).is_empty():
            kind = "ptap"
        elif _covered(tap, layers["nsdm"]) and _covered(tap, layers["nwell"]):
            kind = "ntap"
        else:
            kind = None
        rings.append(Ring(tap, kind))
    return rings


def _probes(box, nets):
    """The source/drain nets just beyond the gate's two sides across x and across y."""
    middle = box.center()
    return ((nets.at("sd", db.Point(box.left - 1, middle.y)), nets.at("sd", db.Point(box.right + 1, middle.y))),
            (nets.at("sd", db.Point(middle.x, box.bottom - 1)), nets.at("sd", db.Point(middle.x, box.top + 1))))


def _rows(layers, nets, holes):
    rows = []
    for diffusion in layers["diff"].merged().each():
        gates = []
        for polygon in (db.Region(diffusion) & layers["poly"]).each():
            box = polygon.bbox()
            probes = _probes(box, nets)
            hits = [sum(net is not None for net in pair) for pair in probes]
            axis = None if hits[0] == hits[1] else hits.index(max(hits))
            gate = Gate(box, _kind(polygon, layers), nets.at("poly", _inside(polygon)), probes, axis)
            gate.hole = _hole_of(polygon, holes)
            gates.append(gate)
        if not gates:
            continue

        # the row runs along the axis that most of its gates have source/drain on
        axes = Counter(gate.axis for gate in gates if gate.axis is not None)
        if axes:
            axis = axes.most_common(1)[0][0]
        else:
            box = diffusion.bbox()
            axis = 0 if box.width() >= box.height() else 1
        for gate in gates:
            gate.sides = gate.probes[axis]
        gates.sort(key=lambda gate: _centre(gate.box, axis))
        rows.append(Row(diffusion.bbox(), gates, axis, len(axes) > 1))
    return rows


def _kind(polygon, layers):
    in_well = not (layers["nwell"] & db.Region(polygon)).is_empty()
    if _covered(polygon, layers["nsdm"]) and not in_well:
        return "nfet"
    if _covered(polygon, layers["psdm"]) and _covered(polygon, layers["nwell"]):
        return "pfet"
    return None


def _row_ends(row, place):
    if all(gate.dummy for gate in row.gates):
        return []
    if row.mixed:
        return [f"row ends: row at {place(row.box)} holds gates with source/drain across x and across y, "
                f"so its ends cannot be judged"]
    faults = []
    for end, gate in (("starts", row.gates[0]), ("ends", row.gates[-1])):
        if gate.dummy:
            continue
        if None in gate.sides:
            reason = "it has no source/drain on one side"
        elif gate.sides[0] != gate.sides[1]:
            reason = "its two sides are on different nets"
        else:
            reason = "its poly is not tied to its sides"
        faults.append(f"row ends: row at {place(row.box)} {end} with a gate at {place(gate.box)} "
                      f"that is not a dummy, {reason}")
    return faults


def _ring_faults(row, holes, rings, place):
    faults = []
    for gate in row.gates:
        if gate.kind is None:
            faults.append(f"guard ring: row at {place(row.box)} holds gates that are neither nfet "
                          f"(nsdm, outside nwell) nor pfet (psdm, in nwell)")
            continue
        wanted = RING_NAMES[RINGS[gate.kind]]
        if gate.hole is None:
            faults.append(f"guard ring: {gate.kind} row at {place(row.box)} is in no hole of {wanted}")
            continue
        hole = holes[gate.hole]
        kind = rings[hole.ring].kind
        if kind != RINGS[gate.kind]:
            faults.append(f"guard ring: {gate.kind} row at {place(row.box)} is in the hole at "
                          f"{place(hole.polygon.bbox())} of {RING_NAMES[kind]}, not of {wanted}")
    return faults


def _well_faults(row, holes, rings, wells, place):
    """A pfet's body is the N-well under it, which only its N-tap ring ties to VDD, so that well must reach the ring."""
    faults = []
    for gate in row.gates:
        if gate.kind != "pfet" or gate.hole is None or rings[holes[gate.hole].ring].kind != "ntap":
            continue
        ring = rings[holes[gate.hole].ring]
        body = wells.interacting(db.Region(gate.box))
        if body.interacting(db.Region(ring.polygon)).is_empty():
            faults.append(f"guard ring: pfet row at {place(row.box)} sits in an N-well that does not reach its "
                          f"ring's N-tap at {place(ring.polygon.bbox())}")
    return faults


def _contact_faults(guarded, holes, rings, licon, place):
    """Every hole of a ring that guards a gate or a resistor needs a contact on the tap beyond each of its four
    sides; guarded holds the hole of each gate and resistor segment."""
    guarding = sorted({holes[hole].ring for hole in guarded if hole is not None})
    faults = []
    for number in guarding:
        ring = rings[number]
        tap = db.Region(ring.polygon)
        reach = max(ring.polygon.bbox().width(), ring.polygon.bbox().height())
        for hole in (hole for hole in holes if hole.ring == number):
            inside = db.Region(hole.polygon)
            for side, dx, dy in SIDES:
                if not _contacted(tap, inside, licon, dx, dy, reach):
                    faults.append(f"guard ring: ring at {place(ring.polygon.bbox())} has no contact (licon) on "
                                  f"the {side} side of its hole at {place(hole.polygon.bbox())}")
    return faults


def _contacted(tap, inside, licon, dx, dy, reach):
    # a 1 nm band beyond the hole's sides that face this way, swept outwards over the tap; only the tap pieces
    # that meet the band count, so a strip's contacts are not taken for the ring's far side beyond the next hole
    border = (inside.moved(dx, dy) - inside) & tap
    swept = db.Region()
    for polygon in border.each():
        box = polygon.bbox()
        swept.insert(db.Box(box.left - reach * (dx < 0), box.bottom - reach * (dy < 0),
                            box.right + reach * (dx > 0), box.top + reach * (dy > 0)))
    pieces = (tap & swept).merged(True, 0)
    return not (licon & pieces.overlapping(border)).is_empty()


def _hole_of(polygon, holes):
    """the smallest hole that holds polygon, or None"""
    box = polygon.bbox()
    containing = [index for index, hole in enumerate(holes)
                  if box.inside(hole.polygon.bbox()) and _covered(polygon, db.Region(hole.polygon))]
    return min(containing, key=lambda index: holes[index].polygon.area()) if containing else None


def _segment_rows(bodies, nets, holes, rings):
    """Resistor segments, a body of poly under polyres each, grouped into rows: the segments of one hole that
    run along one axis over the same span stand side by side across it."""
    groups = {}
    for body in bodies.each():
        box = body.bbox()
        middle = box.center()
        # the heads are the poly just beyond the body's two ends
        across_x = (nets.at("poly", db.Point(box.left - 1, middle.y)), nets.at("poly", db.Point(box.right + 1, middle.y)))
        across_y = (nets.at("poly", db.Point(middle.x, box.bottom - 1)), nets.at("poly", db.Point(middle.x, box.top + 1)))
        hits = [sum(net is not None for net in pair) for pair in (across_x, across_y)]
        axis = None if hits[0] == hits[1] else hits.index(max(hits))
        segment = Segment(box, axis, (across_x, across_y)[axis] if axis is not None else (None, None))
        segment.hole = _hole_of(body, holes)
        if segment.hole is not None:
            ring = rings[holes[segment.hole].ring]
            segment.ring_net = nets.at("tap", _inside(ring.polygon))
        key = (segment.hole, axis, (_low(box, axis), _high(box, axis)) if axis is not None else (box.left, box.bottom))
        groups.setdefault(key, []).append(segment)
    rows = []
    for (_, axis, _), segments in groups.items():
        across = 1 - axis if axis is not None else 0
        segments.sort(key=lambda segment: _centre(segment.box, across))
        box = db.Box()
        for segment in segments:
            box += segment.box
        rows.append(SegmentRow(box, segments, axis))
    return rows


def _segment_row_ends(row, place):
    if all(segment.dummy for segment in row.segments):
        return []
    faults = []
    for end, segment in (("starts", row.segments[0]), ("ends", row.segments[-1])):
        if segment.dummy:
            continue
        if None in segment.ends:
            reason = "it has no poly head beyond one end"
        elif segment.ends[0] != segment.ends[1]:
            reason = "its two ends are on different nets"
        elif segment.ring_net is None:
            reason = "it is in no ring whose net could tie it"
        else:
            reason = "its ends are not tied to its ring"
        faults.append(f"row ends: resistor row at {place(row.box)} {end} with a segment at {place(segment.box)} "
                      f"that is not a dummy, {reason}")
    return faults


def _segment_ring_faults(row, holes, rings, place):
    faults = []
    for segment in row.segments:
        if segment.hole is None:
            faults.append(f"guard ring: resistor row at {place(row.box)} is in no hole of {RING_NAMES['ptap']}")
            continue
        hole = holes[segment.hole]
        kind = rings[hole.ring].kind
        if kind != "ptap":
            faults.append(f"guard ring: resistor row at {place(row.box)} is in the hole at "
                          f"{place(hole.polygon.bbox())} of {RING_NAMES[kind]}, not of {RING_NAMES['ptap']}")
    return faults


def _in_ring(gate, holes, number):
    return gate.hole is not None and holes[gate.hole].ring == number


def _array_reason(active_rows, gates):
    """Why a ring's devices need dummy rows at both ends, or None."""
    if len(active_rows) >= 2:
        return f"holds {len(active_rows)} rows with active gates"
    for poly in dict.fromkeys(gate.poly for gate in gates if gate.poly is not None):
        sides = {net for gate in gates if gate.poly == poly for net in gate.sides if net is not None}
        if len(sides) >= 3:
            return f"holds a mirror, active gates on one gate net with {len(sides)} source and drain nets"
    return None


def _array_faults(rows, holes, rings, place):
    faults = []
    for number, ring in enumerate(rings):
        inside = [row for row in rows if any(_in_ring(gate, holes, number) for gate in row.gates)]
        active = [row for row in inside if any(_in_ring(gate, holes, number) and not gate.dummy for gate in row.gates)]
        gates = [gate for row in active for gate in row.gates if _in_ring(gate, holes, number) and not gate.dummy]
        reason = _array_reason(active, gates)
        if reason is None:
            continue
        where = f"in the ring at {place(ring.polygon.bbox())}, which {reason},"
        axes = {row.axis for row in inside}
        if len(axes) > 1:
            faults.append(f"mirror dummy rows: the rows {where} run along both x and y, so its ends cannot be judged")
            continue
        axis = axes.pop()
        across = 1 - axis
        low = min(row.span()[0] for row in active)
        high = max(row.span()[1] for row in active)
        for end, pick in (("lowest", min), ("highest", max)):
            level = pick(_centre(row.box, across) for row in inside)
            ends = [row for row in inside if _centre(row.box, across) == level]
            busy = [row for row in ends if not all(gate.dummy for gate in row.gates)]
            for row in busy:
                faults.append(f"mirror dummy rows: {end} row at {place(row.box)} {where} "
                              f"holds gates that are not dummies")
            if not busy and not _spans(sorted(row.span() for row in ends), low, high):
                spans = ", ".join(place.span(*row.span()) for row in ends)
                faults.append(f"mirror dummy rows: {end} row at {place(ends[0].box)} {where} spans {spans} "
                              f"along {AXES[axis]}, short of the active rows' {place.span(low, high)}")
    return faults


def _spans(intervals, low, high):
    reached = low
    for start, stop in intervals:
        if start > reached:
            break
        reached = max(reached, stop)
    return reached >= high


def main(argv=None):
    parser = Parser(prog="python -m oshmirror.structure",
                    description="Check row end dummies, guard rings and mirror dummy rows in GDS files.")
    parser.add_argument("gds", nargs="+", metavar="GDS")
    arguments = parser.parse_args(argv)
    passed = True
    for path in arguments.gds:
        lines, clean = check_file(path)
        for line in lines:
            print(line)
        passed = passed and clean
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
