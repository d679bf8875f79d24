import re
from pathlib import Path

from .analysis import StudyError

ROOT = Path(__file__).resolve().parent.parent
DESIGNS = ROOT / "designs" / "transconductor"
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
