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

    # sides, the top and bottom ones full length and the left and right ones between them
    end = max(R["licon.7"], LI_INSET + R["li.5"])
    for bottom in (box.bottom - TAP, box.top):
        draw_side(ring, kind, db.Box(outer.left, bottom, outer.right, bottom + TAP), "x", end, LI_INSET, -LI_INSET)
    for left in (box.left - TAP, box.right):
        draw_side(ring, kind, db.Box(left, box.bottom, left + TAP, box.top), "y", R["licon.2"] - R["licon.5c"],
                  R["ct.2"] - R["licon.5c"], LI_INSET)

    if kind == "nwell":
        well = outer.enlarged(R["difftap.19"], R["difftap.19"])
        ring.rectangle("nwell", well.left, well.bottom, well.right, well.top)
        marker = well
    else:
        marker = outer.enlarged(R["difftap.22"], R["difftap.22"])
    ring.rectangle("hvi", marker.left, marker.bottom, marker.right, marker.top)
    ring.rectangle("boundary", marker.left, marker.bottom, marker.right, marker.top)

    ring.port(port, "met1", db.Box(outer.left, box.top, outer.right, outer.top))
    ring.subcircuit = f".subckt {name} {port}\n.ends\n"
    ring.kind = kind
    ring.inner = box
    ring.outer = outer
    ring.marker = marker
    return ring


def draw_side(cell, kind, bar, along, licon_inset, mcon_inset, li_reach):
    """One side of a ring, or a strip: the tap box bar with its implant, metal 1 over it, and along its long axis
    (x or y) a row of contacts that stops licon_inset short of its ends, local interconnect that runs li_reach past
    them and a row of metal contacts that stops mcon_inset short of them."""
    cell.rectangle("tap", bar.left, bar.bottom, bar.right, bar.top)
    implant, enclosure = ("psdm", R["psd.5a"]) if kind == "ptap" else ("nsdm", R["nsd.5a"])
    cell.rectangle(implant, *_edges(bar.enlarged(enclosure, enclosure)))
    offset = R["licon.5c"]
    if along == "x":
        start, stop, low, high = bar.left, bar.right, bar.bottom, bar.top
    else:
        start, stop, low, high = bar.bottom, bar.top, bar.left, bar.right

    def across(values):
        return (values, [low + offset]) if along == "x" else ([low + offset], values)

    contacts = cell.cuts("licon", *across(cuts(start + licon_inset, stop - licon_inset, R["licon.1"], R["licon.2"])),
                         R["licon.1"])
    if contacts is not None:
        cell.tap_contacts.append((kind, contacts))
    li = (start - li_reach, low + LI_INSET, stop + li_reach, high - LI_INSET)
    cell.rectangle("li", *(li if along == "x" else (li[1], li[0], li[3], li[2])))
    cell.cuts("mcon", *across(cuts(start + mcon_inset, stop - mcon_inset, R["ct.1"], R["ct.2"])), R["ct.1"])
    cell.rectangle("met1", bar.left, bar.bottom, bar.right, bar.top)


def draw_strip(cell, kind, left, right, bottom):
    """A tap bar from x = left to right, bottom at y, drawn as a ring side.

    Its ends abut the ring drawn about (left, ..., right, ...), so the bar is tied to the ring through the tap,
    the local interconnect and metal 1 alike."""
    bar = db.Box(left, bottom, right, bottom + TAP)
    draw_side(cell, kind, bar, "x", R["licon.2"], R["ct.2"], LI_INSET)
    return bar


def _edges(box):
    return box.left, box.bottom, box.right, box.top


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


def unreached(cell, kind):
    """The diffusion of kind (nfet or pfet) that the library drew in cell, farther than LU.2 or LU.3 from every
    contact of the rows of tap contacts that it drew there, on taps of the other implant.

    The contacts of a row stand at the least pitch, far below twice the reach, so the row's box grown by the reach
    covers exactly what its contacts cover. out_of_reach finds the same from the shapes of a finished cell."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"kind: {kind!r} is not one of nfet, pfet")
    tap, rule = ("ptap", "LU.2") if kind == "nfet" else ("nwell", "LU.3")
    reach = R[rule] - R["licon.1"] // 2
    covered = db.Region([box.enlarged(reach, reach) for row_kind, box in cell.tap_contacts if row_kind == tap])
    return db.Region([box for device_kind, box in cell.diffusions if device_kind == kind]) - covered
