import klayout.db as db
import pytest

import oshmirror
from oshmirror import tech


def layers(cell):
    found = {}
    for index in cell.layout.layer_indexes():
        info = cell.layout.get_info(index)
        region = db.Region(cell.cell.begin_shapes_rec(index))
        if not region.is_empty():
            found[(info.layer, info.datatype)] = region
    return found


@pytest.mark.parametrize("parameter, value, rule", [
    ("w", 0.415, "difftap.2"),
    ("l", 0.495, "poly.13"),
    ("fingers", 0, None),
    ("dummies", -1, None),
    ("w", 1.001, "grid"),
    ("kind", "xfet", None),
    ("ring", "nwell", None),
    ("name", "1st", None),
])
def test_bad_parameter_names_itself_and_draws_nothing(layout, tmp_path, parameter, value, rule):
    arguments = {"kind": "nfet", "w": 1.0, "l": 1.0, "fingers": 1, "dummies": 1, parameter: value}
    with pytest.raises(ValueError) as error:
        oshmirror.mos_finger(layout, **arguments)
    assert str(error.value).startswith(f"{parameter}: ")
    if rule:
        assert rule in str(error.value)
    assert layout.cells() == 0
    assert not any(tmp_path.iterdir())


@pytest.mark.parametrize("arguments", [
    {"w": 0.42, "l": 0.5, "fingers": 1, "dummies": 0},
    {"w": 0.42, "l": 0.5, "fingers": 1, "dummies": 1},
])
def test_limits_themselves_are_drawn(layout, arguments):
    cell = oshmirror.mos_finger(layout, kind="pfet", **arguments)
    assert set(cell.ports) == {"D", "G", "S", "B"}


def test_wrong_layout_unit_is_refused():
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError, match="^layout: "):
        oshmirror.mos_finger(layout)


def test_name_taken_is_refused(layout):
    oshmirror.mos_finger(layout, name="device")
    with pytest.raises(ValueError, match="^name: "):
        oshmirror.mos_finger(layout, name="device")


@pytest.mark.parametrize("kind, implant, well", [("nfet", (93, 44), False), ("pfet", (94, 20), True)])
def test_five_volt_layers(layout, kind, implant, well):
    cell = oshmirror.mos_finger(layout, kind=kind, w=2.0, l=0.5, fingers=2)
    found = layers(cell)
    diffusion = found[tech.LAYERS["diff"]]
    assert (diffusion - found[tech.LAYERS["hvi"]]).is_empty()
    assert (diffusion - found[implant]).is_empty()
    assert ((diffusion - found[tech.LAYERS["nwell"]]).is_empty() if well else tech.LAYERS["nwell"] not in found)
    assert ((diffusion - found[tech.LAYERS["hvntm"]]).is_empty() if kind == "nfet" else tech.LAYERS["hvntm"] not in found)


@pytest.mark.parametrize("fingers, dummies", [(1, 0), (2, 1), (3, 2)])
def test_gate_count_and_widths(layout, fingers, dummies):
    cell = oshmirror.mos_finger(layout, w=3.0, l=2.0, fingers=fingers, dummies=dummies)
    found = layers(cell)
    channels = (found[tech.LAYERS["diff"]] & found[tech.LAYERS["poly"]]).merged()
    assert channels.count() == fingers + 2 * dummies
    for channel in channels.each():
        assert (channel.bbox().width(), channel.bbox().height()) == (2000, 3000)


def test_ports_are_metal_two_stubs_on_the_top_edge(layout):
    cell = oshmirror.mos_finger(layout, w=2.0, l=1.0, fingers=2)
    top = cell.bbox().top
    centres = sorted(port.box.center().x for port in cell.ports.values())
    assert all(port.layer == "met2" and port.box.top == top for port in cell.ports.values())
    assert min(right - left for left, right in zip(centres, centres[1:])) >= 300 + tech.RULES["m2.2"]


def test_files_are_written(layout, tmp_path):
    files = oshmirror.mos_finger(layout, name="written").write(tmp_path)
    assert sorted(path.relative_to(tmp_path).as_posix() for path in files.values()) == [
        "gds/written.gds", "pins/written.pins", "spice/written.spice"]
    lines = (tmp_path / "pins" / "written.pins").read_text().splitlines()
    assert [line.split()[:2] for line in lines] == [["D", "met2"], ["G", "met2"], ["S", "met2"], ["B", "met2"]]
    read = db.Layout()
    read.read(str(files["gds"]))
    assert read.top_cell().name == "written"


@pytest.mark.parametrize("draw", [
    lambda layout: oshmirror.mos_finger(layout, kind="nfet", w=2.0, l=1.485, fingers=2, dummies=1),
    lambda layout: oshmirror.pair(layout, kind="pfet", w=2.0, l=0.645, fingers=4, dummies=1),
    lambda layout: oshmirror.mirror(layout, kind="nfet", w=2.0, l=1.545, ratio=(2, 2), dummies=1),
], ids=["mos_finger", "pair", "mirror"])
def test_gate_length_off_the_10_nm_grid_keeps_contacts_on_the_grid(layout, draw):
    cell = draw(layout)
    for (number, datatype), region in layers(cell).items():
        for polygon in region.merged().each():
            for point in polygon.each_point_hull():
                assert point.x % tech.GRID == 0 and point.y % tech.GRID == 0, (number, datatype, point)


def test_fingers_out_of_latch_up_reach_are_refused(layout):
    with pytest.raises(ValueError, match=r"^w: .*LU\.2"):
        oshmirror.mos_finger(layout, kind="nfet", w=30.0, l=2.0, fingers=40, dummies=1)
    # cells() still counts the slots of deleted cells
    assert not list(layout.each_cell())
