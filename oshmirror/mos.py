import klayout.db as db

from . import tech
from .cell import delete_cell, new_cell
from .parameters import choice, count, nanometres
from .ring import draw_ring, unreached
from .rows import MODELS, VIA, draw_row, inner_box, instance_lines, length_text

R = tech.RULES
RINGS = {"nfet": "ptap", "pfet": "nwell"}
LATCHUP = {"nfet": "LU.2", "pfet": "LU.3"}
STUB = 300


def mos_finger(layout, kind="nfet", w=5.0, l=1.0, fingers=1, dummies=1, ring=None, name=None):
    """One 5 V transistor drawn as fingers side by side, with dummy fingers at both ends, in its own guard ring.

    w is the width of one finger and l the gate length, in um. The ports D, G, S and B are metal 2 stubs that
    end on the cell's top edge, where a router above the cell picks them up.
    """
    kind = choice("kind", kind, tuple(MODELS))
    width = nanometres("w", w, R["difftap.2"], "difftap.2")
    length = nanometres("l", l, R["poly.13"], "poly.13")
    fingers = count("fingers", fingers, 1)
    dummies = count("dummies", dummies, 0)
    ring = RINGS[kind] if ring is None else choice("ring", ring, (RINGS[kind],))
    name = name or f"{kind}_w{length_text(width).replace('.', 'p')}_l{length_text(length).replace('.', 'p')}_f{fingers}_d{dummies}"
    device = new_cell(layout, name)
    _draw(device, kind, width, length, fingers, dummies, ring)
    refuse_out_of_reach(device, kind, width)
    return device


def _draw(device, kind, width, length, fingers, dummies, ring):
    first, last = dummies, dummies + fingers
    end = "S" if fingers % 2 == 0 else "D"
    nets = ["S"] * first + ["S" if (index - first) % 2 == 0 else "D" for index in range(first, last + 1)] + [end] * dummies
    gate_nets = ["S"] * dummies + ["G"] * fingers + [end] * dummies
    row = draw_row(device, kind, width, length, nets, gate_nets, source="S", bar="G")

    sources = [x for x, net in zip(row.columns, nets) if net == "S"]
    drains = [x for x, net in zip(row.columns, nets) if net == "D"]
    bar = row.source_bar
    source_via = (bar.bottom + bar.top) // 2
    device.rectangle("via", sources[0] - VIA // 2, source_via - VIA // 2, sources[0] + VIA - VIA // 2, source_via + VIA - VIA // 2)
    enclose(device, ring, {"D": (drains[0], row.straps["D"].bottom + R["m2.4"] - R["m2.5"]),
                           "G": (row.gate_via.x, row.gate_via.y - VIA // 2 - R["m2.5"]),
                           "S": (sources[0], source_via - VIA // 2 - R["m2.5"])})

    lines, _ = instance_lines(nets, gate_nets, MODELS[kind], width, length)
    device.subcircuit = "\n".join([f".subckt {device.name} D G S B"] + lines + [".ends", ""])
    device.kind = kind


def enclose(device, ring, stubs, box=None):
    """Guard ring around box, by default all that the cell holds, and a metal 2 stub from each (x, bottom) or
    (x, bottom, width) of stubs and from the ring's bulk contact up to the top edge, where they become the ports."""
    guard = draw_ring(device.layout, ring, inner_box(device) if box is None else box, f"{device.name}_ring")
    device.place(guard)
    top = guard.marker.top
    device.rectangle("boundary", guard.marker.left, guard.marker.bottom, guard.marker.right, guard.marker.top)
    device.rectangle("hvi", guard.marker.left, guard.marker.bottom, guard.marker.right, guard.marker.top)
    ring_middle = (guard.inner.top + guard.outer.top) // 2
    bulk_stub = guard.outer.left + VIA // 2 + R["via.5a"]
    device.rectangle("via", bulk_stub - VIA // 2, ring_middle - VIA // 2, bulk_stub + VIA - VIA // 2, ring_middle + VIA - VIA // 2)
    for port, place in {**stubs, "B": (bulk_stub, ring_middle - VIA // 2 - R["m2.5"])}.items():
        x, bottom, width = place if len(place) == 3 else (*place, STUB)
        stub = device.rectangle("met2", x - width // 2, bottom, x + width - width // 2, top)
        device.port(port, "met2", db.Box(stub.left, guard.outer.top, stub.right, top))
    device.ring = guard
    return guard


def refuse_out_of_reach(device, kind, width):
    """Remove a drawn device and raise ValueError when its diffusion is out of latch-up reach of its taps.

    The channel counts as diffusion here, which Magic's LU.2 and LU.3 do not, so the limit is a little tighter
    than the kit's deck."""
    rule = LATCHUP[kind]
    if not unreached(device, kind).is_empty():
        delete_cell(device)
        raise ValueError(f"w: {length_text(width)} um leaves diffusion more than {R[rule] / 1000:g} um from every "
                         f"tap contact ({rule})")
