import math
import os
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
import pytest

from conftest import strict_run

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs" / "transconductor"
CASES = Path(__file__).parent / "cases" / "iamp"
CELLS = ("fvf", "mult4q", "rsense", "iamp")
MODEL = re.compile(r"sky130_fd_pr__([np]fet)_g5v0d10v5", re.I)
PROBES = ("gm", "gmbs", "cgg", "cgd", "cdg", "cdd", "capbd")
OVERLAPS = ("cgso", "cgsl", "cgdo", "cf")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
HIGH = 10e6
RATIO_TOLERANCE = 0.0025


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    w: float
    l: float

    @property
    def probe(self):
        return f"m.xamp.{self.name}.msky130_fd_pr__{self.kind}_g5v0d10v5"


@dataclass
class Group:
    kind: str
    gate: str
    output: str
    units: list = field(default_factory=list)


@dataclass
class Mirror:
    diode: Group
    copies: list


# netlist

def subcircuit(text, cell):
    found = re.search(rf"^\.subckt\s+{cell}\s+(.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I)
    if not found:
        raise ValueError(f"no subcircuit {cell}")
    return found[1].upper().split(), found[2]


def read_devices(text, cell="iamp"):
    """every transistor of one subcircuit; a line that is not one raises"""
    devices = []
    for line in subcircuit(text, cell)[1].splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        model = MODEL.fullmatch(fields[5]) if len(fields) == 8 else None
        sizes = dict(item.lower().split("=", 1) for item in fields[6:] if "=" in item)
        if not fields[0].upper().startswith("X") or not model or sorted(sizes) != ["l", "w"]:
            raise ValueError(f"{cell}: cannot read {line.strip()!r}")
        devices.append(Device(fields[0].lower(), *(net.upper() for net in fields[1:5]), model[1].lower(),
                              float(sizes["w"]), float(sizes["l"])))
    if not devices:
        raise ValueError(f"{cell} holds no transistor")
    return devices


def mirrors(devices):
    """each mirror node with its diode and copies, from the devices on a rail grouped by gate and drain net"""
    cascodes = [device for device in devices if device.source != device.bulk]

    def output(net):
        drains = {device.drain for device in cascodes if device.source == net}
        if len(drains) > 1:
            raise ValueError(f"the cascodes on {net} end on {sorted(drains)}")
        return drains.pop() if drains else net

    groups = {}
    for device in devices:
        if device.source == device.bulk:
            group = groups.setdefault((device.gate, device.drain), Group(device.kind, device.gate, output(device.drain)))
            group.units.append(device)

    by_node = {}
    for group in groups.values():
        by_node.setdefault(group.gate, []).append(group)
    found = {}
    for node, node_groups in by_node.items():
        diodes = [group for group in node_groups if group.output == node]
        if len(diodes) != 1:
            raise ValueError(f"mirror node {node} has {len(diodes)} diodes")
        sizes = {(unit.kind, unit.w, unit.l) for group in node_groups for unit in group.units}
        if len(sizes) != 1:
            raise ValueError(f"mirror node {node} mixes units {sorted(sizes)}")
        found[node] = Mirror(diodes[0], [group for group in node_groups if group is not diodes[0]])
    return found


def solve(nodes, external, transfer=None):
    """Current per unit of every mirror node, and the current that the copies push into every other net.
    external is the current that each diode takes from outside, transfer each node's H(f). A copy of the
    other kind adds to the current of the diode it feeds, one of the same kind takes from it."""
    unknown = set(external) - set(nodes)
    if unknown:
        raise ValueError(f"no mirror node {sorted(unknown)}")
    transfer = transfer or {}
    index = {node: i for i, node in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)), complex)
    forcing = np.array([external.get(node, 0) for node in nodes], complex)

    # diode rows
    for node, mirror in nodes.items():
        matrix[index[node], index[node]] += len(mirror.diode.units)
        for copy in mirror.copies:
            if copy.output in index:
                sign = 1 if copy.kind != nodes[copy.output].diode.kind else -1
                matrix[index[copy.output], index[node]] -= sign * len(copy.units) * transfer.get(node, 1)
    unit = dict(zip(nodes, np.linalg.solve(matrix, forcing)))

    # output legs
    pushed = {}
    for node, mirror in nodes.items():
        for copy in mirror.copies:
            if copy.output not in index:
                sign = 1 if copy.kind == "pfet" else -1
                current = sign * len(copy.units) * transfer.get(node, 1) * unit[node]
                pushed[copy.output] = pushed.get(copy.output, 0) + current
    return unit, pushed


def signal(nodes, transfer=None):
    """per unit of D = (I1 + I3) - (I2 + I4), which the quad drives differentially"""
    return solve(nodes, {"INP": 0.5, "INN": -0.5}, transfer)


def spice_value(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALE[found[2]]


# bench

def deck(bench, devices):
    """The bench with the kit's models and the cells put in. It goes on to the idle quad current and to
    the device probes at the bench's own control setting."""
    models = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    title, body = bench.split("\n", 1)
    if body.count(".endc") != 1:
        raise ValueError("the bench has no single .endc")
    checks = ["* hand checks", "alter vdc dc=0", "op",
              "let quad_a_ua = 1e6 * (i(v1) + i(v3))", "let quad_b_ua = 1e6 * (i(v2) + i(v4))",
              'echo "quad_a_ua = $&quad_a_ua"', 'echo "quad_b_ua = $&quad_b_ua"',
              "alter vdc dc=$control", "op"]

    # device probes
    checks += [f"print {' '.join(f'@{device.probe}[{name}]' for name in PROBES)}" for device in devices]

    # overlap capacitances from each size's model card
    sizes = {(device.kind, device.w, device.l): device for device in devices}
    for device in sizes.values():
        checks += [f'echo "overlap {device.kind} {device.w} {device.l}"',
                   f"showmod {device.probe} : {' '.join(OVERLAPS)}"]

    # models and cells
    cells = [f".include {DESIGNS / cell}.spice" for cell in CELLS]
    text = "\n".join([title, f".lib {models} tt", ".temp 27", ".options seed=1", ".param vdd=5.0", *cells, body])
    return text.replace(".endc", "\n".join(checks) + "\n.endc")


def read_output(stdout):
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}
    probes = {}
    for path, name, value in re.findall(r"^@(\S+)\[(\w+)\] = (\S+)$", stdout, re.M):
        probes.setdefault(path, {})[name] = float(value)
    overlaps = {}
    for kind, w, l, block in re.findall(r"^overlap (\w+) (\S+) (\S+)\n(.*?)(?=^overlap |\Z)", stdout, re.M | re.S):
        values = dict(re.findall(rf"^\s+({'|'.join(OVERLAPS)})\s+(\S+)$", block, re.M))
        if sorted(values) != sorted(OVERLAPS):
            raise ValueError(f"showmod gave {values} for the {kind} {w}/{l}")
        overlaps[kind, float(w), float(l)] = {name: float(value) for name, value in values.items()}
    return figures, probes, overlaps


@pytest.fixture(scope="module")
def circuit():
    devices = read_devices((DESIGNS / "iamp.spice").read_text())
    return devices, mirrors(devices)


@pytest.fixture(scope="module")
def bench(tmp_path_factory, circuit):
    devices, _ = circuit
    text = (DESIGNS / "benches" / "iamp.sp").read_text()
    figures, probes, overlaps = read_output(strict_run(tmp_path_factory.mktemp("iamp_bench"), "iamp", deck(text, devices)))
    wanted = ("idd_ma", "control_v", "gain_drive", "gain_sense", "gain_10meg_ratio", "quad_a_ua", "quad_b_ua")
    missing = [name for name in wanted if name not in figures]
    missing += [device.name for device in devices if sorted(probes.get(device.probe, {})) != sorted(PROBES)]
    assert not missing, f"the run printed nothing for {missing}"
    return {"text": text, "figures": figures, "probes": probes, "overlaps": overlaps}


# parser

def test_parser_counts_a_small_mirror():
    nodes = mirrors(read_devices((CASES / "mirror.spice").read_text()))
    assert sorted(nodes) == ["CAS", "IN"]
    assert len(nodes["IN"].diode.units) == 1
    assert [(copy.output, len(copy.units)) for copy in nodes["IN"].copies] == [("OUT", 3)]
    assert solve(nodes, {"IN": 1.0})[1] == {"OUT": pytest.approx(-3.0)}


@pytest.mark.parametrize("case, message", [
    ("no_diode", "mirror node IN has 0 diodes"), ("no_length", "cannot read"), ("missing_net", "cannot read"),
    ("continued", "cannot read"), ("mixed_units", "mixes units"), ("truncated", "no subcircuit iamp")])
def test_parser_refuses_a_broken_netlist(case, message):
    with pytest.raises(ValueError, match=message):
        mirrors(read_devices((CASES / f"{case}.spice").read_text()))


# gain

def test_gain_against_unit_counts(circuit, bench):
    """drive and sense gain per unit of D from the parsed unit counts, with their sign"""
    _, nodes = circuit
    for node, mirror in nodes.items():
        diode = len(mirror.diode.units)
        copies = ", ".join(f"{len(copy.units)} to {copy.output} ({len(copy.units) / diode:g})" for copy in mirror.copies)
        print(f"{node}: {mirror.diode.kind} diode of {diode}, copies {copies or 'none'}")

    _, pushed = signal(nodes)
    drive = ((pushed["OUTP"] - pushed["OUTN"]) / 2).real
    sense = ((pushed["SNSP"] - pushed["SNSN"]) / 2).real
    figures = bench["figures"]
    print(f"gain_drive: hand {drive:.3f}, bench {figures['gain_drive']:.4f}")
    print(f"gain_sense: hand {sense:.3f}, bench {figures['gain_sense']:.4f}")
    assert figures["gain_drive"] == pytest.approx(drive, rel=0.01)
    assert figures["gain_sense"] == pytest.approx(sense, rel=0.01)


# bandwidth

def drain_gain(device, devices, probes):
    """inverted drain voltage per gate voltage of a device whose drain is a cascode's source"""
    cascodes = [other for other in devices if other.source == device.drain and other.source != other.bulk]
    if not cascodes:
        return 0.0
    copies = [other for other in devices if other.gate == device.gate and other.drain == device.drain]
    driven = sum(probes[copy.probe]["gm"] for copy in copies)
    return driven / sum(probes[cascode.probe]["gm"] + probes[cascode.probe]["gmbs"] for cascode in cascodes)


def node_capacitance(node, devices, bench):
    """Farad on one mirror node. The overlaps are W (cgso + cgsl + cf) on the source side, where V_GS
    accumulates the lightly doped overlap, and W (cgdo + cf) on the drain side, times 1 + drain_gain."""
    probes = bench["probes"]
    total = 0.0
    for device in devices:
        values = probes[device.probe]
        card = bench["overlaps"][device.kind, device.w, device.l]
        source_overlap = device.w * 1e-6 * (card["cgso"] + card["cgsl"] + card["cf"])
        drain_overlap = device.w * 1e-6 * (card["cgdo"] + card["cf"])

        if device.gate == node and device.drain == node:
            total += values["cgg"] + values["cgd"] + values["cdg"] + values["cdd"] + values["capbd"] + source_overlap
        elif device.gate == node:
            gain = drain_gain(device, devices, probes)
            total += values["cgg"] - gain * values["cgd"] + source_overlap + (1 + gain) * drain_overlap
        elif device.drain == node:
            total += values["cdd"] + values["capbd"] + drain_overlap
    return total


def test_bandwidth_against_node_poles(circuit, bench):
    """gain_10meg_ratio from one pole on each mirror node of the signal path"""
    devices, nodes = circuit
    probes = bench["probes"]

    # poles
    units, _ = signal(nodes)
    poles = {}
    for node in (node for node, current in units.items() if abs(current) > 1e-9):
        conductance = sum(probes[unit.probe]["gm"] for unit in nodes[node].diode.units)
        capacitance = node_capacitance(node, devices, bench)
        poles[node] = conductance / (2 * math.pi * capacitance)
        print(f"{node}: gm {conductance * 1e6:.0f} uS, C {capacitance * 1e15:.0f} fF, pole {poles[node] / 1e6:.1f} MHz")

    def ratio(poles):
        transfer = {node: 1 / (1 + 1j * HIGH / pole) for node, pole in poles.items()}
        low, high = signal(nodes)[1], signal(nodes, transfer)[1]
        return abs(high["OUTP"] - high["OUTN"]) / abs(low["OUTP"] - low["OUTN"])

    measured = bench["figures"]["gain_10meg_ratio"]
    predicted = ratio(poles)
    print(f"gain_10meg_ratio: hand {predicted:.4f}, bench {measured:.4f}")

    # Left out: the cascode source nodes, every gds, cgdl, the overlap from NB to X and NA to Y, and wiring,
    # with which the prediction sits 0.0015 above the bench. A factor of 2 in a pole above 100 MHz moves
    # the ratio by less than 0.001, so the tolerance can hold only the poles below 100 MHz to a factor of 2.
    uncaught = []
    for node, pole in poles.items():
        variants = {"x0.5": {**poles, node: pole / 2}, "x2": {**poles, node: pole * 2},
                    "missed": {other: value for other, value in poles.items() if other != node}}
        shifted = {name: ratio(variant) for name, variant in variants.items()}
        print(f"{node}: " + ", ".join(f"{name} {value:.4f}" for name, value in shifted.items()))
        if pole < 10 * HIGH:
            uncaught += [f"{node} {name}" for name, value in shifted.items() if abs(value - measured) <= RATIO_TOLERANCE]
    assert not uncaught, f"the tolerance would pass {uncaught}"
    assert measured == pytest.approx(predicted, abs=RATIO_TOLERANCE)


# supply

def test_supply_against_leg_and_bias_currents(circuit, bench):
    """idd_ma from the unit counts, IBIAS and the idle quad current"""
    _, nodes = circuit
    iamp = (DESIGNS / "iamp.spice").read_text()
    figures = bench["figures"]
    source = re.search(r"^ibias\s+(\S+)\s+(\S+)\s+(\S+)$", bench["text"], re.M)
    assert source and source.group(1, 2) == ("0", "ibias"), "the bench has no ibias source from ground into ibias"
    quad = {"INP": figures["quad_a_ua"] * 1e-6, "INN": figures["quad_b_ua"] * 1e-6}

    # IBIAS comes from ground, so it reaches VDD only through its copies
    currents, _ = solve(nodes, {**quad, "IBIAS": spice_value(source[3])})
    diode = {node: currents[node].real * len(mirror.diode.units) for node, mirror in nodes.items()}

    # bias currents named in the netlist
    each_bias = float(re.search(r"(\d+) uA to each bias diode", iamp)[1]) * 1e-6
    fixed = float(re.search(r"I0 = (\d+) uA", iamp)[1]) * 1e-6
    for copy in nodes["IBIAS"].copies:
        assert diode[copy.output] == pytest.approx(each_bias, rel=1e-9), copy.output
    biases = [node for node, current in signal(nodes)[0].items() if abs(current) < 1e-9]
    for target in ("X", "Y"):
        into = sum(len(copy.units) * currents[node].real for node in biases for copy in nodes[node].copies
                   if copy.output == target)
        assert into == pytest.approx(fixed, rel=1e-9), target

    # hand idd, pfet units only
    supply = {node: currents[node].real * (len(mirror.diode.units) + sum(len(copy.units) for copy in mirror.copies))
              for node, mirror in nodes.items() if mirror.diode.kind == "pfet"}
    hand = 1e3 * sum(supply.values())
    print("".join(f"{node}: {current * 1e6:.1f} uA, " for node, current in supply.items()))
    print(f"quad {sum(quad.values()) * 1e6:.1f} uA; idd_ma: hand {hand:.4f}, bench {figures['idd_ma']:.4f}")
    # 0.5 % also catches one 20 uA bias diode doubled, which is 0.85 % of the total
    assert figures["idd_ma"] == pytest.approx(hand, rel=0.005)
