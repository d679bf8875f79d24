import sys

import klayout.db as db

import oshmirror

# resistor_array cases that sign-off draws and checks beside the samples: every width class, the least
# length, one segment without dummies, many with two, long segments of the widest class with straps of
# huge metal 1, and a chain of an odd count with taps at both ends of its segments
RESISTOR_CASES = [
    ("resistor_w0p35", dict(width=0.35, length=10.0, count=2, dummies=1)),
    ("resistor_w0p69", dict(width=0.69, length=10.0, count=2, dummies=1)),
    ("resistor_w1p41", dict(width=1.41, length=10.0, count=2, dummies=1)),
    ("resistor_w2p85", dict(width=2.85, length=10.0, count=2, dummies=1)),
    ("resistor_w5p73", dict(width=5.73, length=10.0, count=2, dummies=1)),
    ("resistor_least", dict(width=0.35, length=0.51, count=2, dummies=1)),
    ("resistor_single", dict(width=0.35, length=10.0, count=1, dummies=0)),
    ("resistor_many", dict(width=1.41, length=10.0, count=8, dummies=2)),
    ("resistor_wide", dict(width=5.73, length=34.8, count=6, dummies=1, ring="ptap")),
    ("resistor_chain_odd", dict(width=5.73, length=2.0, count=5, dummies=1, taps={"T1": 1, "T2": 2, "T3": 3})),
]

# mirror cases at the sizes of the current amplifier: an nfet input with two 1:10 copies, and a pfet 1:10
MIRROR_CASES = [
    ("mirror_copies", dict(kind="nfet", w=10.0, l=2.0, ratio=(1, 10, 10), dummies=1)),
    ("mirror_pfet", dict(kind="pfet", w=7.0, l=2.0, ratio=(1, 10), dummies=1)),
]

# the cascoded mirrors of the current amplifier besides the sample's PX shape, in units of two fingers:
# the input diodes INP and INN, the nfet diodes X and Y with the drive leg's middle as a port, and the bias PB
# with cascodes on two of its copies only, shorter than its units; current is the largest of one unit, in uA
CASCODE_CASES = [
    ("cascode_input", dict(kind="pfet", w=10.0, l=1.0, ratio=(4, 2, 2), cascode=(10.0, 1.0), current=40)),
    ("cascode_legs", dict(kind="nfet", w=5.0, l=2.0, ratio=(1, 10, 10, 2), cascode=(5.0, 2.0), cascoded=(1, 2, 3),
                          middles=(1,), current=65)),
    ("cascode_bias", dict(kind="pfet", w=10.0, l=4.0, ratio=(1, 2, 2, 2), cascode=(10.0, 1.0), cascoded=(2, 3),
                          current=20)),
]

# ABBA pairs whose finger counts are not multiples of 4, with one unit of A split over the row's ends
PAIR_CASES = [
    ("pair_abba_6", dict(kind="pfet", w=4.0, l=1.0, fingers=6, dummies=1, pattern="ABBA")),
    ("pair_abba_10", dict(kind="nfet", w=2.0, l=0.5, fingers=10, dummies=2, pattern="ABBA")),
]


def main(folder="build"):
    layout = db.Layout()
    oshmirror.mos_finger(layout, kind="nfet", w=5.0, l=1.0, fingers=2, dummies=1, name="sample_nfet").write(folder)
    oshmirror.mos_finger(layout, kind="pfet", w=2.0, l=0.5, fingers=3, dummies=1, name="sample_pfet").write(folder)
    oshmirror.mirror(layout, kind="nfet", w=5.0, l=2.0, ratio=(1, 10), dummies=1, name="sample_mirror").write(folder)
    oshmirror.mirror(layout, kind="pfet", w=10.0, l=1.0, ratio=(2, 10, 10), dummies=1, cascode=(10.0, 1.0), current=65,
                     name="sample_cascode_mirror").write(folder)
    oshmirror.pair(layout, kind="pfet", w=4.0, l=1.0, fingers=4, dummies=1, pattern="ABBA", name="sample_pair").write(folder)
    oshmirror.pair(layout, kind="nfet", w=5.0, l=1.0, fingers=2, dummies=1, pattern="ABBA",
                   name="sample_pair_two").write(folder)
    oshmirror.resistor_array(layout, width=2.85, length=7.52, count=2, dummies=1, name="sample_resistors").write(folder)
    oshmirror.resistor_array(layout, width=2.85, length=7.52, count=40, dummies=1, taps={"VOC": 20},
                             name="sample_chain").write(folder)
    oshmirror.guard_ring(layout, kind="ptap", box=(0.0, 0.0, 4.0, 3.0), name="sample_ptap_ring").write(folder)
    oshmirror.guard_ring(layout, kind="nwell", box=(0.0, 0.0, 4.0, 3.0), name="sample_nwell_ring").write(folder)
    for name, arguments in RESISTOR_CASES:
        oshmirror.resistor_array(layout, name=name, **arguments).write(folder)
    for name, arguments in MIRROR_CASES + CASCODE_CASES:
        oshmirror.mirror(layout, name=name, **arguments).write(folder)
    for name, arguments in PAIR_CASES:
        oshmirror.pair(layout, name=name, **arguments).write(folder)


if __name__ == "__main__":
    main(*sys.argv[1:])
