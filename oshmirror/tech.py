LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),   # poly resistor marker, POLYRES in Magic
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "via4": (71, 44),
    "met5": (72, 20),
    "hvi": (75, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "rpm": (86, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

# typical resistances of the kit's Magic technology file, ohm per square of metal and ohm per cut
RESISTANCE = {"met1": 0.125, "met2": 0.125, "met3": 0.047, "met4": 0.047, "via": 4.5, "via2": 3.41, "via3": 3.41}

# text and pin purposes of the routing layers
LABEL = 5
PIN = 16

GRID = 5

RULES = {
    # diffusion and tap
    "difftap.2": 420,      # transistor width
    "difftap.3": 270,      # diffusion and tap spacing
    "difftap.14": 290,     # 5 V diffusion width
    "difftap.15b": 370,    # 5 V n+ diffusion to p+ tap
    "difftap.17": 330,     # N-well enclosure of 5 V p+ diffusion
    "difftap.19": 330,     # N-well enclosure of 5 V n+ tap
    "difftap.22": 180,     # hvi enclosure of 5 V diffusion and tap
    "nwell.1": 840,
    "nwell.8": 2000,       # 5 V N-well spacing
    "hvi.1": 600,
    "hvi.2a": 700,
    "hvntm.1": 700,
    "hvntm.2": 700,
    "hvntm.3": 185,        # enclosure of 5 V n+ diffusion
    "hvntm.4": 185,        # spacing to 5 V p+ tap
    # implants
    "nsd.1": 380,
    "nsd.2": 380,
    "nsd.5a": 125,         # enclosure of diffusion and tap
    "psd.1": 380,
    "psd.2": 380,
    "psd.5a": 125,
    # poly
    "poly.2": 210,
    "poly.4": 75,          # poly to diffusion
    "poly.5": 55,          # poly to tap
    "poly.7": 250,         # diffusion beyond the gate
    "poly.8": 130,         # poly beyond the diffusion
    "poly.13": 500,        # 5 V gate length
    # local interconnect contact
    "licon.1": 170,
    "licon.2": 170,
    "licon.4": 90,         # diffusion contact to npc
    "licon.5a": 40,        # diffusion enclosure
    "licon.5c": 60,        # diffusion enclosure in one direction
    "licon.7": 120,        # tap enclosure in one direction
    "licon.8": 50,         # poly enclosure
    "licon.8a": 80,        # poly enclosure in one direction
    "licon.9": 110,        # poly contact to psdm
    "licon.11": 55,        # diffusion contact to gate
    "licon.14": 190,       # poly contact to diffusion
    "licon.15": 100,       # npc enclosure of poly contact
    "npc.1": 270,
    "npc.2": 270,
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,            # enclosure of licon in one direction
    "li.6": 56100,         # area, nm^2
    # metal 1 contact and metal 1
    "ct.1": 170,
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.3a": 280,          # metal 1 attached to huge metal 1, within 0.28 um of it, to metal 1
    "m1.3b": 280,          # huge metal 1 to metal 1
    "m1.4": 30,
    "m1.5": 60,            # enclosure of mcon in one direction
    "m1.6": 83000,         # area, nm^2
    "HugeM": 3000,         # huge metal is wider than this in both directions
    # via and metal 2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,          # metal 1 enclosure in one direction
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,            # enclosure of via in one direction
    "m2.6": 67600,         # area, nm^2
    "m2.3ab": 280,         # huge metal 2 to metal 2
    # via 2 and metal 3
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.4a": 85,         # metal 2 enclosure in one direction
    "m3.1": 300,
    "m3.2": 300,
    "m3.3cd": 400,         # huge metal 3 to metal 3
    "m3.4": 65,
    "m3.6": 240000,        # area, nm^2
    # via 3 and metal 4
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,
    "via3.5": 90,          # metal 3 enclosure on two adjacent sides
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,
    "m4.4a": 240000,       # area, nm^2
    "m4.5ab": 400,         # huge metal 4 to metal 4
    # via 4 and metal 5
    "via4.1": 800,
    "via4.2": 800,
    "via4.4": 190,
    "m5.1": 1600,
    "m5.2": 1600,
    "m5.3": 310,
    # P+ poly resistor
    "poly.9": 480,         # poly resistor to poly, diffusion and tap
    "rpm.1a": 1270,
    "rpm.1b": 350,         # rpm.1b to rpm.1f: the only widths
    "rpm.1c": 690,
    "rpm.1d": 1410,
    "rpm.1e": 2850,
    "rpm.1f": 5730,
    "rpm.1g": 1,           # rpm.1g to rpm.1k: licon slots in each head of those widths
    "rpm.1h": 1,
    "rpm.1i": 2,
    "rpm.1j": 4,
    "rpm.1k": 8,
    "rpm.3": 200,          # rpm enclosure of the resistor
    "rpm.5": 95,           # npc enclosure of the resistor
    "licon.1b": 190,       # slot width
    "licon.1c": 2000,      # slot length
    "P+ poly.1a": 350,     # Magic's least xhrpoly width, which it checks along the body too
    # latch-up, from the centre of a tap contact
    "LU.2": 15000,         # n+ diffusion to a P-tap
    "LU.3": 15000,         # p+ diffusion to an N-tap
}

