import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import numpy as np
import pytest
import scipy.sparse as sparse
import scipy.sparse.linalg as linalg

from oshmirror import tech
from conftest import load_script
from sizing import budgets
from sizing.analysis import StudyError, read_figures
from sizing.budgets import (GATE_LIMIT, GATES, LEG_LIMIT, LOAD_LIMIT, LOADS, OUTPUT_LIMIT, OUTPUTS, POINTS,
                            SUPPLY_LIMITS, Probe, apart, capacitance, drains, drop_figures, junction_capacitance,
                            junctions, largest, legs, loads, missed, number, on_net, potentials, read_netlist,
                            supply_sources, worst_over)
from sizing.bench import Run, execute

ROOT = Path(__file__).resolve().parent.parent
CASE = Path(__file__).parent / "cases" / "budgets" / "iamp.spice"
SCHEMATIC = ROOT / "designs" / "transconductor" / "iamp.spice"
# layer types of the kit's Magic technology file
MAGIC_TYPES = {"*poly": "poly", "allli": "li", "allm1": "met1", "allm2": "met2", "allm3": "met3", "allm4": "met4"}


def read_case(tmp_path, old=None, new=None):
    text = CASE.read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new, 1)
    path = tmp_path / "iamp.spice"
    path.write_text(text)
    return read_netlist(path)


def names(found):
    return [(probe.device, probe.node) for probe in found]


# reading

@pytest.mark.parametrize("text, value", [("2.5", 2.5), ("1e-15", 1e-15), ("4.7k", 4700), ("1m", 1e-3),
                                         ("10f", 1e-14), ("2meg", 2e6), ("1e15", 1e15), ("3u", 3e-6)])
def test_spice_numbers(text, value):
    assert number(text) == pytest.approx(value)


def test_every_element_of_the_case_is_read(tmp_path):
    netlist = read_case(tmp_path)
    assert netlist.ports[:3] == ["INP", "INN", "OUTP"] and len(netlist.ports) == 11
    assert len(netlist.devices) == 19 and len(netlist.resistors) == 4 and len(netlist.capacitors) == 5
    assert netlist.devices[1].source == "CORN__t1" and netlist.devices[1].parameters["ad"] == 1.4
    assert [element.value for element in netlist.resistors] == pytest.approx([1.5, 2e-3, 4700, 1e15])


@pytest.mark.parametrize("old, new, words", [
    ("X3 XS__t1 X VSS__t5 VSS sky130_fd_pr__nfet_g5v0d10v5", "X3 XS__t1 X VSS__t5 VSS sky130_fd_pr__nfet_01v8",
     r"iamp.spice:7: cannot read X3"),
    ("X3 XS__t1 X VSS__t5 VSS", "X3 XS__t1 X VSS__t5", "cannot read X3"),
    ("w=5 l=2\nX4", "w=five l=2\nX4", "cannot read X3"),
    ("Rw2 OUTP OUTP__t1 4.7k", "Rw2 OUTP OUTP__t1", "cannot read Rw2"),
    ("Cw3 OUTP__t1 OUTN 2.5f", "Lw3 OUTP__t1 OUTN 2.5n", "cannot read Lw3"),
    (".subckt iamp", ".subckt other", "no subcircuit iamp"),
    (".ends iamp", "", "has no .ends"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new, words):
    with pytest.raises(StudyError, match=words):
        read_case(tmp_path, old, new)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(StudyError, match="cannot read .*none.spice"):
        read_netlist(tmp_path / "none.spice")


@pytest.mark.parametrize("text", [None, "* only a title\n.subckt iamp INP\nthis is not spice\n.ends\n"])
def test_the_command_fails_on_a_missing_or_garbled_netlist(tmp_path, text):
    path = tmp_path / "iamp.spice"
    if text is not None:
        path.write_text(text)
    result = subprocess.run([sys.executable, "-m", "sizing.budgets", str(path), "--out", str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "iamp.spice" in result.stderr and "cannot read" in result.stderr


def test_pieces_belong_to_their_own_net_only():
    assert on_net("X__t1", "X") and on_net("X", "x") and not on_net("XS__t1", "X") and not on_net("XS", "X")


# terminals

def test_supply_sources_leave_out_dummies_and_cascodes(tmp_path):
    netlist = read_case(tmp_path)
    found = supply_sources(netlist, "VSS")
    assert names(found) == [("X1", "VSS__t3"), ("X2", "VSS__t4"), ("X3", "VSS__t5"), ("X6", "VSS__t6"),
                            ("X7", "VSS__t7"), ("X10", "VSS__t8")]
    assert found[0].other == "CORN" and found[-1].other == "X"
    assert names(supply_sources(netlist, "VDD")) == [("X11", "VDD__t1"), ("X12", "VDD__t2"), ("X15", "VDD__t3"),
                                                      ("X16", "VDD")]


def test_legs_are_found_by_their_drain_net_in_either_orientation(tmp_path):
    netlist = read_case(tmp_path)
    assert names(legs(netlist, "CORN", "VSS")) == [("X1", "VSS__t3"), ("X2", "VSS__t4")]
    assert names(legs(netlist, "XS", "VSS")) == [("X3", "VSS__t5")]
    assert names(legs(netlist, "PXS", "VDD")) == [("X12", "VDD__t2")]


def test_output_drains_are_the_cascodes(tmp_path):
    netlist = read_case(tmp_path)
    assert [(probe.device, probe.node, probe.other) for probe in drains(netlist, "OUTP")] == [
        ("X8", "OUTP__t1", "CORP"), ("X13", "OUTP__t2", "PXO")]
    assert names(drains(netlist, "SNSP")) == [("X9", "SNSP"), ("X14", "SNSP__t1")]


@pytest.mark.parametrize("old, new, call, words", [
    ("Cw4 NA NB 0.5f", "", lambda netlist: budgets.capacitance_figures(netlist), "no net NA"),
    ("Cw4 NA NB 0.5f", "Cw4 NA VSS 0.5f", lambda netlist: budgets.capacitance_figures(netlist), "no net NB"),
    ("X16 PYS PY VDD VDD", "X16 PYQ PY VDD VDD", lambda netlist: budgets.probes(netlist),
     "no device joins PYS to VDD"),
    ("X6 CORP__t1 Y VSS__t6 VSS", "X6 CORP__t1 Y NC VSS", lambda netlist: budgets.probes(netlist),
     "no device joins CORP to VSS"),
    ("Cw4", "Cw4", lambda netlist: drains(netlist, "IBIAS"), "no device has a drain on IBIAS"),
])
def test_a_node_that_the_netlist_lacks_fails(tmp_path, old, new, call, words):
    netlist = read_case(tmp_path, old, new)
    with pytest.raises(StudyError, match=words):
        call(netlist)


# capacitance

def test_wiring_counts_couplings_whole_and_nothing_inside_the_net(tmp_path):
    netlist = read_case(tmp_path)
    table, _ = junctions(netlist.devices)
    wiring, junction = capacitance(netlist, "X", table)
    assert wiring == pytest.approx(15.0)
    nfet = table["sky130_fd_pr__nfet_g5v0d10v5", 2.0, 5.0]["d"]
    # one drain of X10 on X, area 1.4 um2 and perimeter 5.56 um of which 5 um is the gate's edge
    assert junction == pytest.approx(1e15 * (nfet.area * 1.4 + nfet.sidewall * 0.56 + nfet.gate_edge * 5))
    assert capacitance(netlist, "OUTN", table)[0] == pytest.approx(2.5)


def test_junction_figures_are_the_kit_models_own_at_zero_bias(tmp_path):
    """the same diffusions in an operating point of the kit's models with every terminal at 0 V, where BSIM4 reports
    its junction capacitances capbd and capbs, at the models' tnom of 30 C, where their temperature terms vanish"""
    netlist = read_case(tmp_path)
    chosen = [netlist.devices[index] for index in (1, 11)]
    table, _ = junctions(chosen)
    lines = ["junctions at zero bias", budgets.model_header("tt", "nom"), ".temp 30"]
    for index, device in enumerate(chosen):
        sizes = " ".join(f"{key}={device.parameters[key]:g}" for key in ("ad", "pd", "as", "ps", "w", "l"))
        lines.append(f"x{index} 0 0 0 0 {device.model} {sizes}")
    lines += [".control", "set num_threads=1", "op"]
    for index, device in enumerate(chosen):
        for side in ("d", "s"):
            lines += [f"let value = @m.x{index}.m{device.model}[capb{side}]", f'echo "cap_{index}_{side} = $&value"']
    lines += [".endc", ".end", ""]
    figures = read_figures(execute(Run("junctions", "\n".join(lines)), tmp_path) / "ngspice.log")
    for index, device in enumerate(chosen):
        for side in ("d", "s"):
            assert junction_capacitance(device, side, table) == pytest.approx(figures[f"cap_{index}_{side}"], rel=1e-3)


# judging

def probe(device, net="VSS"):
    return Probe(device, f"{net}__{device}", net, "X")


def groups_and_table(values):
    """every group of drop_figures with two probes at zero but the values given, {(group, point): [a, b]}"""
    groups, table = {}, {}
    for group in ("VDD", "VSS", "X_drive", "X_sense", "Y_drive", "Y_sense") + OUTPUTS:
        net = "VSS" if group[0] in "XY" else group
        groups[group] = [probe("X1", net), probe("X2", net)]
        table[group] = {point: [0.0, 0.0] for point, _ in POINTS}
    for (group, point), found in values.items():
        table[group][point] = list(found)
    return groups, table


def figure_of(figures, start):
    return next(figure for figure in figures if figure.budget.startswith(start))


CASES = [("VDD drop at idle", ("VDD", "idle"), SUPPLY_LIMITS["idle"]),
         ("VSS drop at idle", ("VSS", "idle"), SUPPLY_LIMITS["idle"]),
         ("VDD drop at the peaks", ("VDD", "up"), SUPPLY_LIMITS["peak"]),
         ("VSS drop at the peaks", ("VSS", "down"), SUPPLY_LIMITS["peak"]),
         ("X sources", ("X_drive", "idle"), LEG_LIMIT),
         ("Y sources", ("Y_sense", "up"), LEG_LIMIT),
         ("OUTP drop", ("OUTP", "up"), OUTPUT_LIMIT),
         ("SNSN drop", ("SNSN", "down"), OUTPUT_LIMIT)]


@pytest.mark.parametrize("budget, where, limit", CASES)
@pytest.mark.parametrize("past, met", [(0.0, True), (0.001, False)])
def test_each_drop_at_its_limit_passes_and_just_past_fails(budget, where, limit, past, met):
    value = limit + past
    # a leg's mean moves by half a value that one of its two sources takes
    values = [2 * value, 0.0] if where[0][0] in "XY" else [value, -0.5 * value]
    figure = figure_of(drop_figures(*groups_and_table({where: values})), budget)
    assert figure.value == pytest.approx(value) and figure.met == met and bool(missed([figure])) != met


def test_an_idle_drop_is_not_judged_against_the_peak_limit():
    figures = drop_figures(*groups_and_table({("VDD", "idle"): [7.0, 0.0], ("VDD", "up"): [9.0, 0.0]}))
    assert not figure_of(figures, "VDD drop at idle").met and figure_of(figures, "VDD drop at the peaks").met


@pytest.mark.parametrize("net, limit", [(net, GATE_LIMIT) for net in GATES] + [(net, LOAD_LIMIT) for net in LOADS])
@pytest.mark.parametrize("past, met", [(0.0, True), (0.001, False)])
def test_each_capacitance_at_its_limit_passes_and_just_past_fails(tmp_path, net, limit, past, met):
    netlist = read_case(tmp_path)
    wanted = (limit + past - sum(capacitance(netlist, net, junctions(netlist.devices)[0]))) * 1e-15
    netlist.capacitors += [budgets.Element("Cw8", f"{net}__t9", "VSS", wanted / 2),
                           budgets.Element("Cw9", "VDD", net, wanted / 2)]
    figures, sources = budgets.capacitance_figures(netlist)
    figure = figure_of(figures, f"{net} wiring")
    assert figure.value == pytest.approx(limit + past) and figure.met == met
    assert sources == ["nhv_model", "phv_model"]


@pytest.mark.parametrize("values, device", [([1.0, -2.0], "X2"), ([-2.0, 1.0], "X1")])
def test_the_largest_drop_is_picked_in_either_order(values, device):
    value, found = largest([probe("X1"), probe("X2")], values)
    assert value == 2.0 and found.device == device


@pytest.mark.parametrize("up, down, point", [([1.0, 3.0], [2.0, 0.5], "up"), ([2.0, 0.5], [1.0, 3.0], "down")])
def test_the_worse_peak_is_picked_in_either_order(up, down, point):
    value, found, at = worst_over([probe("X1"), probe("X2")], {"up": up, "down": down}, ("up", "down"))
    assert (value, found.device, at) == (3.0, "X2", point)


@pytest.mark.parametrize("drive, sense", [([1.0, 1.2], [0.8, 0.9]), ([0.8, 0.9], [1.0, 1.2])])
def test_legs_apart_in_either_order(drive, sense):
    table = {"X_drive": {"idle": drive, "up": [0.0], "down": [0.0]},
             "X_sense": {"idle": sense, "up": [0.0], "down": [0.0]}}
    assert apart(table, "X", ("idle", "up", "down")) == (pytest.approx(0.25), "idle")


def test_a_terminal_that_the_run_did_not_print_fails():
    groups = {"VDD": [probe("X1", "VDD"), probe("X2", "VDD")]}
    figures = {f"vdd_{index}_{point}": 0.1 for index in range(2) for point, _ in POINTS}
    assert potentials(figures, groups)["VDD"]["up"] == [0.1, 0.1]
    del figures["vdd_1_down"]
    with pytest.raises(StudyError, match="no vdd_1_down, X2 at VDD__X2"):
        potentials(figures, groups)


@pytest.mark.parametrize("up, down, words", [(0.5, -0.5, None), (0.506, -0.5, "at up is 0.5060 mA"),
                                             (0.5, -0.494, "at down is -0.4940 mA")])
def test_a_load_current_off_its_peak_fails(up, down, words):
    figures = {"load_ma_idle": 0.0, "load_ma_up": up, "load_ma_down": down}
    if words is None:
        assert loads(figures)["up"] == 0.5
    else:
        with pytest.raises(StudyError, match=words):
            loads(figures)


# the iamp bench on a netlist of the schematic with a resistor to every drain and source

def star(ohms):
    """the schematic as resistance extraction would write it, each drain and source a piece of its net behind
    ohms[(instance, side)] or 1 mohm, and 1 fF from each net to VSS"""
    lines, elements, nets = [], [], set()
    for line in SCHEMATIC.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() in (".subckt", ".ends"):
            lines.append(line)
            continue
        name, drain, gate, source, body, model = fields[:6]
        width = float(dict(field.split("=") for field in fields[6:])["w"])
        pieces = []
        for side, net in (("d", drain), ("s", source)):
            piece = f"{net}__{name.lower()}{side}"
            elements.append(f"R{len(elements)} {net} {piece} {ohms.get((name, side), 1e-3):g}")
            pieces.append(piece)
            nets.add(net)
        sizes = f"ad={0.28 * width:g} pd={width + 0.56:g} as={0.28 * width:g} ps={width + 0.56:g}"
        lines.append(f"X{len(lines)} {pieces[0]} {gate} {pieces[1]} {body} {model} {sizes} {' '.join(fields[6:])}")
    elements += [f"C{index} {net} VSS 1f" for index, net in enumerate(sorted(nets - {"VSS"}))]
    return "\n".join(["* iamp, a schematic with a resistor to every drain and source"] + lines[:-1] + elements +
                     lines[-1:]) + "\n"


@pytest.fixture(scope="module")
def star_run(tmp_path_factory):
    """10 ohm in the source of every drive unit of X, each carrying I0 = 40 uA at idle"""
    folder = tmp_path_factory.mktemp("budgets")
    path = folder / "iamp.spice"
    path.write_text(star({(f"XXO{unit}", "s"): 10.0 for unit in range(1, 11)}))
    return budgets.measure(path, folder)


def test_the_bench_reads_every_source_and_leg(star_run):
    result = star_run
    assert result["loads"]["up"] == pytest.approx(0.5, rel=0.01)
    assert result["loads"]["down"] == pytest.approx(-0.5, rel=0.01)
    figures = {figure.budget: figure for figure in result["figures"]}
    idle = figures["VSS drop at idle"]
    assert idle.value == pytest.approx(0.4, rel=0.1) and "other terminal on CORN" in idle.where
    legs_apart = figures["X sources, CORN legs against XS"]
    # X carries I0 + D/2, 65 uA a unit at the positive peak
    assert legs_apart.value == pytest.approx(0.65, rel=0.1) and not legs_apart.met
    assert legs_apart.where == "up, 10 sources against 10"
    assert figures["Y sources, CORP legs against YS"].value < 0.01
    assert figures["VDD drop at idle"].value < 0.01 and figures["OUTP drop at the peaks"].value < 0.01
    # X holds the drains of three 10/2 um nfets and four 20/1 um pfets, 0.28 um long
    assert figures["X wiring and junction"].where == "1.0 wiring, 37.4 junction"
    assert [figure.budget for figure in missed(result["figures"])] == ["X sources, CORN legs against XS"]


# the extracted iamp against the kit's figures

def magic_figures():
    """{statement: {layer: values}} of the nominal extraction figures in the kit's sky130A.tech: resist in mohm per
    square, and defaultareacap, defaultperimeter and defaultsidewall of each layer alone, in aF/um2 and aF/um"""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set, so the kit's Magic technology file cannot be found"
    path = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.tech"
    figures, nominal = {}, False
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] == "variants":
            nominal = fields[1:] == ["(),(orig),(si)"]
        elif nominal and fields[0] == "resist" and re.fullmatch(r"\((\w+)\)/\w+", fields[1]):
            kind = fields[1][1:fields[1].index(")")]
            if kind in MAGIC_TYPES:
                figures.setdefault("resist", {})[MAGIC_TYPES[kind]] = float(fields[2])
        elif nominal and fields[0].startswith("default") and fields[1] in MAGIC_TYPES and len(fields) in (4, 5):
            figures.setdefault(fields[0], {})[MAGIC_TYPES[fields[1]]] = [float(field) for field in fields[3:]]
    assert {"resist", "defaultareacap", "defaultperimeter", "defaultsidewall"} <= set(figures), path
    return figures


@pytest.fixture(scope="module")
def extraction(tmp_path_factory):
    """Magic's own netlist of the drawn iamp"""
    folder = tmp_path_factory.mktemp("extracted")
    config = ROOT / "signoff" / "transconductor.toml"
    # where the configuration names a filtered netlist in [vars], an empty value takes Magic's own
    own = ["-D", "filtered="] if "filtered" in tomllib.loads(config.read_text()).get("vars", {}) else []
    result = subprocess.run(["signoff", "extract", *own, "signoff/transconductor.toml", "iamp", "--to", str(folder),
                             "--out", str(folder / "log")], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "iamp.spice"


@pytest.fixture(scope="module")
def extracted(extraction):
    """the extracted netlist, read, and the drawn cell"""
    return read_netlist(extraction), load_script("designs/transconductor/layout.py").iamp(db.Layout())


def effective(netlist, net, pairs):
    """resistance in ohm between each pair of nodes through the extracted resistors of net"""
    elements = [element for element in netlist.resistors if on_net(element.first, net)]
    nodes = sorted({node for element in elements for node in (element.first, element.second)})
    index = {node: position for position, node in enumerate(nodes)}
    matrix = sparse.lil_matrix((len(nodes), len(nodes)))
    for element in elements:
        first, second, conductance = index[element.first], index[element.second], 1 / element.value
        matrix[first, first] += conductance
        matrix[second, second] += conductance
        matrix[first, second] -= conductance
        matrix[second, first] -= conductance
    matrix = matrix.tocsc()
    values = []
    for start, end in pairs:
        kept = [position for position in range(len(nodes)) if position != index[start]]
        unit = np.zeros(len(kept))
        unit[kept.index(index[end])] = 1
        values.append(linalg.splu(matrix[kept][:, kept].tocsc()).solve(unit)[kept.index(index[end])])
    return values


def own_cuts(cell, layer):
    """boxes of the cuts that the block places itself, as shapes or as arrays of a cut cell, not those of its rows"""
    index = cell.layout.layer(*tech.LAYERS[layer])
    boxes = [shape.bbox() for shape in cell.cell.shapes(index).each()]
    for instance in cell.cell.each_inst():
        child = instance.cell
        if child.name.startswith(f"{layer}_") and child.child_instances() == 0:
            for trans in instance.cell_inst.each_trans():
                boxes += [shape.bbox().transformed(trans) for shape in child.shapes(index).each()]
    return boxes


def test_outp_track_against_the_sheet_resistance(extracted):
    """OUTP's track runs from the port at the block's left edge past the stub of one leg's cell to that of the other.
    Each cell hangs from the track by its own stub, so for a drain t in the nearer cell and u in the farther one,
    (R(port, t) + R(port, u) - R(t, u)) / 2 is the track alone, from the port's label to the nearer stub."""
    netlist, cell = extracted
    track, port = cell.tracks["OUTP"], cell.ports["OUTP"].box.center().x
    stubs = sorted({cut.center().x for layer in ("via2", "via3") for cut in own_cuts(cell, layer)
                    if track.contains(cut.center())})
    assert len(stubs) == 2
    sheet = magic_figures()["resist"]["met3"] / 1000
    assert sheet == tech.RESISTANCE["met3"]
    calculated = sheet * (min(stubs, key=lambda x: abs(x - port)) - port) / track.height()
    found = drains(netlist, "OUTP")
    nfet = [probe.node for probe in found if probe.other == "CORP"]
    pfet = [probe.node for probe in found if probe.other == "PXO"]
    assert len(nfet) == len(pfet) == 20
    values = []
    for near, far in ((nfet[0], pfet[0]), (nfet[-1], pfet[7])):
        to_near, to_far, between = effective(netlist, "OUTP", [("OUTP", near), ("OUTP", far), (near, far)])
        values.append((to_near + to_far - between) / 2)
    print(f"\nOUTP track, port to the nearer stub: {values[0]:.3f} ohm extracted, {calculated:.3f} ohm from "
          f"{sheet} ohm/sq over {calculated / sheet:.1f} squares")
    assert values[0] == pytest.approx(values[1], rel=1e-3)
    assert values[0] == pytest.approx(calculated, rel=0.1)


def net_geometry(layout, cell, net):
    """{layer: (area um2, perimeter um)} of net's shapes, poly over diffusion left out as the devices' own gates"""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = {name: extractor.make_layer(layout.layer(*tech.LAYERS[name]), name)
              for name in ("diff", "tap", "poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3",
                           "via3", "met4")}
    active = layers["diff"] - layers["poly"]
    field_poly = layers["poly"] - layers["diff"]
    extractor.register(active, "active")
    extractor.register(field_poly, "field_poly")
    stack = [active, layers["licon"], layers["li"], layers["mcon"], layers["met1"], layers["via"], layers["met2"],
             layers["via2"], layers["met3"], layers["via3"], layers["met4"]]
    for layer in stack + [layers["tap"], layers["poly"], field_poly]:
        extractor.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower, upper)
    for layer in (layers["tap"], layers["poly"]):
        extractor.connect(layer, layers["licon"])
    extractor.connect(layers["poly"], field_poly)
    labels = extractor.make_text_layer(layout.layer(tech.LAYERS["met3"][0], tech.LABEL), "labels")
    extractor.connect(layers["met3"], labels)
    extractor.extract_netlist()
    found = extractor.netlist().circuit_by_name(cell.name).net_by_name(net)
    assert found is not None, f"no net {net} in the drawn {cell.name}"
    shapes = {"poly": field_poly, **{name: layers[name] for name in ("li", "met1", "met2", "met3", "met4")}}
    geometry = {}
    for name, layer in shapes.items():
        region = extractor.shapes_of_net(found, layer, True).merged()
        geometry[name] = (region.area() * 1e-6, region.perimeter() * 1e-3)
    return geometry


def test_ibias_capacitance_against_the_kit_figures(extracted):
    """IBIAS is the bias mirror's input and one long track. The calculation takes each layer's area and perimeter
    capacitance to the substrate and, for the track, the sidewall coupling to the tracks on either side, as
    coefficient * length / (separation + offset). It leaves out the shielding of the fringe by those neighbours,
    which lowers the extracted figure, and the coupling inside the cell, which raises it, so it is held to 30 %."""
    netlist, cell = extracted
    figures = magic_figures()
    geometry = net_geometry(cell.layout, cell.cell, "IBIAS")
    substrate = sum(area * figures["defaultareacap"][name][0] + perimeter * figures["defaultperimeter"][name][0]
                    for name, (area, perimeter) in geometry.items()) * 1e-3
    coefficient, offset = figures["defaultsidewall"]["met3"]
    track = cell.tracks["IBIAS"]
    couplings = {}
    for net, other in cell.tracks.items():
        length = (min(track.right, other.right) - max(track.left, other.left)) / 1000
        separation = max(other.bottom - track.top, track.bottom - other.top) / 1000
        if net != "IBIAS" and length > 0 and 0 < separation < 1:
            couplings[net] = coefficient * length / (separation + offset) * 1e-3
    assert sorted(couplings) == ["CORP", "PCAS"]
    calculated = substrate + sum(couplings.values())
    wiring, _ = capacitance(netlist, "IBIAS", junctions(netlist.devices)[0])
    corp = 1e15 * sum(element.value for element in netlist.capacitors
                      if {budgets.net_of(element.first), budgets.net_of(element.second)} == {"IBIAS", "CORP"})
    print(f"\nIBIAS wiring: {wiring:.1f} fF extracted, {calculated:.1f} fF from the kit's figures "
          f"({substrate:.1f} to the substrate, {couplings['CORP']:.1f} to CORP, {couplings['PCAS']:.1f} to PCAS); "
          f"IBIAS to CORP {corp:.2f} fF extracted")
    assert wiring == pytest.approx(calculated, rel=0.3)
    # CORP faces IBIAS only along the channel, so that coupling is the sidewall figure alone
    assert corp == pytest.approx(couplings["CORP"], rel=0.05)


def test_the_command_prints_every_figure_and_fails_on_a_miss(star_run, monkeypatch, capsys, tmp_path):
    monkeypatch.setattr(budgets, "measure", lambda path, folder: star_run)
    status = budgets.main([str(tmp_path / "iamp.spice"), "--out", str(tmp_path / "out")])
    out, err = capsys.readouterr()
    assert status == 1 and err.strip() == "missed: X sources, CORN legs against XS, " + \
        f"{figure_of(star_run['figures'], 'X sources').value:.3f} mV against 0.3 mV"
    rows = [line for line in out.splitlines() if line.startswith("| ") and not line.startswith("| budget")]
    assert len(rows) == len(star_run["figures"]) == 20
    assert all(line.endswith("| yes |") for line in rows if "X sources" not in line)
    assert "PX, PXO against PXS" in out and "junction parameters of nhv_model and phv_model" in out
    assert (tmp_path / "out" / "budgets.md").read_text().strip() == out.strip()


# every budget of the drawn iamp, one case each, so that a budget once met fails CI when it is missed again
BUDGETS = ([f"{supply} drop at {point}" for supply in budgets.SUPPLIES for point in ("idle", "the peaks")] +
           [f"{mirror} sources, {drive} legs against {sense}" for mirror, drive, sense, _ in budgets.JUDGED_LEGS] +
           [f"{net} drop at the peaks" for net in OUTPUTS] +
           [f"{net} wiring and junction" for net in GATES + LOADS])


@pytest.fixture(scope="module")
def drawn_budgets(extraction, tmp_path_factory):
    result = budgets.measure(extraction, tmp_path_factory.mktemp("drawn_budgets"))
    print("\n" + budgets.report(result))
    return {figure.budget: figure for figure in result["figures"]}


@pytest.mark.parametrize("budget", BUDGETS, ids=[re.sub(r"\W+", "_", budget) for budget in BUDGETS])
def test_drawn_iamp_budget(drawn_budgets, budget):
    assert set(drawn_budgets) == set(BUDGETS)
    figure = drawn_budgets[budget]
    assert figure.met, f"{budget}: {figure.value:.3f} {figure.unit} against {figure.limit:g} {figure.unit}, {figure.where}"
