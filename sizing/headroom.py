import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from .analysis import StudyError, read_figures
from .bench import (DESIGNS, LOAD_TOLERANCE, VDD, Run, bench_circuit, chosen_corners, design_point, execute_all, least,
                    model_header, templates)

LEAST = 0.1
AMPLITUDES = {"1p0": 1.0, "1p8": 1.8}
POINTS = (("idle", None, 0), ("up_1p0", "1p0", 1), ("down_1p0", "1p0", -1), ("up_1p8", "1p8", 1),
          ("down_1p8", "1p8", -1))
BINDING = ("idle", "up_1p0", "down_1p0")
PEAK = 0.5e-3
ITERATIONS = 5
QUAD = ("xq1", "xq2", "xq3", "xq4")
BENCH = DESIGNS / "benches" / "ac.sp"
TOP = "xdut"
AMPLIFIER = "xamp"
MULTIPLIER = "xmult"
FEEDBACK = "xcmfb"
# instances of the transconductor whose devices are read, and the prefix of their group names beside iamp's own
INSTANCES = ((AMPLIFIER, "iamp", ""), (MULTIPLIER, "mult4q", "quad_"), (FEEDBACK, "cmfb", "cmfb_"))
EXTRACTED_CELLS = ("iamp", "cmfb")
NODES = {"R": 2, "C": 2, "L": 2, "D": 2, "M": 4}
MOS = re.compile(r"sky130_fd_pr__([np])fet_g5v0d10v5", re.I)


@dataclass(frozen=True)
class Device:
    name: str
    path: str
    polarity: int
    drain: str
    source: str

    @property
    def vds(self):
        """V_DS from the bench's node voltages, positive in saturation for nfet and pfet alike"""
        return f"{self.polarity} * ({voltage(self.drain)} - {voltage(self.source)})"


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def subcircuit(text, cell, origin):
    """(ports, nodes, element lines) of the subcircuit cell; every other line must be a comment"""
    ports, nodes, elements, inside, done = None, set(), [], False, False
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        word = fields[0].lower()
        if word == ".subckt" and not inside and not done and len(fields) > 2 and fields[1].lower() == cell:
            ports, inside = [port.upper() for port in fields[2:]], True
            continue
        if word == ".ends" and inside:
            inside, done = False, True
            continue
        if word == ".end" and done:
            continue
        count = element_nodes(fields) if inside else None
        if count is None:
            raise StudyError(f"{origin}, line {number}: unparsed line: {line.strip()[:80]}")
        nodes.update(node.upper() for node in fields[1:1 + count])
        elements.append(fields)
    if ports is None or not done:
        raise StudyError(f"{origin} holds no complete subcircuit {cell}")
    return ports, nodes | set(ports), elements


def element_nodes(fields):
    """how many nodes an element line has, or None when it is not one"""
    letter = fields[0][0].upper()
    if letter in NODES:
        count = NODES[letter]
        return count if len(fields) > count + 1 and "=" not in "".join(fields[:count + 2]) else None
    if letter == "X":
        named = [index for index, field in enumerate(fields) if "=" not in field]
        if len(named) < 3 or named != list(range(len(named))):
            return None
        return len(named) - 2
    return None


def bench_nodes(circuit, instance, ports):
    """{port: bench node} of one instance line of the bench circuit"""
    for line in circuit.splitlines():
        fields = line.split()
        if fields and fields[0].lower() == instance:
            if len(fields) != len(ports) + 2:
                raise StudyError(f"{instance} has {len(fields) - 2} nodes on the bench and {len(ports)} ports")
            return dict(zip(ports, (field.lower() for field in fields[1:-1])))
    raise StudyError(f"the bench has no instance {instance}")


def devices(netlist=None, circuit=None, cmfb=None):
    """The first unit of every group of repeated MOS instances in iamp, in cmfb and in the transconductor's own bias,
    and the four quad devices, each with the bench nodes of its drain and source. netlist and cmfb are the texts of
    iamp and cmfb, the schematics by default. A MOS device with its drain on its source (the Miller capacitors)
    works as a capacitor and is left out."""
    circuit = bench_circuit(BENCH) if circuit is None else circuit
    texts = {"iamp": (DESIGNS / "iamp.spice").read_text() if netlist is None else netlist,
             "cmfb": (DESIGNS / "cmfb.spice").read_text() if cmfb is None else cmfb,
             "mult4q": (DESIGNS / "mult4q.spice").read_text()}
    top_ports, _, top_elements = subcircuit((DESIGNS / "transconductor.spice").read_text(), "transconductor",
                                            "the transconductor schematic")
    outside = bench_nodes(circuit, TOP, top_ports)

    def top_node(net):
        return outside.get(net.upper(), f"{TOP}.{net.lower()}")

    found = {}

    def add(group, name, path, fields, node):
        model = MOS.fullmatch(fields[5]) if len(fields) > 5 else None
        if model is None or fields[1].upper() == fields[3].upper():
            return
        polarity = 1 if model[1].lower() == "n" else -1
        found.setdefault(group, Device(name, f"{path}.msky130_fd_pr__{model[1].lower()}fet_g5v0d10v5", polarity,
                                       node(fields[1]), node(fields[3])))

    for instance, cell, prefix in INSTANCES:
        line = next((fields for fields in top_elements if fields[0].lower() == instance), None)
        if line is None:
            raise StudyError(f"the transconductor schematic has no instance {instance}")
        ports, _, elements = subcircuit(texts[cell], cell, f"the {cell} schematic")
        if len(line) != len(ports) + 2:
            raise StudyError(f"{instance} has {len(line) - 2} nodes in the transconductor and {len(ports)} ports")
        mapped = dict(zip(ports, line[1:-1]))

        def node(net, instance=instance, mapped=mapped):
            net = net.upper()
            return top_node(mapped[net]) if net in mapped else f"{TOP}.{instance}.{net.lower()}"

        for fields in elements:
            name = fields[0].lower()
            if not name.startswith("x") or (instance == MULTIPLIER and name not in QUAD):
                continue
            group = name if instance == MULTIPLIER else re.sub(r"\d+$", "", name)
            add(prefix + group, prefix + name if prefix else name, f"{TOP}.{instance}.{name}", fields, node)
    for fields in top_elements:
        name = fields[0].lower()
        add("top_" + re.sub(r"\d+$", "", name), "top_" + name, f"{TOP}.{name}", fields, top_node)
    return list(found.values())


def extracted_cell(path):
    """the cell, iamp or cmfb, whose subcircuit an extracted netlist holds"""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no extracted netlist at {path}")
    names = re.findall(r"^\s*\.subckt\s+(\S+)", path.read_text(errors="replace"), re.M | re.I)
    cells = [name.lower() for name in names if name.lower() in EXTRACTED_CELLS]
    if len(cells) != 1:
        raise StudyError(f"{path} holds no complete subcircuit iamp or cmfb")
    return cells[0]


def read_extracted(path, cell="iamp"):
    """The extracted cell's text, after checking its ports against the schematic's and that it holds every net of
    the schematic that a V_DS is read on."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"no extracted netlist at {path}")
    text = path.read_text(errors="replace")
    schematic = (DESIGNS / f"{cell}.spice").read_text()
    wanted, _, _ = subcircuit(schematic, cell, f"the {cell} schematic")
    ports, nodes, _ = subcircuit(text, cell, path)
    if ports != wanted:
        raise StudyError(f"{path}: {cell}'s ports are {' '.join(ports)}, not the schematic's {' '.join(wanted)}")
    prefix = f"{TOP}.{dict((cell, instance) for instance, cell, _ in INSTANCES)[cell]}."
    nets = {node[len(prefix):].upper() for device in devices() for node in (device.drain, device.source)
            if node.startswith(prefix)}
    missing = sorted(nets - nodes)
    if missing:
        pieces = [f"{net}__*" for net in missing if any(node.startswith(f"{net}__") for node in nodes)]
        note = f" (it holds only the pieces {', '.join(pieces)})" if pieces else ""
        raise StudyError(f"{path} lacks the schematic's net{'s' if len(missing) > 1 else ''} {', '.join(missing)}, "
                         f"on which V_DS is read{note}")
    return text


def headroom_run(corner, extracted=None, folder=None, settings=None):
    """The deck at one corner on the schematics or, given {cell: text} of an extracted iamp or cmfb, on those, which
    have no device probes and run with KLU and rshunt as the sign-off does. settings holds the control settings in V
    (control and one for each amplitude), found by the schematic's run, where the deck would otherwise search for
    them."""
    name, process, temp, passives = corner
    point = design_point()
    cells = ("fvf.spice", "mult4q.spice", "rsense.spice", "iamp.spice", "cmfb.spice", "transconductor.spice")
    netlists = {cell: (DESIGNS / cell).read_text() for cell in cells}
    stacks = devices()
    header = [f"transconductor headroom at {name}", model_header(process, passives), f".temp {temp}",
              f".param vdd={VDD}"]
    if extracted is not None:
        for cell, text in extracted.items():
            if cell not in EXTRACTED_CELLS:
                raise StudyError(f"no extracted {cell} can stand in the headroom check, only {' or '.join(EXTRACTED_CELLS)}")
            netlists[f"{cell}.spice"] = text
        header.append(".options klu rshunt=1e16")
    header += [f".include {cell}" for cell in netlists]
    control = templates.get_template("headroom.sp.j2").render(
        control=0.32, gain=PEAK / point["amplitude"], sine=point["amplitude"], iterations=ITERATIONS,
        amplitudes=[{"name": name, "scale": scale, "load": scale * PEAK} for name, scale in AMPLITUDES.items()],
        points=[{"name": label, "amplitude": amplitude, "sine": sign * point["amplitude"]}
                for label, amplitude, sign in POINTS],
        devices=stacks, probes=extracted is None, settings=settings)
    return Run(name if folder is None else f"{folder}/{name}",
               "\n".join(header) + "\n" + bench_circuit(BENCH) + "\n" + control, netlists)


def margins(log, names, figure="margin"):
    """FIGURE_POINT_DEVICE figures of one run, each one present and a number"""
    figures = read_figures(log)
    table = {}
    for point, _, _ in POINTS:
        for device in names:
            key = f"{figure}_{point}_{device}"
            if key not in figures:
                raise StudyError(f"{log}: no {key}")
            table[point, device] = figures[key]
    return table


def found_settings(log):
    """the control settings in V that one run found"""
    figures = read_figures(log)
    names = {"control": "control_v", **{amplitude: f"setting_v_{amplitude}" for amplitude in AMPLITUDES}}
    missing = [figure for figure in names.values() if figure not in figures]
    if missing:
        raise StudyError(f"{log}: no {', '.join(missing)}")
    return {key: figures[figure] for key, figure in names.items()}


def extracted_margins(schematic, schematic_vds, extracted_vds):
    """Schematic margin plus the change of V_DS from schematic to extracted, and the changes. The margins are
    rounded to 1 nV so that float error in the sum does not decide a margin that sits exactly on the limit."""
    changes = {key: extracted_vds[key] - schematic_vds[key] for key in schematic}
    return {key: round(schematic[key] + changes[key], 9) for key in schematic}, changes


def loads(log):
    """load current in mA at each point of one run"""
    figures = read_figures(log)
    missing = [point for point, _, _ in POINTS if f"load_ma_{point}" not in figures]
    if missing:
        raise StudyError(f"{log}: no load current at {', '.join(missing)}")
    return {point: figures[f"load_ma_{point}"] for point, _, _ in POINTS}


def missed_loads(currents):
    """(corner, point, mA) of every peak whose load current is off its target by more than LOAD_TOLERANCE"""
    missed = []
    for corner, values in currents.items():
        for point, amplitude, sign in POINTS:
            if amplitude is None:
                continue
            wanted = sign * AMPLITUDES[amplitude] * PEAK * 1000
            if abs(values[point] - wanted) > LOAD_TOLERANCE * abs(wanted):
                missed.append((corner, point, values[point]))
    return missed


def judge(tables):
    """Shortfalls below LEAST: those at idle and 1 mA p-p fail the check, those at 1.8 mA p-p are listed."""
    failures, listed = [], []
    for corner, table in tables.items():
        for (point, device), value in table.items():
            if value < LEAST:
                (failures if point in BINDING else listed).append((corner, point, device, value))
    return failures, listed


def shortfalls_by_device(listed):
    """{(device, point): {corner: value}} of listed shortfalls"""
    grouped = {}
    for corner, point, device, value in listed:
        grouped.setdefault((device, point), {})[corner] = value
    return grouped


def report(tables, title="least V_DS - V_DSAT over the corners, in V, with its corner"):
    names = list(dict.fromkeys(device for table in tables.values() for _, device in table))
    lines = [title, f"{'device':14}" + "".join(f"{point:>22}" for point, _, _ in POINTS)]
    for device in names:
        cells = []
        for point, _, _ in POINTS:
            value, corner = least({corner: table[point, device] for corner, table in tables.items()})
            cells.append(f"{value:8.3f} {corner:>13}")
        lines.append(f"{device:14}" + "".join(f"{cell:>22}" for cell in cells))
    for label, points in (("idle and 1 mA p-p", BINDING), ("1.8 mA p-p", ("up_1p8", "down_1p8"))):
        value, (corner, point, device) = least({(corner, point, device): table[point, device]
                                                for corner, table in tables.items()
                                                for point in points for device in names})
        lines.append(f"least at {label}: {value:.3f} V, {device} at {point}, {corner}")
    return "\n".join(lines)


def largest_change(changes):
    """(change, corner, point, device) of the largest change of V_DS in size"""
    found = [(change, corner, point, device) for corner, table in changes.items()
             for (point, device), change in table.items()]
    if not found:
        raise StudyError("no change of V_DS to judge")
    return max(found, key=lambda item: abs(item[0]))


def main(argv=None):
    parser = argparse.ArgumentParser(description="V_DS - V_DSAT of every device of iamp, cmfb and the top's bias and of "
                                                 "the quad at every corner, on the schematic or on an extracted iamp "
                                                 "and cmfb")
    parser.add_argument("--out", default="build/headroom")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corner", action="append", help="one corner name, repeatable; all by default")
    parser.add_argument("--extracted", type=Path, nargs="+", help="extracted iamp or cmfb netlists, or both, judged "
                                                                   "against the schematic")
    arguments = parser.parse_args(argv)
    try:
        chosen = chosen_corners(arguments.corner)
        names = [device.name for device in devices()]
        if arguments.extracted:
            # the extracted runs take the schematic's settings, which saves them 12 of their 17 analyses
            netlist = {}
            for path in arguments.extracted:
                cell = extracted_cell(path)
                if cell in netlist:
                    raise StudyError(f"two extracted netlists of {cell}")
                netlist[cell] = read_extracted(path, cell)
            folders = execute_all([headroom_run(corner, folder="schematic") for corner in chosen],
                                  Path(arguments.out), arguments.jobs)
            runs = [headroom_run(corner, netlist, "extracted", found_settings(folders[f"schematic/{corner[0]}"] / "ngspice.log"))
                    for corner in chosen]
            folders |= execute_all(runs, Path(arguments.out), arguments.jobs)
        else:
            folders = execute_all([headroom_run(corner) for corner in chosen], Path(arguments.out), arguments.jobs)
        logs = {name: folder / "ngspice.log" for name, folder in folders.items()}
        currents = {name: loads(log) for name, log in logs.items()}
        if arguments.extracted:
            tables, changes = {}, {}
            for corner, _, _, _ in chosen:
                schematic, extracted = logs[f"schematic/{corner}"], logs[f"extracted/{corner}"]
                tables[corner], changes[corner] = extracted_margins(
                    margins(schematic, names), margins(schematic, names, "vds"), margins(extracted, names, "vds"))
        else:
            tables = {name: margins(log, names) for name, log in logs.items()}
    except StudyError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1

    missed = missed_loads(currents)
    for corner, point, value in missed:
        print(f"headroom: the load current at {point}, {corner}, is {value:.4f} mA, off its peak by more than "
              f"{100 * LOAD_TOLERANCE:g} %", file=sys.stderr)
    if missed:
        return 1

    if arguments.extracted:
        print(report(tables, "least extracted V_DS - V_DSAT over the corners, in V, with its corner"))
        change, corner, point, device = largest_change(changes)
        print(f"largest change of V_DS: {change:+.4f} V, {device} at {point}, {corner}")
    else:
        print(report(tables))
    for point, _, _ in POINTS[1:]:
        values = [abs(current[point]) for current in currents.values()]
        print(f"load current at {point}: {min(values):.3f} to {max(values):.3f} mA")

    failures, listed = judge(tables)
    for (device, point), shortfalls in shortfalls_by_device(listed).items():
        value, corner = least(shortfalls)
        print(f"short at 1.8 mA p-p: {device} at {point}, least {value:.3f} V at {corner}, "
              f"{len(shortfalls)} of {len(tables)} corners")
    for corner, point, device, value in failures:
        print(f"FAIL: {device} at {point}, {corner}: {value:.3f} V, below {LEAST} V", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
