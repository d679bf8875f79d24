import math

import klayout.db as db

from . import tech
from .cell import new_cell
from .parameters import choice, count, nanometres, snap
from .ring import LI_INSET, cuts, draw_ring

R = tech.RULES
MODELS = {"nfet": "sky130_fd_pr__nfet_g5v0d10v5", "pfet": "sky130_fd_pr__pfet_g5v0d10v5"}
RINGS = {"nfet": "ptap", "pfet": "nwell"}

CONTACT = R["licon.1"]
HALF = CONTACT // 2
COLUMN_METAL = CONTACT + 2 * R["m1.5"]
STUB = 300
VIA = R["via.1a"]


def length_text(nm):
    return f"{nm / 1000:g}"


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
    return device


def _draw(device, kind, width, length, fingers, dummies, ring):
    pitch = length + CONTACT + 2 * R["licon.11"]
    gates = fingers + 2 * dummies
    columns = [index * pitch for index in range(gates + 1)]
    first, last = dummies, dummies + fingers
    end = "S" if fingers % 2 == 0 else "D"
    nets = ["S"] * first + ["S" if (index - first) % 2 == 0 else "D" for index in range(first, last + 1)] + [end] * dummies
    gate_nets = ["S"] * dummies + ["G"] * fingers + [end] * dummies
    poly_contact = R["licon.14"] if kind == "nfet" else max(R["licon.14"], R["licon.9"] + R["psd.5a"])

    # diffusion and implants
    diffusion = device.rectangle("diff", columns[0] - HALF - R["licon.5c"], 0, columns[-1] + HALF + R["licon.5c"], width)
    implant, enclosure = ("nsdm", R["nsd.5a"]) if kind == "nfet" else ("psdm", R["psd.5a"])
    device.region(implant, db.Region(diffusion.enlarged(enclosure, enclosure)))
    if kind == "nfet":
        device.region("hvntm", db.Region(diffusion.enlarged(R["hvntm.3"], R["hvntm.3"])))

    # contact columns
    rows = cuts(R["licon.5a"], width - R["licon.5a"], CONTACT, R["licon.2"])
    li_bottom = min(rows[0] - R["li.5"], (width - _least_li()) // 2)
    li_top = max(rows[-1] + CONTACT + R["li.5"], li_bottom + _least_li())
    middle = snap(width // 2)
    via_bottom, via_top = middle - VIA // 2, middle + VIA - VIA // 2
    metal_rows = cuts(li_bottom, li_top, R["ct.1"], R["ct.2"])
    metal_bottom = min(li_bottom, metal_rows[0] - R["m1.4"], via_bottom - R["via.5a"])
    metal_top = max(li_top, metal_rows[-1] + R["ct.1"] + R["m1.4"], via_top + R["via.5a"])
    pad_top = -poly_contact
    pad_bottom = pad_top - CONTACT
    s_bar_top = metal_bottom - R["m1.2"]
    s_bar_bottom = s_bar_top - VIA - 2 * R["via.5a"]
    dummy_columns = {index for gate, net in enumerate(gate_nets) if net != "G" for index in (gate, gate + 1)}
    for index, x in enumerate(columns):
        bottom = pad_bottom if index in dummy_columns else li_bottom
        for y in rows:
            device.rectangle("licon", x - HALF, y, x + HALF, y + CONTACT)
        device.rectangle("li", x - HALF, bottom, x + HALF, li_top)
        for y in metal_rows:
            device.rectangle("mcon", x - HALF, y, x + HALF, y + R["ct.1"])
        low = s_bar_bottom if nets[index] == "S" else metal_bottom
        device.rectangle("met1", x - COLUMN_METAL // 2, low, x + COLUMN_METAL // 2, metal_top)
    drains = [x for x, net in zip(columns, nets) if net == "D"]
    sources = [x for x, net in zip(columns, nets) if net == "S"]
    reach = VIA // 2 + R["m2.5"]
    for x in drains:
        device.rectangle("via", x - VIA // 2, via_bottom, x + VIA - VIA // 2, via_top)
    device.rectangle("met2", drains[0] - reach, via_bottom - R["m2.4"], drains[-1] + reach, via_top + R["m2.4"])
    device.rectangle("met1", sources[0] - COLUMN_METAL // 2, s_bar_bottom, sources[-1] + COLUMN_METAL // 2, s_bar_top)

    # gates, and the dummies' ties at the bottom
    gate_contact_bottom = max(width + poly_contact, li_top + R["li.3"], metal_top + R["m1.2"] + R["m1.5"])
    gate_contact_top = gate_contact_bottom + CONTACT
    poly_bar_bottom = gate_contact_bottom - R["licon.8"]
    poly_bar_top = gate_contact_top + R["licon.8"]
    for gate, net in enumerate(gate_nets):
        left = columns[gate] + HALF + R["licon.11"]
        right = left + length
        if net == "G":
            device.rectangle("poly", left, -R["poly.8"], right, poly_bar_bottom)
            continue
        centre = (left + right) // 2
        contact = device.rectangle("licon", centre - HALF, pad_bottom, centre + HALF, pad_top)
        device.rectangle("poly", left, pad_bottom - R["licon.8"], right, width + R["poly.8"])
        device.region("npc", db.Region(contact.enlarged(R["licon.15"], R["licon.15"])))
        device.rectangle("li", columns[gate] - HALF, pad_bottom, columns[gate + 1] + HALF, pad_top)
    gate_left = columns[first] + HALF + R["licon.11"]
    gate_right = columns[last] - HALF - R["licon.11"]
    device.rectangle("poly", gate_left, poly_bar_bottom, gate_right, poly_bar_top)
    contacts = cuts(gate_left + R["licon.8a"], gate_right - R["licon.8a"], CONTACT, R["licon.2"])
    for x in contacts:
        device.rectangle("licon", x, gate_contact_bottom, x + CONTACT, gate_contact_top)
    device.region("npc", db.Region(db.Box(contacts[0], gate_contact_bottom, contacts[-1] + CONTACT, gate_contact_top)
                                   .enlarged(R["licon.15"], R["licon.15"])))
    gate_stub = max(columns[-1], columns[first + 1] + pitch)
    gate_li_right = max(contacts[-1] + CONTACT + R["li.5"], gate_stub + reach)
    device.rectangle("li", contacts[0] - R["li.5"], gate_contact_bottom, gate_li_right, gate_contact_top)
    gate_metal_left = contacts[0] - R["li.5"]
    for x in cuts(gate_metal_left, gate_li_right, R["ct.1"], R["ct.2"]):
        device.rectangle("mcon", x, gate_contact_bottom, x + R["ct.1"], gate_contact_top)
    device.rectangle("met1", gate_metal_left - R["m1.5"], gate_contact_bottom - R["m1.5"],
                     gate_li_right + R["m1.5"], gate_contact_top + R["m1.5"])
    gate_middle = (gate_contact_bottom + gate_contact_top) // 2
    device.rectangle("via", gate_stub - VIA // 2, gate_middle - VIA // 2, gate_stub + VIA - VIA // 2, gate_middle + VIA - VIA // 2)

    # guard ring around everything drawn so far
    inner = db.Region()
    for layer, space in (("diff", R["difftap.15b"]), ("poly", R["poly.5"]), ("li", R["li.3"] - LI_INSET),
                         ("met1", R["m1.2"]), ("npc", R["licon.4"] + R["licon.5c"])):
        inner += db.Region(device.shapes(layer)).sized(space)
    box = inner.bbox()
    box = db.Box(snap(box.left), snap(box.bottom), -snap(-box.right), -snap(-box.top))
    guard = draw_ring(device.layout, ring, box, f"{device.name}_ring")
    device.place(guard)
    top = guard.marker.top
    device.rectangle("boundary", guard.marker.left, guard.marker.bottom, guard.marker.right, guard.marker.top)
    device.rectangle("hvi", guard.marker.left, guard.marker.bottom, guard.marker.right, guard.marker.top)

    # metal 2 stubs to the top edge
    ring_middle = (guard.inner.top + guard.outer.top) // 2
    bulk_stub = guard.outer.left + VIA // 2 + R["via.5a"]
    device.rectangle("via", bulk_stub - VIA // 2, ring_middle - VIA // 2, bulk_stub + VIA - VIA // 2, ring_middle + VIA - VIA // 2)
    source_via = (s_bar_bottom + s_bar_top) // 2
    device.rectangle("via", sources[0] - VIA // 2, source_via - VIA // 2, sources[0] + VIA - VIA // 2, source_via + VIA - VIA // 2)
    stubs = {"D": (drains[0], via_bottom - R["m2.5"]), "G": (gate_stub, gate_middle - VIA // 2 - R["m2.5"]),
             "S": (sources[0], source_via - VIA // 2 - R["m2.5"]), "B": (bulk_stub, ring_middle - VIA // 2 - R["m2.5"])}
    for port, (x, bottom) in stubs.items():
        stub = device.rectangle("met2", x - STUB // 2, bottom, x + STUB // 2, top)
        device.port(port, "met2", db.Box(stub.left, guard.outer.top, stub.right, top))

    model = MODELS[kind]
    lines = [f".subckt {device.name} D G S B"]
    for gate, net in enumerate(gate_nets):
        left, right = nets[gate], nets[gate + 1]
        drain, source = (left, right) if left == "D" else (right, left)
        label = f"XM{gate - first + 1}" if net == "G" else f"XDUMMY{gate + 1}"
        lines.append(f"{label} {drain} {net} {source} B {model} w={length_text(width)} l={length_text(length)}")
    device.subcircuit = "\n".join(lines + [".ends", ""])
    device.kind, device.ring = kind, guard


def _least_li():
    return math.ceil(R["li.6"] / R["li.1"] / tech.GRID) * tech.GRID
