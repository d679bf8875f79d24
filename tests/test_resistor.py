import os
import re
import subprocess

import klayout.db as db
import pytest
from conftest import ROOT, statements
from conftest import run_command_line as run

import oshmirror
from oshmirror import tech
from oshmirror.resistor import END, SHEET

WIDTHS = (0.35, 0.69, 1.41, 2.85, 5.73)
HUGE = tech.RULES["HugeM"]
WIDE_SPACE = max(tech.RULES["m1.3a"], tech.RULES["m1.3b"])
REVIEWED = dict(width=5.73, length=34.8, count=6, dummies=1, ring="ptap")
CHAIN = dict(width=2.85, length=7.52, count=40, dummies=1, taps={"VOC": 20})
ODD_CHAIN = dict(width=5.73, length=2.0, count=5, dummies=1, taps={"T1": 1, "T2": 2, "T3": 3})


def region(cell, layer):
    return db.Region(cell.cell.begin_shapes_rec(cell.layout.layer(*tech.LAYERS[layer])))


def huge(metal):
    """The parts of merged metal wider than HugeM in both directions."""
    return metal.sized(-(HUGE // 2)).sized(HUGE // 2) & metal


def crowded(metal):
    """Edge pairs closer than m1.3a and m1.3b between the huge part of a metal polygon, with all that is attached
    to it up to that distance, and any other polygon."""
    metal = metal.merged()
    pairs = db.EdgePairs()
    for polygon in metal.each():
        own = db.Region(polygon)
        wide = huge(own)
        if not wide.is_empty():
            pairs += (own & wide.sized(WIDE_SPACE)).separation_check(metal - own, WIDE_SPACE)
    return pairs


@pytest.mark.parametrize("parameter, value, rule", [
    ("width", 0.36, "rpm.1b to rpm.1f"),
    ("width", 1.4, "rpm.1b to rpm.1f"),
    ("width", 0.351, "grid"),
    ("length", 0.50, "P+ poly.1a"),
    ("length", "long", None),
    ("count", 0, "below 1"),
    ("dummies", -1, "below 0"),
    ("ring", "nwell", "ptap"),
    ("name", "1st", None),
])
def test_bad_parameter_names_itself_and_draws_nothing(layout, parameter, value, rule):
    arguments = {"width": 0.35, "length": 2.0, "count": 1, "dummies": 0, parameter: value}
    with pytest.raises(ValueError) as error:
        oshmirror.resistor_array(layout, **arguments)
    assert str(error.value).startswith(f"{parameter}: ")
    if rule:
        assert rule in str(error.value)
    assert layout.cells() == 0


def test_limits_themselves_are_drawn(layout):
    cell = oshmirror.resistor_array(layout, width=0.35, length=0.51, count=1, dummies=0)
    assert list(cell.ports) == ["A1", "B1", "B"]


@pytest.mark.parametrize("width, slots", list(zip(WIDTHS, (1, 1, 2, 4, 8))))
def test_bodies_slots_and_ports(layout, width, slots):
    cell = oshmirror.resistor_array(layout, width=width, length=3.0, count=2, dummies=1)
    bodies = sorted(polygon.bbox() for polygon in region(cell, "polyres").merged().each())
    assert [(box.width(), box.height()) for box in bodies] == [(round(width * 1000), 3000)] * 4
    assert {right.left - left.right for left, right in zip(bodies, bodies[1:])} == {tech.RULES["poly.9"]}
    long_contacts = [box for box in (polygon.bbox() for polygon in region(cell, "licon").each()) if box.height() == 2000]
    assert len(long_contacts) == 4 * 2 * slots and {box.width() for box in long_contacts} == {190}
    assert all(port.layer == "met2" and port.box.top == cell.bbox().top for port in cell.ports.values())


def test_subcircuit_has_one_line_per_segment(layout):
    cell = oshmirror.resistor_array(layout, width=1.41, length=4.5, count=3, dummies=2, name="lines")
    device = "sky130_fd_pr__res_high_po_1p41 w=1.41 l=4.5"
    dummies = [f"XDUMMY{index} B B B {device}" for index in range(1, 5)]
    assert cell.subcircuit.splitlines() == [
        ".subckt lines A1 B1 A2 B2 A3 B3 B", *dummies[:2], f"XR1 A1 B1 B {device}", f"XR2 A2 B2 B {device}",
        f"XR3 A3 B3 B {device}", *dummies[2:], ".ends"]
    assert "m=" not in cell.subcircuit


@pytest.mark.parametrize("neighbour, near", [
    ((4270, 0, 5000, 1000), True),
    ((4280, 0, 5000, 1000), False),
    ((1400, 4300, 2000, 5000), True),
    ((1400, 4600, 2000, 5000), False),
])
def test_crowding_is_seen_beside_huge_metal_and_what_leaves_it(neighbour, near):
    """A 4 um square carrying a 0.2 um arm upwards, and a neighbour beside the square or 0.2 um beside the arm,
    where the arm is within m1.3a of the square or well above it."""
    metal = db.Region(db.Box(0, 0, 4000, 4000)) + db.Region(db.Box(1000, 4000, 1200, 6000))
    metal += db.Region(db.Box(*neighbour))
    assert (not crowded(metal).is_empty()) == near


@pytest.mark.parametrize("arguments", [
    REVIEWED,
    dict(width=5.73, length=10.0, count=5, dummies=1),
    dict(width=5.73, length=0.51, count=6, dummies=2),
    dict(width=5.73, length=40.0, count=8, dummies=0),
], ids=["reviewed", "five", "least_length", "eight"])
def test_huge_metal_1_keeps_its_spacing(layout, arguments):
    cell = oshmirror.resistor_array(layout, **arguments)
    metal = region(cell, "met1").merged()
    assert not huge(metal).is_empty()
    pairs = crowded(metal)
    assert pairs.is_empty(), [str(pair.bbox().to_dtype(layout.dbu)) for pair in pairs.each()]


@pytest.mark.parametrize("width", WIDTHS)
def test_upper_metals_have_no_huge_part(layout, width):
    """m2.3a, m2.3b, m3.3c and m3.3d bind only on huge metal, which the straps, stubs and buses never make."""
    cell = oshmirror.resistor_array(layout, width=width, length=40.0, count=8, dummies=2)
    for layer in ("met2", "met3"):
        assert huge(region(cell, layer).merged()).is_empty(), layer


@pytest.mark.parametrize("arguments, netlist", [
    (REVIEWED, """\
.subckt res_w5p73_l34p8_c6_d1 A1 B1 A2 B2 A3 B3 A4 B4 A5 B5 A6 B6 B
XDUMMY1 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
XR1 A1 B1 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
XR2 A2 B2 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
XR3 A3 B3 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
XR4 A4 B4 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
XR5 A5 B5 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
XR6 A6 B6 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
XDUMMY2 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=34.8
.ends
"""),
    (dict(width=5.73, length=40.0, count=8, dummies=2), """\
.subckt res_w5p73_l40_c8_d2 A1 B1 A2 B2 A3 B3 A4 B4 A5 B5 A6 B6 A7 B7 A8 B8 B
XDUMMY1 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XDUMMY2 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR1 A1 B1 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR2 A2 B2 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR3 A3 B3 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR4 A4 B4 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR5 A5 B5 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR6 A6 B6 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR7 A7 B7 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XR8 A8 B8 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XDUMMY3 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
XDUMMY4 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=40
.ends
"""),
    (dict(width=2.85, length=7.52, count=2, dummies=1), """\
.subckt res_w2p85_l7p52_c2_d1 A1 B1 A2 B2 B
XDUMMY1 B B B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR1 A1 B1 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR2 A2 B2 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XDUMMY2 B B B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
.ends
"""),
    (dict(width=0.35, length=0.51, count=1, dummies=0), """\
.subckt res_w0p35_l0p51_c1_d0 A1 B1 B
XR1 A1 B1 B sky130_fd_pr__res_high_po_0p35 w=0.35 l=0.51
.ends
"""),
], ids=["reviewed", "eight", "sample", "least"])
def test_written_netlist_is_unchanged(layout, tmp_path, arguments, netlist):
    cell = oshmirror.resistor_array(layout, **arguments)
    assert cell.write(tmp_path)["spice"].read_text() == netlist


def kit_operating_point(folder, circuit, figures):
    """figures, each a name and an expression, at the operating point of circuit under the kit's tt resistor
    models, in one ngspice run"""
    models = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "ngspice")
    # the resistor part of sky130.lib.spice's tt section; its MOS models take 13 s to read
    deck = ["operating point under the resistor models", ".param mc_mm_switch=0 mc_pr_switch=0"]
    deck += [f".include {models}/{name}" for name in ("r+c/res_typical__cap_typical.spice",
                                                     "r+c/res_typical__cap_typical__lin.spice",
                                                     "sky130_fd_pr__model__linear.model.spice")]
    deck += circuit + [".control", "set num_threads=1", "op"]
    for name, expression in figures.items():
        deck += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    (folder / "deck.sp").write_text("\n".join(deck + [".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    errors = re.findall(r"^Error.*$", result.stdout + result.stderr, re.M)
    assert result.returncode == 0 and not errors, errors
    found = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return {name: float(found[name]) for name in figures}


def test_resistance_against_the_kit_model(tmp_path):
    """One segment of each width class at 1 V across it."""
    layout = db.Layout()
    cells = [oshmirror.resistor_array(layout, width=width, length=2.0, count=1, dummies=0) for width in WIDTHS]
    circuit = []
    for index, cell in enumerate(cells):
        circuit += [cell.subcircuit, f"v{index} a{index} 0 1", f"x{index} a{index} 0 0 {cell.name}"]
    found = kit_operating_point(tmp_path, circuit, {f"r{index}": f"1 / (-i(v{index}))" for index in range(len(cells))})
    assert [found[f"r{index}"] for index in range(len(cells))] == pytest.approx([cell.resistance for cell in cells],
                                                                                 rel=0.05)


def test_command_line_writes_three_files(tmp_path):
    result = run("resistor_array", "--width", "0.69", "--length", "4", "--count", "3", "--name", "cli_resistors",
                 "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert sorted(path.name for path in tmp_path.rglob("*") if path.is_file()) == [
        "cli_resistors.gds", "cli_resistors.pins", "cli_resistors.spice"]


@pytest.mark.parametrize("arguments, words", [
    (["--length", "0.5"], "length: 0.5 um is below 0.51 um (P+ poly.1a)"),
    (["--width", "0.5"], "width: 0.5 um is not one of"),
    (["--count", "two"], "--count"),
])
def test_command_line_bad_parameter_exits_two_with_one_line(tmp_path, arguments, words):
    result = run("resistor_array", *arguments, "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and words in result.stderr
    assert not any(tmp_path.iterdir())


def test_chain_ports_end_on_the_top_edge(layout):
    cell = oshmirror.resistor_array(layout, **ODD_CHAIN)
    assert list(cell.ports) == ["A", "T1", "T2", "T3", "Z", "B"]
    assert all(port.layer == "met2" and port.box.top == cell.bbox().top for port in cell.ports.values())
    assert cell.subcircuit.splitlines()[1:-1] == [
        "XDUMMY1 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=2", "XR1 A T1 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=2",
        "XR2 T1 T2 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=2", "XR3 T2 T3 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=2",
        "XR4 T3 N4 B sky130_fd_pr__res_high_po_5p73 w=5.73 l=2", "XR5 N4 Z B sky130_fd_pr__res_high_po_5p73 w=5.73 l=2",
        "XDUMMY2 B B B sky130_fd_pr__res_high_po_5p73 w=5.73 l=2"]


def test_chain_is_count_segments_in_series(layout, tmp_path):
    """1 V from A to Z of the cmfb's chain: forty 2.85 by 7.52 um segments, VOC after twenty."""
    cell = oshmirror.resistor_array(layout, name="chain", **CHAIN)
    found = kit_operating_point(tmp_path, [cell.subcircuit, "va a 0 1", "x1 a voc 0 0 chain"],
                                {"total": "1 / (-i(va))", "middle": "v(voc)"})
    hand = 40 * (END[2850] + SHEET[2850] * 7.52)
    assert hand == pytest.approx(39373, abs=1)
    box = cell.bbox()
    print(f"\nchain: {box.width() / 1000:.2f} by {box.height() / 1000:.2f} um, A to Z {found['total']:.1f} ohm at tt, "
          f"{hand:.1f} ohm by hand, VOC at {found['middle']:.6f} V")
    assert found["total"] == pytest.approx(hand, rel=0.05)
    assert found["middle"] == pytest.approx(0.5, abs=1e-6)


@pytest.mark.parametrize("taps, words", [
    ({"VOC": 0}, "taps: VOC at 0 is not strictly between 0 and count (40)"),
    ({"VOC": 40}, "taps: VOC at 40 is not strictly between 0 and count (40)"),
    ({"VOC": 20, "MID": 20}, "taps: VOC and MID both sit after 20 segments"),
    ({"VOC": 20, "voc": 10}, "taps: VOC and voc are one name in SPICE"),
    ({"A": 20}, "taps: A is one of the chain's own ports A, Z and B"),
    ({"b": 20}, "taps: b is one of the chain's own ports A, Z and B"),
    ({"Z": 20}, "taps: Z is one of the chain's own ports A, Z and B"),
    ({"N5": 20}, "taps: N5 is an inner node of the chain (N1 to N39)"),
    ({"VOC": 20.0}, "taps: VOC at 20.0 is not a whole number of segments"),
    ({"VOC": "20"}, "taps: VOC at '20' is not a whole number of segments"),
    ({"2V": 20}, "taps: '2V' must start with a letter"),
    ([("VOC", 20)], "taps: [('VOC', 20)] is not a mapping of port name to segments"),
], ids=["zero", "count", "same_place", "same_name", "a", "b", "z", "inner", "float", "text", "name", "pairs"])
def test_bad_taps_name_the_rule_and_draw_nothing(layout, taps, words):
    with pytest.raises(ValueError) as error:
        oshmirror.resistor_array(layout, **{**CHAIN, "taps": taps})
    assert str(error.value).startswith(words)
    assert layout.cells() == 0


def test_taps_just_inside_the_ends_are_drawn(layout):
    cell = oshmirror.resistor_array(layout, **{**CHAIN, "taps": {"FIRST": 1, "LAST": 39}})
    assert list(cell.ports) == ["A", "FIRST", "LAST", "Z", "B"]


def test_command_line_draws_a_chain(tmp_path):
    result = run("resistor_array", "--width", "2.85", "--length", "7.52", "--count", "40", "--taps", "VOC=20",
                 "--name", "cli_chain", "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    assert [line.split()[0] for line in (tmp_path / "pins" / "cli_chain.pins").read_text().splitlines()] == [
        "A", "VOC", "Z", "B"]
    expected = (ROOT / "designs" / "primitives" / "sample_chain.spice").read_text().replace("sample_chain", "cli_chain")
    assert statements((tmp_path / "spice" / "cli_chain.spice").read_text()) == statements(expected)


@pytest.mark.parametrize("taps, words", [
    (["VOC=0"], "taps: VOC at 0 is not strictly between 0 and count (40)"),
    (["VOC=20", "VOC=10"], "taps: VOC is given twice"),
    (["VOC=20.5"], "argument --taps: 'VOC=20.5' is not a port name and a segment count joined by ="),
    (["VOC"], "argument --taps: 'VOC' is not a port name"),
], ids=["zero", "twice", "float", "no_count"])
def test_command_line_bad_taps_exit_two_with_one_line(tmp_path, taps, words):
    result = run("resistor_array", "--width", "2.85", "--length", "7.52", "--count", "40", "--taps", *taps,
                 "--out", str(tmp_path), cwd=tmp_path)
    assert result.returncode == 2 and result.stdout == ""
    assert len(result.stderr.splitlines()) == 1 and words in result.stderr
    assert not any(tmp_path.iterdir())
