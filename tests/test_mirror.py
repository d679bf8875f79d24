import klayout.db as db
import pytest
from conftest import without_child

import oshmirror
from oshmirror import tech
from oshmirror.cell import Cell
from oshmirror.mirror import ROW_EXTRA, _placement
from oshmirror.ring import out_of_reach
from oshmirror.rows import pitch
from oshmirror.structure import check_file


@pytest.mark.parametrize("parameter, value, words", [
    ("kind", "xfet", "not one of"),
    ("w", 0.415, "difftap.2"),
    ("l", 0.495, "poly.13"),
    ("ratio", (1,), "at least two"),
    ("ratio", (1, 3), "cannot be centred"),
    ("ratio", (1, 0), "unit count"),
    ("ratio", "1:10", "not a tuple"),
    ("dummies", 0, "below 1"),
    ("ring", "nwell", "not one of"),
    ("name", "2nd", "must start with a letter"),
])
def test_bad_parameter_names_itself_and_draws_nothing(layout, parameter, value, words):
    arguments = {"kind": "nfet", "w": 2.0, "l": 1.0, "ratio": (1, 4), "dummies": 1, parameter: value}
    with pytest.raises(ValueError) as error:
        oshmirror.mirror(layout, **arguments)
    assert str(error.value).startswith(f"{parameter}: ") and words in str(error.value)
    assert layout.cells() == 0


@pytest.mark.parametrize("ratio", [(1, 10), (10, 1), (1, 10, 10), (2, 4), (4, 2), (4, 4, 2), (1, 2, 2), (3, 8)])
def test_every_branch_is_centred(ratio):
    rows, columns, slots = _placement(ratio, 2 * pitch(2000), 5000 + ROW_EXTRA, 1, pitch(2000))
    centre = ((rows - 1) / 2, (columns - 1) / 2)
    for branch, units in enumerate(ratio):
        places = [place for place, owner in slots.items() if owner == branch]
        assert len(places) == units
        assert sum(row for row, _ in places) / units == pytest.approx(centre[0])
        assert sum(column for _, column in places) / units == pytest.approx(centre[1])


def test_empty_slots_sit_at_row_ends():
    rows, columns, slots = _placement((1, 10), 2 * pitch(2000), 5000 + ROW_EXTRA, 1, pitch(2000))
    for row in range(rows):
        filled = [column for column in range(columns) if (row, column) in slots]
        assert filled == list(range(filled[0], filled[-1] + 1))


def test_ports_and_devices(layout):
    cell = oshmirror.mirror(layout, kind="pfet", w=3.0, l=1.0, ratio=(1, 10, 10), dummies=1, name="copies")
    assert list(cell.ports) == ["IN", "OUT1", "OUT2", "S", "B"]
    lines = cell.subcircuit.splitlines()
    assert lines[0] == ".subckt copies IN OUT1 OUT2 S B"
    devices = [line.split() for line in lines if line.startswith("XM")]
    assert len(devices) == 2 * 21
    assert sum(fields[1] == "IN" for fields in devices) == 2
    assert sum(fields[1] == "OUT1" for fields in devices) == sum(fields[1] == "OUT2" for fields in devices) == 20
    assert all(fields[2] == "IN" and fields[3] == "S" for fields in devices)
    assert not any("m=" in line for line in lines)


@pytest.mark.parametrize("kind, ratio", [("nfet", (1, 10)), ("pfet", (1, 10, 10)), ("nfet", (2, 4))])
def test_drawn_mirrors_pass_the_structural_check(layout, tmp_path, kind, ratio):
    cell = oshmirror.mirror(layout, kind=kind, w=2.0, l=1.0, ratio=ratio, name="unit")
    lines, passed = check_file(cell.write(tmp_path)["gds"])
    assert passed, lines


def test_mirror_without_its_bottom_dummy_row_fails_the_structural_check(layout, tmp_path):
    cell = oshmirror.mirror(layout, kind="nfet", w=2.0, l=1.0, ratio=(1, 4), name="unit")
    lines, passed = check_file(without_child(cell, "unit_row0").write(tmp_path)["gds"])
    assert not passed and any("mirror dummy rows: lowest row" in line for line in lines), lines


def strip_taps(cell):
    """tap shapes drawn in the mirror cell itself, which are its strips (the ring is a child cell)"""
    return db.Region(cell.cell.shapes(cell.layout.layer(*tech.LAYERS["tap"])))


def without_strips(cell):
    """a flat copy of cell with the strips' taps and contacts removed"""
    flat = db.Layout()
    top = flat.create_cell("flat")
    top.copy_tree(cell.cell)
    top.flatten(True)
    taps = strip_taps(cell)
    for name in ("tap", "licon"):
        shapes = top.shapes(flat.layer(*tech.LAYERS[name]))
        kept = db.Region(shapes) - taps if name == "tap" else db.Region(shapes).not_inside(taps)
        shapes.clear()
        shapes.insert(kept)
    copy = Cell.__new__(Cell)
    copy.layout, copy.cell = flat, top
    return copy


# at l = 2 um a 1:10 nfet mirror stands in five rows, and 4.33 um units first put the middle out of reach
@pytest.mark.parametrize("w, strips", [(4.32, 0), (4.33, 1)])
def test_strip_goes_in_exactly_where_the_ring_is_out_of_reach(layout, w, strips):
    cell = oshmirror.mirror(layout, kind="nfet", w=w, l=2.0, ratio=(1, 10), dummies=1, name="unit")
    assert len(list(strip_taps(cell).each())) == strips
    assert out_of_reach(cell, "nfet").is_empty()
    if strips:
        assert not out_of_reach(without_strips(cell), "nfet").is_empty()


@pytest.mark.parametrize("kind, w, l, ratio", [
    ("nfet", 9.76, 2.78, (1, 10, 10)),
    ("pfet", 7.0, 2.0, (1, 10, 10)),
    ("pfet", 6.5, 1.0, (1, 8)),
    ("nfet", 6.0, 0.5, (2, 2)),
])
def test_large_mirrors_keep_every_diffusion_in_reach(layout, kind, w, l, ratio):
    cell = oshmirror.mirror(layout, kind=kind, w=w, l=l, ratio=ratio, dummies=1, name="unit")
    assert out_of_reach(cell, kind).is_empty()


def test_strips_leave_the_subcircuit_alone(layout):
    below = oshmirror.mirror(layout, kind="nfet", w=4.32, l=2.0, ratio=(1, 10), dummies=1, name="unit")
    above = oshmirror.mirror(layout, kind="nfet", w=4.33, l=2.0, ratio=(1, 10), dummies=1, name="unit_stripped")
    assert above.subcircuit.replace("unit_stripped", "unit").replace("w=4.33", "w=4.32") == below.subcircuit


def test_strips_are_part_of_the_ring(layout):
    cell = oshmirror.mirror(layout, kind="pfet", w=7.0, l=2.0, ratio=(1, 10, 10), dummies=1, name="unit")
    assert not strip_taps(cell).is_empty()
    taps = db.Region(cell.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["tap"]))).merged()
    assert len(list(taps.each())) == 1
    metal = db.Region(cell.cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met1"]))).merged()
    assert len(list(metal.interacting(strip_taps(cell)).each())) == 1


def test_rows_too_wide_for_two_strips_are_refused(layout):
    with pytest.raises(ValueError, match=r"^w: .*LU\.2"):
        oshmirror.mirror(layout, kind="nfet", w=40.0, l=1.0, ratio=(1, 4), dummies=1)
    # cells() still counts the slots of deleted cells
    assert not list(layout.each_cell())
