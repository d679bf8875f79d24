import random

import klayout.db as db
import pytest

from conftest import run_script
from oshmirror import tech
from oshmirror.resistor import HEAD
from oshmirror.structure import check_file, main


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("library")
    run_script("designs/primitives/samples.py", folder)
    run_script("designs/transconductor/layout.py", folder)
    return folder / "gds"


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def edited(source, target, change):
    """source rewritten to target after change(layout, top cell)"""
    layout = db.Layout()
    layout.read(str(source))
    change(layout, layout.top_cell())
    layout.write(str(target))
    return target


def mark(layout, cell, tap, kind):
    """the implant of a tap ring, and for an N-tap ring a well about the tap only"""
    implant = "psdm" if kind == "ptap" else "nsdm"
    cell.shapes(layer(layout, implant)).insert(tap.sized(125))
    if kind == "ntap":
        # 330 nm in from the tap stays off the gates, which keep 370 nm (difftap.15b)
        cell.shapes(layer(layout, "nwell")).insert(tap.sized(330))


def contacts(layout, cell, start, stop, middle, across):
    """170 nm contacts every micron from start to stop, centred on middle; across puts them in a column"""
    for centre in range(start + 250, stop - 84, 1000):
        x, y = (middle, centre) if across else (centre, middle)
        cell.shapes(layer(layout, "licon")).insert(db.Box(x - 85, y - 85, x + 85, y + 85))


def add_ring(layout, cell, box, kind, strips=(), bare=()):
    """A closed 500 nm tap ring about box, contacted along each side.

    strips holds the bottom y of each 500 nm tap strip from the ring's left side to its right side, contacted
    along its length unless its y is also in bare."""
    tap = db.Region(box.enlarged(500, 500)) - db.Region(box)
    for y in strips:
        tap += db.Region(db.Box(box.left, y, box.right, y + 500))
        if y not in bare:
            contacts(layout, cell, box.left, box.right, y + 250, False)
    cell.shapes(layer(layout, "tap")).insert(tap)
    mark(layout, cell, tap, kind)
    contacts(layout, cell, box.left, box.right, box.bottom - 250, False)
    contacts(layout, cell, box.left, box.right, box.top + 250, False)
    contacts(layout, cell, box.bottom, box.top, box.left - 250, True)
    contacts(layout, cell, box.bottom, box.top, box.right + 250, True)


def ring_cell(layout, top):
    return layout.cell(f"{top.name}_ring")


def to_ntap(layout, top):
    """the nfet's own P-tap ring made an N-tap ring"""
    ring = ring_cell(layout, top)
    ring.shapes(layer(layout, "psdm")).clear()
    mark(layout, ring, db.Region(ring.shapes(layer(layout, "tap"))), "ntap")


def to_ptap(layout, top):
    """the pfet's own N-tap ring made a P-tap ring, its well kept off the tap"""
    ring = ring_cell(layout, top)
    ring.shapes(layer(layout, "nsdm")).clear()
    ring.shapes(layer(layout, "nwell")).clear()
    tap = db.Region(ring.shapes(layer(layout, "tap")))
    mark(layout, ring, tap, "ptap")
    ring.shapes(layer(layout, "nwell")).insert(tap.holes().sized(-100))


def outer_ring(kind):
    def change(layout, top):
        add_ring(layout, top, top.bbox().enlarged(1000, 1000), kind)
    return change


def untie(end):
    """remove the poly contact that ties the left or right end dummy"""
    def change(layout, top):
        contacts = top.shapes(layer(layout, "licon"))
        poly = db.Region(top.shapes(layer(layout, "poly")))
        ties = [shape for shape in contacts.each() if not poly.interacting(db.Region(shape.polygon)).is_empty()]
        pick = min if end == "left" else max
        contacts.erase(pick(ties, key=lambda shape: shape.bbox().left))
    return change


def open_ring(layout, top):
    ring = ring_cell(layout, top)
    shapes = ring.shapes(layer(layout, "tap"))
    tap = db.Region(shapes)
    box = tap.bbox()
    tap -= db.Region(db.Box(box.center().x, box.center().y - 200, box.right, box.center().y + 200))
    shapes.clear()
    shapes.insert(tap)


def test_library_cells_pass(gds):
    lines, passed = check_file(gds / "sample_nfet.gds")
    assert (lines, passed) == (["sample_nfet: pass (1 rows, 4 devices, 1 rings)"], True)
    for name in ("sample_pfet", "sample_mirror", "sample_pair", "mirror_copies", "mirror_pfet", "fvf", "mult4q"):
        lines, passed = check_file(gds / f"{name}.gds")
        assert passed and len(lines) == 1 and lines[0].startswith(f"{name}: pass ("), lines


@pytest.mark.parametrize("end, words", [("left", "starts with"), ("right", "ends with")])
def test_untied_end_dummy_fails(gds, tmp_path, end, words):
    lines, passed = check_file(edited(gds / "sample_nfet.gds", tmp_path / "untied.gds", untie(end)))
    assert not passed
    assert len(lines) == 1 and lines[0].startswith("sample_nfet: row ends: ") and words in lines[0]
    assert "poly is not tied" in lines[0]


def test_open_ring_fails(gds, tmp_path):
    lines, passed = check_file(edited(gds / "sample_pfet.gds", tmp_path / "open.gds", open_ring))
    assert not passed
    assert lines == ["sample_pfet: guard ring: pfet row at (1.950, 1.000) um is in no hole of an N-tap ring"]


@pytest.mark.parametrize("name, change, fault", [
    ("sample_nfet", to_ntap, "nfet row at (2.560, 2.500) um is in the hole at (2.560, 2.500) um of an N-tap ring, "
                             "not of a P-tap ring"),
    ("sample_pfet", to_ptap, "pfet row at (1.950, 1.000) um is in the hole at (1.950, 1.000) um of a P-tap ring, "
                             "not of an N-tap ring"),
    ("sample_nfet", lambda layout, top: (to_ntap(layout, top), outer_ring("ptap")(layout, top)),
     "nfet row at (2.560, 2.500) um is in the hole at (2.560, 2.500) um of an N-tap ring, not of a P-tap ring"),
    ("sample_nfet", outer_ring("ntap"), None),
], ids=["nfet_wrong", "pfet_wrong", "inner_wrong", "outer_wrong"])
def test_ring_kind(gds, tmp_path, name, change, fault):
    lines, passed = check_file(edited(gds / f"{name}.gds", tmp_path / "rings.gds", change))
    if fault is None:
        assert (lines, passed) == ([f"{name}: pass (1 rows, 4 devices, 2 rings)"], True)
    else:
        assert (lines, passed) == ([f"{name}: guard ring: {fault}"], False)


# fake mirror: rows of S, G, G2, D1 and D2, each net on a metal 1 track above its row, 6 um a row
NETS = ("S", "G", "G2", "D1", "D2")
UNIT = (["S", "G", "G", "G", "G", "S"], ["S", "S", "D1", "S", "D2", "S", "S"])
DUMMY = (["S"] * 6, ["S"] * 7)
SHORT_DUMMY = (["S"] * 5, ["S"] * 6)
SINGLE = (["S", "G", "G", "S", "S", "S"], ["S", "S", "D1", "S", "S", "S", "S"])
OTHER = (["S", "G2", "G2", "S", "S", "S"], ["S", "S", "D2", "S", "S", "S", "S"])
# a tap strip across the ring in place of a row, contacted or bare
STRIP = "strip"
BARE_STRIP = "bare strip"


def fake_mirror(path, rows):
    layout = db.Layout()
    top = layout.create_cell("fake_mirror")

    def box(name, left, bottom, right, top_edge):
        top.shapes(layer(layout, name)).insert(db.Box(left, bottom, right, top_edge))

    strips, bare = [], []
    for number, row in enumerate(rows):
        y = number * 6000
        if row in (STRIP, BARE_STRIP):
            strips.append(y + 2500)
            if row == BARE_STRIP:
                bare.append(y + 2500)
            continue
        gates, sides = row
        right = len(gates) * 2000 + 500
        box("diff", -500, y, right, y + 1000)
        box("nsdm", -700, y - 200, right + 200, y + 1200)
        track = {net: y + 2000 + index * 500 for index, net in enumerate(NETS)}
        for net in NETS:
            box("met1", -500, track[net], right, track[net] + 200)
        contacts = [(index * 2000, y + 400, net) for index, net in enumerate(sides)]
        for index, net in enumerate(gates):
            x = index * 2000 + 1000
            box("poly", x - 250, y - 200, x + 250, y + 1800)
            contacts.append((x, y + 1500, net))
        for x, bottom, net in contacts:
            box("licon", x - 100, bottom, x + 100, bottom + 200)
            box("li", x - 150, bottom - 100, x + 150, track[net] + 200)
            box("mcon", x - 100, track[net], x + 100, track[net] + 200)
    add_ring(layout, top, top.bbox().enlarged(1000, 1000), "ptap", strips, bare)
    layout.write(str(path))
    return path


@pytest.mark.parametrize("rows, missing", [
    ([DUMMY, UNIT, DUMMY], None),
    ([UNIT, DUMMY], "lowest"),
    ([DUMMY, UNIT], "highest"),
])
def test_mirror_needs_dummy_rows(tmp_path, rows, missing):
    lines, passed = check_file(fake_mirror(tmp_path / "mirror.gds", rows))
    if missing is None:
        assert (lines, passed) == (["fake_mirror: pass (3 rows, 18 devices, 1 rings)"], True)
    else:
        assert not passed and len(lines) == 1
        assert lines[0].startswith(f"fake_mirror: mirror dummy rows: {missing} row at ")


def test_one_row_mirror_fails_at_both_ends(tmp_path):
    lines, passed = check_file(fake_mirror(tmp_path / "mirror.gds", [UNIT]))
    assert not passed and [line.split()[4] for line in lines] == ["lowest", "highest"]


def garbled(path):
    path.write_bytes(random.Random(130).randbytes(4096))


def truncated(path):
    layout = db.Layout()
    cell = layout.create_cell("cut")
    for index in range(200):
        cell.shapes(layer(layout, "met1")).insert(db.Box(index * 1000, 0, index * 1000 + 500, 500))
    layout.write(str(path))
    path.write_bytes(path.read_bytes()[:-100])


def no_devices(path):
    layout = db.Layout()
    cell = layout.create_cell("bare")
    cell.shapes(layer(layout, "met1")).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


@pytest.mark.parametrize("make, words", [
    (None, "no such file"),
    (lambda path: path.mkdir(), "not a file"),
    (lambda path: path.write_bytes(b""), "cannot be read as a layout"),
    (garbled, "cannot be read as a layout"),
    (truncated, "cannot be read as a layout"),
    (lambda path: db.Layout().write(str(path)), "no top cell"),
    (no_devices, "bare: no devices"),
], ids=["missing", "folder", "empty", "garbled", "truncated", "no_top_cell", "no_devices"])
def test_unusable_input_fails_in_one_line(tmp_path, capsys, make, words):
    path = tmp_path / "input.gds"
    if make:
        make(path)
    assert main([str(path)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and words in out[0]


def test_no_arguments_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as stop:
        main([])
    assert stop.value.code == 2
    assert len(capsys.readouterr().err.splitlines()) == 1


# cells placed in a parent at every rotation and mirror
TRANSFORMS = {"r90": db.Trans.R90, "r180": db.Trans.R180, "r270": db.Trans.R270, "m0": db.Trans.M0,
              "m45": db.Trans.M45, "m90": db.Trans.M90, "m135": db.Trans.M135}


def placed(transform):
    """the top cell placed in a new parent through transform"""
    def change(layout, top):
        parent = layout.create_cell(f"{top.name}_placed")
        parent.insert(db.CellInstArray(top.cell_index(), db.Trans(transform)))
    return change


def both(*changes):
    def change(layout, top):
        for step in changes:
            step(layout, top)
    return change


@pytest.mark.parametrize("transform", TRANSFORMS, ids=list(TRANSFORMS))
@pytest.mark.parametrize("name", ["sample_nfet", "sample_pfet", "sample_mirror", "sample_chain"])
def test_placed_cell_passes(gds, tmp_path, name, transform):
    (line,), _ = check_file(gds / f"{name}.gds")
    lines, passed = check_file(edited(gds / f"{name}.gds", tmp_path / "placed.gds", placed(TRANSFORMS[transform])))
    assert (lines, passed) == ([line.replace(f"{name}:", f"{name}_placed:")], True)


@pytest.mark.parametrize("transform", ["r90", "m45"])
def test_placed_untied_end_dummy_fails(gds, tmp_path, transform):
    change = both(untie("left"), placed(TRANSFORMS[transform]))
    lines, passed = check_file(edited(gds / "sample_nfet.gds", tmp_path / "untied.gds", change))
    assert not passed
    assert len(lines) == 1 and lines[0].startswith("sample_nfet_placed: row ends: ") and "poly is not tied" in lines[0]


def one_sided(layout, top):
    """the diffusion cut at the right edge of its last gate, which then has source/drain on one side only"""
    shapes = top.shapes(layer(layout, "diff"))
    diffusion = db.Region(shapes)
    gates = sorted((diffusion & db.Region(top.shapes(layer(layout, "poly")))).each(), key=lambda gate: gate.bbox().left)
    box = diffusion.bbox()
    shapes.clear()
    shapes.insert(diffusion & db.Region(db.Box(box.left, box.bottom, gates[-1].bbox().right, box.top)))


def test_gate_without_source_drain_on_one_side_fails(gds, tmp_path):
    lines, passed = check_file(edited(gds / "sample_nfet.gds", tmp_path / "cut.gds", one_sided))
    assert not passed
    assert len(lines) == 1 and lines[0].startswith("sample_nfet: row ends: ") and "ends with" in lines[0]
    assert "no source/drain on one side" in lines[0]


def mirror_rows(layout, top):
    """the row instances of a built mirror, bottom to top"""
    rows = [instance for instance in top.each_inst() if instance.cell.name.startswith(f"{top.name}_row")]
    return sorted(rows, key=lambda instance: instance.trans.disp.y)


def shorten_top_row(keep):
    """the top dummy row's diffusion cut back to its first keep gates, ending where the next gate began"""
    def change(layout, top):
        row = mirror_rows(layout, top)[-1].cell
        shapes = row.shapes(layer(layout, "diff"))
        diffusion = db.Region(shapes)
        gates = sorted((diffusion & db.Region(row.shapes(layer(layout, "poly")))).each(),
                       key=lambda gate: gate.bbox().left)
        right = gates[keep].bbox().left
        box = diffusion.bbox()
        shapes.clear()
        shapes.insert(diffusion & db.Region(db.Box(box.left, box.bottom, right, box.top)))
    return change


# r90 takes the top row to the least x, and rows are then stacked along x
@pytest.mark.parametrize("keep", [2, 11], ids=["two_gates", "one_gate_short"])
@pytest.mark.parametrize("transform, start", [
    (None, "sample_mirror: mirror dummy rows: highest row at "),
    ("r90", "sample_mirror_placed: mirror dummy rows: lowest row at "),
], ids=["r0", "r90"])
def test_short_end_dummy_row_fails(gds, tmp_path, keep, transform, start):
    change = shorten_top_row(keep)
    if transform:
        change = both(change, placed(TRANSFORMS[transform]))
    lines, passed = check_file(edited(gds / "sample_mirror.gds", tmp_path / "short.gds", change))
    assert not passed and len(lines) == 1
    assert lines[0].startswith(start) and "short of the active rows' 0.140 to 27.220 um" in lines[0]


@pytest.mark.parametrize("rows, missing", [
    ([DUMMY, UNIT, SHORT_DUMMY], "highest"),
    ([SHORT_DUMMY, UNIT, DUMMY], "lowest"),
    ([SHORT_DUMMY, SINGLE, OTHER, DUMMY], "lowest"),
], ids=["mirror_top", "mirror_bottom", "two_rows_bottom"])
def test_fake_short_end_dummy_row_fails(tmp_path, rows, missing):
    lines, passed = check_file(fake_mirror(tmp_path / "mirror.gds", rows))
    assert not passed and len(lines) == 1
    assert lines[0].startswith(f"fake_mirror: mirror dummy rows: {missing} row at ")
    assert "spans 0.750 to 9.250 um along x, short of the active rows' 0.750 to 11.250 um" in lines[0]


def ring_boxes(layout, top):
    tap = db.Region(ring_cell(layout, top).shapes(layer(layout, "tap"))).merged()
    polygon = [polygon.dup() for polygon in tap.each()][0]
    return polygon.bbox(), db.Polygon(list(polygon.each_point_hole(0))).bbox()


def pinwheel(overlaps):
    """The ring redrawn as four bars without its corners.

    The bottom and top bars reach over the side bars by overlaps (bottom left, bottom right, top left, top right)
    in nm, so that they abut along that much edge; at 0 they touch only at an inner corner."""
    def change(layout, top):
        outer, inner = ring_boxes(layout, top)
        shapes = ring_cell(layout, top).shapes(layer(layout, "tap"))
        shapes.clear()
        for box in (db.Box(outer.left, inner.bottom, inner.left, inner.top),
                    db.Box(inner.right, inner.bottom, outer.right, inner.top),
                    db.Box(inner.left - overlaps[0], outer.bottom, inner.right + overlaps[1], inner.bottom),
                    db.Box(inner.left - overlaps[2], inner.top, inner.right + overlaps[3], outer.top)):
            shapes.insert(box)
    return change


@pytest.mark.parametrize("overlaps", [(0, 0, 0, 0), (tech.GRID, tech.GRID, tech.GRID, 0)],
                         ids=["four_corners", "one_corner"])
@pytest.mark.parametrize("name, fault", [
    ("sample_nfet", "nfet row at (2.560, 2.500) um is in no hole of a P-tap ring"),
    ("sample_pfet", "pfet row at (1.950, 1.000) um is in no hole of an N-tap ring"),
], ids=["sample_nfet", "sample_pfet"])
def test_ring_joined_at_corners_fails(gds, tmp_path, name, fault, overlaps):
    lines, passed = check_file(edited(gds / f"{name}.gds", tmp_path / "corners.gds", pinwheel(overlaps)))
    assert (lines, passed) == ([f"{name}: guard ring: {fault}"], False)


def test_ring_joined_along_one_grid_step_passes(gds, tmp_path):
    change = pinwheel((tech.GRID,) * 4)
    lines, passed = check_file(edited(gds / "sample_nfet.gds", tmp_path / "abutted.gds", change))
    assert (lines, passed) == (["sample_nfet: pass (1 rows, 4 devices, 1 rings)"], True)


def strip_contacts(sides, keep=0):
    """the ring's contacts removed from the named sides of its hole, but for keep of them on each side"""
    def change(layout, top):
        _, inner = ring_boxes(layout, top)
        # the contacts are arrays of a cut cell, which flattening turns into shapes of the ring
        ring_cell(layout, top).flatten(False)
        shapes = ring_cell(layout, top).shapes(layer(layout, "licon"))
        beyond = {"left": lambda box: box.right <= inner.left, "right": lambda box: box.left >= inner.right,
                  "bottom": lambda box: box.top <= inner.bottom and inner.left < box.right and box.left < inner.right,
                  "top": lambda box: box.bottom >= inner.top and inner.left < box.right and box.left < inner.right}
        for side in sides:
            found = [shape for shape in shapes.each() if beyond[side](shape.bbox())]
            assert found, side
            for shape in found[keep:]:
                shapes.erase(shape)
    return change


ALL_SIDES = ("left", "right", "bottom", "top")


@pytest.mark.parametrize("name, hole", [("sample_nfet", "(2.560, 2.500)"), ("sample_pfet", "(1.950, 1.000)")],
                         ids=["sample_nfet", "sample_pfet"])
def test_ring_without_contacts_fails(gds, tmp_path, name, hole):
    lines, passed = check_file(edited(gds / f"{name}.gds", tmp_path / "bare.gds", strip_contacts(ALL_SIDES)))
    assert not passed
    assert [line.split(" the ")[1] for line in lines] == [f"{side} side of its hole at {hole} um" for side in ALL_SIDES]
    assert all(line.startswith(f"{name}: guard ring: ring at ") and "has no contact (licon)" in line for line in lines)


@pytest.mark.parametrize("side", ALL_SIDES)
@pytest.mark.parametrize("keep", [0, 1], ids=["none_left", "one_left"])
def test_ring_side_needs_one_contact(gds, tmp_path, side, keep):
    lines, passed = check_file(edited(gds / "sample_nfet.gds", tmp_path / "side.gds", strip_contacts([side], keep)))
    if keep:
        assert (lines, passed) == (["sample_nfet: pass (1 rows, 4 devices, 1 rings)"], True)
    else:
        assert not passed and len(lines) == 1
        assert lines[0].startswith("sample_nfet: guard ring: ") and f"on the {side} side" in lines[0]


def cut_finger(layout, top):
    """The rightmost active gate of the top active row cut from its poly bar just above the diffusion.

    The input's one unit holds the centre row, so every active gate of the top active row is an output finger."""
    row = mirror_rows(layout, top)[-2].cell
    poly = row.shapes(layer(layout, "poly"))
    diffusion = db.Region(row.shapes(layer(layout, "diff"))).bbox()
    reach = tech.RULES["poly.8"]
    # dummy poly ends poly.8 above the diffusion, active poly runs on up to the bar
    above = [gate.bbox() for gate in (db.Region(poly) & db.Region(diffusion)).each()
             if not (db.Region(poly) & db.Region(db.Box(gate.bbox().left, diffusion.top + reach + 10,
                                                        gate.bbox().right, diffusion.top + reach + 20))).is_empty()]
    gate = max(above, key=lambda box: box.left)
    cut = db.Region(poly) - db.Region(db.Box(gate.left, diffusion.top + 10, gate.right, diffusion.top + reach + 20))
    poly.clear()
    poly.insert(cut)


def drop_top_row(layout, top):
    layout.prune_cell(mirror_rows(layout, top)[-1].cell_index, -1)


@pytest.mark.parametrize("change", [
    both(drop_top_row, cut_finger),
    drop_top_row,
    both(drop_top_row, cut_finger, placed(db.Trans.R270)),
], ids=["cut_finger", "plain", "cut_finger_r270"])
def test_mirror_without_top_dummy_row_fails(gds, tmp_path, change):
    lines, passed = check_file(edited(gds / "sample_mirror.gds", tmp_path / "dropped.gds", change))
    assert not passed and len(lines) == 1
    assert " mirror dummy rows: highest row at " in lines[0] and "which holds 3 rows with active gates," in lines[0]
    assert lines[0].endswith("holds gates that are not dummies")


def test_cut_finger_floats_and_passes_with_its_dummy_rows(gds, tmp_path):
    path = edited(gds / "sample_mirror.gds", tmp_path / "cut.gds", cut_finger)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = {name: db.Region(top.begin_shapes_rec(layer(layout, name))) for name in ("poly", "diff", "licon")}
    floating = shapes["poly"].merged().interacting(shapes["diff"]).not_interacting(shapes["licon"])
    assert floating.count() == 1
    assert check_file(path) == (["sample_mirror: pass (5 rows, 60 devices, 1 rings)"], True)


@pytest.mark.parametrize("rows, missing", [
    ([SINGLE], None),
    ([DUMMY, SINGLE, OTHER, DUMMY], None),
    ([SINGLE, OTHER], ["lowest", "highest"]),
    ([DUMMY, SINGLE, OTHER], ["highest"]),
    ([SINGLE, SINGLE, DUMMY], ["lowest"]),
], ids=["one_row", "two_rows_with_dummies", "two_rows", "two_rows_no_top", "two_rows_no_bottom"])
def test_two_active_rows_need_dummy_rows(tmp_path, rows, missing):
    lines, passed = check_file(fake_mirror(tmp_path / "array.gds", rows))
    if missing is None:
        assert passed and len(lines) == 1 and lines[0].startswith("fake_mirror: pass (")
    else:
        assert not passed and [line.split()[4] for line in lines] == missing
        assert all("rows with active gates" in line for line in lines)


@pytest.mark.parametrize("rows, counts", [
    ([DUMMY, UNIT, UNIT, STRIP, UNIT, DUMMY], "5 rows, 30 devices, 1 rings"),
    ([DUMMY, UNIT, STRIP, UNIT, UNIT, STRIP, UNIT, DUMMY], "6 rows, 36 devices, 1 rings"),
    ([DUMMY, STRIP, UNIT, STRIP, DUMMY], "3 rows, 18 devices, 1 rings"),
], ids=["one_strip", "two_strips", "dummy_rows_alone"])
def test_mirror_with_tap_strips_passes(tmp_path, rows, counts):
    assert check_file(fake_mirror(tmp_path / "stripped.gds", rows)) == ([f"fake_mirror: pass ({counts})"], True)


@pytest.mark.parametrize("transform", ["r90", "m45"])
def test_placed_mirror_with_tap_strips_passes(tmp_path, transform):
    path = fake_mirror(tmp_path / "stripped.gds", [DUMMY, UNIT, STRIP, UNIT, UNIT, STRIP, UNIT, DUMMY])
    lines, passed = check_file(edited(path, tmp_path / "placed.gds", placed(TRANSFORMS[transform])))
    assert (lines, passed) == (["fake_mirror_placed: pass (6 rows, 36 devices, 1 rings)"], True)


@pytest.mark.parametrize("rows, faults", [
    ([DUMMY, UNIT, STRIP, UNIT, UNIT, STRIP, UNIT], [
        "mirror dummy rows: highest row at (6.000, 36.500) um in the ring at (6.000, 20.000) um, which holds 4 rows "
        "with active gates, holds gates that are not dummies"]),
    ([UNIT, STRIP, UNIT, UNIT, STRIP, UNIT, DUMMY], [
        "mirror dummy rows: lowest row at (6.000, 0.500) um in the ring at (6.000, 20.000) um, which holds 4 rows "
        "with active gates, holds gates that are not dummies"]),
    ([DUMMY, UNIT, STRIP, SHORT_DUMMY], ["mirror dummy rows: highest row at (5.000, 18.500) um in the ring at "
                                         "(6.000, 11.000) um, which holds a mirror, active gates on one gate net with "
                                         "3 source and drain nets, spans 0.750 to 9.250 um along x, short of the "
                                         "active rows' 0.750 to 11.250 um"]),
    ([DUMMY, UNIT, BARE_STRIP, UNIT, DUMMY], [
        "guard ring: ring at (6.000, 14.000) um has no contact (licon) on the top side of its hole at "
        "(6.000, 6.650) um",
        "guard ring: ring at (6.000, 14.000) um has no contact (licon) on the bottom side of its hole at "
        "(6.000, 22.100) um"]),
], ids=["no_top", "no_bottom", "short_top", "bare_strip"])
def test_mirror_with_tap_strips_fails(tmp_path, rows, faults):
    lines, passed = check_file(fake_mirror(tmp_path / "stripped.gds", rows))
    assert (lines, passed) == ([f"fake_mirror: {fault}" for fault in faults], False)


def test_mirror_with_strips_fails_without_its_top_dummy_row(gds, tmp_path):
    def change(layout, top):
        rows = sorted((instance for instance in top.each_inst() if "_row" in instance.cell.name),
                      key=lambda instance: instance.bbox().bottom)
        rows[-1].delete()
    lines, passed = check_file(edited(gds / "mirror_copies.gds", tmp_path / "copies.gds", change))
    assert not passed and any("mirror_copies: mirror dummy rows: highest row" in line for line in lines), lines


def cut_well(layout, top):
    """the N-well cut all along the inside of every hole of the ring, so that the rows sit on wells of their own"""
    top.flatten(True)
    holes = db.Region()
    for polygon in db.Region(top.shapes(layer(layout, "tap"))).merged().each():
        for index in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(index))))
    band = holes.sized(-100) - holes.sized(-200)
    wells = top.shapes(layer(layout, "nwell"))
    kept = db.Region(wells) - band
    wells.clear()
    wells.insert(kept)


@pytest.mark.parametrize("name", ["sample_pfet", "sample_cascode_mirror"])
def test_pfet_row_on_a_well_cut_off_from_its_ring_fails(gds, tmp_path, name):
    lines, passed = check_file(edited(gds / f"{name}.gds", tmp_path / "cut.gds", cut_well))
    assert not passed
    assert lines and all(": guard ring: pfet row at " in line and "sits in an N-well that does not reach its ring's "
                         "N-tap" in line for line in lines), lines


def test_pfet_row_with_its_well_cut_outside_the_ring_passes(gds, tmp_path):
    def cut_outside(layout, top):
        top.flatten(True)
        wells = top.shapes(layer(layout, "nwell"))
        outer = db.Region(wells).bbox()
        kept = db.Region(wells) - (db.Region(outer) - db.Region(outer.enlarged(-100, -100)))
        wells.clear()
        wells.insert(kept)

    lines, passed = check_file(edited(gds / "sample_pfet.gds", tmp_path / "trimmed.gds", cut_outside))
    assert passed, lines


@pytest.mark.parametrize("name, counts", [
    ("sample_chain", "1 rows, 42 devices, 1 rings"),
    ("sample_resistors", "1 rows, 4 devices, 1 rings"),
    ("resistor_chain_odd", "1 rows, 7 devices, 1 rings"),
    ("resistor_many", "1 rows, 12 devices, 1 rings"),
    ("rsense", "1 rows, 4 devices, 1 rings"),
])
def test_resistor_cells_pass(gds, name, counts):
    assert check_file(gds / f"{name}.gds") == ([f"{name}: pass ({counts})"], True)


def test_resistor_row_without_dummies_fails_at_both_ends(gds):
    lines, passed = check_file(gds / "resistor_single.gds")
    assert not passed and [line.split()[9] for line in lines] == ["starts", "ends"]
    assert all(line.startswith("resistor_single: row ends: resistor row at (0.175, 5.000) um ") and
               line.endswith("that is not a dummy, its two ends are on different nets") for line in lines)


def end_segment(layout, top, end):
    """the body box of the leftmost or rightmost segment, after the cell is flattened"""
    top.flatten(True)
    bodies = [shape.bbox() for shape in top.shapes(layer(layout, "polyres")).each()]
    return (min if end == "left" else max)(bodies, key=lambda box: box.left)


def remove_segment(end):
    """the end dummy's poly and resistor marker removed"""
    def change(layout, top):
        body = end_segment(layout, top, end)
        for name in ("poly", "polyres"):
            shapes = top.shapes(layer(layout, name))
            for shape in [shape for shape in shapes.each() if shape.bbox().overlaps(body)]:
                shapes.erase(shape)
    return change


def untie_top(layout, top):
    """the metal 1 between the left dummy's top head and the ring cut, so that only its bottom end is tied"""
    _, inner = ring_boxes(layout, top)
    body = end_segment(layout, top, "left")
    shapes = top.shapes(layer(layout, "met1"))
    kept = db.Region(shapes) - db.Region(db.Box(body.left, body.top + HEAD, body.right, inner.top))
    shapes.clear()
    shapes.insert(kept)


def behead(layout, top):
    """the left dummy's top head cut off its body"""
    body = end_segment(layout, top, "left")
    shapes = top.shapes(layer(layout, "poly"))
    kept = db.Region(shapes) - db.Region(db.Box(body.left, body.top, body.right, body.top + HEAD))
    shapes.clear()
    shapes.insert(kept)


DIFFERENT = "its two ends are on different nets"


@pytest.mark.parametrize("change, name, words, reason", [
    (remove_segment("left"), "sample_chain", "starts with a segment at (4.755, 3.760) um", DIFFERENT),
    (remove_segment("right"), "sample_chain", "ends with a segment at (134.625, 3.760) um", DIFFERENT),
    (both(remove_segment("left"), placed(TRANSFORMS["r90"])), "sample_chain_placed", "starts with a segment at ",
     DIFFERENT),
    (both(remove_segment("right"), placed(TRANSFORMS["m45"])), "sample_chain_placed", "with a segment at ", DIFFERENT),
    (untie_top, "sample_chain", "starts with a segment at (1.425, 3.760) um", DIFFERENT),
    (behead, "sample_chain", "starts with a segment at (1.425, 3.760) um", "it has no poly head beyond one end"),
], ids=["left_removed", "right_removed", "left_removed_r90", "right_removed_m45", "left_untied", "left_headless"])
def test_resistor_row_without_an_end_dummy_fails(gds, tmp_path, change, name, words, reason):
    lines, passed = check_file(edited(gds / "sample_chain.gds", tmp_path / "chain.gds", change))
    assert not passed and len(lines) == 1
    assert lines[0].startswith(f"{name}: row ends: resistor row at ") and words in lines[0]
    assert lines[0].endswith(f"that is not a dummy, {reason}")


@pytest.mark.parametrize("change, faults", [
    (open_ring, ["row ends: resistor row at (6.420, 3.760) um starts with a segment at (1.425, 3.760) um that is not a "
                 "dummy, it is in no ring whose net could tie it",
                 "row ends: resistor row at (6.420, 3.760) um ends with a segment at (11.415, 3.760) um that is not a "
                 "dummy, it is in no ring whose net could tie it",
                 "guard ring: resistor row at (6.420, 3.760) um is in no hole of a P-tap ring"]),
    (to_ntap, ["guard ring: resistor row at (6.420, 3.760) um is in the hole at (6.850, 3.760) um of an N-tap ring, "
               "not of a P-tap ring"]),
], ids=["open", "ntap"])
def test_resistor_row_needs_a_closed_ptap_ring(gds, tmp_path, change, faults):
    lines, passed = check_file(edited(gds / "sample_resistors.gds", tmp_path / "ring.gds", change))
    assert (lines, passed) == ([f"sample_resistors: {fault}" for fault in faults], False)


def test_resistor_ring_without_a_top_contact_fails(gds, tmp_path):
    lines, passed = check_file(edited(gds / "sample_resistors.gds", tmp_path / "bare.gds", strip_contacts(["top"])))
    # the flattened ring leaves its contact cell as a top cell of its own, which holds no devices
    assert not passed and [line for line in lines if line.startswith("sample_resistors:")] == [
        "sample_resistors: guard ring: ring at (6.850, 3.760) um has no contact (licon) on the top side of its hole at "
        "(6.850, 3.760) um"]
