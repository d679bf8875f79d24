import klayout.db as db
import pytest

import oshmirror
from oshmirror import tech
from oshmirror.cell import new_cell
from oshmirror.ring import out_of_reach, unreached


@pytest.mark.parametrize("arguments, parameter", [
    ({"box": (0, 0, 0.425, 2)}, "box"),
    ({"box": (0, 0, 2, 0.425)}, "box"),
    ({"box": (0, 0, 2)}, "box"),
    ({"box": (0, 0, 2, 2.001)}, "box[3]"),
    ({"kind": "deepwell"}, "kind"),
])
def test_bad_parameter_names_itself_and_draws_nothing(layout, arguments, parameter):
    with pytest.raises(ValueError) as error:
        oshmirror.guard_ring(layout, **({"kind": "ptap", "box": (0, 0, 2, 2)} | arguments))
    assert str(error.value).startswith(f"{parameter}: ")
    assert layout.cells() == 0


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_smallest_box_is_contacted_on_every_side(layout, kind):
    ring = oshmirror.guard_ring(layout, kind=kind, box=(0, 0, 0.43, 0.43))
    index = layout.layer(*tech.LAYERS["licon"])
    contacts = [polygon.bbox() for polygon in db.Region(ring.cell.begin_shapes_rec(index)).each()]
    assert any(box.right <= 0 for box in contacts) and any(box.left >= 430 for box in contacts)
    assert any(box.top <= 0 for box in contacts) and any(box.bottom >= 430 for box in contacts)
    index = layout.layer(*tech.LAYERS["mcon"])
    contacts = [polygon.bbox() for polygon in db.Region(ring.cell.begin_shapes_rec(index)).each()]
    assert any(box.right <= 0 and 0 < box.center().y < 430 for box in contacts)


@pytest.mark.parametrize("kind, implant", [("ptap", (94, 20)), ("nwell", (93, 44))])
def test_ring_is_closed(layout, kind, implant):
    ring = oshmirror.guard_ring(layout, kind=kind, box=(0, 0, 3, 2))
    tap = db.Region(ring.cell.shapes(layout.layer(*tech.LAYERS["tap"]))).merged()
    assert tap.count() == 1 and tap.holes().count() == 1
    assert tap.holes().bbox() == db.Box(0, 0, 3000, 2000)
    assert (tap - db.Region(ring.cell.shapes(layout.layer(*implant)))).is_empty()
    assert ring.subcircuit.split()[:3] == [".subckt", ring.name, "B"]


@pytest.mark.parametrize("kind", ["ptap", "nwell"])
def test_ring_is_one_net_under_its_pin(layout, kind):
    """stands in for LVS, which refuses a cell whose schematic holds no device"""
    ring = oshmirror.guard_ring(layout, kind=kind, box=(0, 0, 4, 3), name="sample")
    regions = {name: db.Region(ring.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))) for name in
               ("tap", "licon", "li", "mcon", "met1")}
    extractor = db.LayoutToNetlist(ring.name, layout.dbu)
    for name, region in regions.items():
        extractor.register(region, name)
        extractor.connect(region)
    for cut, joined in (("licon", ("tap", "li")), ("mcon", ("li", "met1"))):
        for name in joined:
            extractor.connect(regions[cut], regions[name])
    extractor.extract_netlist()
    # a ring's box centre lies in its hole, so probe a convex piece of it
    nets = {extractor.probe_net(regions[name], polygon.decompose_convex()[0].bbox().center()).cluster_id
            for name in ("tap", "li", "met1") for polygon in regions[name].merged().each()}
    assert len(nets) == 1
    pin = ring.ports["B"].box.center()
    assert extractor.probe_net(regions["met1"], pin).cluster_id in nets


def contact_and_diffusion(layout, kind, right, top=100):
    """one tap contact centred on the origin and a diffusion box ending at x = right, y = top"""
    cell = new_cell(layout, "probe")
    tap_implant, diffusion_implant = ("psdm", "nsdm") if kind == "nfet" else ("nsdm", "psdm")
    for name, box in (("tap", db.Box(-145, -145, 145, 145)), (tap_implant, db.Box(-270, -270, 270, 270)),
                      ("licon", db.Box(-85, -85, 85, 85)), ("diff", db.Box(right - 1000, 0, right, top)),
                      (diffusion_implant, db.Box(right - 1125, -125, right + 125, top + 125))):
        cell.rectangle(name, box.left, box.bottom, box.right, box.top)
    return cell


# Magic grows the contact by 14.915 um, so the reach is 15 um from its centre in x and in y
@pytest.mark.parametrize("kind, right, top, reached", [
    ("nfet", 15000, 100, True),
    ("nfet", 15005, 100, False),
    ("pfet", 15000, 100, True),
    ("pfet", 15005, 100, False),
    ("nfet", 15000, 15000, True),
    ("nfet", 15000, 15005, False),
])
def test_latch_up_reach_against_the_hand_figure(layout, kind, right, top, reached):
    cell = contact_and_diffusion(layout, kind, right, top)
    assert out_of_reach(cell, kind).is_empty() == reached


def test_latch_up_reach_counts_only_taps_of_the_other_implant(layout):
    cell = contact_and_diffusion(layout, "nfet", 5000)
    assert out_of_reach(cell, "nfet").is_empty()
    cell.shapes("psdm").clear()
    assert not out_of_reach(cell, "nfet").is_empty()


def test_latch_up_reach_refuses_an_unknown_kind(layout):
    with pytest.raises(ValueError, match="^kind: "):
        out_of_reach(contact_and_diffusion(layout, "nfet", 5000), "xfet")


def recorded(layout, kind, right, top=100, contacts=1, tap=None, name="probe"):
    """a row of tap contacts at the least pitch from the origin and a diffusion box ending at x = right, y = top,
    as the drawing functions record them"""
    cell = new_cell(layout, name)
    tap = tap or ("ptap" if kind == "nfet" else "nwell")
    step = tech.RULES["licon.1"] + tech.RULES["licon.2"]
    cell.tap_contacts.append((tap, db.Box(-85, -85, 85 + (contacts - 1) * step, 85)))
    cell.diffusions.append((kind, db.Box(right - 1000, 0, right, top)))
    return cell


@pytest.mark.parametrize("kind, right, top, contacts, reached", [
    ("nfet", 15000, 100, 1, True),
    ("nfet", 15005, 100, 1, False),
    ("pfet", 15000, 100, 1, True),
    ("pfet", 15005, 100, 1, False),
    ("nfet", 15000, 15000, 1, True),
    ("nfet", 15000, 15005, 1, False),
    ("nfet", 15340, 100, 2, True),
    ("nfet", 15345, 100, 2, False),
])
def test_recorded_reach_against_the_hand_figure(layout, kind, right, top, contacts, reached):
    assert unreached(recorded(layout, kind, right, top, contacts), kind).is_empty() == reached


def test_recorded_reach_counts_only_taps_of_the_other_implant(layout):
    assert not unreached(recorded(layout, "nfet", 5000, tap="nwell"), "nfet").is_empty()
    with pytest.raises(ValueError, match="^kind: "):
        unreached(recorded(layout, "nfet", 5000, name="other"), "xfet")


@pytest.mark.parametrize("draw", [
    lambda layout: oshmirror.mos_finger(layout, "nfet", w=25.0, l=1.0, fingers=4, name="wide"),
    lambda layout: oshmirror.mos_finger(layout, "pfet", w=12.0, l=0.5, fingers=9, dummies=2, name="wide"),
    lambda layout: oshmirror.mirror(layout, "nfet", w=4.33, l=2.0, ratio=(1, 10), name="wide"),
    lambda layout: oshmirror.mirror(layout, "pfet", w=7.0, l=2.0, ratio=(1, 10, 10), name="wide"),
    lambda layout: oshmirror.pair(layout, "pfet", w=20.0, l=1.0, fingers=4, name="wide"),
], ids=["nfet", "pfet", "mirror_strip", "mirror_copies", "pair"])
def test_recorded_reach_agrees_with_the_shapes(layout, monkeypatch, draw):
    """the placed geometry and the finished cell's shapes leave the same diffusion unreached, here also with the
    reach cut to 4 um so that both have some to find"""
    cell = draw(layout)
    assert unreached(cell, cell.kind).is_empty() and out_of_reach(cell, cell.kind).is_empty()
    monkeypatch.setitem(tech.RULES, "LU.2" if cell.kind == "nfet" else "LU.3", 4000)
    found = unreached(cell, cell.kind)
    assert not found.is_empty() and (found ^ out_of_reach(cell, cell.kind)).is_empty()
