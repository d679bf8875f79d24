import sys

import klayout.db as db

import oshmirror
from oshmirror.route import channel_block, channel_row, stack

# fingers, width of one finger and length in um, as in the schematics
FVF = {
    "M1": ("nfet", 1, 7.0, 8.0),
    "M2": ("nfet", 2, 10.0, 1.0),
    "M3": ("pfet", 2, 10.0, 2.0),
    "M4": ("nfet", 1, 10.0, 1.0),
    "M5": ("nfet", 1, 5.0, 4.0),
    "M6": ("pfet", 1, 10.0, 10.0),
}
QUAD = ("nfet", 4, 7.0, 8.0)
# width class and body length of the unit segment that R_S and the DAC's resistors share: 1.000 kohm
# at tt with 0.5 V across it in the combined models that sign-off simulates (984 ohm in the per-width model)
RESISTOR_UNIT = (2.85, 7.52)

# iamp's mirrors, a unit of the schematic being two fingers of half its width, with the largest unit current in
# uA at the 1 mA p-p peaks for the source straps
PFET_UNIT = dict(kind="pfet", w=10.0, l=1.0, cascode=(10.0, 1.0))
NFET_UNIT = dict(kind="nfet", w=5.0, l=2.0)
IAMP_MIRRORS = {
    "inp": dict(PFET_UNIT, ratio=(4, 2, 2), current=40),
    "inn": dict(PFET_UNIT, ratio=(4, 2, 2), current=40),
    "px": dict(PFET_UNIT, ratio=(2, 10, 10), current=65),
    "py": dict(PFET_UNIT, ratio=(2, 10, 10), current=65),
    "x": dict(NFET_UNIT, cascode=(5.0, 2.0), ratio=(1, 10, 10, 2), cascoded=(1, 2, 3), middles=(1,), current=65),
    "y": dict(NFET_UNIT, cascode=(5.0, 2.0), ratio=(1, 10, 10, 2), cascoded=(1, 2, 3), middles=(1,), current=65),
    "pb": dict(kind="pfet", w=10.0, l=4.0, cascode=(10.0, 1.0), ratio=(1, 2, 2, 2), cascoded=(2, 3), current=20),
    "na": dict(NFET_UNIT, ratio=(2, 2), current=40),
    "nb": dict(NFET_UNIT, ratio=(2, 2), current=40),
    "bias": dict(NFET_UNIT, ratio=(2, 2, 2, 2), current=20),
}
# cascode bias diodes: kind, fingers, width and length in um
IAMP_DIODES = {"ncas": ("nfet", 1, 1.2, 4.0), "pcasi": ("pfet", 1, 5.0, 4.0), "pcas": ("pfet", 1, 5.15, 4.0)}
OUTPUT_TRACK = 1.0


def device(layout, name, size):
    kind, fingers, width, length = size
    return oshmirror.mos_finger(layout, kind=kind, w=width, l=length, fingers=fingers, dummies=1, name=name)


def fvf(layout):
    order = ("M3", "M6", "M4", "M1", "M2", "M5")
    children = [(instance, device(layout, f"fvf_{instance.lower()}", FVF[instance])) for instance in order]
    connections = {
        "IN": [("M1", "G")],
        "OUT": [("M1", "S"), ("M2", "D"), ("M6", "D"), ("M6", "S"), ("M6", "B")],
        "X": [("M1", "D"), ("M3", "D"), ("M4", "G"), ("M6", "G")],
        "G": [("M2", "G"), ("M4", "S"), ("M5", "D")],
        "VBP": [("M3", "G")],
        "VBN": [("M5", "G")],
        "VDD": [("M3", "S"), ("M3", "B"), ("M4", "D")],
        "VSS": [("M1", "B"), ("M2", "S"), ("M2", "B"), ("M4", "B"), ("M5", "S"), ("M5", "B")],
    }
    return channel_row(layout, "fvf", children, connections, ["IN", "OUT", "VBP", "VBN", "VDD", "VSS"])


def mult4q(layout, follower):
    quad = {index: device(layout, f"mult4q_q{index}", QUAD) for index in range(1, 5)}
    # a quad turned over above a quad would put its body strap within reach of a pin below, so the upper row
    # holds its quads at the ends
    lower = [("F1", follower, "mirrored"), ("Q1", quad[1]), ("Q2", quad[2], "mirrored"), ("F2", follower)]
    upper = [("Q3", quad[3], "mirrored"), ("F3", follower), ("F4", follower, "mirrored"), ("Q4", quad[4])]
    followers = ("F1", "F2", "F3", "F4")
    # drains and sources first, so that their tracks take the lowest levels under VACN, which spans the block,
    # and each sees the same neighbours as its partner in the other half
    connections = {
        **{f"I{index}": [(f"Q{index}", "D")] for index in range(1, 5)},
        **{f"S{index}": [(f"F{index}", "OUT"), (f"Q{index}", "S")] for index in range(1, 5)},
        "VACN": [("Q3", "G"), ("Q4", "G")],
        "VACP": [("Q1", "G"), ("Q2", "G")],
        "VDCP": [("F2", "IN"), ("F3", "IN")],
        "VDCN": [("F1", "IN"), ("F4", "IN")],
        "VBP": [(name, "VBP") for name in followers],
        "VBN": [(name, "VBN") for name in followers],
        "VDD": [(name, "VDD") for name in followers],
        "VSS": [(name, "VSS") for name in followers] + [(f"Q{index}", "B") for index in range(1, 5)],
    }
    # I1 and I3 join iamp's INP, I2 and I4 its INN
    ports = {"I1": "left", "I3": "left", "I2": "right", "I4": "right", "VACN": "left", "VACP": "right",
             "VDCP": "left", "VDCN": "right", "VBP": "left", "VBN": "right"}
    pairs = [("I1", "I2"), ("I3", "I4"), ("S1", "S2"), ("S3", "S4")]
    return channel_block(layout, "mult4q", lower, upper, connections, ports, pairs=pairs)


def rsense(layout):
    width, length = RESISTOR_UNIT
    array = oshmirror.resistor_array(layout, width=width, length=length, count=2, dummies=1, name="rsense_segments")
    connections = {
        "SNSP": [("R", "A1")],
        "SNSN": [("R", "A2")],
        "VREF": [("R", "B1"), ("R", "B2")],
        "VSS": [("R", "B")],
    }
    return channel_row(layout, "rsense", [("R", array)], connections, ["SNSP", "SNSN", "VREF", "VSS"])


def iamp(layout):
    cells = {name: oshmirror.mirror(layout, name=f"iamp_{name}", **arguments) for name, arguments in IAMP_MIRRORS.items()}
    cells.update({name: device(layout, f"iamp_{name}", size) for name, size in IAMP_DIODES.items()})
    lower = [("NA", cells["na"]), ("Y", cells["y"]), ("BIAS", cells["bias"]), ("NCAS", cells["ncas"]),
             ("X", cells["x"], "mirrored"), ("NB", cells["nb"], "mirrored")]
    upper = [("PCAS", cells["pcas"]), ("PX", cells["px"]), ("INP", cells["inp"]), ("PB", cells["pb"]),
             ("INN", cells["inn"], "mirrored"), ("PY", cells["py"], "mirrored"), ("PCASI", cells["pcasi"], "mirrored")]
    mirrors = ("NA", "NB", "X", "Y", "BIAS", "INP", "INN", "PX", "PY", "PB")
    diodes = ("NCAS", "PCAS", "PCASI")
    connections = {
        "INP": [("INP", "IN")],
        "INN": [("INN", "IN")],
        "X": [("X", "IN"), ("INP", "OUT1"), ("NB", "OUT1"), ("PB", "OUT2")],
        "Y": [("Y", "IN"), ("INN", "OUT1"), ("NA", "OUT1"), ("PB", "OUT3")],
        "NA": [("NA", "IN"), ("INP", "OUT2")],
        "NB": [("NB", "IN"), ("INN", "OUT2")],
        "PX": [("PX", "IN"), ("X", "OUT3")],
        "PY": [("PY", "IN"), ("Y", "OUT3")],
        "OUTP": [("PX", "OUT1"), ("Y", "OUT1")],
        "OUTN": [("PY", "OUT1"), ("X", "OUT1")],
        "SNSP": [("PX", "OUT2"), ("Y", "OUT2")],
        "SNSN": [("PY", "OUT2"), ("X", "OUT2")],
        "CORP": [("Y", "MID1")],
        "CORN": [("X", "MID1")],
        "PB": [("PB", "IN"), ("BIAS", "OUT1")],
        "IBIAS": [("BIAS", "IN")],
        "NCAS": [("NCAS", "D"), ("NCAS", "G"), ("X", "CAS"), ("Y", "CAS"), ("PB", "OUT1")],
        "PCASI": [("PCASI", "D"), ("PCASI", "G"), ("INP", "CAS"), ("INN", "CAS"), ("PB", "CAS"), ("BIAS", "OUT2")],
        "PCAS": [("PCAS", "D"), ("PCAS", "G"), ("PX", "CAS"), ("PY", "CAS"), ("BIAS", "OUT3")],
        "VDD": [(name, port) for name in ("INP", "INN", "PX", "PY", "PB", "PCAS", "PCASI") for port in ("S", "B")],
        "VSS": [(name, port) for name in ("NA", "NB", "X", "Y", "BIAS", "NCAS") for port in ("S", "B")],
    }
    ports = {"INP": "left", "INN": "right", "OUTP": "left", "OUTN": "right", "SNSP": "left", "SNSN": "right",
             "CORP": "left", "CORN": "right", "IBIAS": "left"}
    widths = {net: OUTPUT_TRACK for net in ("OUTP", "OUTN", "SNSP", "SNSN")}
    pairs = [("X", "Y"), ("NA", "NB"), ("PX", "PY"), ("OUTP", "OUTN"), ("SNSP", "SNSN"), ("CORP", "CORN"), ("INP", "INN")]
    assert set(mirrors) | set(diodes) == {entry[0] for entry in lower + upper}
    return channel_block(layout, "iamp", lower, upper, connections, ports, widths, pairs)


# cmfb, in the same units: nfets of two 5/2 um fingers, pfet sources of two 10/4 um fingers under 10/1 um
# cascodes, the pair of 20/1 um fingers and the Miller capacitors of two 10/10 um fingers a side
CMFB_MIRRORS = {
    "nb": dict(NFET_UNIT, ratio=(2, 2, 2, 2), current=20),
    "db": dict(NFET_UNIT, ratio=(1, 8, 8), current=20),
    "sources": dict(kind="pfet", w=10.0, l=4.0, cascode=(10.0, 1.0), ratio=(1, 4, 4), cascoded=(1, 2), current=20),
}
# the tail and the follower bias take PBIAS beside the sources' array, which centres one odd branch only
SOURCE = ("pfet", 2, 10.0, 4.0)
FOLLOWER = ("nfet", 2, 10.0, 2.0)
LOAD = ("nfet", 2, 5.0, 2.0)
CMFB_PAIR = dict(kind="pfet", w=20.0, l=1.0, fingers=4, dummies=1, pattern="ABBA")
MILLER = dict(kind="pfet", w=10.0, l=10.0, fingers=2, dummies=1, pattern="ABBA")
CHAIN = dict(count=40, dummies=1, taps={"VOC": 20})


def cmfb(layout):
    cells = {name: oshmirror.mirror(layout, name=f"cmfb_{name}", **arguments) for name, arguments in CMFB_MIRRORS.items()}
    follower = device(layout, "cmfb_follower", FOLLOWER)
    width, length = RESISTOR_UNIT
    chain = oshmirror.resistor_array(layout, width=width, length=length, name="cmfb_chain", **CHAIN)
    pair = oshmirror.pair(layout, name="cmfb_pair", **CMFB_PAIR)
    miller = oshmirror.pair(layout, name="cmfb_miller", **MILLER)
    lower = [("FP", follower), ("NB", cells["nb"]), ("R", chain), ("DB", cells["db"]),
             ("LA", device(layout, "cmfb_load", LOAD)), ("FR", follower), ("FN", follower, "mirrored")]
    upper = [("MILLER", miller), ("PAIR", pair), ("TAIL", device(layout, "cmfb_tail", SOURCE)), ("SOURCES", cells["sources"]),
             ("BN", device(layout, "cmfb_bias", SOURCE))]
    connections = {
        "OUTP": [("FP", "G"), ("MILLER", "GA")],
        "OUTN": [("FN", "G"), ("MILLER", "GB")],
        "VREF": [("FR", "G"), ("SOURCES", "CAS")],
        "FP": [("FP", "S"), ("NB", "OUT1"), ("R", "A")],
        "FN": [("FN", "S"), ("NB", "OUT2"), ("R", "Z")],
        "FR": [("FR", "S"), ("NB", "OUT3"), ("PAIR", "GB")],
        "VOC": [("R", "VOC"), ("PAIR", "GA")],
        "NB": [("NB", "IN"), ("BN", "D")],
        "TAIL": [("PAIR", "S"), ("PAIR", "B"), ("TAIL", "D")],
        "DA": [("PAIR", "DA"), ("LA", "D"), ("LA", "G")],
        "DB": [("PAIR", "DB"), ("DB", "IN")] + [("MILLER", port) for port in ("DA", "DB", "S", "B")],
        "CORP": [("DB", "OUT1"), ("SOURCES", "OUT1")],
        "CORN": [("DB", "OUT2"), ("SOURCES", "OUT2")],
        "PBIAS": [("SOURCES", "IN"), ("TAIL", "G"), ("BN", "G")],
        "VSS": [(name, "B") for name in ("FP", "FN", "FR", "R")] + [(name, port) for name in ("NB", "DB", "LA") for port in ("S", "B")],
        "VDD": [(name, "D") for name in ("FP", "FN", "FR")] + [(name, port) for name in ("SOURCES", "TAIL", "BN") for port in ("S", "B")],
    }
    ports = {"OUTP": "left", "OUTN": "right", "VREF": "left", "CORP": "left", "CORN": "right", "PBIAS": "left"}
    pairs = [("OUTP", "OUTN"), ("FP", "FN"), ("CORP", "CORN")]
    return channel_block(layout, "cmfb", lower, upper, connections, ports, pairs=pairs)


# the top's bias: PBIAS and the fvf sources' VBP from iamp's IBIAS diode, and the level shifts' VBN from PBIAS
BIAS = {"PB": ("nfet", 4, 5.0, 2.0), "VP": ("nfet", 1, 12.0, 2.0), "VND": ("nfet", 1, 5.0, 4.0),
        "VN": ("pfet", 2, 10.0, 4.0), "VPD": ("pfet", 2, 10.0, 2.0)}


def bias(layout, sides):
    cells = {name: device(layout, f"bias_{name.lower()}", size) for name, size in BIAS.items()}
    lower = [("PB", cells["PB"]), ("VP", cells["VP"]), ("VND", cells["VND"])]
    upper = [("VN", cells["VN"]), ("VPD", cells["VPD"])]
    connections = {
        "IBIAS": [("PB", "G"), ("VP", "G")],
        "PBIAS": [("PB", "D"), ("VN", "G")],
        "VBN": [("VN", "D"), ("VND", "D"), ("VND", "G")],
        "VBP": [("VP", "D"), ("VPD", "D"), ("VPD", "G")],
        "VSS": [(name, port) for name in ("PB", "VP", "VND") for port in ("S", "B")],
        "VDD": [(name, port) for name in ("VN", "VPD") for port in ("S", "B")],
    }
    return channel_block(layout, "transconductor_bias", lower, upper, connections, sides)


def transconductor(layout, multiplier, amplifier, feedback):
    sides = {"IBIAS": "left", "PBIAS": "left", "VBP": "left", "VBN": "right"}
    tiers = [("MULT", multiplier), ("BIAS", bias(layout, sides)), ("AMP", amplifier), ("CMFB", feedback)]
    connections = {
        "VACP": [("MULT", "VACP")], "VACN": [("MULT", "VACN")], "VDCP": [("MULT", "VDCP")], "VDCN": [("MULT", "VDCN")],
        "VBP": [("MULT", "VBP"), ("BIAS", "VBP")],
        "VBN": [("MULT", "VBN"), ("BIAS", "VBN")],
        "INP": [("MULT", "I1"), ("MULT", "I3"), ("AMP", "INP")],
        "INN": [("MULT", "I2"), ("MULT", "I4"), ("AMP", "INN")],
        "IBIAS": [("AMP", "IBIAS"), ("BIAS", "IBIAS")],
        "PBIAS": [("CMFB", "PBIAS"), ("BIAS", "PBIAS")],
        "OUTP": [("AMP", "OUTP"), ("CMFB", "OUTP")],
        "OUTN": [("AMP", "OUTN"), ("CMFB", "OUTN")],
        "CORP": [("AMP", "CORP"), ("CMFB", "CORP")],
        "CORN": [("AMP", "CORN"), ("CMFB", "CORN")],
        "SNSP": [("AMP", "SNSP")],
        "SNSN": [("AMP", "SNSN")],
        "VREF": [("CMFB", "VREF")],
    }
    ports = {"VACP": "right", "VACN": "left", "VDCP": "left", "VDCN": "right", "OUTP": "left", "OUTN": "right",
             "SNSP": "left", "SNSN": "right", "VREF": "left", "IBIAS": "left"}
    widths = {net: OUTPUT_TRACK for net in ("OUTP", "OUTN", "SNSP", "SNSN")}
    return stack(layout, "transconductor", tiers, connections, ports, widths)


def main(folder="build"):
    layout = db.Layout()
    follower = fvf(layout)
    follower.write(folder)
    multiplier = mult4q(layout, follower)
    multiplier.write(folder)
    rsense(layout).write(folder)
    amplifier = iamp(layout)
    amplifier.write(folder)
    feedback = cmfb(layout)
    feedback.write(folder)
    transconductor(layout, multiplier, amplifier, feedback).write(folder)


if __name__ == "__main__":
    main(*sys.argv[1:])
