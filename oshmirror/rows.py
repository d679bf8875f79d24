import math
from dataclasses import dataclass

import klayout.db as db

from . import tech
from .parameters import snap
from .ring import LI_INSET, cuts

R = tech.RULES
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
CONTACT = R["licon.1"]
HALF = CONTACT // 2
COLUMN_METAL = CONTACT + 2 * R["m1.5"]
VIA = R["via.1a"]
REACH = VIA // 2 + R["m2.5"]
STRAP = VIA + 2 * R["m2.4"]
VIA2 = R["via2.1a"]
VIA2_PAD = VIA2 + 2 * R["via2.4"]
LEVEL = max(STRAP, VIA2_PAD) + R["m2.2"]
BUS = VIA2 + 2 * R["m3.4"]
BUS_PITCH = BUS + R["m3.2"]
# from the rows to the buses at their right and to the ports above them
CLEARANCE = 700


def length_text(nm):
    return f"{nm / 1000:g}"


def pitch(length):
    return length + CONTACT + 2 * R["licon.11"]


def cut_array(cell, layer, box, size, space, inset):
    """cuts of one size at the least pitch, centred in box shrunk by inset, a distance or (across x, across y);
    raises ValueError where not one fits"""
    inset_x, inset_y = inset if isinstance(inset, tuple) else (inset, inset)
    inner = box.enlarged(-inset_x, -inset_y)
    xs = cuts(inner.left, inner.right, size, space)
    ys = cuts(inner.bottom, inner.top, size, space)
    if not xs or not ys:
        raise ValueError(f"no {layer} fits in {box.width()} by {box.height()} nm")
    cell.cuts(layer, xs, ys, size)
    return len(xs) * len(ys)


def via_array(cell, box, inset=max(R["via.5a"], R["m2.5"])):
    """metal 1 to metal 2 vias over box, which both metals cover"""
    return cut_array(cell, "via", box, VIA, R["via.2"], inset)


def via2_array(cell, box):
    """metal 2 to metal 3 vias over box, which both metals cover"""
    return cut_array(cell, "via2", box, VIA2, R["via2.2"], max(R["via2.4a"], R["m3.4"]))


def least_li():
    return math.ceil(R["li.6"] / R["li.1"] / tech.GRID) * tech.GRID


@dataclass
class Row:
    """Where a drawn row can be joined: metal 2 straps of its drain nets and gate pads, metal 1 bars of its
    source and barred gate, the metal 2 strap over the source bar where there is one, and the x of its contact
    columns."""
    columns: list
    nets: list
    straps: dict
    source: str
    source_bar: db.Box
    gate_net: str
    gate_bar: db.Box
    gate_via: db.Point
    source_strap: db.Box = None


def dummy(gate, nets, gate_nets):
    return gate_nets[gate] == nets[gate] == nets[gate + 1]


def draw_row(cell, kind, width, length, nets, gate_nets, source="S", bar=None, pads=None, source_width=None):
    """Fingers of one diffusion: nets names each contact column and gate_nets each gate between them.

    length is the gate length in nm, or a list of one length for each gate. A gate whose net is that of both its
    columns is a dummy, tied off at its bottom end. The columns of the source net reach a metal 1 bar below the
    row, and those of every other net carry a via to a metal 2 strap, one height each. Where source_width is
    given, the bar is that tall and a metal 2 strap of the same size lies on it, joined through a column of vias
    at every source column. The gates of net bar share a poly bar above the row; those of net pads, if any, each
    end in their own contact under a metal 2 strap, and the bar then moves above them.
    """
    lengths = list(length) if isinstance(length, (list, tuple)) else [length] * len(gate_nets)
    if len(lengths) != len(gate_nets):
        raise ValueError(f"{len(lengths)} gate lengths for {len(gate_nets)} gates")
    columns = [0]
    for gate_length in lengths:
        columns.append(columns[-1] + pitch(gate_length))
    dummies = [dummy(gate, nets, gate_nets) for gate in range(len(gate_nets))]
    for gate, net in enumerate(gate_nets):
        if not dummies[gate] and net not in (bar, pads):
            raise ValueError(f"gate {gate} of net {net} has neither the bar nor a pad")
    if not any(net == pads and not dummies[gate] for gate, net in enumerate(gate_nets)):
        pads = None
    poly_contact = R["licon.14"] if kind == "nfet" else max(R["licon.14"], R["licon.9"] + R["psd.5a"])

    # diffusion and implants
    diffusion = cell.rectangle("diff", columns[0] - HALF - R["licon.5c"], 0, columns[-1] + HALF + R["licon.5c"], width)
    cell.diffusions.append((kind, diffusion))
    implant, enclosure = ("nsdm", R["nsd.5a"]) if kind == "nfet" else ("psdm", R["psd.5a"])
    cell.region(implant, db.Region(diffusion.enlarged(enclosure, enclosure)))
    if kind == "nfet":
        cell.region("hvntm", db.Region(diffusion.enlarged(R["hvntm.3"], R["hvntm.3"])))

    # contact columns, drain straps stacked about the middle in order of their first column
    drains = list(dict.fromkeys(net for net in nets if net != source))
    rows = cuts(R["licon.5a"], width - R["licon.5a"], CONTACT, R["licon.2"])
    li_bottom = min(rows[0] - R["li.5"], (width - least_li()) // 2)
    li_top = max(rows[-1] + CONTACT + R["li.5"], li_bottom + least_li())
    middle = snap(width // 2)
    vias = {net: middle - VIA // 2 + snap((index - (len(drains) - 1) / 2) * LEVEL) for index, net in enumerate(drains)}
    via_bottom = min(vias.values(), default=middle - VIA // 2)
    via_top = max(vias.values(), default=middle - VIA // 2) + VIA
    metal_rows = cuts(li_bottom, li_top, R["ct.1"], R["ct.2"])
    metal_bottom = min(li_bottom, metal_rows[0] - R["m1.4"], via_bottom - R["via.5a"])
    metal_top = max(li_top, metal_rows[-1] + R["ct.1"] + R["m1.4"], via_top + R["via.5a"])
    pad_top = -poly_contact
    pad_bottom = pad_top - CONTACT
    bar_top = metal_bottom - R["m1.2"]
    bar_bottom = bar_top - max(VIA + 2 * R["via.5a"], source_width or 0)
    tied = {index for gate, is_dummy in enumerate(dummies) if is_dummy for index in (gate, gate + 1)}
    cell.cuts("licon", [x - HALF for x in columns], rows, CONTACT)
    cell.cuts("mcon", [x - HALF for x in columns], metal_rows, R["ct.1"])
    for index, x in enumerate(columns):
        bottom = pad_bottom if index in tied else li_bottom
        cell.rectangle("li", x - HALF, bottom, x + HALF, li_top)
        low = bar_bottom if nets[index] == source else metal_bottom
        cell.rectangle("met1", x - COLUMN_METAL // 2, low, x + COLUMN_METAL // 2, metal_top)
    straps = {}
    for net in drains:
        xs = [x for x, column_net in zip(columns, nets) if column_net == net]
        y = vias[net]
        cell.cuts("via", [x - VIA // 2 for x in xs], [y], VIA)
        straps[net] = cell.rectangle("met2", xs[0] - REACH, y - R["m2.4"], xs[-1] + REACH, y + VIA + R["m2.4"])
    sources = [x for x, net in zip(columns, nets) if net == source]
    source_bar = cell.rectangle("met1", sources[0] - COLUMN_METAL // 2, bar_bottom, sources[-1] + COLUMN_METAL // 2, bar_top)
    source_strap = None
    if source_width is not None:
        source_strap = cell.rectangle("met2", source_bar.left, source_bar.bottom, source_bar.right, source_bar.top)
        for x in sources:
            # the column's metal 1 is too narrow for via.5a across it, so the vias take it along the bar
            via_array(cell, db.Box(x - COLUMN_METAL // 2, bar_bottom, x + COLUMN_METAL // 2, bar_top),
                      (max(R["via.4a"], R["m2.4"]), max(R["via.5a"], R["m2.5"])))

    # dummy ties below the row
    for gate in range(len(gate_nets)):
        if not dummies[gate]:
            continue
        left = columns[gate] + HALF + R["licon.11"]
        right = left + lengths[gate]
        centre = left + snap(lengths[gate] // 2)
        contact = cell.rectangle("licon", centre - HALF, pad_bottom, centre + HALF, pad_top)
        cell.rectangle("poly", left, pad_bottom - R["licon.8"], right, width + R["poly.8"])
        cell.region("npc", db.Region(contact.enlarged(R["licon.15"], R["licon.15"])))
        cell.rectangle("li", columns[gate] - HALF, pad_bottom, columns[gate + 1] + HALF, pad_top)

    # gate pads, one contact each under a strap of their own
    contact_bottom = max(width + poly_contact, li_top + R["li.3"], metal_top + R["m1.2"] + R["m1.5"])
    if pads is not None:
        pad_metal = max(COLUMN_METAL, VIA + 2 * R["via.5a"])
        pad_xs = []
        for gate, net in enumerate(gate_nets):
            if net != pads or dummies[gate]:
                continue
            left = columns[gate] + HALF + R["licon.11"]
            centre = left + snap(lengths[gate] // 2)
            pad_xs.append(centre)
            cell.rectangle("poly", left, -R["poly.8"], left + lengths[gate], contact_bottom + CONTACT + R["licon.8"])
            contact = cell.rectangle("licon", centre - HALF, contact_bottom, centre + HALF, contact_bottom + CONTACT)
            cell.region("npc", db.Region(contact.enlarged(R["licon.15"], R["licon.15"])))
            cell.rectangle("li", centre - HALF, contact_bottom - R["li.5"], centre + HALF, contact_bottom + CONTACT + R["li.5"])
            cell.rectangle("mcon", centre - HALF, contact_bottom, centre + HALF, contact_bottom + CONTACT)
            middle_pad = contact_bottom + CONTACT // 2
            cell.rectangle("met1", centre - pad_metal // 2, middle_pad - pad_metal // 2,
                           centre + pad_metal - pad_metal // 2, middle_pad + pad_metal - pad_metal // 2)
            cell.rectangle("via", centre - VIA // 2, middle_pad - VIA // 2, centre + VIA - VIA // 2, middle_pad + VIA - VIA // 2)
        middle_pad = contact_bottom + CONTACT // 2
        straps[pads] = cell.rectangle("met2", pad_xs[0] - REACH, middle_pad - VIA // 2 - R["m2.4"],
                                      pad_xs[-1] + REACH, middle_pad + VIA - VIA // 2 + R["m2.4"])
        contact_bottom = max(contact_bottom + CONTACT + 2 * R["licon.8"] + R["poly.2"],
                             contact_bottom + CONTACT + 2 * R["licon.15"] + R["npc.2"],
                             middle_pad + pad_metal - pad_metal // 2 + R["m1.2"] + R["m1.5"])

    # barred gates
    active = [gate for gate, net in enumerate(gate_nets) if net == bar and not dummies[gate]]
    gate_bar, gate_via = None, None
    if active:
        first, last = active[0], active[-1] + 1
        # dummies between the barred gates end just above the diffusion, under the bar
        if any(dummies[first:last]):
            contact_bottom = max(contact_bottom, width + R["poly.8"] + R["poly.2"] + R["licon.8"])
        contact_top = contact_bottom + CONTACT
        poly_bar_bottom = contact_bottom - R["licon.8"]
        poly_bar_top = contact_top + R["licon.8"]
        for gate in active:
            left = columns[gate] + HALF + R["licon.11"]
            cell.rectangle("poly", left, -R["poly.8"], left + lengths[gate], poly_bar_bottom)
        gate_left = columns[first] + HALF + R["licon.11"]
        gate_right = columns[last] - HALF - R["licon.11"]
        cell.rectangle("poly", gate_left, poly_bar_bottom, gate_right, poly_bar_top)
        contacts = cuts(gate_left + R["licon.8a"], gate_right - R["licon.8a"], CONTACT, R["licon.2"])
        cell.cuts("licon", contacts, [contact_bottom], CONTACT)
        cell.region("npc", db.Region(db.Box(contacts[0], contact_bottom, contacts[-1] + CONTACT, contact_top)
                                     .enlarged(R["licon.15"], R["licon.15"])))
        stub = max(columns[-1], columns[first + 1] + pitch(lengths[min(first + 1, len(lengths) - 1)]))
        li_right = max(contacts[-1] + CONTACT + R["li.5"], stub + REACH)
        cell.rectangle("li", contacts[0] - R["li.5"], contact_bottom, li_right, contact_top)
        metal_left = contacts[0] - R["li.5"]
        cell.cuts("mcon", cuts(metal_left, li_right, R["ct.1"], R["ct.2"]), [contact_bottom], R["ct.1"])
        gate_bar = cell.rectangle("met1", metal_left - R["m1.5"], contact_bottom - R["m1.5"],
                                  li_right + R["m1.5"], contact_top + R["m1.5"])
        middle_bar = (contact_bottom + contact_top) // 2
        gate_via = db.Point(stub, middle_bar)
        cell.rectangle("via", stub - VIA // 2, middle_bar - VIA // 2, stub + VIA - VIA // 2, middle_bar + VIA - VIA // 2)
    return Row(columns, nets, straps, source, source_bar, bar, gate_bar, gate_via, source_strap)


def inner_box(cell):
    """the box that a guard ring must enclose, with every spacing to its tap"""
    inner = db.Region()
    for layer, space in (("diff", R["difftap.15b"]), ("poly", R["poly.5"]), ("li", R["li.3"] - LI_INSET),
                         ("met1", R["m1.2"]), ("npc", R["licon.4"] + R["licon.5c"]), ("met2", 0), ("met3", 0)):
        inner += db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer]))).sized(space)
    box = inner.bbox()
    return db.Box(snap(box.left), snap(box.bottom), -snap(-box.right), -snap(-box.top))


def via2(cell, x, y):
    """a via 2 centred on (x, y) with its metal 2 pad"""
    cell.rectangle("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 - VIA2 // 2, y + VIA2 - VIA2 // 2)
    cell.rectangle("met2", x - VIA2 // 2 - R["via2.4a"], y - VIA2_PAD // 2, x + VIA2 - VIA2 // 2 + R["via2.4a"],
                   y + VIA2_PAD - VIA2_PAD // 2)


def join_right(cell, rows, order, clearance=CLEARANCE, widths=None):
    """Metal 3 buses right of placed rows, one for each net in order, fed from every row's straps and bars.

    rows holds (Row, y offset). widths gives some nets a bus wider than the least, in nm; such a bus takes the
    source strap of each row through an array of via 2 as wide as itself, and ends at the top in a landing of the
    same width. Returns the x of each bus and the y at which every bus may turn up to a port."""
    sizes = {net: max(BUS, (widths or {}).get(net, BUS)) for net in order}
    right = cell.bbox().right
    buses, x = {}, right + clearance
    for index, net in enumerate(order):
        if index:
            huge = max(sizes[net], sizes[order[index - 1]]) >= R["HugeM"]
            x += R["m3.3cd"] if huge else R["m3.2"]
        buses[net] = x + sizes[net] // 2
        x += sizes[net]
    ends = {net: [] for net in order}
    for row, offset in rows:
        shift = db.Vector(0, offset)
        for net, strap in row.straps.items():
            strap = strap.moved(shift)
            y = strap.center().y
            cell.rectangle("met2", strap.right - REACH, strap.bottom, buses[net] + VIA2 // 2 + R["via2.4a"], strap.top)
            via2(cell, buses[net], y)
            ends[net].append(y)
        if row.gate_via is not None:
            net = row.gate_net
            point = row.gate_via + shift
            cell.rectangle("met2", point.x - REACH, point.y - VIA // 2 - R["m2.4"],
                           buses[net] + VIA2 // 2 + R["via2.4a"], point.y + VIA - VIA // 2 + R["m2.4"])
            via2(cell, buses[net], point.y)
            ends[net].append(point.y)
        net = row.source
        x = buses[net]
        if row.source_strap is not None:
            strap = row.source_strap.moved(shift)
            bus = db.Box(x - sizes[net] // 2, strap.bottom, x + sizes[net] - sizes[net] // 2, strap.top)
            cell.rectangle("met2", strap.right - 1, strap.bottom, max(bus.right, x + VIA2 // 2 + R["via2.4a"]), strap.top)
            if bus.width() >= VIA2 + 2 * R["via2.4a"] and bus.height() >= VIA2 + 2 * R["via2.4a"]:
                via2_array(cell, bus)
            else:
                via2(cell, x, strap.center().y)
            ends[net] += [strap.bottom + R["m3.4"], strap.top - R["m3.4"]]
            continue
        bar = row.source_bar.moved(shift)
        y = bar.center().y
        landing = VIA + 2 * R["via.5a"]
        cell.rectangle("met1", bar.right - 1, bar.bottom, x + landing // 2, bar.top)
        cell.rectangle("via", x - VIA // 2, y - VIA // 2, x + VIA - VIA // 2, y + VIA - VIA // 2)
        cell.rectangle("met2", x - VIA // 2 - R["m2.5"], y - VIA // 2 - R["m2.4"], x + VIA - VIA // 2 + R["m2.5"],
                       y + VIA - VIA // 2 + R["m2.4"])
        via2(cell, x, y)
        ends[net].append(y)
    top = cell.bbox().top + clearance
    for net, ys in ends.items():
        if not ys:
            raise ValueError(f"no row reaches the {net} bus")
        size, x = sizes[net], buses[net]
        if size == BUS:
            cell.rectangle("met3", x - BUS // 2, min(ys) - BUS // 2, x + BUS - BUS // 2, top + BUS // 2)
            via2(cell, x, top)
            continue
        landing = db.Box(x - size // 2, top - VIA2_PAD // 2, x + size - size // 2, top - VIA2_PAD // 2 + size)
        cell.rectangle("met3", landing.left, min(ys) - R["m3.4"] - VIA2 // 2, landing.right, landing.top)
        cell.rectangle("met2", landing.left, landing.bottom, landing.right, landing.top)
        via2_array(cell, landing)
    return buses, top


def instance_lines(nets, gate_nets, model, width, length, first_index=1, dummy_label="XDUMMY", middles=()):
    """One subcircuit line per gate, active devices numbered from first_index and dummies after their gate.

    length is one gate length or a list of one for each gate. A device's source is the side on S, else the side
    on one of middles, the nodes between a device and its cascode."""
    lengths = list(length) if isinstance(length, (list, tuple)) else [length] * len(gate_nets)

    def rank(net):
        return 0 if net == "S" else 1 if net in middles else 2

    lines, index = [], first_index
    for gate, net in enumerate(gate_nets):
        left, right = nets[gate], nets[gate + 1]
        source, drain = (left, right) if rank(left) < rank(right) else (right, left)
        if dummy(gate, nets, gate_nets):
            label = f"{dummy_label}{gate + 1}"
        else:
            label = f"XM{index}"
            index += 1
        lines.append(f"{label} {drain} {net} {source} B {model} w={length_text(width)} l={length_text(lengths[gate])}")
    return lines, index
