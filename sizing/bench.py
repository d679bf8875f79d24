import os
import re
import subprocess
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from .analysis import StudyError

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs" / "transconductor"
VDD = 5.0
# a peak's load current may miss its target by this fraction
LOAD_TOLERANCE = 0.01
IAMP_BENCH = DESIGNS / "benches" / "iamp.sp"
CORNERS = {"tt_27C": ("tt", 27)} | {f"{process}_{temp}C": (process, temp)
                                     for process in ("tt", "ss", "ff", "sf", "fs") for temp in (0, 70)}
QUAD = ("XQ1", "XQ2", "XQ3", "XQ4")


def instance_size(netlist, instance):
    """w and l in um of one instance line of a netlist"""
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].upper() == instance.upper():
            values = dict(field.split("=", 1) for field in fields if "=" in field)
            try:
                return {"w": float(values["w"]), "l": float(values["l"])}
            except (KeyError, ValueError):
                raise StudyError(f"{instance} has no numeric w and l: {line.strip()}") from None
    raise StudyError(f"no instance {instance} in the netlist")


def resize(netlist, instances, length):
    """The netlist with the named instances at a new length and their old W/L."""
    wanted = {name.upper() for name in instances}
    found = set()
    lines = []
    for line in netlist.splitlines():
        fields = line.split()
        if fields and fields[0].upper() in wanted:
            size = instance_size(line, fields[0])
            width = round(size["w"] * length / size["l"], 3)
            line = re.sub(r"\bw=\S+", f"w={width:g}", line)
            line = re.sub(r"\bl=\S+", f"l={length:g}", line)
            found.add(fields[0].upper())
        lines.append(line)
    if found != wanted:
        raise StudyError(f"instances not in the netlist: {', '.join(sorted(wanted - found))}")
    return "\n".join(lines) + "\n"


def cell_netlists(length=None):
    """fvf and mult4q as drawn, or with the quad and the follower moved to another length"""
    follower = (DESIGNS / "fvf.spice").read_text()
    multiplier = (DESIGNS / "mult4q.spice").read_text()
    if length is not None:
        follower = resize(follower, ["XM1"], length)
        multiplier = resize(multiplier, QUAD, length)
    return {"fvf.spice": follower, "mult4q.spice": multiplier}


templates = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "sizing" / "templates"), trim_blocks=True,
                                lstrip_blocks=True, keep_trailing_newline=True, undefined=jinja2.StrictUndefined)


def design_point():
    return tomllib.loads((ROOT / "sizing" / "design_point.toml").read_text())


def models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise StudyError("PDK_ROOT is not set, so the kit's models cannot be found")
    path = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise StudyError(f"no sky130A model library at {path}")
    return path


def startup():
    """the kit's ngspice start-up lines, which signoff runs with too"""
    path = models().parent.parent / "ngspice" / "spinit"
    if not path.is_file():
        raise StudyError(f"no ngspice start-up file at {path}")
    return path.read_text()


@dataclass
class Run:
    name: str
    deck: str
    files: dict = field(default_factory=dict)


def execute(run, folder):
    """Runs one deck in its own folder with one ngspice thread; returns the folder."""
    folder = Path(folder) / run.name
    folder.mkdir(parents=True, exist_ok=True)
    for name, text in run.files.items():
        (folder / name).write_text(text)
    for stale in folder.glob("*.txt"):
        stale.unlink()
    (folder / "deck.sp").write_text(run.deck)
    # without the kit's HSPICE compatibility mode the ss and ff models read differently
    if ".spiceinit" not in run.files:
        (folder / ".spiceinit").write_text(startup())
    log = folder / "ngspice.log"
    notes = folder / "ngspice.err"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    # stderr goes to its own file, because ngspice's notes there can land in the middle of a printed line
    try:
        with log.open("w") as stream, notes.open("w") as errors:
            result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=stream, stderr=errors,
                                    env=environment)
    except FileNotFoundError:
        raise StudyError("ngspice is not on the PATH") from None
    errors = [line.strip() for path in (log, notes) for line in path.read_text(errors="replace").splitlines()
              if line.lower().lstrip().startswith("error")]
    if result.returncode != 0 or errors:
        reason = "; ".join(errors[:3]) or f"exit status {result.returncode}"
        raise StudyError(f"{folder}: ngspice failed: {reason}")
    return folder


def execute_all(runs, folder, jobs):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        folders = list(pool.map(lambda run: execute(run, folder), runs))
    return {run.name: path for run, path in zip(runs, folders)}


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


def bench_circuit(path=IAMP_BENCH):
    """a bench's circuit, by default the iamp bench's, without its title line and its control section"""
    text = Path(path).read_text()
    if "\n.control" not in text:
        raise StudyError(f"{path} has no control section")
    return text.split("\n.control", 1)[0].split("\n", 1)[1]


def least(values):
    """(value, key) of the smallest value of a dict"""
    if not values:
        raise StudyError("no margin to judge")
    key = min(values, key=values.get)
    return values[key], key
