import math
import numbers

import klayout.db as db

from . import tech
from .cell import new_cell
from .mos import LATCHUP, RINGS, enclose, refuse_out_of_reach
from .parameters import choice, count, nanometres
from .ring import TAP, draw_strip
from .rows import BUS, CLEARANCE, MODELS, draw_row, inner_box, instance_lines, join_right, length_text, pitch

R = tech.RULES
ROW_GAP = R["hvntm.2"]
# rough row height beyond the finger width, for the aspect of the array only
ROW_EXTRA = 3500


def mirror(layout, kind="nfet", w=5.0, l=2.0, ratio=(1, 10), dummies=1, ring=None, name=None):
    """A current mirror of units placed about a common centroid, with dummies at both ends of every row and
    dummy rows above and below, in its own guard ring.

    A unit is two fingers of w/l um that share a drain. ratio counts the units of each branch, the first being
    the diode-connected input, so (1, 10) is a 1:10 mirror and (1, 10, 10) gives two copies of one input. The
    ports are IN (input drain and the common gate), OUT1, OUT2 and so on, S and B, as metal 2 stubs on the top edge.
    Where the rows would be out of latch-up reach of the ring (LU.2, LU.3), tap strips cross the ring between them.
    """
    kind = choice("kind", kind, tuple(MODELS))
    width = nanometres("w", w, R["difftap.2"], "difftap.2")
    length = nanometres("l", l, R["poly.13"], "poly.13")
    counts = _ratio(ratio)
    dummies = count("dummies", dummies, 1)
    ring = RINGS[kind] if ring is None else choice("ring", ring, (RINGS[kind],))
    rows, columns, slots = _placement(counts, width, length, dummies)
    name = name or f"{kind}_mirror_{'_'.join(map(str, counts))}_w{length_text(width).replace('.', 'p')}_l{length_text(length).replace('.', 'p')}"
    device = new_cell(layout, name)
    branches = ["IN"] + [f"OUT{index}" for index in range(1, len(counts))]

    # row nets: end dummies, then units S-drain-S sharing their sources
    plans = []
    for row in range(rows):
        owners = [slots.get((row, column)) for column in range(columns)]
        nets, gate_nets = ["S"] * dummies, ["S"] * dummies
        for owner in owners:
            drain = "S" if owner is None else branches[owner]
            nets += ["S", drain]
            gate_nets += ["S", "S"] if owner is None else ["IN", "IN"]
        nets += ["S"] * (dummies + 1)
        gate_nets += ["S"] * dummies
        plans.append((nets, gate_nets))
    blank = (["S"] * len(plans[0][0]), ["S"] * len(plans[0][1]))
    plans = [blank] * dummies + plans + [blank] * dummies

    # rows bottom to top, each its own cell, with tap strips where the ring alone is out of reach
    try:
        children, lines, index = [], [], 1
        for number, (nets, gate_nets) in enumerate(plans):
            child = new_cell(layout, f"{name}_row{number}")
            children.append((child, draw_row(child, kind, width, length, nets, gate_nets, source="S", bar="IN")))
            row_lines, index = instance_lines(nets, gate_nets, MODELS[kind], width, length, index, f"XDUMMY{number}_")
            lines += row_lines
        offsets, strips = _stack([child for child, _ in children], width, kind)
        placed = []
        for (child, drawn), offset in zip(children, offsets):
            device.place(child, 0, offset)
            placed.append((drawn, offset))
        buses, top = join_right(device, placed, branches + ["S"])
        box = inner_box(device)
        enclose(device, ring, {net: (x, top) for net, x in buses.items()}, box)
        for bottom in strips:
            draw_strip(device, ring, box.left, box.right, bottom)
    except ValueError:
        for child, _ in children:
            layout.delete_cell_rec(child.cell.cell_index())
        layout.delete_cell_rec(device.cell.cell_index())
        raise
    refuse_out_of_reach(device, kind, width)

    device.subcircuit = "\n".join([f".subckt {name} {' '.join(branches)} S B"] + lines + [".ends", ""])
    device.kind, device.ratio = kind, counts
    return device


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


def _placement(counts, width, length, dummies):
    """Rows, columns and {(row, column): branch} of the nearest-square grid that centres every branch.

    Slots come in pairs mirrored through the centre, handed out from the centre outwards so that the
    branches interleave; the odd branch, if any, takes the centre slot, and empty slots are left only at
    the ends of rows, where they become dummies."""
    total = sum(counts)
    odd = [index for index, value in enumerate(counts) if value % 2]
    unit_width = 2 * pitch(length)
    row_height = width + ROW_EXTRA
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
        array_width = columns * unit_width + 2 * dummies * pitch(length)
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
