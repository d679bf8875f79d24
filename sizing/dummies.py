import argparse
import math
import re
import sys
from pathlib import Path

SUPPLIES = ("VDD", "VSS")
MOS = re.compile(r"[np]fet|[np]mos", re.I)
FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small", re.I | re.M)


class NetlistError(Exception):
    pass


def on_supply(node):
    """whether node is VDD or VSS, or one of the pieces NET__* that resistance extraction cuts it into"""
    return any(node.upper() == net or node.upper().startswith(net + "__") for net in SUPPLIES)


def statements(lines, path):
    """(line number, physical lines) of each statement, with its continuation lines"""
    found = []
    for number, line in enumerate(lines, 1):
        if line.lstrip().startswith("+"):
            above = found[-1][1][0].strip() if found else ""
            if not above or above.startswith("*"):
                raise NetlistError(f"{path}:{number}: a continuation line with no statement above it")
            found[-1][1].append(line)
        else:
            found.append((number, [line]))
    return found


def words(lines):
    """the words of one statement, with its continuations joined and 'name = value' closed up"""
    text = " ".join(line.lstrip().removeprefix("+") for line in lines)
    return re.sub(r"\s*=\s*", "=", text).split()


def element(fields, where):
    """(nodes, whether it is a MOS device) of a device line"""
    letter = fields[0][0].upper()
    plain = [field for field in fields[1:] if "=" not in field]
    if letter == "M":
        if len(plain) < 5:
            raise NetlistError(f"{where}: a MOS device needs drain, gate, source, body and a model: {' '.join(fields)}")
        return plain[:4], True
    if letter == "X":
        if len(plain) < 2:
            raise NetlistError(f"{where}: a subcircuit instance needs its nodes and a subcircuit: {' '.join(fields)}")
        nodes, model = plain[:-1], plain[-1]
        if MOS.search(model):
            if len(nodes) != 4:
                raise NetlistError(f"{where}: a {model} needs drain, gate, source and body, not {len(nodes)} nodes: "
                                   f"{' '.join(fields)}")
            return nodes, True
        return nodes, False
    if len(fields) < 4:
        raise NetlistError(f"{where}: a device line needs two nodes and a value or model: {' '.join(fields)}")
    return fields[1:3], False


def without_dummies(text, path="netlist"):
    """(filtered text, removed, kept by kind) of a netlist, less the MOS devices with every terminal on a supply"""
    lines = text.splitlines()
    kept_lines, removed, kept = [], [], {"devices": 0, "resistors": 0, "capacitors": 0, "other": 0}
    # nodes of the removed dummies, of DC paths, of capacitors and gates, and the ports
    loose, held, on_capacitors, ports = set(), set(), set(), set()
    for number, physical in statements(lines, path):
        fields = words(physical)
        if not fields or fields[0].startswith("*"):
            kept_lines += physical
            continue
        if fields[0].startswith("."):
            if fields[0].lower() == ".subckt":
                ports.update(fields[2:])
            kept_lines += physical
            continue
        nodes, mos = element(fields, f"{path}:{number}")
        if mos and all(on_supply(node) for node in nodes):
            removed.append(fields[0])
            loose.update(nodes)
            continue
        kind = {"R": "resistors", "C": "capacitors"}.get(fields[0][0].upper(), "devices" if mos else "other")
        kept[kind] += 1
        if kind == "capacitors":
            on_capacitors.update(nodes)
        elif mos:
            held.update(nodes[:1] + nodes[2:])
            on_capacitors.add(nodes[1])
        else:
            held.update(nodes)
        kept_lines += physical

    # a piece of a supply that only a dummy tied to the rest would float on its capacitors
    floating = sorted((loose & on_capacitors) - held - ports - {"0"})
    if floating:
        raise NetlistError(f"{path}: without the dummies {len(floating)} nodes have no DC path, such as {floating[0]}")
    if not removed and not kept["devices"]:
        raise NetlistError(f"{path} holds no MOS device")

    note = f"* less {len(removed)} MOS devices whose every terminal is on {' or '.join(SUPPLIES)} (sizing.dummies)"
    head = next((n for n, line in enumerate(kept_lines) if not line.startswith("*")), len(kept_lines))
    kept_lines.insert(head, note)
    return "\n".join(kept_lines) + "\n", removed, kept


def filter_file(source, target):
    source, target = Path(source), Path(target)
    try:
        text = source.read_text()
    except OSError as error:
        raise NetlistError(f"cannot read {source}: {error.strerror}") from None
    filtered, removed, kept = without_dummies(text, source)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(filtered)
    print(f"{source}: removed {len(removed)} MOS devices with every terminal on {' or '.join(SUPPLIES)}; kept "
          f"{kept['devices']} MOS devices, {kept['resistors']} resistors, {kept['capacitors']} capacitors and "
          f"{kept['other']} other devices in {target}")
    return removed, kept


def figures(folder):
    """{name: value} that one run printed in its run.log"""
    log = Path(folder) / "run.log"
    if not log.exists():
        raise NetlistError(f"no run log in {folder}")
    text = log.read_text(errors="replace")
    if error := ERROR.search(text):
        raise NetlistError(f"{log}: ngspice failed: {error.group().strip()}")
    found = {}
    for name, value in FIGURE.findall(text):
        try:
            found[name] = float(value)
        except ValueError:
            raise NetlistError(f"{log}: {name} is not a number: {value}") from None
    if not found:
        raise NetlistError(f"{log} holds no figures")
    return found


def same_to_digits(first, second, digits=4):
    """whether two numbers differ by less than half a unit in the last of digits significant digits"""
    larger = max(abs(first), abs(second))
    if larger == 0:
        return True
    unit = 10 ** (math.floor(math.log10(larger)) - digits + 1)
    return abs(first - second) < unit / 2


def compare(magic, filtered, digits=4):
    """the lines of a table of both runs' figures; raises when they differ or one run lacks a figure"""
    on_magic, on_filtered = figures(magic), figures(filtered)
    if on_magic.keys() != on_filtered.keys():
        raise NetlistError(f"the runs print different figures: {' '.join(sorted(on_magic.keys() ^ on_filtered.keys()))}")
    lines = [f"{'figure':<20} {'Magic':>14} {'filtered':>14}"]
    differ = []
    for name in on_magic:
        lines.append(f"{name:<20} {on_magic[name]:>14.6g} {on_filtered[name]:>14.6g}")
        if not same_to_digits(on_magic[name], on_filtered[name], digits):
            differ.append(name)
    if differ:
        raise NetlistError("\n".join(lines) + f"\nnot the same to {digits} digits: {' '.join(differ)}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sizing.dummies",
                                     description="Write Magic's extracted netlist less the MOS devices whose every "
                                                 "terminal is on a piece of VDD or VSS.")
    parser.add_argument("first", type=Path, help="Magic's netlist (with --compare, the run folder on it)")
    parser.add_argument("second", type=Path, help="the netlist to write (with --compare, the run folder on it)")
    parser.add_argument("--compare", action="store_true",
                        help="compare the figures of one run on each netlist to four significant digits")
    args = parser.parse_args(argv)
    try:
        if args.compare:
            print("\n".join(compare(args.first, args.second)))
            print("the same to 4 digits")
        else:
            filter_file(args.first, args.second)
    except NetlistError as error:
        print(f"sizing.dummies: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
