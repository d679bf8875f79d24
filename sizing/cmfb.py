import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from .analysis import StudyError, middlebrook, phase_margin, read_figures, read_table
from .bench import (DESIGNS, LOAD_TOLERANCE, VDD, Run, bench_circuit, chosen_corners, design_point, execute_all, least,
                    model_header, templates)
from .budgets import capacitance, junction_capacitance, junctions, on_net, read_netlist

BENCH = DESIGNS / "benches" / "ac.sp"
CELLS = ("fvf.spice", "mult4q.spice", "iamp.spice", "rsense.spice")
POINTS = ("idle", "peak")
OPENED = ("VOC", "VOCG")
# the cmfb's nets whose extracted capacitance joins the schematic in the extracted mode, the pair's gates being VOC
# and FR, and the cells whose netlists carry each
EXTRACTED_NETS = {"OUTP": ("iamp", "cmfb"), "OUTN": ("iamp", "cmfb"), "VOC": ("cmfb",), "DB": ("cmfb",),
                  "FR": ("cmfb",)}
CONTROL = 0.32
ITERATIONS = 2
PEAK_INPUT = 0.5
PEAK_LOAD_MA = 0.5


def _subcircuit(netlist, cell):
    """the netlist's lines, and the index of the .subckt line and of the .ends line of one subcircuit"""
    lines = netlist.splitlines()
    start = next((index for index, line in enumerate(lines)
                  if [field.lower() for field in line.split()[:2]] == [".subckt", cell]), None)
    if start is None:
        raise StudyError(f"the netlist has no subcircuit {cell}")
    end = next((index for index in range(start + 1, len(lines))
                if lines[index].split()[:1] and lines[index].split()[0].lower() == ".ends"), None)
    if end is None:
        raise StudyError(f"the subcircuit {cell} has no .ends")
    body = lines[start + 1:end]
    if any(line.lstrip().startswith("+") for line in body):
        raise StudyError(f"the subcircuit {cell} has continued lines, which the transform does not read")
    return lines, start, end


def _nets(line):
    """the nets of an instance line: the fields between its name and its model, parameters left out"""
    if not line[:1].isalpha():
        return set()
    positional = [field for field in line.split() if "=" not in field]
    return {net.upper() for net in positional[1:-1]}


def _check_free(lines, cell, names):
    taken = sorted(set(names) & set().union(*(_nets(line) for line in lines)))
    if taken:
        raise StudyError(f"{cell} already has a net {', '.join(taken)}, which the opened loop would short")


def _renamed(lines, start, end, body, name):
    """the netlist with one subcircuit renamed, given the opened ports and a new body"""
    header = " ".join([".subckt", name] + lines[start].split()[2:] + list(OPENED))
    return "\n".join(lines[:start] + [header] + body + [f".ends {name}"] + lines[end + 1:]) + "\n"


def open_cmfb(netlist):
    """cmfb as cmfb_open, with VOC and the gate net VOCG of the pair's VOC side (the XPA units) as ports"""
    lines, start, end = _subcircuit(netlist, "cmfb")
    body = lines[start + 1:end]
    _check_free(body, "cmfb", OPENED[1:])
    opened = 0
    driven = False
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].upper().startswith("XPA"):
            if len(fields) < 3 or fields[2].upper() != "VOC":
                raise StudyError(f"the pair unit {fields[0]} has its gate off VOC: {line.strip()}")
            fields[2] = OPENED[1]
            body[index] = " ".join(fields)
            opened += 1
        elif "VOC" in _nets(line):
            driven = True
    if not opened:
        raise StudyError("cmfb has no pair unit XPA on VOC")
    if not driven:
        raise StudyError("cmfb has no device on VOC but the pair's gates")
    return _renamed(lines, start, end, body, "cmfb_open")


def extracted_capacitance(netlists):
    """{net: fF} of wiring and junction capacitance on each net of EXTRACTED_NETS, summed over the extracted cells
    that carry it, from {cell: path} of Magic's netlists"""
    read = {cell: read_netlist(path, cell) for cell, path in netlists.items()}
    tables = {cell: junctions(netlist.devices)[0] for cell, netlist in read.items()}
    found = {}
    for net, cells in EXTRACTED_NETS.items():
        missing = [cell for cell in cells if cell not in read]
        if missing:
            raise StudyError(f"no extracted netlist of {', '.join(missing)} for {net}")
        found[net] = sum(capacitance(read[cell], net, tables[cell])[0] for cell in cells)
        # a diffusion whose body is on the same net, as in the Miller capacitors on DB, adds nothing
        found[net] += 1e15 * sum(junction_capacitance(device, side, tables[cell]) for cell in cells
                                 for device in read[cell].devices for side, node in device.diffusions()
                                 if on_net(node, net) and not on_net(device.body, net))
    return found


def with_capacitance(netlist, capacitance):
    """cmfb_open with a capacitor to VSS on each net of capacitance, in fF"""
    lines, start, end = _subcircuit(netlist, "cmfb_open")
    nets = set().union(*(_nets(line) for line in lines[start + 1:end])) | {field.upper() for field in lines[start].split()[2:]}
    added = []
    for net, value in capacitance.items():
        if net.upper() not in nets:
            raise StudyError(f"cmfb_open has no net {net} for its extracted capacitance")
        if not value > 0:
            raise StudyError(f"the extracted capacitance of {net} is {value} fF")
        added.append(f"CEXTRACTED_{net.upper()} {net.upper()} VSS {value:.4f}f")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def open_top(netlist):
    """transconductor as transconductor_open, with VOC and VOCG of its cmfb instance brought out as ports"""
    lines, start, end = _subcircuit(netlist, "transconductor")
    body = lines[start + 1:end]
    _check_free(body, "transconductor", OPENED)
    found = []
    for index, line in enumerate(body):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        positional = [field for field in fields if "=" not in field]
        if positional[-1].lower() == "cmfb":
            model = fields.index(positional[-1])
            body[index] = " ".join(fields[:model] + list(OPENED) + ["cmfb_open"] + fields[model + 1:])
            found.append(fields[0])
    if len(found) != 1:
        raise StudyError(f"transconductor holds {len(found)} cmfb instances, not one")
    return _renamed(lines, start, end, body, "transconductor_open")


def open_bench(circuit):
    """the ac bench's circuit with its xdut line on transconductor_open"""
    lines = circuit.splitlines()
    _check_free(lines, "the ac bench", OPENED)
    found = [index for index, line in enumerate(lines)
             if line.split()[:1] and line.split()[0].lower() == "xdut" and line.split()[-1].lower() == "transconductor"]
    if len(found) != 1:
        raise StudyError(f"the ac bench has {len(found)} xdut lines on transconductor, not one")
    fields = lines[found[0]].split()
    lines[found[0]] = " ".join(fields[:-1] + [net.lower() for net in OPENED] + ["transconductor_open"])
    return "\n".join(lines) + "\n"


def cmfb_run(corner, bench=BENCH, capacitance=None):
    name, process, temp, passives = corner
    files = {cell: (DESIGNS / cell).read_text() for cell in CELLS}
    files["cmfb_open.spice"] = open_cmfb((DESIGNS / "cmfb.spice").read_text())
    if capacitance:
        files["cmfb_open.spice"] = with_capacitance(files["cmfb_open.spice"], capacitance)
    files["transconductor_open.spice"] = open_top((DESIGNS / "transconductor.spice").read_text())
    netlists = list(files)
    header = [f"cmfb loop gain at {name}", model_header(process, passives), f".temp {temp}", ".option seed=1",
              f".param vdd={VDD}"]
    header += [f".include {cell}" for cell in netlists]
    header.append(open_bench(bench_circuit(bench)))
    deck = templates.get_template("cmfb.sp.j2").render(header="\n".join(header), control=CONTROL,
                                                         iterations=ITERATIONS, peak=PEAK_INPUT)
    return Run(name, deck, files)


def loop_figures(folder, point):
    """gain at the lowest frequency, crossover in Hz and phase margin in degrees of one double injection"""
    folder = Path(folder)
    columns = {}
    for ratio in ("voltage", "current"):
        path = folder / f"{ratio}_{point}.txt"
        table = read_table(path)
        names = ["frequency", f"real({ratio}_ratio)", f"imag({ratio}_ratio)"]
        missing = [name for name in names if name not in table]
        if missing:
            raise StudyError(f"{path} has no column {', '.join(missing)}")
        columns[ratio] = table
    frequency = columns["voltage"]["frequency"]
    if not np.array_equal(frequency, columns["current"]["frequency"]):
        raise StudyError(f"{folder}: the two injections at {point} have different frequencies")
    loop = middlebrook(*(columns[ratio][f"real({ratio}_ratio)"] + 1j * columns[ratio][f"imag({ratio}_ratio)"]
                         for ratio in ("voltage", "current")))
    crossover, margin = phase_margin(frequency, loop)
    return {"gain": abs(loop[0]), "crossover": crossover, "margin": margin}


def analyse(folder):
    """{point: figures} of one corner's run, or {point: the reason} where a point cannot be judged"""
    results = {}
    for point in POINTS:
        try:
            results[point] = loop_figures(folder, point)
        except StudyError as error:
            results[point] = str(error)
    return results


def peak_load(folder):
    """load current in mA with V_AC held at its peak"""
    figures = read_figures(Path(folder) / "ngspice.log")
    if "load_ma_peak" not in figures:
        raise StudyError(f"{folder}: no load current at the peak")
    return figures["load_ma_peak"]


def missed_loads(loads):
    """(corner, mA) of every peak whose load current is off PEAK_LOAD_MA by more than LOAD_TOLERANCE"""
    return [(corner, value) for corner, value in loads.items()
            if not abs(value - PEAK_LOAD_MA) <= LOAD_TOLERANCE * PEAK_LOAD_MA]


def judge(tables, limit):
    """(corner, point, reason) of every point below the limit or without a figure"""
    failures = []
    for corner, table in tables.items():
        for point, result in table.items():
            if isinstance(result, str):
                failures.append((corner, point, result))
            elif not result["margin"] >= limit:
                failures.append((corner, point, f"phase margin {result['margin']:.2f} degrees, below {limit:g}"))
    return failures


def report(tables):
    lines = [f"{'corner':8} {'point':6} {'gain at 1 kHz, dB':>18} {'crossover, MHz':>15} {'margin, deg':>12}"]
    margins = {}
    for corner, table in tables.items():
        for point, result in table.items():
            if isinstance(result, str):
                lines.append(f"{corner:8} {point:6} {'no figure':>18}")
                continue
            lines.append(f"{corner:8} {point:6} {20 * math.log10(result['gain']):18.1f} "
                         f"{result['crossover'] / 1e6:15.2f} {result['margin']:12.1f}")
            margins[corner, point] = result["margin"]
    if margins:
        value, (corner, point) = least(margins)
        lines.append(f"least phase margin: {value:.1f} degrees at {corner}, {point}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margin of the output common-mode loop at every corner")
    parser.add_argument("--out", default="build/cmfb")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corner", action="extend", nargs="+", help="corner names; all by default")
    parser.add_argument("--extracted", nargs=2, metavar=("IAMP", "CMFB"),
                        help="Magic's netlists of iamp and cmfb, whose capacitance on OUTP, OUTN, VOC, DB and FR joins "
                             "the schematic")
    arguments = parser.parse_args(argv)
    try:
        capacitance = None
        if arguments.extracted:
            capacitance = extracted_capacitance(dict(zip(("iamp", "cmfb"), arguments.extracted)))
            print("extracted capacitance: " + ", ".join(f"{net} {value:.1f} fF" for net, value in capacitance.items()))
        runs = [cmfb_run(corner, capacitance=capacitance) for corner in chosen_corners(arguments.corner)]
        folders = execute_all(runs, Path(arguments.out), arguments.jobs)
        loads = {name: peak_load(folder) for name, folder in folders.items()}
    except StudyError as error:
        print(f"cmfb: {error}", file=sys.stderr)
        return 1
    tables = {name: analyse(folder) for name, folder in folders.items()}
    print(report(tables))
    print(f"load current at the peak: {min(loads.values()):.4f} to {max(loads.values()):.4f} mA")
    failures = judge(tables, design_point()["least_phase_margin"])
    failures += [(corner, "peak", f"load current {value:.4f} mA, off {PEAK_LOAD_MA} mA by more than "
                                  f"{100 * LOAD_TOLERANCE:g} %") for corner, value in missed_loads(loads)]
    for corner, point, reason in failures:
        print(f"FAIL: {corner}, {point}: {reason}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
