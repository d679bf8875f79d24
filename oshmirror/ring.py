import klayout.db as db

from . import tech
from .cell import new_cell
from .parameters import choice, nanometres, snap

R = tech.RULES
KINDS = ("ptap", "nwell")

# cross-section of a side, outward from the enclosed box
TAP = R["licon.1"] + 2 * R["licon.5c"]
LI_INSET = (TAP - R["li.1"]) // 2
SMALLEST = R["ct.1"] + 2 * (R["ct.2"] - R["m1.5"])


def cuts(start, stop, size, space):
    """Left edges of cuts of one size at the least pitch, centred in [start, stop]."""
    number = (stop - start + space) // (size + space)
    if number < 1:
        return []
    used = number * size + (number - 1) * space
    first = start + snap((stop - start - used) // 2)
    return [first + index * (size + space) for index in range(number)]


def guard_ring(layout, kind="ptap", box=(0.0, 0.0, 1.0, 1.0), name=None):
    """A closed ring around box (left, bottom, right, top in um): a P-tap ring to VSS or an N-well ring with its N-tap to VDD."""
    kind = choice("kind", kind, KINDS)
    if not isinstance(box, (tuple, list)) or len(box) != 4:
        raise ValueError("box: give (left, bottom, right, top) in um")
    left, bottom, right, top = (nanometres(f"box[{index}]", value) for index, value in enumerate(box))
    if right - left < SMALLEST or top - bottom < SMALLEST:
        raise ValueError(f"box: each side must be at least {SMALLEST / 1000:g} um, so that every side holds a contact (licon.2, ct.2)")
    name = name or f"{kind}_ring_{right - left}x{top - bottom}"
    return draw_ring(layout, kind, db.Box(left, bottom, right, top), name)


def draw_ring(layout, kind, box, name, port="B"):
    ring = new_cell(layout, name)
    outer = box.enlarged(TAP, TAP)
    ring.region("tap", db.Region(outer) - db.Region(box))
    implant = "psdm" if kind == "ptap" else "nsdm"
    enclosure = R["psd.5a"] if kind == "ptap" else R["nsd.5a"]
    ring.region(implant, db.Region(outer.enlarged(enclosure, enclosure)) - db.Region(box.enlarged(-enclosure, -enclosure)))
    if kind == "nwell":
        well = outer.enlarged(R["difftap.19"], R["difftap.19"])
        ring.rectangle("nwell", well.left, well.bottom, well.right, well.top)
        marker = well
    else:
        marker = outer.enlarged(R["difftap.22"], R["difftap.22"])
    ring.rectangle("hvi", marker.left, marker.bottom, marker.right, marker.top)
    ring.rectangle("boundary", marker.left, marker.bottom, marker.right, marker.top)

    # contacts to the tap
    size, space = R["licon.1"], R["licon.2"]
    offset = R["licon.5c"]
    end = max(R["licon.7"], LI_INSET + R["li.5"])
    for x in cuts(outer.left + end, outer.right - end, size, space):
        ring.rectangle("licon", x, box.bottom - TAP + offset, x + size, box.bottom - offset)
        ring.rectangle("licon", x, box.top + offset, x + size, box.top + TAP - offset)
    for y in cuts(box.bottom - offset + space, box.top + offset - space, size, space):
        ring.rectangle("licon", box.left - TAP + offset, y, box.left - offset, y + size)
        ring.rectangle("licon", box.right + offset, y, box.right + TAP - offset, y + size)

    # local interconnect and metal 1
    li_outer, li_inner = box.enlarged(TAP - LI_INSET, TAP - LI_INSET), box.enlarged(LI_INSET, LI_INSET)
    ring.region("li", db.Region(li_outer) - db.Region(li_inner))
    ring.region("met1", db.Region(outer) - db.Region(box))
    size, space = R["ct.1"], R["ct.2"]
    for x in cuts(li_outer.left, li_outer.right, size, space):
        ring.rectangle("mcon", x, box.bottom - TAP + offset, x + size, box.bottom - offset)
        ring.rectangle("mcon", x, box.top + offset, x + size, box.top + TAP - offset)
    for y in cuts(box.bottom - offset + space, box.top + offset - space, size, space):
        ring.rectangle("mcon", box.left - TAP + offset, y, box.left - offset, y + size)
        ring.rectangle("mcon", box.right + offset, y, box.right + TAP - offset, y + size)

    ring.port(port, "met1", db.Box(outer.left, box.top, outer.right, outer.top))
    ring.subcircuit = f".subckt {name} {port}\n.ends\n"
    ring.kind = kind
    ring.inner = box
    ring.outer = outer
    ring.marker = marker
    return ring


def draw_strip(cell, kind, left, right, bottom):
    """A tap bar from x = left to right, bottom at y, with the cross-section of a ring side.

    Its ends abut the ring drawn about (left, ..., right, ...), so the bar is tied to the ring through the tap,
    the local interconnect and metal 1 alike."""
    top = bottom + TAP
    tap = cell.rectangle("tap", left, bottom, right, top)
    implant, enclosure = ("psdm", R["psd.5a"]) if kind == "ptap" else ("nsdm", R["nsd.5a"])
    cell.region(implant, db.Region(tap.enlarged(enclosure, enclosure)))
    offset = R["licon.5c"]
    for x in cuts(left + R["licon.2"], right - R["licon.2"], R["licon.1"], R["licon.2"]):
        cell.rectangle("licon", x, bottom + offset, x + R["licon.1"], top - offset)
    cell.rectangle("li", left - LI_INSET, bottom + LI_INSET, right + LI_INSET, top - LI_INSET)
    for x in cuts(left + R["ct.2"], right - R["ct.2"], R["ct.1"], R["ct.2"]):
        cell.rectangle("mcon", x, bottom + offset, x + R["ct.1"], top - offset)
    cell.rectangle("met1", left, bottom, right, top)
    return tap


def out_of_reach(cell, kind):
    """The diffusion of an nfet or pfet cell farther than LU.2 or LU.3 from every contact on a tap of its own
    kind, measured as Magic does, in x and y apart from the contact's centre."""
    def region(name):
        return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name])))

    if kind not in ("nfet", "pfet"):
        raise ValueError(f"kind: {kind!r} is not one of nfet, pfet")
    diffusion_implant, tap_implant, rule = ("nsdm", "psdm", "LU.2") if kind == "nfet" else ("psdm", "nsdm", "LU.3")
    taps = region("tap") & region(tap_implant)
    reach = R[rule] - R["licon.1"] // 2
    covered = db.Region()
    for contact in region("licon").inside(taps).each():
        covered.insert(contact.bbox().enlarged(reach, reach))
    return (region("diff") & region(diffusion_implant)) - covered
