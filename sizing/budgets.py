import argparse
import math
import re
import statistics
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .analysis import StudyError, read_figures
from .bench import DESIGNS, LOAD_TOLERANCE, VDD, Run, bench_circuit, design_point, execute, model_header, models
from .headroom import bench_nodes, subcircuit

CELL = "iamp"
TEMPERATURE = 27
PEAK_MA = 0.5
# V_AC is held at plus and minus its peak, and V_DC is scaled from the 1 mA p-p setting of the schematic until the
# load current is 0.5 mA at the positive peak
ITERATIONS = 4
CONTROL = 0.32
POINTS = (("idle", 0), ("up", 1), ("down", -1))
PEAKS = ("up", "down")

SUPPLIES = ("VDD", "VSS")
SUPPLY_LIMITS = {"idle": 5.0, "peak": 10.0}
LEG_LIMIT = 0.3
# mirror, drive drain net, sense drain net and the supply of their sources
JUDGED_LEGS = (("X", "CORN", "XS", "VSS"), ("Y", "CORP", "YS", "VSS"))
SHOWN_LEGS = (("PX", "PXO", "PXS", "VDD"), ("PY", "PYO", "PYS", "VDD"))
OUTPUTS = ("OUTP", "OUTN", "SNSP", "SNSN")
OUTPUT_LIMIT = 30.0
GATES = ("INP", "INN", "X", "Y", "NA", "NB", "PX", "PY")
GATE_LIMIT = 100.0
LOADS = ("OUTP", "OUTN")
LOAD_LIMIT = 300.0

MODEL = re.compile(r"sky130_fd_pr__[np]fet_g5v0d10v5", re.I)
PASSIVE = re.compile(r"sky130_fd_pr__res_high_po_\w+", re.I)
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?[a-z]*", re.I)
# area, sidewall and gate-edge junction capacitance of the source and of the drain, which BSIM4 gives the
# source's values unless the model sets its own
JUNCTION = {"s": ("cjs", "cjsws", "cjswgs"), "d": ("cjd", "cjswd", "cjswgd")}


def number(text):
    """a SPICE number such as 2.5, 1e-15, 4.7k or 1m"""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise ValueError(text)
    value = float(found[1])
    return value * SUFFIXES[found[2].lower()] if found[2] else value


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    parameters: dict = field(hash=False)

    def diffusions(self):
        return (("d", self.drain), ("s", self.source))


@dataclass(frozen=True)
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass
class Netlist:
    ports: list
    devices: list
    resistors: list
    capacitors: list
    passives: list = field(default_factory=list)

    def pieces(self, net):
        """every node of the netlist on net, the port itself and its pieces NET__*"""
        nodes = {node for device in self.devices for node in (device.drain, device.gate, device.source, device.body)}
        nodes |= {node for element in self.resistors + self.capacitors for node in (element.first, element.second)}
        nodes |= {node for passive in self.passives for node in passive}
        nodes |= set(self.ports)
        found = {node for node in nodes if on_net(node, net)}
        if not found:
            raise StudyError(f"the netlist has no net {net}")
        return found


def net_of(node):
    return node.split("__", 1)[0].upper()


def on_net(node, net):
    return net_of(node) == net.upper()


def read_netlist(path, cell=CELL):
    """ports, devices, resistors and capacitors of one subcircuit of an extracted netlist"""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}") from None
    lines = re.sub(r"[ \t]*=[ \t]*", "=", re.sub(r"\n\+", " ", text)).splitlines()
    start = next((index for index, line in enumerate(lines)
                  if [word.lower() for word in line.split()[:2]] == [".subckt", cell.lower()]), None)
    if start is None:
        raise StudyError(f"{path}: no subcircuit {cell}")
    netlist = Netlist(lines[start].split()[2:], [], [], [])
    for line_number, line in enumerate(lines[start + 1:], start=start + 2):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".ends":
            break
        try:
            _read_line(netlist, fields)
        except ValueError:
            raise StudyError(f"{path}:{line_number}: cannot read {line.strip()}") from None
    else:
        raise StudyError(f"{path}: the subcircuit {cell} has no .ends")
    if not netlist.devices:
        raise StudyError(f"{path}: the subcircuit {cell} holds no device")
    return netlist


def _read_line(netlist, fields):
    kind = fields[0][0].upper()
    if kind == "X":
        positional = [word for word in fields if "=" not in word]
        # the kit's poly resistors, whose own model holds their capacitance, give only their nodes
        if len(positional) == 5 and PASSIVE.fullmatch(positional[4]):
            netlist.passives.append(tuple(positional[1:4]))
            return
        if len(positional) != 6 or not MODEL.fullmatch(positional[5]):
            raise ValueError
        parameters = {}
        for word in fields[6:]:
            name, _, value = word.partition("=")
            parameters[name.lower()] = number(value)
        netlist.devices.append(Device(*positional[:5], positional[5].lower(), parameters))
    elif kind in "RC" and len(fields) == 4:
        element = Element(fields[0], fields[1], fields[2], number(fields[3]))
        (netlist.resistors if kind == "R" else netlist.capacitors).append(element)
    else:
        raise ValueError


# probes

@dataclass(frozen=True)
class Probe:
    device: str
    node: str
    net: str
    other: str = ""

    def place(self):
        return f"{self.device} ({self.node}, other terminal on {self.other})"


def supply_sources(netlist, supply):
    """the terminal on supply of every device with exactly one of drain and source on it; dummies with both
    carry no current"""
    netlist.pieces(supply)
    found = []
    for device in netlist.devices:
        sides = [node for _, node in device.diffusions() if on_net(node, supply)]
        if len(sides) == 1:
            other = device.source if sides[0] == device.drain else device.drain
            found.append(Probe(device.name, sides[0], supply.upper(), net_of(other)))
    if not found:
        raise StudyError(f"no device has its source on {supply}")
    return found


def legs(netlist, drain_net, supply):
    """the source terminals of the devices that join drain_net to supply"""
    netlist.pieces(drain_net)
    found = []
    for device in netlist.devices:
        drain, source = device.drain, device.source
        if on_net(source, drain_net):
            drain, source = source, drain
        if on_net(drain, drain_net) and on_net(source, supply):
            found.append(Probe(device.name, source, supply.upper(), drain_net.upper()))
    if not found:
        raise StudyError(f"no device joins {drain_net} to {supply}")
    return found


def drains(netlist, net):
    """every diffusion terminal on net, the output cascodes' drains on an output net"""
    netlist.pieces(net)
    found = [Probe(device.name, node, net.upper(), net_of(other)) for device in netlist.devices
             for node, other in ((device.drain, device.source), (device.source, device.drain)) if on_net(node, net)]
    if not found:
        raise StudyError(f"no device has a drain on {net}")
    return found


def probes(netlist):
    """{group: [Probe]} of every terminal whose potential a budget reads"""
    groups = {supply: supply_sources(netlist, supply) for supply in SUPPLIES}
    for mirror, drive, sense, supply in JUDGED_LEGS + SHOWN_LEGS:
        groups[f"{mirror}_drive"] = legs(netlist, drive, supply)
        groups[f"{mirror}_sense"] = legs(netlist, sense, supply)
    for net in OUTPUTS:
        groups[net] = drains(netlist, net)
    return groups


# deck

def pins(netlist):
    """{port: bench node} from the bench's instance of the cell, checked against the schematic's ports"""
    wanted, _, _ = subcircuit((DESIGNS / f"{CELL}.spice").read_text(), CELL, f"the {CELL} schematic")
    if [port.upper() for port in netlist.ports] != wanted:
        raise StudyError(f"the extracted ports {' '.join(netlist.ports)} are not the schematic's {' '.join(wanted)}")
    return {port.upper(): node for port, node in bench_nodes(bench_circuit(), "xamp", wanted).items()}


def voltage(node, connections):
    """the bench vector of a node of the instance: a port is the bench's own node"""
    outer = connections.get(node.upper())
    if outer is not None:
        return "0" if outer == "0" else f"v({outer})"
    return f"v(xamp.{node.lower()})"


def control_lines(groups, connections, amplitude):
    lines = [".control", "set num_threads=1", "",
             "* control setting for 0.5 mA at the positive peak held quasi-statically",
             f"set control = {CONTROL}", f"alter vac dc={amplitude:g}", f"repeat {ITERATIONS}",
             "  alter vdc dc=$control", "  op",
             f"  let next = $control * {PEAK_MA * 1e-3:g} / i(vload)", '  set control = "$&next"', "end",
             'echo "control_v = $control"']
    for point, sign in POINTS:
        lines += ["", f"* {point}", f"alter vdc dc={'$control' if sign else 0}", f"alter vac dc={sign * amplitude:g}",
                  "op", "let load_ma = 1000 * i(vload)", f'echo "load_ma_{point} = $&load_ma"']
        for group, found in groups.items():
            pin = voltage(found[0].net, connections)
            for index, probe in enumerate(found):
                # the difference is printed, since echo keeps six digits and the pieces differ in the sixth
                lines += [f"let value = 1000 * ({voltage(probe.node, connections)} - {pin})",
                          f'echo "{group.lower()}_{index}_{point} = $&value"']
    return lines + [".endc", ".end", ""]


def deck(netlist_text, groups, connections):
    amplitude = design_point()["amplitude"]
    header = [f"{CELL} budgets after extraction at tt {TEMPERATURE} C", model_header("tt", "nom"),
              f".temp {TEMPERATURE}", f".param vdd={VDD}", ".options klu"]
    files = {name: (DESIGNS / name).read_text() for name in ("fvf.spice", "mult4q.spice", "rsense.spice")}
    files[f"{CELL}.spice"] = netlist_text
    header += [f".include {name}" for name in files]
    text = "\n".join(header) + "\n" + bench_circuit() + "\n" + "\n".join(control_lines(groups, connections, amplitude))
    return Run(f"tt_{TEMPERATURE}C", text, files)


def potentials(figures, groups):
    """{group: {point: [mV from the pin]}} with every probe printed"""
    table = {}
    for group, found in groups.items():
        table[group] = {}
        for point, _ in POINTS:
            values = []
            for index, probe in enumerate(found):
                key = f"{group.lower()}_{index}_{point}"
                if key not in figures:
                    raise StudyError(f"the run printed no {key}, {probe.device} at {probe.node}")
                values.append(figures[key])
            table[group][point] = values
    return table


def loads(figures):
    missing = [point for point, _ in POINTS if f"load_ma_{point}" not in figures]
    if missing:
        raise StudyError(f"the run printed no load current at {', '.join(missing)}")
    currents = {point: figures[f"load_ma_{point}"] for point, _ in POINTS}
    for point, sign in POINTS[1:]:
        if abs(currents[point] - sign * PEAK_MA) > LOAD_TOLERANCE * PEAK_MA:
            raise StudyError(f"the load current at {point} is {currents[point]:.4f} mA, off {sign * PEAK_MA:+g} mA "
                             f"by more than {100 * LOAD_TOLERANCE:g} %")
    return currents


# figures

@dataclass(frozen=True)
class Figure:
    budget: str
    value: float
    limit: float
    unit: str
    where: str = ""

    @property
    def met(self):
        # a sum of capacitors that equals the limit can land a rounding step above it
        return self.value <= self.limit * (1 + 1e-9)


def largest(found, values):
    """(value, probe) of the largest absolute potential from the pin"""
    if not values or len(values) != len(found):
        raise StudyError(f"{len(values)} potentials for {len(found)} terminals")
    index = max(range(len(values)), key=lambda item: abs(values[item]))
    return abs(values[index]), found[index]


def worst_over(found, table, points):
    """(value, probe, point) of the largest potential from the pin over the given points"""
    best = None
    for point in points:
        value, probe = largest(found, table[point])
        if best is None or value > best[0]:
            best = (value, probe, point)
    return best


def apart(table, mirror, points):
    """(|mean drive - mean sense| in mV, point) at the point where the legs' sources are farthest apart"""
    best = None
    for point in points:
        drive, sense = table[f"{mirror}_drive"][point], table[f"{mirror}_sense"][point]
        if not drive or not sense:
            raise StudyError(f"{mirror}: a leg has no source")
        value = abs(statistics.fmean(drive) - statistics.fmean(sense))
        if best is None or value > best[0]:
            best = (value, point)
    return best


def drop_figures(groups, table):
    figures = []
    for supply in SUPPLIES:
        value, probe = largest(groups[supply], table[supply]["idle"])
        figures.append(Figure(f"{supply} drop at idle", value, SUPPLY_LIMITS["idle"], "mV", probe.place()))
        value, probe, point = worst_over(groups[supply], table[supply], PEAKS)
        figures.append(Figure(f"{supply} drop at the peaks", value, SUPPLY_LIMITS["peak"], "mV",
                              f"{probe.place()}, {point}"))
    for mirror, drive, sense, _ in JUDGED_LEGS:
        value, point = apart(table, mirror, [point for point, _ in POINTS])
        counts = f"{len(groups[f'{mirror}_drive'])} sources against {len(groups[f'{mirror}_sense'])}"
        figures.append(Figure(f"{mirror} sources, {drive} legs against {sense}", value, LEG_LIMIT, "mV",
                              f"{point}, {counts}"))
    for net in OUTPUTS:
        value, probe, point = worst_over(groups[net], table[net], PEAKS)
        figures.append(Figure(f"{net} drop at the peaks", value, OUTPUT_LIMIT, "mV", f"{probe.place()}, {point}"))
    return figures


def shown_legs(table):
    return [(mirror, drive, sense, {point: apart(table, mirror, [point])[0] for point, _ in POINTS})
            for mirror, drive, sense, _ in SHOWN_LEGS]


# capacitance

def _parameters(text):
    """name = value pairs of every .param statement, names in lower case, values as written"""
    values = {}
    joined = re.sub(r"\n\+", " ", re.sub(r"^\*.*\n", "", text, flags=re.M))
    for statement in re.findall(r"^\.param\b(.*)$", joined, re.M | re.I):
        names = list(re.finditer(r"(\w+)\s*=(?!=)", statement))
        for index, found in enumerate(names):
            end = names[index + 1].start() if index + 1 < len(names) else len(statement)
            values[found[1].lower()] = statement[found.end():end].strip()
    return values


def evaluate(expression, parameters, depth=0):
    """a nominal value of a model expression: mismatch and process switches off, corner factor 1"""
    if depth > 20:
        raise StudyError(f"the kit's parameters nest too deeply at {expression}")
    known = {"corner_factor": 1.0, "mc_pr_switch": 0.0, "mc_mm_switch": 0.0, "process_mc_factor": 1.0,
             "mismatch_factor": 1.0}
    text = expression.replace("{", "(").replace("}", ")").replace("'", "")
    text = re.sub(r"\ba?gauss\s*\([^)]*\)", "0", text, flags=re.I)
    if not re.fullmatch(r"[\w.+\-*/() ]+", text):
        raise StudyError(f"cannot evaluate the kit's expression {expression}")
    names = {}
    for name in set(re.findall(r"(?<![\w.])[A-Za-z_]\w*", text)):
        key = name.lower()
        if key in known:
            names[name] = known[key]
        elif key in parameters:
            names[name] = evaluate(parameters[key], parameters, depth + 1)
        else:
            raise StudyError(f"the kit's models do not define {name}")
    try:
        return float(eval(text, {"__builtins__": {}}, names))
    except (SyntaxError, NameError, TypeError, ZeroDivisionError):
        raise StudyError(f"cannot evaluate the kit's expression {expression}") from None


@dataclass(frozen=True)
class Junction:
    area: float
    sidewall: float
    gate_edge: float


def junctions(devices):
    """{(model, l, w): {side: Junction}} in F/um2 and F/um at zero bias, from the bin of the kit's models that holds
    each size, at the models' tnom of 30 C, 0.1 to 0.2 % above their value at 27 C"""
    library = models().parent / "continuous"
    try:
        texts = {name: (library / name).read_text() for name in ("models_fet.spice", "parameters_fet_tt.spice",
                                                                 "models_global.spice")}
    except OSError as error:
        raise StudyError(f"cannot read the kit's models: {error}") from None
    parameters = {}
    for name in ("models_global.spice", "parameters_fet_tt.spice"):
        parameters.update(_parameters(texts[name]))
    found, sources = {}, set()
    for model, length, width in sorted({(device.model, device.parameters.get("l"), device.parameters.get("w"))
                                        for device in devices}):
        if length is None or width is None:
            raise StudyError(f"a {model} has no w or l")
        body = re.search(rf"^\.subckt\s+{model}\b(.*?)^\.ends", texts["models_fet.spice"], re.S | re.M | re.I)
        instance = body and re.search(rf"^M{model}\s+\S+\s+\S+\s+\S+\s+\S+\s+(\w+)", body[1], re.M | re.I)
        if not instance:
            raise StudyError(f"models_fet.spice has no subcircuit {model} with a BSIM4 instance")
        bins = re.findall(rf"^\.model\s+{instance[1]}\.\d+\s+[np]mos\s*\n((?:[+*].*\n)*)",
                          texts["models_fet.spice"], re.M | re.I)
        chosen = None
        for block in bins:
            values = {key.lower(): value for key, value in
                      re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", re.sub(r"^\*.*$", "", block, flags=re.M))}
            limits = [round(number(values[key]) * 1e6, 6) for key in ("lmin", "lmax", "wmin", "wmax")]
            if limits[0] <= length < limits[1] and limits[2] <= width < limits[3]:
                chosen = values
                break
        if chosen is None or any(key not in chosen for key in JUNCTION["s"]):
            raise StudyError(f"no bin of {instance[1]} with junction parameters holds w={width:g} l={length:g}")
        sides = {}
        for side, keys in JUNCTION.items():
            area, sidewall, gate_edge = (evaluate(chosen.get(key, chosen[source]), parameters)
                                         for key, source in zip(keys, JUNCTION["s"]))
            sides[side] = Junction(area * 1e-12, sidewall * 1e-6, gate_edge * 1e-6)
        found[model, length, width] = sides
        sources.add(instance[1])
    return found, sorted(sources)


def junction_capacitance(device, side, table):
    """zero-bias capacitance of one diffusion as BSIM4 takes it with permod 1: the perimeter holds the gate edge,
    which has a sidewall of its own"""
    parameters = device.parameters
    keys = ("ad", "pd") if side == "d" else ("as", "ps")
    if any(key not in parameters for key in keys):
        raise StudyError(f"{device.name} has no {' or '.join(keys)}")
    junction = table[device.model, parameters["l"], parameters["w"]][side]
    area, perimeter = (parameters[key] for key in keys)
    width = parameters["w"] * parameters.get("nf", 1)
    return (junction.area * area + junction.sidewall * (perimeter - width) + junction.gate_edge * width) \
        * parameters.get("mult", parameters.get("m", 1))


def capacitance(netlist, net, table):
    """(wiring, junction) in fF on net: every extracted capacitor from a piece of net to another net counts whole"""
    netlist.pieces(net)
    wiring = sum(element.value for element in netlist.capacitors
                 if on_net(element.first, net) != on_net(element.second, net))
    junction = sum(junction_capacitance(device, side, table) for device in netlist.devices
                   for side, node in device.diffusions() if on_net(node, net))
    return 1e15 * wiring, 1e15 * junction


def capacitance_figures(netlist):
    table, sources = junctions(netlist.devices)
    figures = []
    for nets, limit in ((GATES, GATE_LIMIT), (LOADS, LOAD_LIMIT)):
        for net in nets:
            wiring, junction = capacitance(netlist, net, table)
            figures.append(Figure(f"{net} wiring and junction", wiring + junction, limit, "fF",
                                  f"{wiring:.1f} wiring, {junction:.1f} junction"))
    return figures, sources


# report

def measure(path, folder):
    netlist = read_netlist(path)
    capacitances, sources = capacitance_figures(netlist)
    groups = probes(netlist)
    connections = pins(netlist)
    run = execute(deck(Path(path).read_text(), groups, connections), folder)
    figures = read_figures(run / "ngspice.log")
    currents = loads(figures)
    table = potentials(figures, groups)
    return {"figures": drop_figures(groups, table) + capacitances, "legs": shown_legs(table), "loads": currents,
            "junctions": sources}


def report(result):
    currents = result["loads"]
    lines = [f"{CELL} after extraction at tt {TEMPERATURE} C, load current {currents['up']:+.3f} and "
             f"{currents['down']:+.3f} mA at the peaks", "",
             "| budget | figure | limit | at | met |", "|---|---|---|---|---|"]
    for figure in result["figures"]:
        lines.append(f"| {figure.budget} | {figure.value:.3f} {figure.unit} | {figure.limit:g} {figure.unit} | "
                     f"{figure.where} | {'yes' if figure.met else 'no'} |")
    lines += ["", "pfet legs, drive against sense sources (not a budget), mV:"]
    for mirror, drive, sense, values in result["legs"]:
        lines.append(f"  {mirror}, {drive} against {sense}: " +
                     ", ".join(f"{point} {value:.4f}" for point, value in values.items()))
    lines += ["", "junction capacitance from ad, as, pd and ps with the zero-bias junction parameters of "
              f"{' and '.join(result['junctions'])} in the kit's models_fet.spice, gate capacitance left out"]
    return "\n".join(lines)


def missed(figures):
    return [figure for figure in figures if not math.isfinite(figure.value) or not figure.met]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.budgets",
                                     description="Supply and output drops and node capacitance of the extracted "
                                                 "iamp at tt 27 C, idle and at both 1 mA p-p peaks.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--out", type=Path, default=Path("build/budgets"))
    arguments = parser.parse_args(argv)
    try:
        result = measure(arguments.netlist, arguments.out)
    except (StudyError, OSError) as error:
        print(f"python -m sizing.budgets: {error}", file=sys.stderr)
        return 1
    text = report(result)
    print(text)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "budgets.md").write_text(text + "\n")
    faults = missed(result["figures"])
    for figure in faults:
        print(f"missed: {figure.budget}, {figure.value:.3f} {figure.unit} against {figure.limit:g} {figure.unit}",
              file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
