import argparse
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

from .analysis import StudyError, read_figures
from .bench import VDD, Run, execute, model_header

# uA of one unit: the legs' idle current and their 1 mA p-p peak, 0.4 and 0.65 mA over ten units
POINTS = {"idle": 40.0, "peak": 65.0}
AIMS = {"idle": 5.0, "peak": 10.0}
BRANCH_AIM = 0.3
DRIVE, SENSE = 1, 2
# the cascode gate comes from a diode at a high current density, as in the current amplifier
CASCODE_BIAS = {"pfet": ("5", "4"), "nfet": ("1.2", "4")}
BIAS_CURRENT = 20e-6
MODEL = re.compile(r"sky130_fd_pr__([np]fet)_g5v0d10v5", re.I)
BRANCH = re.compile(r"(?:MID(\d+)|IN|OUT(\d+))$")


@dataclass(frozen=True)
class Terminal:
    device: str
    node: str
    branch: int


def subcircuit(text, cell):
    """ports and device lines of one subcircuit, continuation lines joined"""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)\n(.*?)^\.ends", joined, re.S | re.M | re.I)
    if not found:
        raise StudyError(f"no subcircuit {cell}")
    lines = [line.split() for line in found[2].splitlines()]
    return found[1].split(), [fields for fields in lines if fields and fields[0][0].upper() == "X"]


def on_net(node, net):
    """whether node is net itself or one of the pieces that resistance extraction cuts it into, NET__*"""
    return node.upper() == net.upper() or node.upper().startswith(net.upper() + "__")


def branch_of(node):
    """the mirror branch of a unit's other terminal: 0 for IN or MID0, n for OUTn or MIDn"""
    found = BRANCH.match(node.split("__")[0].upper())
    if not found:
        raise StudyError(f"{node} is on no branch of a mirror (IN, OUTn or MIDn)")
    return int(found[1] or found[2] or 0)


def source_terminals(text, cell, net="S"):
    """(kind, terminals): every device with exactly one of drain and source on net, and that terminal's node"""
    ports, devices = subcircuit(text, cell)
    if net.upper() not in (port.upper() for port in ports):
        raise StudyError(f"{cell} has no port {net}")
    kinds, terminals = set(), []
    for fields in devices:
        model = MODEL.fullmatch(fields[5]) if len(fields) > 5 else None
        if model is None:
            raise StudyError(f"{cell}: not a 5 V device line: {' '.join(fields)}")
        kinds.add(model[1].lower())
        drain, source = fields[1], fields[3]
        if on_net(drain, net) == on_net(source, net):
            continue
        node, other = (drain, source) if on_net(drain, net) else (source, drain)
        terminals.append(Terminal(fields[0], node, branch_of(other)))
    if not terminals:
        raise StudyError(f"{cell}: no device has a terminal on {net}")
    if len(kinds) != 1:
        raise StudyError(f"{cell}: holds both nfet and pfet devices")
    return kinds.pop(), terminals


def deck(text, cell, kind, terminals, unit):
    """op of the mirror with every output held at the diode's voltage and unit uA in each unit"""
    ports, _ = subcircuit(text, cell)
    input_units = sum(terminal.branch == 0 for terminal in terminals) / 2
    supply = "vdd" if kind == "pfet" else "0"
    nodes = {"S": supply, "B": supply, "IN": "in", "CAS": "cas"}
    lines = [f"source drop of {cell} at {unit:g} uA a unit", model_header("tt", "nom"), ".temp 27", text,
             f"vdd vdd 0 {VDD}"]
    if kind == "pfet":
        lines.append(f"iin in 0 {input_units * unit:g}u")
    else:
        lines.append(f"iin vdd in {input_units * unit:g}u")
    if "CAS" in (port.upper() for port in ports):
        width, length = CASCODE_BIAS[kind]
        lines.append(f"xcas cas cas {supply} {supply} sky130_fd_pr__{kind}_g5v0d10v5 w={width} l={length}")
        lines.append(f"icas {'cas 0' if kind == 'pfet' else 'vdd cas'} {BIAS_CURRENT:g}")
    for port in ports:
        output = re.fullmatch(r"OUT(\d+)", port.upper())
        if output:
            nodes[port.upper()] = f"out{output[1]}"
            lines += [f"eheld{output[1]} held{output[1]} 0 in 0 1", f"vheld{output[1]} held{output[1]} out{output[1]} 0"]
        elif port.upper().startswith("MID"):
            nodes[port.upper()] = port.lower()
    unknown = [port for port in ports if port.upper() not in nodes]
    if unknown:
        raise StudyError(f"{cell}: no bench connection for port {', '.join(unknown)}")
    lines.append(f"xdut {' '.join(nodes[port.upper()] for port in ports)} {cell}")
    lines += [".control", "set num_threads=1", "op"]
    # the drop itself is printed, since echo gives six digits and the node voltages differ in the sixth
    for index, terminal in enumerate(terminals):
        drop = f"v(vdd) - v(xdut.{terminal.node.lower()})" if kind == "pfet" else f"v(xdut.{terminal.node.lower()})"
        lines += [f"let source_{index} = {drop}", f'echo "source_{index} = $&source_{index}"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def drops(figures, terminals):
    """mV from the S port to each terminal, in the sense that current makes positive"""
    values = []
    for index, terminal in enumerate(terminals):
        name = f"source_{index}"
        if name not in figures:
            raise StudyError(f"the run printed no {name}, the source of {terminal.device} at {terminal.node}")
        values.append(1000 * figures[name])
    return values


def summary(terminals, values):
    """largest drop with its device and node, and the mean drop of each branch"""
    if len(values) != len(terminals) or not values:
        raise StudyError(f"{len(values)} drops for {len(terminals)} terminals")
    largest = max(range(len(values)), key=lambda index: values[index])
    branches = {}
    for terminal, value in zip(terminals, values):
        branches.setdefault(terminal.branch, []).append(value)
    return {"largest": values[largest], "device": terminals[largest].device, "node": terminals[largest].node,
            "branches": {branch: statistics.fmean(found) for branch, found in sorted(branches.items())}}


def judge(results):
    """lines for each aim that a point misses: the largest drop, and the drive and sense branches apart"""
    faults = []
    for point, result in results.items():
        if result["largest"] > AIMS[point]:
            faults.append(f"{point}: {result['largest']:.3f} mV at {result['device']} ({result['node']}), "
                          f"above {AIMS[point]:g} mV")
        branches = result["branches"]
        if DRIVE in branches and SENSE in branches:
            apart = abs(branches[DRIVE] - branches[SENSE])
            if apart > BRANCH_AIM:
                faults.append(f"{point}: the drive and sense branches are {apart:.3f} mV apart, above {BRANCH_AIM:g} mV")
    return faults


def measure(netlist, cell, folder):
    text = Path(netlist).read_text()
    kind, terminals = source_terminals(text, cell)
    results = {}
    for point, unit in POINTS.items():
        run = execute(Run(point, deck(text, cell, kind, terminals, unit)), folder)
        results[point] = summary(terminals, drops(read_figures(run / "ngspice.log"), terminals))
    return kind, terminals, results


def report(cell, results):
    lines = [f"source drop of {cell} from the S port, mV", "",
             "| point | uA a unit | largest | at | " + " | ".join(f"branch {branch} mean" for branch in
                                                              next(iter(results.values()))["branches"]) + " |"]
    lines.append("|" + "---|" * (4 + len(next(iter(results.values()))["branches"])))
    for point, result in results.items():
        means = " | ".join(f"{value:.3f}" for value in result["branches"].values())
        lines.append(f"| {point} | {POINTS[point]:g} | {result['largest']:.3f} | {result['device']} | {means} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.drop",
                                     description="Static drop from a mirror's S port to each unit's source, on its "
                                                 "extracted netlist at tt 27 C, at idle and peak unit current.")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("cell")
    parser.add_argument("--out", type=Path, default=Path("build/drop"))
    arguments = parser.parse_args(argv)
    try:
        _, _, results = measure(arguments.netlist, arguments.cell, arguments.out)
    except (StudyError, OSError) as error:
        print(f"python -m sizing.drop: {error}", file=sys.stderr)
        return 1
    print(report(arguments.cell, results))
    faults = judge(results)
    for fault in faults:
        print(f"missed: {fault}")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
