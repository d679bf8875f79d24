import argparse
import os
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .analysis import StudyError, read_figures
from .bench import DESIGNS, ROOT
from .study import Run, _templates, design_point, execute_all, models

LEAST = 0.1
AMPLITUDES = {"1p0": 1.0, "1p8": 1.8}
POINTS = (("idle", None, 0), ("up_1p0", "1p0", 1), ("down_1p0", "1p0", -1), ("up_1p8", "1p8", 1),
          ("down_1p8", "1p8", -1))
BINDING = ("idle", "up_1p0", "down_1p0")
PEAK = 0.5e-3
ITERATIONS = 5
LOAD_TOLERANCE = 0.01
BENCH = DESIGNS / "benches" / "iamp.sp"
VDD = 5.0
QUAD = ("xq1", "xq2", "xq3", "xq4")


@dataclass(frozen=True)
class Device:
    name: str
    path: str


def corners(path=ROOT / "signoff" / "transconductor.limits.toml"):
    """the locked corners, as (name, process, temp, resistor and capacitor corner)"""
    table = tomllib.loads(Path(path).read_text())
    found = [(corner["name"], corner["process"], corner["temp"], corner.get("res", "nom"))
             for corner in table.get("corner", [])]
    if not found:
        raise StudyError(f"{path} names no corner")
    return found


def chosen_corners(names):
    """the locked corners of the given names, or all of them when none is given"""
    known = corners()
    unknown = sorted(set(names or []) - {corner[0] for corner in known})
    if unknown:
        raise StudyError(f"no corner named {', '.join(unknown)}")
    return [corner for corner in known if not names or corner[0] in names]


def model_header(process, passives):
    """The kit's tt section with the transistor corner and the resistor and capacitor corner put in,
    since the combined library has no section for ss with the high passives."""
    text = models().read_text()
    section = re.search(r"^\.lib tt\n(.*?)^\.endl tt", text, re.S | re.M)
    if not section:
        raise StudyError(f"{models()} has no tt section")
    rescap = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[passives]
    body = section.group(1)
    for old, new in (("parameters_fet_tt", f"parameters_fet_{process}"), ("corners/tt", f"corners/{process}"),
                     ("parameters_res_nom", f"parameters_res_{passives}"),
                     ("parameters_cap_nom", f"parameters_cap_{passives}"),
                     ("res_typical__cap_typical", rescap)):
        if old not in body:
            raise StudyError(f"the kit's tt section no longer names {old}")
        body = body.replace(old, new)
    folder = models().parent
    return re.sub(r"^\.include (\S+)", lambda match: f".include {folder / match.group(1)}", body, flags=re.M)


def devices(netlist):
    """the first unit of every group of repeated instances in iamp, and the four quad devices"""
    found = {}
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X") or len(fields) < 6:
            continue
        kind = "pfet" if "pfet" in fields[5] else "nfet"
        group = re.sub(r"\d+$", "", fields[0].lower())
        found.setdefault(group, Device(fields[0].lower(), f"xamp.{fields[0].lower()}.msky130_fd_pr__{kind}_g5v0d10v5"))
    quad = [Device(f"quad_{name}", f"xmult.{name}.msky130_fd_pr__nfet_g5v0d10v5") for name in QUAD]
    return list(found.values()) + quad


def bench_circuit(path=BENCH):
    """the iamp bench's circuit, without its title line and its control section"""
    text = Path(path).read_text()
    if "\n.control" not in text:
        raise StudyError(f"{path} has no control section")
    return text.split("\n.control", 1)[0].split("\n", 1)[1]


def headroom_run(corner):
    name, process, temp, passives = corner
    point = design_point()
    netlists = {cell: (DESIGNS / cell).read_text() for cell in ("fvf.spice", "mult4q.spice", "rsense.spice", "iamp.spice")}
    header = [f"iamp headroom at {name}", model_header(process, passives), f".temp {temp}", f".param vdd={VDD}"]
    header += [f".include {cell}" for cell in netlists]
    control = _templates.get_template("headroom.sp.j2").render(
        control=0.32, gain=PEAK / point["amplitude"], sine=point["amplitude"], iterations=ITERATIONS,
        amplitudes=[{"name": name, "scale": scale, "load": scale * PEAK} for name, scale in AMPLITUDES.items()],
        points=[{"name": label, "amplitude": amplitude, "sine": sign * point["amplitude"]}
                for label, amplitude, sign in POINTS],
        devices=devices(netlists["iamp.spice"]))
    return Run(name, "\n".join(header) + "\n" + bench_circuit() + "\n" + control, netlists)


def margins(log, names):
    """margin_POINT_DEVICE figures of one run, each one present and a number"""
    figures = read_figures(log)
    table = {}
    for point, _, _ in POINTS:
        for device in names:
            key = f"margin_{point}_{device}"
            if key not in figures:
                raise StudyError(f"{log}: no {key}")
            table[point, device] = figures[key]
    return table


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


def least(values):
    """(value, key) of the smallest value of a dict"""
    if not values:
        raise StudyError("no margin to judge")
    key = min(values, key=values.get)
    return values[key], key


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


def report(tables):
    names = list(dict.fromkeys(device for table in tables.values() for _, device in table))
    lines = ["least V_DS - V_DSAT over the corners, in V, with its corner",
             f"{'device':14}" + "".join(f"{point:>22}" for point, _, _ in POINTS)]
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


def main(argv=None):
    parser = argparse.ArgumentParser(description="V_DS - V_DSAT of every iamp device and the quad, at every corner")
    parser.add_argument("--out", default="build/headroom")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--corner", action="append", help="one corner name, repeatable; all by default")
    arguments = parser.parse_args(argv)
    try:
        runs = [headroom_run(corner) for corner in chosen_corners(arguments.corner)]
        folders = execute_all(runs, Path(arguments.out), arguments.jobs)
        names = [device.name for device in devices((DESIGNS / "iamp.spice").read_text())]
        tables = {name: margins(folder / "ngspice.log", names) for name, folder in folders.items()}
        currents = {name: loads(folder / "ngspice.log") for name, folder in folders.items()}
    except StudyError as error:
        print(f"headroom: {error}", file=sys.stderr)
        return 1
    missed = missed_loads(currents)
    for corner, point, value in missed:
        print(f"headroom: the load current at {point}, {corner}, is {value:.4f} mA, off its peak by more than "
              f"{100 * LOAD_TOLERANCE:g} %", file=sys.stderr)
    if missed:
        return 1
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
