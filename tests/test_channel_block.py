import klayout.db as db
import pytest
from conftest import load_script

import oshmirror
from oshmirror import tech
from oshmirror.route import channel_block, channel_row

LAYOUT = load_script("designs/transconductor/layout.py")
PAIRS = [("NA", "NB"), ("Y", "X"), ("INP", "INN"), ("PX", "PY")]
TRACK_PAIRS = [("NA", "NB"), ("PX", "PY"), ("OUTP", "OUTN"), ("SNSP", "SNSN"), ("CORP", "CORN"), ("INP", "INN"), ("X", "Y")]


def small(layout):
    """a pfet diode above an nfet mirror, joined by two nets"""
    lower = oshmirror.mirror(layout, kind="nfet", w=5.0, l=2.0, ratio=(1, 2), name="small_mirror")
    upper = oshmirror.mos_finger(layout, kind="pfet", w=5.0, l=4.0, name="small_diode")
    rows = ([("M", lower)], [("D", upper)])
    connections = {"A": [("M", "IN"), ("D", "D"), ("D", "G")], "OUT": [("M", "OUT1")],
                   "VSS": [("M", "S"), ("M", "B")], "VDD": [("D", "S"), ("D", "B")]}
    return rows, connections


def follower(layout, beside):
    """small() with an nfet follower in the lower row whose drain is on VDD, beside the mirror or alone"""
    rows, connections = small(layout)
    device = oshmirror.mos_finger(layout, kind="nfet", w=5.0, l=1.0, fingers=2, name="small_follower")
    rows = (rows[0] + [("F", device)] if beside else [("F", device)], rows[1])
    if not beside:
        # a pfet of the follower's own drawing, whose drain pin lies at the follower's x once both are centred
        above = oshmirror.mos_finger(layout, kind="pfet", w=5.0, l=1.0, fingers=2, name="small_above")
        rows = (rows[0], [("D", above)])
        connections = {"A": [("D", "D"), ("D", "G"), ("F", "G")], "VSS": [("F", "B")], "VDD": [("D", "S"), ("D", "B")]}
    else:
        connections["A"].append(("F", "G"))
        connections["VSS"].append(("F", "B"))
    connections["OUT"] = connections.get("OUT", []) + [("F", "S")]
    connections["VDD"].append(("F", "D"))
    return rows, connections


def test_lower_row_vdd_pin_crosses_the_channel_to_its_rail(layout):
    rows, connections = follower(layout, beside=True)
    block = channel_block(layout, "block", rows[0], rows[1], connections, {"OUT": "right"})
    placed = next(instance for instance in block.cell.each_inst() if instance.cell.name == "small_follower")
    box = rows[0][1][1].ports["D"].box.transformed(placed.trans)
    metal = {name: db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))) for name in ("met2", "met3", "via3")}
    strap = metal["met2"].interacting(db.Region(box)).merged()
    assert strap.bbox().top > block.tracks["OUT"].top and strap.bbox().top < block.rails["VDD"].top
    # via 3 joins the strap's metal 3 to the VDD rail
    pad = metal["met3"].interacting(strap).merged()
    assert not (metal["via3"] & pad & db.Region(block.rails["VDD"])).is_empty()
    assert (metal["via3"] & pad & db.Region(block.rails["VSS"])).is_empty()


def test_lower_row_vdd_pin_under_an_upper_pin_draws_nothing(layout):
    rows, connections = follower(layout, beside=False)
    with pytest.raises(ValueError, match=r"the VDD strap of F\.D would cross the channel within reach of D\."):
        channel_block(layout, "block", rows[0], rows[1], connections, {"OUT": "left"})
    assert not layout.has_cell("block")


def sink(layout, beside):
    """small() with an nfet turned over in the upper row whose body is on VSS, beside the diode or alone"""
    rows, connections = small(layout)
    device = oshmirror.mos_finger(layout, kind="nfet", w=5.0, l=1.0, fingers=2, name="small_sink")
    if beside:
        rows = (rows[0], rows[1] + [("N", device)])
        connections["A"].append(("N", "G"))
        connections["OUT"].append(("N", "S"))
        connections["VSS"].append(("N", "B"))
        connections["VDD"].append(("N", "D"))
        return rows, connections
    # an nfet of the same drawing below, whose pins lie at the upper one's x once both are centred
    below = oshmirror.mos_finger(layout, kind="nfet", w=5.0, l=1.0, fingers=2, name="small_below")
    rows = ([("F", below)], [("N", device)])
    connections = {"A": [("N", "G"), ("F", "G")], "OUT": [("N", "S"), ("F", "D")],
                   "VSS": [("F", "S"), ("F", "B"), ("N", "B")], "VDD": [("N", "D")]}
    return rows, connections


def test_upper_row_vss_pin_crosses_the_channel_to_its_rail(layout):
    rows, connections = sink(layout, beside=True)
    block = channel_block(layout, "block", rows[0], rows[1], connections, {"OUT": "right"})
    placed = next(instance for instance in block.cell.each_inst() if instance.cell.name == "small_sink")
    box = rows[1][1][1].ports["B"].box.transformed(placed.trans)
    metal = {name: db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name]))) for name in ("met2", "met3", "via3")}
    strap = metal["met2"].interacting(db.Region(box)).merged()
    assert strap.bbox().bottom < block.tracks["OUT"].bottom and strap.bbox().bottom > block.rails["VSS"].bottom
    # via 3 joins the strap's metal 3 to the VSS rail
    pad = metal["met3"].interacting(strap).merged()
    assert not (metal["via3"] & pad & db.Region(block.rails["VSS"])).is_empty()
    assert (metal["via3"] & pad & db.Region(block.rails["VDD"])).is_empty()


def test_upper_row_vss_pin_over_a_lower_pin_draws_nothing(layout):
    rows, connections = sink(layout, beside=False)
    with pytest.raises(ValueError, match=r"the VSS strap of N\.B would cross the channel within reach of F\."):
        channel_block(layout, "block", rows[0], rows[1], connections, {"OUT": "left"})
    assert not layout.has_cell("block")


def close_pins(layout):
    """an nfet drawn as a channel row, whose four ports stand one stub pitch apart, closer than a pad's pitch"""
    device = oshmirror.mos_finger(layout, kind="nfet", w=5.0, l=1.0, fingers=2, name="small_close_device")
    connections = {"P": [("T", "D")], "Q": [("T", "G")], "R": [("T", "S")], "VSS": [("T", "B")]}
    return channel_row(layout, "small_close", [("T", device)], connections, ["P", "Q", "R", "VSS"])


def test_upper_row_pins_closer_than_a_pad_drop_to_their_tracks_on_metal_2(layout):
    rows, connections = small(layout)
    close = close_pins(layout)
    rows = (rows[0], rows[1] + [("U", close)])
    connections["A"].append(("U", "P"))
    connections["OUT"].append(("U", "Q"))
    connections["C"] = [("U", "R")]
    connections["VSS"].append(("U", "VSS"))
    block = channel_block(layout, "block", rows[0], rows[1], connections, {"OUT": "right"})
    placed = next(instance for instance in block.cell.each_inst() if instance.cell.name == "small_close")
    metal = {name: db.Region(block.cell.begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
             for name in ("met2", "via2", "met4")}
    for port, net in (("P", "A"), ("Q", "OUT"), ("R", "C")):
        box = close.ports[port].box.transformed(placed.trans)
        stub = metal["met2"].interacting(db.Region(box)).merged()
        track = db.Region(block.tracks[net])
        assert block.tracks[net].bottom <= stub.bbox().bottom < block.tracks[net].top, port
        assert not (metal["via2"] & stub & track).is_empty(), port
        # no pad and no metal 4 stub in the channel above the pin
        column = db.Box(box.left, block.rails["VSS"].top, box.right, block.rails["VDD"].bottom)
        assert (metal["met4"] & db.Region(column)).is_empty(), port


def test_upper_row_pin_closer_than_a_pad_over_a_lower_pin_draws_nothing(layout):
    close = close_pins(layout)
    connections = {"A": [("U", "P"), ("L", "P")], "B": [("U", "Q"), ("L", "Q")], "C": [("U", "R"), ("L", "R")],
                   "VSS": [("L", "VSS")], "VDD": [("U", "VSS")]}
    with pytest.raises(ValueError, match=r"the metal 2 stub of U\.P would cross the channel within reach of L\."):
        channel_block(layout, "block", [("L", close)], [("U", close)], connections, {"A": "left"})
    assert not layout.has_cell("block")


@pytest.fixture(scope="module")
def iamp():
    layout = db.Layout()
    return LAYOUT.iamp(layout), layout


@pytest.mark.parametrize("change, words", [
    (lambda rows, nets: nets["OUT"].append(("M", "IN")), "M.IN is on A and OUT"),
    (lambda rows, nets: nets["OUT"].append(("Q", "D")), "OUT names no instance Q"),
    (lambda rows, nets: nets["OUT"].append(("M", "CAS")), "M has no port CAS"),
    (lambda rows, nets: nets["OUT"].clear(), "M leaves OUT1 unconnected"),
    (lambda rows, nets: nets.update(VCC=nets.pop("VDD")), "no pin is on VDD"),
    (lambda rows, nets: rows[0].append(rows[1][0]), "two instances are named D"),
    (lambda rows, nets: rows[0].append(("N", rows[0][0][1], "flipped")), "N is marked 'flipped'"),
    (lambda rows, nets: rows[1].clear(), "upper: give a list"),
])
def test_bad_connections_draw_nothing(layout, change, words):
    rows, connections = small(layout)
    change(rows, connections)
    with pytest.raises(ValueError, match=words.replace(".", r"\.").replace("(", r"\(")):
        channel_block(layout, "block", rows[0], rows[1], connections, {"OUT": "left"})
    assert not layout.has_cell("block")


@pytest.mark.parametrize("options, words", [
    (dict(ports={"OUT": "top"}), "ports: OUT ends on 'top'"),
    (dict(ports={"VDD": "left"}), "ports: VDD is not a signal net"),
    (dict(ports={"B": "left"}), "ports: B is not a signal net"),
    (dict(widths={"OUT": 0.3}), r"widths\[OUT\]: 0.3 um is below 0.4 um"),
    (dict(widths={"OUT": 0.402}), r"widths\[OUT\]: 0.402 um is off the 5 nm grid"),
    (dict(widths={"Z": 1.0}), "widths: Z is not a signal net"),
    (dict(pairs=[("A", "Z")]), "pairs: Z is not a signal net"),
    (dict(rail=9.995), "rail: 9.995 um is below 10 um"),
])
def test_bad_options_draw_nothing(layout, options, words):
    rows, connections = small(layout)
    arguments = dict(ports={"OUT": "left"}) | options
    with pytest.raises(ValueError, match=words):
        channel_block(layout, "block", rows[0], rows[1], connections, **arguments)
    assert not layout.has_cell("block")


def test_small_block(layout):
    rows, connections = small(layout)
    block = channel_block(layout, "block", rows[0], rows[1], connections, {"OUT": "right", "A": "left"},
                          widths={"OUT": 1.0}, rail=10.0)
    assert set(block.ports) == {"OUT", "A", "VSS", "VDD"}
    assert block.tracks["OUT"].height() == 1000 and block.tracks["A"].height() == tech.RULES["m3.1"] + 100
    assert block.tracks["OUT"].right == block.bbox().right and block.tracks["A"].left == block.bbox().left
    assert {rail.height() for rail in block.rails.values()} == {10000}
    assert block.rails["VSS"].top < block.tracks["A"].bottom < block.rails["VDD"].bottom
    # the diode turned over faces the channel from above
    diode = next(instance for instance in block.cell.each_inst() if instance.cell.name == "small_diode")
    assert diode.trans.is_mirror() and diode.bbox().bottom > block.tracks["OUT"].top


def test_iamp_halves_are_mirror_images(iamp):
    block, _ = iamp
    places = {instance.cell.name: instance.trans for instance in block.cell.each_inst()}
    boxes = {instance.cell.name: instance.bbox() for instance in block.cell.each_inst()}
    # the centre line, on x = 0 or half a grid step right of it
    axis = block.bbox().left + block.bbox().right
    assert axis in (0, tech.GRID)
    for left, right in PAIRS:
        first, second = boxes[f"iamp_{left.lower()}"], boxes[f"iamp_{right.lower()}"]
        assert (first.left, first.right, first.bottom, first.top) == \
            (axis - second.right, axis - second.left, second.bottom, second.top), (left, right)
        assert places[f"iamp_{left.lower()}"].is_mirror() != places[f"iamp_{right.lower()}"].is_mirror()
    for left, right in TRACK_PAIRS:
        first, second = block.tracks[left], block.tracks[right]
        assert (first.left, first.right) == (axis - second.right, axis - second.left), (left, right)
        assert first.height() == second.height()


def test_iamp_output_tracks_are_wide_and_pairs_share_levels(iamp):
    block, _ = iamp
    for net in ("OUTP", "OUTN", "SNSP", "SNSN"):
        assert block.tracks[net].height() == 1000
    for left, right in (("OUTP", "OUTN"), ("SNSP", "SNSN"), ("NA", "NB"), ("CORP", "CORN")):
        assert block.tracks[left].bottom == block.tracks[right].bottom, (left, right)
    area = block.bbox().width() * block.bbox().height() / 1e12
    print(f"\niamp: {block.bbox().width() / 1000:.2f} by {block.bbox().height() / 1000:.2f} um, {area:.4f} mm2")


def test_mult4q_halves_are_mirror_images():
    layout = db.Layout()
    block = LAYOUT.mult4q(layout, LAYOUT.fvf(layout))
    bbox = block.bbox()
    axis = bbox.left + bbox.right
    assert axis in (0, tech.GRID)

    def mirrored(box):
        return (axis - box.right, box.bottom, axis - box.left, box.top)

    boxes = {}
    for instance in block.cell.each_inst():
        boxes.setdefault(instance.cell.name, []).append(instance.bbox())
    followers = {(box.left, box.bottom, box.right, box.top) for box in boxes["fvf"]}
    assert len(followers) == 4 and {mirrored(box) for box in boxes["fvf"]} == followers
    for left, right in ((1, 2), (3, 4)):
        (first,), (second,) = boxes[f"mult4q_q{left}"], boxes[f"mult4q_q{right}"]
        assert (first.left, first.bottom, first.right, first.top) == mirrored(second), (left, right)
    for left, right in (("I1", "I2"), ("I3", "I4"), ("S1", "S2"), ("S3", "S4")):
        first, second = block.tracks[left], block.tracks[right]
        assert (first.left, first.right) == (axis - second.right, axis - second.left), (left, right)
        assert (first.bottom, first.top) == (second.bottom, second.top), (left, right)
    assert block.tracks["I1"].left == block.tracks["I3"].left == bbox.left
    assert block.tracks["I2"].right == block.tracks["I4"].right == bbox.right
    print(f"\nmult4q: {bbox.width() / 1000:.2f} by {bbox.height() / 1000:.2f} um, {bbox.width() * bbox.height() / 1e12:.4f} mm2")
