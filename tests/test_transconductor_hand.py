import math
import re
from dataclasses import dataclass
from pathlib import Path

import pytest

from sizing.bench import chosen_corners, model_header
from conftest import strict_run

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs" / "transconductor"
BENCH = DESIGNS / "benches" / "ac.sp"
CASES = Path(__file__).parent / "cases" / "transconductor"
CELLS = ("fvf", "mult4q", "iamp", "cmfb", "rsense", "transconductor")
CORNER = "tt_27C"
MOS = re.compile(r"sky130_fd_pr__([np]fet)_g5v0d10v5", re.I)
RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_\w+", re.I)
PROBES = ("id", "gm", "gmbs", "gds", "cgg", "cgs", "cdd", "capbd", "cgso", "cgdo")
# the kit's res_high_po is a head resistor and a body resistor in series
SEGMENT_PARTS = ("rhead", "rbody")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
RAILS = ("vdd", "0")
BIAS_PORTS = ("vbp", "vbn")
QUAD_PORTS = ("i1", "i2", "i3", "i4")
# iamp's drive gain per unit of (I1 + I3) - (I2 + I4), held to the unit counts by the iamp hand checks
IAMP_GAIN = 10
STEP = 0.02
GM_TOLERANCE = 0.05
ZOUT_TOLERANCE = 0.20
FREQUENCIES = {"zout_10k_kohm": 10e3, "zout_1meg_kohm": 1e6}
IDLE_LIMIT_MV = 50


@dataclass(frozen=True)
class Device:
    path: str
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    w: float
    l: float

    @property
    def probe(self):
        return f"m.{self.path}.msky130_fd_pr__{self.kind}_g5v0d10v5"


@dataclass(frozen=True)
class Resistor:
    path: str
    first: str
    second: str

    @property
    def probes(self):
        return [f"r.{self.path}.x0.{part}" for part in SEGMENT_PARTS]


# netlist

def spice_value(text):
    found = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumk]?)", text.lower())
    if not found:
        raise ValueError(f"cannot read the value {text!r}")
    return float(found[1]) * SCALE[found[2]]


def read_cells(*texts):
    """{name: (ports, lines)} of every subcircuit in the texts"""
    cells = {}
    for text in texts:
        for found in re.finditer(r"^\.subckt\s+(\S+)[ \t]+(.*?)\n(.*?)^\.ends", text, re.S | re.M | re.I):
            cells[found[1].lower()] = (found[2].lower().split(), found[3].splitlines())
    return cells


def instance_lines(cells, cell):
    """(name, nets, model, sizes) of every instance line of one subcircuit; any other line raises"""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    found = []
    for line in cells[cell][1]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        nodes = [item for item in fields if "=" not in item]
        if not fields[0].upper().startswith("X") or fields[:len(nodes)] != nodes or len(nodes) < 3:
            raise ValueError(f"{cell}: cannot read {line.strip()!r}")
        sizes = dict(item.lower().split("=", 1) for item in fields[len(nodes):])
        found.append((nodes[0].lower(), [node.lower() for node in nodes[1:-1]], nodes[-1].lower(), sizes, line.strip()))
    return found


def flatten(cells, cell, nets, prefix):
    """devices and resistor segments of one instance, every net and path named as ngspice names it"""
    if cell not in cells:
        raise ValueError(f"no subcircuit {cell}")
    ports = cells[cell][0]
    if len(nets) != len(ports):
        raise ValueError(f"{prefix}: {len(nets)} nets for the {len(ports)} ports of {cell}")
    names = dict(zip(ports, nets))

    def net(name):
        return "0" if name == "0" else names.get(name, f"{prefix}.{name}")

    devices, resistors = [], []
    for name, nodes, model, sizes, line in instance_lines(cells, cell):
        path = f"{prefix}.{name}"
        mos = MOS.fullmatch(model)
        if mos and len(nodes) == 4 and sorted(sizes) == ["l", "w"]:
            devices.append(Device(path, *map(net, nodes), mos[1], spice_value(sizes["w"]), spice_value(sizes["l"])))
        elif RESISTOR.fullmatch(model) and len(nodes) == 3 and sorted(sizes) == ["l"]:
            resistors.append(Resistor(path, net(nodes[0]), net(nodes[1])))
        elif model in cells and not sizes:
            inner = flatten(cells, model, [net(node) for node in nodes], path)
            devices += inner[0]
            resistors += inner[1]
        else:
            raise ValueError(f"{cell}: cannot read {line!r}")
    return devices, resistors


def ports_of(cells, parent, child, parent_nets, prefix):
    """{port of child: net} for the one instance of child in parent"""
    ports = cells[parent][0]
    names = dict(zip(ports, parent_nets))
    found = [nodes for _, nodes, model, _, _ in instance_lines(cells, parent) if model == child]
    if len(found) != 1:
        raise ValueError(f"{parent} holds {len(found)} instances of {child}")
    return {port: names.get(node, f"{prefix}.{node}") for port, node in zip(cells[child][0], found[0])}


def read_bench(text):
    """the bench's nets on the transconductor's ports, and the current into IBIAS"""
    instance = re.search(r"^xdut\s+(.*?)\s+transconductor\s*$", text, re.M | re.I)
    source = re.search(r"^ibias\s+0\s+ibias\s+(\S+)\s*$", text, re.M | re.I)
    if not instance or not source:
        raise ValueError("the bench has no xdut transconductor line or no ibias source from ground into ibias")
    return instance[1].lower().split(), spice_value(source[1])


# bias mirrors

def diodes(devices, net):
    return [device for device in devices if device.gate == device.drain == net and device.source in RAILS]


def ratio(copy, devices):
    """current of one copy per amp of the diodes on its gate, from W/L"""
    diode = diodes(devices, copy.gate)
    if not diode:
        raise ValueError(f"{copy.path}: no diode on {copy.gate}")
    return (copy.w / copy.l) / sum(unit.w / unit.l for unit in diode)


def diode_current(devices, net, external):
    """Current in the diodes on one net: what the bench puts in, plus what each copy of another
    mirror node draws through them."""
    diode = diodes(devices, net)
    kinds = {unit.kind for unit in diode}
    if len(kinds) != 1:
        raise ValueError(f"{net} has {len(diode)} diodes of kinds {sorted(kinds)}")
    current = external.get(net, 0.0)
    for device in devices:
        if device.drain != net or device in diode:
            continue
        if device.source not in RAILS or device.kind in kinds:
            raise ValueError(f"{device.path} on {net} is not a copy of the other kind")
        current += diode_current(devices, device.gate, external) * ratio(device, devices)
    return current


# small signal

def mixed_derivative(differences, step):
    """d2D / dV_AC dV_DC from D at (+,+), (+,-), (-,+) and (-,-) steps"""
    if set(differences) != {"++", "+-", "-+", "--"}:
        raise ValueError(f"four points are needed, not {sorted(differences)}")
    return (differences["++"] - differences["+-"] - differences["-+"] + differences["--"]) / (4 * step * step)


def node_conductance(net, devices, probes, skip=()):
    """siemens to AC ground on one net from the drains on it, a cascode counted with its whole stack"""
    total, stacks = 0.0, {}
    for device in devices:
        if device in skip or net not in (device.drain, device.source):
            continue
        if device.source == net or device.gate == net:
            raise ValueError(f"{device.path} is neither a drain on {net} nor a cascode above it")
        if device.source in RAILS:
            total += probes[device.probe]["gds"]
        else:
            stacks.setdefault((device.source, device.kind), []).append(device)
    return total + sum(1 / drain_resistance(stack, devices, probes) for stack in stacks.values())


def drain_resistance(cascodes, devices, probes):
    """r_o (1 + (g_m + g_mbs) r_s) + r_s of parallel cascodes on one source net, r_s from that net"""
    sources = {device.source for device in cascodes}
    if len(sources) != 1:
        raise ValueError(f"the cascodes sit on {sorted(sources)}")
    below = 1 / node_conductance(sources.pop(), devices, probes, skip=cascodes)
    output = sum(probes[device.probe]["gds"] for device in cascodes)
    gain = sum(probes[device.probe]["gm"] + probes[device.probe]["gmbs"] for device in cascodes)
    return (1 + gain * below) / output + below


def mirror_unit(cascode, devices):
    """the first device of the cascode's kind from its source to the rail"""
    for device in devices:
        if device.drain == cascode.source and device.source in RAILS and device.kind == cascode.kind:
            return device
    raise ValueError(f"no mirror unit under {cascode.path}")


def unit_leg_resistance(cascodes, devices, probes):
    """the same from one cascode unit over one mirror unit, divided by the unit count"""
    upper, lower = probes[cascodes[0].probe], probes[mirror_unit(cascodes[0], devices).probe]
    below = 1 / lower["gds"]
    return ((1 + (upper["gm"] + upper["gmbs"]) * below) / upper["gds"] + below) / len(cascodes)


def chain_resistance(resistors, start, end, resistance):
    """ohms of the resistor segments in series from start to end"""
    total, net, used = 0.0, start, set()
    while net != end:
        onward = [segment for segment in resistors if segment not in used and net in (segment.first, segment.second)]
        if len(onward) != 1:
            raise ValueError(f"{len(onward)} resistor segments go on from {net}")
        segment = onward[0]
        used.add(segment)
        total += resistance[segment.path]
        net = segment.second if net == segment.first else segment.first
    return total


def follower_gain(followers, twins, devices, resistors, probes, resistance):
    """Source voltage per gate voltage of the followers on one output. The divider between the two
    follower sources holds its midpoint still for a differential output, so half of it loads each side."""
    sources = {device.source for device in followers}
    twin_sources = {device.source for device in twins}
    if len(sources) != 1 or len(twin_sources) != 1:
        raise ValueError(f"the followers sit on {sorted(sources)} and {sorted(twin_sources)}")
    source = sources.pop()
    chain = chain_resistance(resistors, source, twin_sources.pop(), resistance)
    load = node_conductance(source, devices, probes, skip=followers) + 2 / chain
    gm = sum(probes[device.probe]["gm"] for device in followers)
    return gm / (gm + sum(probes[device.probe]["gmbs"] + probes[device.probe]["gds"] for device in followers) + load)


def output_capacitance(net, twin, devices, resistors, probes, resistance):
    """Farad on one output per part: cascode drains, follower gates and accumulation capacitors. The
    follower's gate-source part is cut by its gain; a capacitor's far plate is still when the twin
    output's capacitor shares it. The instance cgso and cgdo already hold cf and the bias-dependent
    overlap at the operating point."""
    parts = {"cascode drains": 0.0, "follower gates": 0.0, "capacitors": 0.0}
    followers = [device for device in devices if device.gate == net and device.drain in RAILS]
    capacitors = [device for device in devices if device.gate == net and device.drain == device.source == device.bulk]
    for device in devices:
        if device.source == net:
            raise ValueError(f"{device.path} has its source on {net}")
        values = probes.get(device.probe, {})
        if device.drain == net:
            parts["cascode drains"] += values["cdd"] + values["capbd"] + values["cgdo"]
        elif device in capacitors:
            if not any(other.gate == twin and other.drain == device.drain for other in devices):
                raise ValueError(f"{device.path}: nothing on {twin} shares its plate {device.drain}")
            parts["capacitors"] += values["cgg"] + values["cgso"] + values["cgdo"]
        elif device.gate == net and device not in followers:
            raise ValueError(f"{device.path} has its gate on {net}, neither a follower nor a capacitor")
    if followers:
        twins = [device for device in devices if device.gate == twin and device.drain in RAILS]
        gain = follower_gain(followers, twins, devices, resistors, probes, resistance)
        for device in followers:
            values = probes[device.probe]
            parts["follower gates"] += values["cgg"] + gain * values["cgs"] + values["cgdo"] + (1 - gain) * values["cgso"]
    return parts


def differential_impedance(pfet, nfet, capacitance, frequency):
    """ohms between the outputs, twice one side's R_p || R_n || 1/(jwC)"""
    return 2 / abs(1 / pfet + 1 / nfet + 2j * math.pi * frequency * capacitance)


def agrees(measured, hand, tolerance):
    return abs(measured / hand - 1) <= tolerance


def idle_offset_holds(offset_mv):
    return abs(offset_mv) <= IDLE_LIMIT_MV


# runs

def corner_header():
    _, process, temp, passives = chosen_corners([CORNER])[0]
    return [model_header(process, passives), f".temp {temp}", ".options seed=1", ".param vdd=5.0"]


def read_output(stdout):
    """echoed figures, and printed vectors as {path: {name: value}} with a node voltage under v"""
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}
    probes = {}
    for path, name, value in re.findall(r"^@(\S+)\[(\w+)\] = (\S+)$", stdout, re.M):
        probes.setdefault(path, {})[name] = float(value)
    for node, value in re.findall(r"^v\((\S+)\) = (\S+)$", stdout, re.M):
        probes.setdefault(node, {})["v"] = float(value)
    return figures, probes


def require(table, names, what):
    missing = [name for name in names if name not in table]
    if missing:
        raise ValueError(f"{what}: nothing for {missing}")


def bench_deck(text, devices, resistors, nodes):
    """the ac bench with the models and cells put in, going on to the operating point of the zout runs
    with every device and resistor probed"""
    title, body = text.split("\n", 1)
    if body.count(".endc") != 1:
        raise ValueError("the bench has no single .endc")
    checks = ["* hand checks at the operating point of the zout runs", "alter vdc dc=$control", "alter vac dc=0", "op",
              f"print {' '.join(f'v({node})' for node in nodes)}"]
    checks += [f"print {' '.join(f'@{device.probe}[{name}]' for name in PROBES)}" for device in devices]
    checks += [f"print {' '.join(f'@{probe}[resistance]' for probe in segment.probes)}" for segment in resistors]
    cells = [f".include {DESIGNS / cell}.spice" for cell in CELLS]
    return "\n".join([title, *corner_header(), *cells, body.replace(".endc", "\n".join(checks) + "\n.endc")])


def multiplier_deck(ports, bias, drains, currents, copies):
    """mult4q alone: the top's fvf bias diodes on ideal currents, the quad drains held at the top's input
    diodes, and D at the four corners of a small step about the origin"""
    lines = ["mult4q gain at the top's bias", *corner_header(),
             "* tight tolerances, so that solver error stays far below D at a 20 mV step",
             ".options reltol=1e-6 abstol=1e-15 vntol=1e-9",
             *(f".include {DESIGNS / cell}.spice" for cell in ("fvf", "mult4q")),
             "vdd vdd 0 {vdd}", "vref vref 0 2.5",
             "vac ac_diff 0 0", "vdc dc_diff 0 0",
             "eacp vacp vref ac_diff 0 0.5", "eacn vacn vref ac_diff 0 -0.5",
             "edcp vdcp vref dc_diff 0 0.5", "edcn vdcn vref dc_diff 0 -0.5"]
    for port, units in bias.items():
        for index, unit in enumerate(units, 1):
            lines.append(f"x{port}_diode{index} {port} {port} {unit.source} {unit.bulk} "
                         f"sky130_fd_pr__{unit.kind}_g5v0d10v5 w={unit.w:g} l={unit.l:g}")
        lines.append(f"i{port} {port} 0 {currents[port]:.6g}" if units[0].kind == "pfet"
                     else f"i{port} vdd {port} {currents[port]:.6g}")
    lines += [f"v{port} {port} 0 {voltage!r}" for port, voltage in drains.items()]
    lines.append(f"xmult {' '.join('0' if port == 'vss' else port for port in ports)} mult4q")

    lines += [".control", "set num_threads=1"]
    for label in ("++", "+-", "-+", "--"):
        name = label.replace("+", "p").replace("-", "n")
        ac, dc = (STEP if sign == "+" else -STEP for sign in label)
        lines += [f"alter vac dc={ac:g}", f"alter vdc dc={dc:g}", "op",
                  "let difference = i(vi2) + i(vi4) - i(vi1) - i(vi3)", f'echo "difference_{name} = $&difference"']
    lines += ["alter vac dc=0", "alter vdc dc=0", "op",
              "print " + " ".join(f"@{copy.probe.replace('m.xdut.', 'm.', 1)}[id]" for copy in copies), ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def circuit():
    bench = BENCH.read_text()
    nets, ibias = read_bench(bench)
    cells = read_cells(*((DESIGNS / f"{cell}.spice").read_text() for cell in CELLS))
    devices, resistors = flatten(cells, "transconductor", nets, "xdut")
    top = dict(zip(cells["transconductor"][0], nets))
    multiplier = ports_of(cells, "transconductor", "mult4q", nets, "xdut")
    return {"bench": bench, "cells": cells, "devices": devices, "resistors": resistors, "ibias": ibias,
            "top": top, "multiplier": multiplier}


@pytest.fixture(scope="module")
def bench(tmp_path_factory, circuit):
    """The ac bench's own deck, run here rather than through signoff so that its figures and the device
    values come from one run."""
    top, multiplier = circuit["top"], circuit["multiplier"]
    nodes = [multiplier[port] for port in QUAD_PORTS] + [top["outp"], top["outn"]]
    deck = bench_deck(circuit["bench"], circuit["devices"], circuit["resistors"], nodes)
    figures, probes = read_output(strict_run(tmp_path_factory.mktemp("ac"), "ac", deck))
    require(figures, ("control_v", "gm_1k_ma_per_v", "zout_10k_kohm", "zout_1meg_kohm", "vout_idle_mv"), "the ac run")
    require(probes, nodes, "the ac run")
    for device in circuit["devices"]:
        require(probes.get(device.probe, {}), PROBES, device.path)
    for segment in circuit["resistors"]:
        require(probes, segment.probes, segment.path)
    resistance = {segment.path: sum(probes[probe]["resistance"] for probe in segment.probes)
                  for segment in circuit["resistors"]}
    return {"figures": figures, "probes": probes, "resistance": resistance}


# parser

def small_block(name="block", nets=("a", "out", "vdd", "0")):
    cells = read_cells((CASES / f"{name}.spice").read_text())
    return flatten(cells, "top", list(nets), "xdut")


def test_parser_flattens_a_small_block():
    devices, resistors = small_block()
    assert [(device.path, device.drain, device.gate, device.source, device.kind) for device in devices] == [
        ("xdut.xleg.xm", "xdut.mid", "a", "0", "nfet"),
        ("xdut.xleg.xc", "out", "xdut.xleg.cas", "xdut.mid", "nfet"),
        ("xdut.xleg.xb", "xdut.xleg.cas", "xdut.xleg.cas", "0", "nfet"),
        ("xdut.xp", "out", "xdut.pbias", "vdd", "pfet")]
    assert [device.w for device in devices] == [10, 10, 1.2, 20]
    assert resistors == [Resistor("xdut.xr1", "out", "xdut.half"), Resistor("xdut.xr2", "xdut.half", "a")]


@pytest.mark.parametrize("case, message", [
    ("continued", "cannot read"), ("no_length", "cannot read"), ("unknown_cell", "cannot read"),
    ("port_count", "3 nets for the 4 ports of leg"), ("truncated", "no subcircuit top"), ("element", "cannot read")])
def test_parser_refuses_a_broken_netlist(case, message):
    with pytest.raises(ValueError, match=message):
        small_block(case)


def test_bias_chain_of_a_small_case():
    devices = small_block("bias")[0]
    assert diode_current(devices, "xdut.pb", {"a": 20e-6}) == pytest.approx(30e-6)
    assert diode_current(devices, "xdut.nb", {"a": 20e-6}) == pytest.approx(7.5e-6)
    with pytest.raises(ValueError, match="is not a copy of the other kind"):
        diode_current(devices, "xdut.same", {"a": 20e-6})
    with pytest.raises(ValueError, match="0 diodes"):
        diode_current(devices, "out", {"a": 20e-6})


# hand formulas

def test_mixed_derivative_of_a_known_surface():
    def surface(ac, dc):
        return 3e-4 * ac * dc + 1e-3 * ac + 2e-3 * dc * dc
    points = {f"{'+' if ac > 0 else '-'}{'+' if dc > 0 else '-'}": surface(ac, dc)
              for ac in (STEP, -STEP) for dc in (STEP, -STEP)}
    assert mixed_derivative(points, STEP) == pytest.approx(3e-4)
    del points["--"]
    with pytest.raises(ValueError, match="four points"):
        mixed_derivative(points, STEP)


def test_drain_resistance_of_a_cascoded_leg():
    devices = small_block()[0]
    probes = {device.probe: {"gds": 1e-6, "gm": 1e-4, "gmbs": 2e-5} for device in devices}
    mirror, cascode = devices[0], devices[1]
    assert drain_resistance([cascode], devices, probes) == pytest.approx(1e6 * (1 + 1.2e-4 * 1e6) + 1e6)
    assert unit_leg_resistance([cascode], devices, probes) == pytest.approx(drain_resistance([cascode], devices, probes))
    probes[mirror.probe]["gds"] = 2e-6
    assert drain_resistance([cascode], devices, probes) == pytest.approx(1e6 * (1 + 1.2e-4 * 5e5) + 5e5)


def test_chain_resistance_refuses_a_branch():
    resistors = [Resistor("r1", "a", "b"), Resistor("r2", "b", "c"), Resistor("r3", "b", "d")]
    resistance = {"r1": 1.0, "r2": 2.0, "r3": 4.0}
    assert chain_resistance(resistors[:2], "a", "c", resistance) == 3.0
    with pytest.raises(ValueError, match="2 resistor segments go on from b"):
        chain_resistance(resistors, "a", "c", resistance)


def test_output_capacitance_of_a_small_case():
    devices, resistors = small_block("output", ("outp", "outn", "vdd", "0"))
    values = {"xl": {"cdd": 1e-15, "capbd": 2e-15, "cgdo": 3e-15, "gds": 1e-6},
              "xf": {"gm": 1e-4, "gmbs": 2e-5, "gds": 1e-6, "cgg": 40e-15, "cgs": -30e-15, "cgdo": 2e-15, "cgso": 4e-15},
              "xs": {"gds": 4e-6},
              "xc": {"cgg": 500e-15, "cgso": 5e-15, "cgdo": 5e-15}}
    probes = {device.probe: values[device.path.split(".")[1][:2]] for device in devices}
    resistance = {"xdut.xr1": 1e4, "xdut.xr2": 1e4}

    # follower gain 1e-4 / (1e-4 + 2e-5 + 1e-6 + 4e-6 + 2 / 2e4)
    gain = 1e-4 / 2.25e-4
    parts = output_capacitance("outp", "outn", devices, resistors, probes, resistance)
    assert parts == pytest.approx({"cascode drains": 6e-15, "follower gates": (40 - 30 * gain + 2 + 4 * (1 - gain)) * 1e-15,
                                   "capacitors": 510e-15})

    alone = [device for device in devices if device.path != "xdut.xcn"]
    with pytest.raises(ValueError, match="nothing on outn shares its plate"):
        output_capacitance("outp", "outn", alone, resistors, probes, resistance)
    sourced = devices + [Device("xdut.xbad", "vdd", "pb", "outp", "vdd", "pfet", 20, 1)]
    with pytest.raises(ValueError, match="has its source on outp"):
        output_capacitance("outp", "outn", sourced, resistors, probes, resistance)


@pytest.mark.parametrize("measured, hand, tolerance, expected", [
    (1.049, 1.0, 0.05, True), (1.051, 1.0, 0.05, False), (0.951, 1.0, 0.05, True), (0.949, 1.0, 0.05, False),
    (1.0, 1.051, 0.05, True), (1.0, 1.06, 0.05, False)])
def test_agreement_just_inside_and_past_the_tolerance(measured, hand, tolerance, expected):
    assert agrees(measured, hand, tolerance) is expected


@pytest.mark.parametrize("offset, expected", [(49.9, True), (50.1, False), (-49.9, True), (-50.1, False)])
def test_idle_offset_just_inside_and_past_the_limit(offset, expected):
    assert idle_offset_holds(offset) is expected


def test_output_reader_refuses_a_garbled_value():
    with pytest.raises(ValueError):
        read_output((CASES / "garbled.log").read_text())
    figures, probes = read_output((CASES / "missing.log").read_text())
    with pytest.raises(ValueError, match="zout_1meg_kohm"):
        require(figures, ("zout_10k_kohm", "zout_1meg_kohm"), "the ac run")


# C2: transconductance into the load

def test_gm_against_mult4q_gain(tmp_path, circuit, bench):
    """gm_1k_ma_per_v against iamp's gain times V_DC times the mixed derivative of mult4q alone"""
    devices, multiplier = circuit["devices"], circuit["multiplier"]
    probes, figures = bench["probes"], bench["figures"]
    external = {circuit["top"]["ibias"]: circuit["ibias"]}

    # fvf bias as the top makes it
    bias = {port: diodes(devices, multiplier[port]) for port in BIAS_PORTS}
    currents = {port: diode_current(devices, multiplier[port], external) for port in BIAS_PORTS}
    copies = [device for device in devices for port in BIAS_PORTS
              if device.gate == multiplier[port] and device not in bias[port]]
    for port in BIAS_PORTS:
        each = sorted({round(currents[port] * ratio(copy, devices) * 1e6, 3) for copy in copies
                       if copy.gate == multiplier[port]})
        in_top = sorted({round(abs(probes[copy.probe]["id"]) * 1e6, 2) for copy in copies if copy.gate == multiplier[port]})
        print(f"{port}: {currents[port] * 1e6:.2f} uA into the diode, {each} uA a copy from W/L, {in_top} uA in the top")

    # quad drains at the top's input diodes
    drains = {port: probes[multiplier[port]]["v"] for port in QUAD_PORTS}
    print("quad drains: " + ", ".join(f"{port} {multiplier[port]} {voltage:.4f} V" for port, voltage in drains.items()))

    deck = multiplier_deck(circuit["cells"]["mult4q"][0], bias, drains, currents, copies)
    stdout = strict_run(tmp_path, "mult4q", deck)
    figures_alone, probes_alone = read_output(stdout)
    names = {label: f"difference_{label.replace('+', 'p').replace('-', 'n')}" for label in ("++", "+-", "-+", "--")}
    require(figures_alone, names.values(), "the mult4q run")
    currents_alone = sorted({round(abs(values["id"]) * 1e6, 2) for values in probes_alone.values()})
    print(f"fvf sources and level shifts in the mult4q run: {currents_alone} uA")

    gain = mixed_derivative({label: figures_alone[name] for label, name in names.items()}, STEP)
    control = figures["control_v"]
    hand = IAMP_GAIN * gain * control * 1e3
    measured = figures["gm_1k_ma_per_v"]
    print(f"mult4q gain {gain * 1e6:.2f} uA/V^2 at a {STEP * 1e3:.0f} mV step, V_DC {control:.5f} V")
    print(f"gm_1k_ma_per_v: hand {hand:.4f}, bench {measured:.4f} ({100 * (measured / hand - 1):+.2f} %)")
    assert agrees(measured, hand, GM_TOLERANCE)


# R3: output impedance

def test_zout_against_legs_and_capacitance(circuit, bench):
    """zout_10k_kohm and zout_1meg_kohm against 2 (R_p || R_n || 1/wC) at the operating point of the zout runs"""
    devices, resistors, top = circuit["devices"], circuit["resistors"], circuit["top"]
    probes, figures = bench["probes"], bench["figures"]
    output, twin = top["outp"], top["outn"]

    # legs
    legs = {}
    for kind in ("pfet", "nfet"):
        cascodes = [device for device in devices if device.drain == output and device.kind == kind]
        legs[kind] = drain_resistance(cascodes, devices, probes)
        alone = unit_leg_resistance(cascodes, devices, probes)
        upper, lower = probes[cascodes[0].probe], probes[mirror_unit(cascodes[0], devices).probe]
        print(f"{kind} units: cascode gm {upper['gm'] * 1e6:.1f} uS, gmbs {upper['gmbs'] * 1e6:.1f} uS, "
              f"gds {upper['gds'] * 1e9:.1f} nS; mirror gds {lower['gds'] * 1e9:.1f} nS")
        print(f"{kind} leg: {len(cascodes)} cascodes, {legs[kind] / 1e6:.3f} Mohm with everything on their "
              f"sources, {alone / 1e6:.3f} Mohm from one cascode and one mirror unit")

    # capacitance
    parts = output_capacitance(output, twin, devices, resistors, probes, bench["resistance"])
    capacitance = sum(parts.values())
    print(", ".join(f"{name} {value * 1e15:.1f} fF" for name, value in parts.items()) + f"; C {capacitance * 1e15:.1f} fF")

    hand = {name: differential_impedance(legs["pfet"], legs["nfet"], capacitance, frequency) / 1e3
            for name, frequency in FREQUENCIES.items()}
    for name in FREQUENCIES:
        print(f"{name}: hand {hand[name]:.1f}, bench {figures[name]:.1f} ({100 * (figures[name] / hand[name] - 1):+.1f} %)")

    # Each part halved or doubled. The legs together and C must each leave the tolerance at one frequency
    # at least; a single leg need not, since the nfet leg sits far above the pfet leg.
    uncaught = []
    for part, scaled in (("pfet leg", ("pfet",)), ("nfet leg", ("nfet",)), ("both legs", ("pfet", "nfet")),
                         ("C", ("capacitance",))):
        for factor in (0.5, 2):
            values = {"pfet": legs["pfet"], "nfet": legs["nfet"], "capacitance": capacitance}
            values.update({name: values[name] * factor for name in scaled})
            shifted = {name: differential_impedance(values["pfet"], values["nfet"], values["capacitance"], frequency) / 1e3
                       for name, frequency in FREQUENCIES.items()}
            print(f"{part} x{factor:g}: " + ", ".join(f"{name} {value:.1f}" for name, value in shifted.items()))
            if part in ("both legs", "C") and all(agrees(figures[name], shifted[name], ZOUT_TOLERANCE) for name in FREQUENCIES):
                uncaught.append(f"{part} x{factor:g}")
    assert not uncaught, f"the tolerance would pass {uncaught}"
    missed = [name for name in FREQUENCIES if not agrees(figures[name], hand[name], ZOUT_TOLERANCE)]
    assert not missed, f"{missed} outside {ZOUT_TOLERANCE:.0%} of the hand figure"


def test_idle_output_offset(bench):
    """V(OUTP) - V(OUTN) at idle, which the zout runs need small"""
    offset = bench["figures"]["vout_idle_mv"]
    print(f"vout_idle_mv: {offset:.3g} mV")
    assert idle_offset_holds(offset)
