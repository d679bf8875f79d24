import klayout.db as db
import pytest

import oshmirror
from oshmirror import tech
from oshmirror.route import channel_block, stack


def block_of(layout, name, fingers, side="left"):
    """a pfet diode above an nfet of fingers fingers, with A and OUT ending on side"""
    lower = oshmirror.mos_finger(layout, kind="nfet", w=2.0, l=0.5, fingers=fingers, name=f"{name}_nfet")
    upper = oshmirror.mos_finger(layout, kind="pfet", w=5.0, l=4.0, name=f"{name}_diode")
    connections = {"A": [("N", "G"), ("D", "D"), ("D", "G")], "OUT": [("N", "D")],
                   "VSS": [("N", "S"), ("N", "B")], "VDD": [("D", "S"), ("D", "B")]}
    return channel_block(layout, name, [("N", lower)], [("D", upper)], connections, {"A": side, "OUT": side})


def block(layout, name, side):
    """block_of wide enough for two straps a side"""
    return block_of(layout, name, 80, side)


def two(layout, sides=("left", "left")):
    tiers = [("LOW", block(layout, "low", sides[0])), ("HIGH", block(layout, "high", sides[1]))]
    connections = {"A": [("LOW", "A"), ("HIGH", "A")], "OUT": [("LOW", "OUT")], "Q": [("HIGH", "OUT")]}
    return tiers, connections


def region(cell, name):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[name])))


def test_columns_join_the_ports_of_both_tiers(layout):
    tiers, connections = two(layout)
    top = stack(layout, "top", tiers, connections, {"A": "left", "OUT": "left"}, widths={"A": 1.0})
    assert set(top.ports) == {"A", "OUT", "VDD", "VSS"}
    lowest = min(child.bbox().left for _, child in tiers)
    metal2, metal3, via2 = region(top, "met2"), region(top, "met3"), region(top, "via2")
    # A's column beside the tiers reaches both of its ports through metal 3 and via 2
    column = metal2.interacting(db.Region(top.ports["A"].box)).merged()
    assert column.bbox().right < lowest and column.bbox().width() == 1000
    joined = (via2 & column).sized(tech.RULES["via2.2"]).merged().count()
    assert joined == 2
    # the port is labelled at the column's lowest end, the lower tier's port
    assert top.ports["A"].box.bottom == column.bbox().bottom > 0


def test_straps_join_only_their_own_rails(layout):
    tiers, connections = two(layout)
    top = stack(layout, "top", tiers, connections, {"A": "left"})
    via4, metal4 = region(top, "via4"), region(top, "met4")
    placed = {instance.cell.name: instance.trans.disp for instance in top.cell.each_inst()}
    for net, other in (("VDD", "VSS"), ("VSS", "VDD")):
        strap = region(top, "met5").interacting(db.Region(top.ports[net].box)).merged()
        cuts = via4 & strap
        for _, child in tiers:
            assert not (cuts & db.Region(child.rails[net].moved(placed[child.name]))).is_empty()
            assert (cuts & db.Region(child.rails[other].moved(placed[child.name]))).is_empty()
    assert not (metal4 & region(top, "met5")).is_empty()


@pytest.mark.parametrize("change, words", [
    (lambda tiers, nets, ports: nets.update(VDD=[("LOW", "A")]), "VDD joins through the straps"),
    (lambda tiers, nets, ports: nets["Q"].append(("LOW", "OUT")), "LOW.OUT is on OUT and Q"),
    (lambda tiers, nets, ports: nets["Q"].append(("MID", "A")), "Q names no instance MID"),
    (lambda tiers, nets, ports: nets["Q"].append(("LOW", "B")), "LOW has no port B"),
    (lambda tiers, nets, ports: nets.pop("Q"), "HIGH leaves OUT unconnected"),
    (lambda tiers, nets, ports: ports.update(Z="left"), "Z is not a net"),
    (lambda tiers, nets, ports: ports.update(A="top"), "A ends on 'top'"),
    (lambda tiers, nets, ports: ports.update(A="right"), "A has pins on both sides"),
    (lambda tiers, nets, ports: tiers.append(tiers[0]), "two instances share a name"),
])
def test_bad_stacks_draw_nothing(layout, change, words):
    tiers, connections = two(layout)
    ports = {"A": "left"}
    change(tiers, connections, ports)
    with pytest.raises(ValueError, match=words):
        stack(layout, "top", tiers, connections, ports)
    assert not layout.has_cell("top")


def test_a_net_on_both_sides_draws_nothing(layout):
    tiers, connections = two(layout, ("left", "right"))
    with pytest.raises(ValueError, match="A has pins on both sides"):
        stack(layout, "top", tiers, connections, {})
    assert not layout.has_cell("top")


def test_a_tier_without_rails_draws_nothing(layout):
    tiers, connections = two(layout)
    bare = oshmirror.mos_finger(layout, kind="nfet", w=5.0, l=1.0, name="bare")
    with pytest.raises(ValueError, match="BARE has no VDD and VSS rails"):
        stack(layout, "top", tiers + [("BARE", bare)], connections, {})
    assert not layout.has_cell("top")


def test_a_stack_too_narrow_for_its_straps_draws_nothing(layout):
    tiers, connections = two(layout)
    narrow = [("NARROW", block_of(layout, "narrow", 2))]
    with pytest.raises(ValueError, match="too little for two straps a side"):
        stack(layout, "top", narrow, {"A": [("NARROW", "A")], "OUT": [("NARROW", "OUT")]}, {})
    assert not layout.has_cell("top")


def test_vdd_has_a_strap_on_the_centre_line(layout):
    tiers, connections = two(layout)
    top = stack(layout, "top", tiers, connections, {"A": "left"})
    line = db.Region(db.Box(-5, 0, 5, top.bbox().top))
    centre = region(top, "met5").interacting(line).merged()
    placed = {instance.cell.name: instance.trans.disp for instance in top.cell.each_inst()}
    cuts = region(top, "via4") & centre
    for _, child in tiers:
        assert not (cuts & db.Region(child.rails["VDD"].moved(placed[child.name]))).is_empty()
        assert (cuts & db.Region(child.rails["VSS"].moved(placed[child.name]))).is_empty()


def test_every_port_label_stands_on_its_column(layout):
    # OUT has one pin, so its column is no longer than the port's own track but for the label
    tiers, connections = two(layout)
    top = stack(layout, "top", tiers, connections, {"A": "left", "OUT": "left"})
    metal = region(top, "met2").merged()
    for name in ("A", "OUT"):
        box = top.ports[name].box
        assert (db.Region(box) - metal).is_empty(), name
        assert metal.interacting(db.Region(db.Box(box.center(), box.center()).enlarged(1, 1))).count() == 1
