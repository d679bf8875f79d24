import math
import numbers

from . import tech
from .cell import delete_cell, new_cell
from .mos import LATCHUP, RINGS, enclose, refuse_out_of_reach
from .parameters import choice, count, nanometres, snap
from .ring import TAP, draw_strip
from .rows import (BUS, BUS_PITCH, CLEARANCE, CONTACT, MODELS, VIA2, draw_row, inner_box, instance_lines, join_right,
                   length_text, pitch)

R = tech.RULES
ROW_GAP = R["hvntm.2"]
# rough row height beyond the finger width, for the aspect of the array only
ROW_EXTRA = 3500
# drop at the given unit current along a row's source strap and along the source bus
STRAP_DROP = 1e-3
BUS_DROP = 1e-3
# a source strap of huge metal would need m1.3 and m2.3 spacing from the row's own columns and straps
STRAP_MOST = R["HugeM"] - tech.GRID
STRAP_LEAST = VIA2 + 2 * R["via2.4a"]


def mirror(layout, kind="nfet", w=5.0, l=2.0, ratio=(1, 10), dummies=1, ring=None, name=None, cascode=None,
           cascoded=None, middles=(), current=20.0):
    """A current mirror of units placed about a common centroid, with dummies at both ends of every row and
    dummy rows above and below, in its own guard ring.

    A unit is two fingers of w/l um that share a drain. ratio counts the units of each branch, the first being
    the diode-connected input, so (1, 10) is a 1:10 mirror and (1, 10, 10) gives two copies of one input. The
    ports are IN (input drain and the common gate), OUT1, OUT2 and so on, S and B, as metal 2 stubs on the top edge.
    Where the rows would be out of latch-up reach of the ring (LU.2, LU.3), tap strips cross the ring between them.

    cascode = (w, l) stacks a cascode of two fingers on each unit of the branches that cascoded numbers (0 is the
    input; all branches by default), on the unit's own diffusion, so its w must be the unit's. Every cascode gate
    joins port CAS. A cascoded input has the common gate on its cascode's drain, IN; an input without a cascode is
    a plain diode. The node between a unit and its cascode is MIDn for branch n, a port for each n in middles.

    current is the largest current of one unit in uA. The sources of each row join a metal 1 bar and a metal 2
    strap below it, and the rows a metal 3 bus, each wide enough to drop about 1 mV at that current.
    """
    kind = choice("kind", kind, tuple(MODELS))
    width = nanometres("w", w, R["difftap.2"], "difftap.2")
    length = nanometres("l", l, R["poly.13"], "poly.13")
    counts = _ratio(ratio)
    dummies = count("dummies", dummies, 1)
    ring = RINGS[kind] if ring is None else choice("ring", ring, (RINGS[kind],))
    cascode_length, cascoded, middles = _cascode(cascode, cascoded, middles, width, len(counts))
    current = _current(current)
    unit_width = 2 * pitch(length) + (2 * pitch(cascode_length) if cascode_length else 0)
    row_height = width + ROW_EXTRA + (2 * CONTACT if cascode_length else 0)
    rows, columns, slots = _placement(counts, unit_width, row_height, dummies, pitch(length))
    if name is None:
        name = f"{kind}_mirror_{'_'.join(map(str, counts))}_w{_text(width)}_l{_text(length)}"
        if cascode_length:
            name += f"_c{_text(cascode_length)}"
    device = new_cell(layout, name)
    branches = ["IN"] + [f"OUT{index}" for index in range(1, len(counts))]
    mids = [f"MID{branch}" for branch in cascoded]

    # row nets: end dummies, then units sharing their sources
    plans = []
    for row in [None] * dummies + list(range(rows)) + [None] * dummies:
        nets, gate_nets, gate_lengths = ["S"] * dummies, ["S"] * dummies, [length] * dummies
        units = 0
        for column in range(columns):
            owner = None if row is None else slots.get((row, column))
            unit_nets, unit_gates, unit_lengths = _unit(owner, branches, cascoded, length, cascode_length)
            nets += unit_nets
            gate_nets += unit_gates
            gate_lengths += unit_lengths
            units += owner is not None
        nets += ["S"] * (dummies + 1)
        gate_nets += ["S"] * dummies
        gate_lengths += [length] * dummies
        plans.append((nets, gate_nets, gate_lengths, units))
    order = branches + mids + (["CAS"] if cascode_length else []) + ["S"]
    reach = sum(pitch(value) for value in plans[0][2]) + CLEARANCE + len(order) * BUS_PITCH

    # rows bottom to top, each its own cell, with tap strips where the ring alone is out of reach
    try:
        children, lines, index = [], [], 1
        for number, (nets, gate_nets, gate_lengths, units) in enumerate(plans):
            child = new_cell(layout, f"{name}_row{number}")
            strap = _strap_width(reach, units * current)
            drawn = draw_row(child, kind, width, gate_lengths, nets, gate_nets, source="S", bar="IN",
                             pads="CAS" if cascode_length else None, source_width=strap)
            children.append((child, drawn))
            row_lines, index = instance_lines(nets, gate_nets, MODELS[kind], width, gate_lengths, index,
                                              f"XDUMMY{number}_", mids)
            lines += row_lines
        offsets, strips = _stack([child for child, _ in children], width, kind)
        placed = []
        for (child, drawn), offset in zip(children, offsets):
            device.place(child, 0, offset)
            placed.append((drawn, offset))
        height = device.bbox().height()
        bus = _bus_width(height, sum(counts) * current)
        buses, top = join_right(device, placed, order, widths={"S": bus})
        straps = [drawn.source_strap.moved(0, offset) for drawn, offset in placed]
        box = inner_box(device)
        ports = branches + (["CAS"] if cascode_length else []) + [f"MID{branch}" for branch in middles]
        stubs = {net: (buses[net], top) for net in ports}
        stubs["S"] = (buses["S"], top, bus)
        enclose(device, ring, stubs, box)
        for bottom in strips:
            draw_strip(device, ring, box.left, box.right, bottom)
    except ValueError:
        delete_cell(device)
        for child, _ in children:
            if layout.is_valid_cell_index(child.cell.cell_index()):
                delete_cell(child)
        raise
    refuse_out_of_reach(device, kind, width)

    device.subcircuit = "\n".join([f".subckt {name} {' '.join(ports + ['S', 'B'])}"] + lines + [".ends", ""])
    device.kind, device.ratio, device.cascoded = kind, counts, cascoded
    # each row's metal 2 source strap, bottom row first, for hand calculations of the drop
    device.source_straps = straps
    return device


def _text(nm):
    return length_text(nm).replace(".", "p")


def _unit(owner, branches, cascoded, length, cascode_length):
    """(column nets, gate nets, gate lengths) of one unit, from its source column on.

    A unit without a cascode in a cascoded mirror keeps the cascoded unit's width and centre: its two fingers
    stand in the middle, between dummies of the cascode's length on the source."""
    if not cascode_length:
        if owner is None:
            return ["S", "S"], ["S", "S"], [length] * 2
        return ["S", branches[owner]], ["IN", "IN"], [length] * 2
    if owner is None:
        return ["S"] * 4, ["S"] * 4, [length, cascode_length, cascode_length, length]
    drain = branches[owner]
    if owner in cascoded:
        middle = f"MID{owner}"
        return ["S", middle, drain, middle], ["IN", "CAS", "CAS", "IN"], [length, cascode_length, cascode_length, length]
    return ["S", "S", drain, "S"], ["S", "IN", "IN", "S"], [cascode_length, length, length, cascode_length]


def _cascode(cascode, cascoded, middles, width, branches):
    """the cascode's length in nm (0 without one), the cascoded branches and the branches whose middle is a port"""
    if cascode is None:
        if cascoded is not None:
            raise ValueError("cascoded: names branches, but the mirror has no cascode; give cascode=(w, l)")
        if middles:
            raise ValueError("middles: names branches, but the mirror has no cascode; give cascode=(w, l)")
        return 0, (), ()
    if isinstance(cascode, str) or not isinstance(cascode, (tuple, list)) or len(cascode) != 2:
        raise ValueError(f"cascode: {cascode!r} is not (w, l) in um")
    cascode_width = nanometres("cascode", cascode[0], R["difftap.2"], "difftap.2")
    if cascode_width != width:
        raise ValueError(f"cascode: w {length_text(cascode_width)} um is not the unit's {length_text(width)} um, "
                         f"and the cascode shares the unit's diffusion")
    cascode_length = nanometres("cascode", cascode[1], R["poly.13"], "poly.13")
    cascoded = _branches("cascoded", tuple(range(branches)) if cascoded is None else cascoded, branches)
    if not cascoded:
        raise ValueError("cascoded: names no branch, so the cascode would stand on nothing")
    middles = _branches("middles", middles, branches)
    for branch in middles:
        if branch not in cascoded:
            raise ValueError(f"middles: branch {branch} has no cascode, so it has no middle node")
    return cascode_length, cascoded, middles


def _branches(name, value, branches):
    if isinstance(value, str) or not isinstance(value, (tuple, list)):
        raise ValueError(f"{name}: {value!r} is not a tuple of branch numbers such as (1, 2)")
    for branch in value:
        if isinstance(branch, bool) or not isinstance(branch, numbers.Integral):
            raise ValueError(f"{name}: {branch!r} is not a branch number")
        if not 0 <= branch < branches:
            raise ValueError(f"{name}: branch {branch} does not exist; the ratio has branches 0 to {branches - 1}")
    if len(set(value)) != len(value):
        raise ValueError(f"{name}: {tuple(value)} names a branch twice")
    return tuple(sorted(int(branch) for branch in value))


def _current(value):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value) or value <= 0:
        raise ValueError(f"current: {value!r} is not a unit current in uA above 0")
    return value * 1e-6


def _strap_width(reach, current):
    """height in nm of a row's source bar and strap, metal 1 and metal 2 side by side, which carry current spread
    along reach nm from the bus"""
    sheet = 1 / (1 / tech.RESISTANCE["met1"] + 1 / tech.RESISTANCE["met2"])
    wanted = -snap(-math.ceil(sheet * reach * current / (2 * STRAP_DROP)))
    return min(max(wanted, STRAP_LEAST), STRAP_MOST)


def _bus_width(height, current):
    """width in nm of the metal 3 source bus, which carries the whole current over the cell's height"""
    wanted = -snap(-math.ceil(tech.RESISTANCE["met3"] * height * current / BUS_DROP))
    return max(wanted, STRAP_LEAST)


def _stack(children, width, kind):
    """Offsets of the row cells, bottom to top, and the bottoms of the tap strips between them.

    Rows stand ROW_GAP apart until a row would hold diffusion beyond the latch-up reach of the tap below its
    band and of a strip above it; a strip then goes in below that row. The top band ends at the ring, which
    stands above the buses' turn to the ports."""
    rule = LATCHUP[kind]
    reach = R[rule]
    keeps = [inner_box(child) for child in children]
    boxes = [child.bbox() for child in children]

    def reached(rows, below, above):
        for row in rows:
            low, high = max(offsets[row], below + reach), min(offsets[row] + width, above - reach)
            if low < high:
                return False
        return True

    def strip_above(row):
        return offsets[row] + keeps[row].top

    offsets, strips = [-boxes[0].bottom], []
    below, start = offsets[0] + keeps[0].bottom - TAP // 2, 0
    last = len(children) - 1
    for row in range(1, len(children)):
        offsets.append(offsets[row - 1] + boxes[row - 1].top + ROW_GAP - boxes[row].bottom)
        for attempt in ("band", "alone"):
            if row == last:
                above = offsets[row] + boxes[row].top + CLEARANCE + BUS + TAP // 2
            else:
                above = strip_above(row) + TAP // 2
            if reached(range(start, row + 1), below, above):
                break
            if attempt == "alone":
                raise ValueError(f"w: {length_text(width)} um rows reach beyond {reach / 1000:g} um of a tap "
                                 f"even between two strips ({rule})")
            bottom = strip_above(row - 1)
            strips.append(bottom)
            offsets[row] = max(offsets[row], bottom + TAP - keeps[row].bottom)
            below, start = bottom + TAP // 2, row
    return offsets, strips


def _ratio(ratio):
    if isinstance(ratio, str) or not isinstance(ratio, (tuple, list)):
        raise ValueError(f"ratio: {ratio!r} is not a tuple of unit counts such as (1, 10)")
    if len(ratio) < 2:
        raise ValueError(f"ratio: {len(ratio)} branch, and a mirror needs at least two")
    for value in ratio:
        if isinstance(value, bool) or not isinstance(value, numbers.Integral) or value < 1:
            raise ValueError(f"ratio: {value!r} is not a unit count of 1 or more")
    odd = [index for index, value in enumerate(ratio) if value % 2]
    if len(odd) > 1:
        text = ":".join(map(str, ratio))
        raise ValueError(f"ratio: {text} cannot be centred, because only one branch can hold the centre unit "
                         f"and {len(odd)} branches have an odd count")
    return tuple(int(value) for value in ratio)


def _placement(counts, unit_width, row_height, dummies, end_width):
    """Rows, columns and {(row, column): branch} of the nearest-square grid that centres every branch.

    Slots come in pairs mirrored through the centre, handed out from the centre outwards so that the
    branches interleave; the odd branch, if any, takes the centre slot, and empty slots are left only at
    the ends of rows, where they become dummies."""
    total = sum(counts)
    odd = [index for index, value in enumerate(counts) if value % 2]
    best = None
    for rows in range(1, total + 1):
        columns = math.ceil(total / rows)
        if odd and rows % 2 == 0:
            continue
        if odd and columns % 2 == 0:
            columns += 1
        if not odd and rows % 2 and columns % 2:
            columns += 1
        slots = _assign(counts, rows, columns, odd)
        if slots is None:
            continue
        array_width = columns * unit_width + 2 * dummies * end_width
        aspect = abs(math.log(array_width / ((rows + 2 * dummies) * row_height)))
        if best is None or aspect < best[0]:
            best = (aspect, rows, columns, slots)
    if best is None:
        raise ValueError(f"ratio: {':'.join(map(str, counts))} has no grid with its empty slots at row ends")
    return best[1:]


def _assign(counts, rows, columns, odd):
    centre_row, centre_column = (rows - 1) / 2, (columns - 1) / 2
    pairs = []
    for row in range(rows):
        for column in range(columns):
            partner = (rows - 1 - row, columns - 1 - column)
            if (row, column) < partner:
                distance = math.hypot((row - centre_row) * 3, column - centre_column)
                pairs.append((distance, (row, column), partner))
    pairs.sort()
    wanted = [value // 2 for value in counts]
    if sum(wanted) > len(pairs):
        return None
    slots, given = {}, [0] * len(counts)
    needed = sum(wanted)
    for step, (_, first, second) in enumerate(pairs[:needed]):
        open_branches = [index for index in range(len(counts)) if given[index] < wanted[index]]
        branch = max(open_branches, key=lambda index: (wanted[index] * (step + 1) / needed - given[index], -index))
        given[branch] += 1
        slots[first] = slots[second] = branch
    if odd:
        slots[(rows // 2, columns // 2)] = odd[0]
    for row in range(rows):
        owners = [slots.get((row, column)) for column in range(columns)]
        filled = [column for column, owner in enumerate(owners) if owner is not None]
        if filled and len(filled) != filled[-1] - filled[0] + 1:
            return None
        if not filled and 0 < row < rows - 1:
            return None
    if any(not any(slots.get((row, column)) is not None for column in range(columns)) for row in range(rows)):
        return None
    return slots
