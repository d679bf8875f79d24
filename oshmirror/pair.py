from . import tech
from .cell import new_cell
from .mos import RINGS, enclose, refuse_out_of_reach
from .parameters import choice, count, nanometres
from .rows import MODELS, draw_row, instance_lines, join_right, length_text

R = tech.RULES
PATTERNS = {"ABBA": "ABBA", "ABAB": "AB"}


def pair(layout, kind="nfet", w=5.0, l=1.0, fingers=4, dummies=1, ring=None, name=None, pattern="ABBA"):
    """Two matched devices A and B on one diffusion with a shared source, in its own guard ring.

    Each device has fingers fingers of w/l um, drawn as units of two fingers that share a drain. The units
    follow pattern: ABBA places them about a common centre, ABAB alternates them. dummies dummy fingers end
    the row on both sides. The ports are DA, DB, GA, GB, S and B, as metal 2 stubs on the top edge.

    ABBA with a count of fingers that is not a multiple of 4 (2, 6, 10) splits one unit of A into its two
    fingers at the row's ends, with B and A units alternating between them (A B B A for 2 fingers). Both ends of
    the row are then A's drain, and the end dummies are tied to DA, which carries their junction capacitance.
    """
    kind = choice("kind", kind, tuple(MODELS))
    width = nanometres("w", w, R["difftap.2"], "difftap.2")
    length = nanometres("l", l, R["poly.13"], "poly.13")
    pattern = choice("pattern", pattern, tuple(PATTERNS))
    fingers = count("fingers", fingers, 2)
    if fingers % 2:
        raise ValueError(f"fingers: {fingers} is odd, and {pattern} draws each device's fingers in pairs")
    dummies = count("dummies", dummies, 0)
    ring = RINGS[kind] if ring is None else choice("ring", ring, (RINGS[kind],))
    name = name or f"{kind}_pair_{pattern.lower()}_w{length_text(width).replace('.', 'p')}_l{length_text(length).replace('.', 'p')}_f{fingers}"
    device = new_cell(layout, name)

    nets, gate_nets = _plan(pattern, fingers, dummies)
    row = draw_row(device, kind, width, length, nets, gate_nets, source="S", bar="GA", pads="GB")
    buses, top = join_right(device, [(row, 0)], ["DA", "DB", "GA", "GB", "S"])
    enclose(device, ring, {net: (x, top) for net, x in buses.items()})
    refuse_out_of_reach(device, kind, width)
    lines, _ = instance_lines(nets, gate_nets, MODELS[kind], width, length)
    device.subcircuit = "\n".join([f".subckt {name} DA DB GA GB S B"] + lines + [".ends", ""])
    device.kind, device.pattern = kind, pattern
    return device


def _plan(pattern, fingers, dummies):
    """column nets and gate nets of the row, end dummies included"""
    if pattern == "ABBA" and fingers % 4:
        units = ("BA" * fingers)[:fingers - 1]
        nets, gate_nets = ["DA"] * (dummies + 1), ["DA"] * dummies + ["GA"]
        for owner in units:
            nets += ["S", f"D{owner}"]
            gate_nets += [f"G{owner}"] * 2
        return nets + ["S"] + ["DA"] * (dummies + 1), gate_nets + ["GA"] + ["DA"] * dummies
    units = (PATTERNS[pattern] * fingers)[:fingers]
    nets, gate_nets = ["S"] * dummies, ["S"] * dummies
    for owner in units:
        nets += ["S", f"D{owner}"]
        gate_nets += [f"G{owner}"] * 2
    return nets + ["S"] * (dummies + 1), gate_nets + ["S"] * dummies
