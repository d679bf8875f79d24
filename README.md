# oshmirror

oshmirror is a Python library of layout primitives for the SKY130 5 V devices (sky130_fd_pr__nfet_g5v0d10v5, sky130_fd_pr__pfet_g5v0d10v5 and sky130_fd_pr__res_high_po). The kit's PCells do not load, so the library draws its own devices with klayout.db. It is proved on the output transconductor of the non-linear feedback current driver of the current driver paper ("A Non-Linear Feedback Current Driver With Automatic Phase Compensation for Bioimpedance Applications", Sections II and III), run from one 5 V supply with a 2.5 V mid-rail reference in place of the paper's ground, and later on a 4-bit amplitude DAC.

## Design

Every transistor is a `mos_finger` cell: equal fingers side by side on one diffusion, dummy fingers at both ends whose gate and both sides sit on the neighbouring source or drain, and a closed guard ring (a P-tap ring to VSS for the nfet, an N-well ring with its N-tap to VDD for the pfet). The drawing carries the thick-oxide marker, the implants and, for the nfet, the tip implant hvntm. Each device brings D, G, S and B to its top edge as metal 2 stubs. A block places its cells in a row and joins them in a channel above it, one metal 3 track for each net and one metal 2 stub for each pin, so no two nets can cross on one layer. A block's own ports are metal 2 stubs on its top edge again, so blocks nest the same way.

| cell | contents |
|---|---|
| fvf | flipped voltage follower that sinks current at OUT: nfet follower M1, nfet shunt M2, pfet current source M3, a level shift (nfet follower M4 with its sink M5) that keeps M1 and M2 saturated, and a pfet M6 in accumulation that compensates the loop |
| mult4q | square-law four-quadrant multiplier: four quad nfets, each with its source on its own fvf |
| rsense | the two sense resistors R_S, one res_high_po unit segment each, with a dummy at each end |
| iamp | current amplifier: it forms the difference of the quad sums at unit scale, adds a fixed bias, and copies it by 10 into class A push-pull legs with cascodes, a drive copy at OUTP and OUTN and a sense copy at SNSP and SNSN |
| cmfb | output common-mode feedback: source followers on OUTP and OUTN, two res_high_po resistors to the midpoint VOC, a replica follower on VREF, a pfet pair, and a correction source at CORP and CORN |
| transconductor | mult4q, iamp and cmfb, with the bias mirrors for the fvf buffers and the cmfb |

Ports of the cells:

| cell | port | description |
|---|---|---|
| fvf | IN | follower gate |
| fvf | OUT | low-impedance output, sinks the load current |
| fvf | VBP | gate of the pfet current source |
| fvf | VBN | gate of the level-shift sink |
| mult4q | VACP, VACN | sine input about VREF, on the quad gates |
| mult4q | VDCP, VDCN | DC control input about VREF, through the fvf buffers onto the quad sources |
| mult4q | VBP, VBN | bias of the four fvf current sources and level-shift sinks |
| mult4q | I1 to I4 | quad drains, (I1 + I3) - (I2 + I4) = 2K (VACP - VACN)(VDCP - VDCN) |
| all | VDD, VSS | 5.0 V and 0 V, VSS is the substrate |
| rsense | SNSP, SNSN | sense outputs, each through one R_S to VREF |
| rsense | VREF | 2.5 V mid-rail reference, the common end of both resistors |
| rsense | VSS | the guard ring and the dummies, on the substrate |
| iamp | INP, INN | input diodes, taking I1 + I3 and I2 + I4 from the quad drains |
| iamp | OUTP, OUTN | drive copy, to the floating load |
| iamp | SNSP, SNSN | sense copy, to rsense |
| iamp | CORP, CORN | sources of the drive legs' nfet cascodes, where the cmfb's correction current enters |
| iamp | IBIAS | 20 uA into a diode-connected nfet, from which every bias of the cell is mirrored |
| cmfb | OUTP, OUTN | follower gates on the drive outputs |
| cmfb | VREF | replica follower gate and the gate of the fixed sources' cascodes |
| cmfb | CORP, CORN | correction current, sunk from iamp's CORP and CORN |
| cmfb | PBIAS | gate of the pfet bias units, 20 uA each |
| transconductor | VACP, VACN, VDCP, VDCN | sine and control inputs about VREF |
| transconductor | OUTP, OUTN | drive copy, to the floating 400 ohm load |
| transconductor | SNSP, SNSN | sense copy, to rsense |
| transconductor | VREF | 2.5 V mid-rail reference, drawing no DC current |
| transconductor | IBIAS | 20 uA into iamp's bias diode, from which every bias of the block is mirrored, so every bias current, and with it the supply current, scales with IBIAS. Every row is specified with IBIAS at 20 uA; with IBIAS 30 % high the idle supply current reads 3.642 to 3.706 mA on the schematic and misses the 3.5 mA row (design review, R8) |

The sizes come from the sizing study (doc/sizing.rst), which chose L = 8 um for the quad and the followers from the slope of sqrt(I_D). Its figures at tt 27 C unless the row says otherwise, from `make sizing` with the quad drains held at 3.7 V, 12 uA in each fvf current source and 20 uA in each level-shift sink:

| figure | value |
|---|---|
| quad current at idle, four devices | 204 uA |
| fvf current at idle, four buffers | 131 uA |
| gain, mixed derivative of (I1 + I3) - (I2 + I4) | 311 uA/V^2 |
| V_DC for 1 mA and 1.8 mA p-p through the current amplifier | 0.32 V and 0.58 V |
| quad THD at 1 mA and 1.8 mA p-p | 0.113 % and 0.075 % |
| least V_DS - V_DSAT of M1, M2 and M3 over the eleven corners | 0.13 V, 0.16 V and 2.07 V |
| least phase margin of the fvf loop over the eleven corners | 48.9 degrees |

The schematics in designs/transconductor/ are hand-written SPICE. They are never generated from the layout code, so LVS compares two independent descriptions.

R_S and the DAC's resistors share one unit segment, a 2.85 by 7.52 um res_high_po body. With 0.5 V across it, as at the sense copy's peak at 1 mA p-p, one segment of the extracted rsense reads 854.7 ohm at the kit's ll corner, 999.8 ohm at tt and 1136.6 ohm at hh, from `pytest -s tests/test_rsense.py`. The resistor array's own figure for the segment, from the kit's per-width model at tt, is 984 ohm, and the combined models that sign-off simulates read about 1.6 % higher here. Two neighbouring segments of sample_resistors differ by 0.86 % (sigma over the 40 samples of the match bench).

For positive V_AC and V_DC (VACP above VACN, VDCP above VDCN) the transconductor sources current out of OUTP into the load and out of SNSP into its sense resistor, and the rows drive_polarity and sense_polarity fail when either current is reversed. The sense resistors R_S are the signed-off cell rsense, drawn from the same res_high_po unit segment as the DAC's resistors, so that resistor spread cancels in I_peak = pi V_cont / R_S (the current driver paper, Section II, equation (1)). Every transconductor bench loads SNSP and SNSN with rsense and OUTP and OUTN with 400 ohm.

### Multiplier layout

designs/transconductor/layout.py draws mult4q with `route.channel_block` (see Library) in two rows that face one routing channel, each fvf buffer next to its own quad device. The fvf cell is the signed-off fvf, placed unchanged.

| row | left to right |
|---|---|
| upper, turned over under the VDD rail | Q3 (mirrored), F3, F4 (mirrored), Q4 |
| lower, on the VSS rail | F1 (mirrored), Q1, Q2 (mirrored), F2 |

The half that carries I1 and I3 (Q1, Q3, F1 and F3), which join iamp's INP, and the half that carries I2 and I4 (Q2, Q4, F2 and F4), which join INN, are mirror images about the centre line (tests/test_channel_block.py checks the cells and these tracks on the drawn cell). Q1 and Q2 stand side by side at the centre of the lower row, 53.65 um apart centre to centre, and Q3 and Q4 at the ends of the upper row, 267.89 um apart. The quad devices cannot stand above one another, because the body of a quad turned over in the upper row crosses the channel to the VSS rail on metal 2 and would pass within reach of the body or gate pin of the quad below. Each buffer's OUT faces its quad's source across one well gap, so the tracks of the quad sources S1 to S4 are about 5 um long. The ports of the fvf cell stand one stub pitch apart, so in the upper row they drop to their tracks on metal 2.

The drains and sources take the two lowest levels of the channel, I1 and I2 the first and I3, I4 and S1 to S4 the second, under VACN, which spans the block, so each of these tracks has the same neighbours as its partner in the other half. In Magic's netlist of mult4q from `make filtered`, the extracted capacitance is 25.8 fF on I1 and on I2, 15.1 fF on I3 and on I4, and 121.6 to 123.1 fF on the quad sources.

| side | ports |
|---|---|
| left edge, metal 3 | I1, I3, VACN, VDCP, VBP |
| right edge, metal 3 | I2, I4, VACP, VDCN, VBN |
| centre line, metal 4 | VDD, VSS |

The block is 319.54 by 51.35 um, against 638.48 by 33.75 um as the single channel row that it replaces. `signoff run signoff/transconductor.toml --only drc,lvs,pex` gives it an area of 16408 um2 (0.0164 mm2) and finds it clean in DRC, LVS and extraction.

### Current amplifier

iamp amplifies only the difference D = (I1 + I3) - (I2 + I4), so that the quad's own current, which grows with the square of the inputs, is never multiplied by 10. Each input diode (4 pfet units of 20/1 um) holds its quad drains at 3.63 to 3.91 V over the corners and copies half of its sum into two difference nodes. X receives half of I1 + I3 and a fixed I0 of 40 uA and gives up half of I2 + I4 through the nfet diode NB, so it carries I0 + D/2, and Y carries I0 - D/2. X and Y are nfet diodes of one 10/2 um unit. Each feeds two legs of 10 units and, through a copy of 2 units, a pfet diode of 2 units (PX from X, PY from Y) that feeds two pfet legs of 10 units of 20/1 um. The pfet at OUTP thus carries 10 I0 + 5 D and the nfet at OUTP 10 I0 - 5 D, so OUTP sources 10 D, and every leg idles at 0.4 mA. The sense copy is built the same way on the same diodes.

Every leg device has a cascode. The pfet diodes (INP, INN, PX and PY) are diodes under a cascode, so that diode and copies sit at one V_SD, because the output conductance of a 5 V pfet at l = 1 um is large. The nfet diodes X and Y are plain diodes and their legs sit lower, so the gain reads 0.2 to 0.6 % below 10. The cascode gates come from diodes at a high current density fed from IBIAS. Every mirror is written as repeated units in counts that oshmirror.mirror accepts, and the mirrors of INP, INN, PX and PY have their gate on the cascode's drain rather than on the input's own drain, which the cascoded mirror draws when its input is cascoded (see Library). No pfet is between 1.5 and 3 um long, because the kit's ff model gives the 5 V pfet in that range a substrate current of 14 % of its drain current at 3 V and 0 C (`pytest -s tests/test_iamp_models.py`), and that current would add itself to the copies. The cmfb's correction acts at CORP and CORN, below the drive legs' nfet cascodes, so that it is cascoded by them and never touches a mirror gate. The iamp bench stands in for it with a source that holds the output common mode at VREF.

The legs idle at 0.4 mA. At 1 mA p-p each half of a leg swings by 0.25 mA, so no mirror node falls below 37 % of its idle current. At 1.8 mA p-p the half swing of 0.45 mA exceeds 0.4 mA, so the 1.8 mA point leaves class A at its peaks, and a peak of 0.9 mA needs 2.0 times the control setting of 1 mA p-p at tt 27 C in place of 1.8 times (`make headroom`). Legs of 0.45 mA would only reach zero current at that peak.

iamp's own rows are in signoff/transconductor.toml: the gain of each copy within 2 % of 10, drive_sense_pct within 1 % at every corner and as mean plus and minus 3 sigma of 40 samples, the gain at 10 MHz at least 0.85 of the gain at 1 kHz (so that the multiplier's 0.926 and the parasitics still fit in 3 dB), and at most 2.5 mA at idle, which is the iamp's share of the supply row. `signoff run` judges them on the extracted iamp (see Current amplifier layout), and `make schematic` (`signoff sim signoff/transconductor.toml iamp --schematic`) prints the schematic's figures. The bench drives iamp from mult4q at the 1 mA p-p control setting, found from the load current per volt of V_AC at 500 kHz, with the 400 ohm load and rsense. From `make schematic`:

| figure | row | over the eleven corners | tt 27 C | 40 samples at tt 27 C |
|---|---|---|---|---|
| gain_drive | 9.8 to 10.2 | 9.948 (sf 0 C) to 9.979 (fs 70 C) | 9.960 | 9.827 to 10.132 |
| gain_sense | 9.8 to 10.2 | 9.944 (ss 0 C) to 9.975 (fs 70 C) | 9.956 | 9.816 to 10.128 |
| drive_sense_pct | -1 to 1 % | 0.032 to 0.045 % | 0.038 % | mean 0.051 %, 3 sigma 0.311 % |
| gain_10meg_ratio | at least 0.85 | 0.905 (fs 70 C) to 0.931 | 0.921 | |
| idd_ma, idle | at most 2.5 mA | 2.340 to 2.387 mA (ss 70 C) | 2.350 mA | |
| correction_ua, idle | none | 0.74 to 1.18 uA | 0.90 uA | -8.1 to 9.6 uA |
| drain_v, idle | none | 3.63 (sf 0 C) to 3.91 V (fs 70 C) | 3.76 V | |

`make headroom` (`python -m sizing.headroom`) prints V_DS - V_DSAT of one unit of every group of MOS devices in iamp, in cmfb and in the top's bias, and of the four quad devices, at idle and at both peaks of 1 mA and 1.8 mA p-p at every corner. It runs the ac bench's circuit, so the cmfb holds the output common mode, and holds each peak quasi-statically with V_AC at plus or minus 0.5 V and V_DC set so that the load current is 0.5 or 0.9 mA within 1 %. The Miller capacitors, whose drain is their source, are left out. It fails when any margin at idle or 1 mA p-p is below 0.1 V, or when a peak misses its load current. From `make headroom` at edb2398, the least margin is 0.129 V, on the cascode of the pfet diode PY at the positive 1 mA p-p peak at fs 70 C, and the least of a pfet leg device is 0.138 V at ss 0 C. Every device of cmfb and of the top's bias keeps at least 0.530 V, the fixed correction sources at sf 0 C, and the quad devices at least 1.99 V. At 1.8 mA p-p the cascodes of the pfet diodes PX and PY leave saturation at the peak where their current nears zero (-0.442 V at fs 70 C), the pfet leg devices keep only 0.018 V at ss 0 C, the NA and NB sinks fall to -0.034 V at sf 70 C, and the nfet sense cascodes to -0.193 V at ss 70 C, where R_S is high.

### Current amplifier layout

designs/transconductor/layout.py draws iamp from the library's mirrors and three single devices and joins them with `route.channel_block` (see Library), in two rows that face one routing channel. Every device of iamp.spice is drawn by a primitive, each unit of the schematic as two fingers of half its width, and the layout script never reads the schematic, so LVS compares two independent descriptions.

| row | left to right |
|---|---|
| upper, pfet, turned over under the VDD rail | PCAS diode, PX, INP, PB, INN (mirrored), PY (mirrored), PCASI diode (mirrored) |
| lower, nfet, on the VSS rail | NA, Y, IBIAS mirror, NCAS diode, X (mirrored), NB (mirrored) |

The half that carries OUTP and SNSP (Y, PX, INP and NA) and the half that carries OUTN and SNSN (X, PY, INN and NB) are mirror images about the centre line, with the bias cells between them. Each differential pair of tracks has one width and mirrored ends, and shares one level where the two do not overlap (tests/test_channel_block.py checks both on the drawn cell). The nets that join a cell in one half to a cell in the other (X, Y, PX and PY) run about 118 um of track. OUTP, OUTN, SNSP and SNSN are 1 um tracks, every other signal 0.4 um. The VDD and VSS rails are 12 um of metal 4, and every cell's S and B ports are tied to them at the cell. The block is 332.80 by 130.11 um, 0.0433 mm2 with an aspect ratio of 2.56, and holds 1059 devices after extraction, 579 of them dummies with every terminal on a supply.

![iamp layout](doc/transconductor/iamp_layout.png)

The iamp layout, rendered by `make pictures`, with the two 12 um metal 4 rails across the rows' inner edges and the channel between them.

signoff/transconductor.toml extracts iamp with the resistance of its wiring (parasitics = "rc"), and iamp's own rows are judged on that netlist, driven by the extracted mult4q and rsense. All six are met at every corner and over the 40 samples. The figures below are from the .ci/run at ff95303 on 8 cores, where `signoff run signoff/transconductor.toml` gives the extracted ones and `make schematic` (`signoff sim signoff/transconductor.toml iamp --schematic`) the schematic's, set side by side by `python -m sizing.side_by_side`.

| figure | row | schematic, eleven corners | extracted, eleven corners | extracted, tt 27 C |
|---|---|---|---|---|
| gain_drive | 9.8 to 10.2 | 9.948 to 9.979 (fs 70 C) | 9.921 (sf 0 C) to 9.953 (fs 70 C) | 9.933 |
| gain_sense | 9.8 to 10.2 | 9.944 to 9.975 | 9.917 (ss 0 C) to 9.949 | 9.929 |
| drive_sense_pct | -1 to 1 % | 0.032 to 0.045 % (ss 70 C) | 0.033 to 0.045 % (ss 70 C) | 0.039 % |
| drive_sense_pct, 40 samples | mean plus and minus 3 sigma within 1 % | mean 0.051 %, 3 sigma 0.311 % | mean 0.028 %, 3 sigma 0.250 % | |
| gain_10meg_ratio | at least 0.85 | 0.905 (fs 70 C) to 0.931 | 0.864 (ss 70 C) to 0.899 | 0.885 |
| idd_ma, idle | at most 2.5 mA | 2.339 to 2.387 mA (ss 70 C) | 2.341 to 2.382 mA (ss 70 C) | 2.349 mA |

The layout lowers the gain by 0.24 to 0.28 % and moves drive_sense_pct by 0.001 points at tt 27 C, against the 0.2 points that the architecture allows the layout. gain_10meg_ratio loses 0.031 to 0.042, to 0.864 at ss 70 C, with the capacitance that the layout adds to the mirror gate nodes (below).

`make budgets` runs `python -m sizing.budgets` on the extracted iamp at tt 27 C, at idle and with V_AC held at plus and minus its 1 mA p-p peak (V_DC set for 0.5 mA in the load within 1 %). It reads the drop from each supply pin to every source on that net, the mean source potential of the drive and sense legs of X and of Y, and the drop from each output pin to every cascode drain on it, and it sums the extracted capacitance on each mirror gate node and on OUTP and OUTN with the junction capacitance of the drains and sources on them (from ad, as, pd and ps with the zero-bias junction parameters of the kit's models). tests/test_budgets.py holds each budget as a case of its own, and the six that the drawn iamp misses stand in signoff/pending.

| budget, `make budgets` at 53a8fba | worst | where | limit | met |
|---|---|---|---|---|
| VDD drop, idle and peaks | 4.30 and 6.53 mV | a source of the INN mirror's NB copy | 5 and 10 mV | yes |
| VSS drop, idle and peaks | 3.73 and 4.51 mV | the NCAS diode, and a sense source of X | 5 and 10 mV | yes |
| drive against sense sources, X and Y | 0.009 mV | | 0.3 mV | yes |
| OUTP, OUTN drop at the peaks | 23.9 mV | a PX or PY cascode drain | 30 mV | yes |
| SNSP, SNSN drop at the peaks | 23.0 mV | a PX or PY cascode drain | 30 mV | yes |
| INP, INN | 115.6 and 115.7 fF | 95 fF of wiring | 100 fF | no |
| X, Y | 253.3 and 251.4 fF | 228 and 226 fF of wiring | 100 fF | no |
| NA, NB | 68.2 and 62.9 fF | | 100 fF | yes |
| PX, PY | 201.3 and 204.3 fF | 188 and 191 fF of wiring | 100 fF | no |
| OUTP, OUTN | 220.7 and 220.5 fF | 152 fF of wiring | 300 fF | yes |

The gate capacitance budget is missed inside the mirror cells. Extracted alone, the X mirror carries 147.0 fF on its IN node (51.2 fF to the substrate, 41.9 fF to its own sources and 22.2 fF to its cascode gates), the PX mirror 136.4 fF and the INP mirror 66.7 fF, before any track. These were exploration extractions of the three cells, not kept. The tests compare one track and one node with hand figures: the OUTP track reads 3.685 ohm against 3.684 ohm from 78.4 squares of 1 um metal 3 at 0.047 ohm a square, and IBIAS reads 72.9 fF against 69.9 fF from the kit's area, perimeter and sidewall figures in its Magic technology file.

`make headroom` runs the headroom check twice. After the schematic pass it takes Magic's own netlists of the drawn iamp and cmfb, which `make filtered` extracts, and runs with `--extracted`, which simulates every corner on the schematic and then with the extracted iamp and cmfb in their place, with KLU and rshunt as the sign-off, at the control settings that the schematic's run found, and holds every peak of the extracted run to its load current within 1 %. Device probes exist on the schematic only, so a device's extracted margin is its schematic margin plus the change of its V_DS between the two runs, read between the schematic names of its drain and source nets (v(xdut.xamp.pxs), v(vdd)) with the sign that makes a lost V_DS lower the margin. The check fails when such a margin at idle or 1 mA p-p is below 0.1 V at any corner, and when the extracted netlist lacks one of those nets. From `make headroom` at edb2398, the least extracted margin is 0.115 V, on the cascode of the PY diode at the positive 1 mA p-p peak at fs 70 C (0.129 V on the schematic), the pfet legs keep 0.144 V at ss 0 C (0.138 V), every cmfb and bias device keeps at least 0.534 V (the fixed correction sources at sf 0 C), and the largest change of V_DS is -29.9 mV, on the cascode of the fixed source FY at the positive 1.8 mA p-p peak at ss 70 C. The top's bias devices stay on the schematic until the whole block's extracted netlist runs in the check. Only a drop that moves the named piece of a net is seen, and the drop between that piece and a unit's own source terminal is left to the drop budgets above.

### Common-mode feedback

The floating load carries no common-mode current, so cmfb takes up the drive copy's whole quiescent imbalance. Source followers on OUTP and OUTN (two 10/2 um nfet units at 20 uA each) shift the outputs down by one V_GS to FP and FN, and two resistors of 20 unit segments each, about 20 kohm, join FP and FN at the midpoint VOC. The segment is the 2.85 by 7.52 um res_high_po unit of rsense and the DAC. A replica follower of the same size and current on VREF gives FR, so the output common mode settles on VREF and not one V_GS above it. A pfet pair of 4 units of 20/1 um a side, at 10 uA a side from a 20 uA tail, compares VOC with FR in weak inversion, where it gives the most transconductance for its current. The nfet diode DB on the replica side is copied 1:8 into the correction sinks at CORP and at CORN, against fixed sources of 80 uA (4 pfet units of 20/4 um under 20/1 um cascodes, whose gate is VREF). The sinks carry 0 to 160 uA, so the correction spans about plus and minus 80 uA, and a rise of the output common mode sinks more current from CORP and CORN, which pulls OUTP and OUTN down.

Left alone, the output node would be the loop's dominant pole. The loop then crossed unity near 70 MHz, where the pair, the mirror and the follower add their own poles, and had no phase margin. A pfet of 20/10 um in accumulation, with its well on DB and its gate on the output, runs from each output to DB as a Miller capacitor and makes DB the dominant pole. It also loads each output, which brings the output impedance at 1 MHz down to about 450 kohm. That meets the binding row of 100 kohm and misses the stretch row of 1 Mohm.

`make cmfb` (`python -m sizing.cmfb`) opens the loop between VOC and the pair's gate and measures the loop gain by double injection in the ac bench's own circuit, at idle and with V_AC held at its positive 1 mA p-p peak, at every corner. It fails below 45 degrees of phase margin.

From `make cmfb`. At tt 27 C and idle the loop gain at 1 kHz is 0.8 % under its DC value. It is about 4 dB lower at the peak, while the crossover, which the pair and the Miller capacitors set, stays put. The crossover checked by hand (pair transconductance over the Miller capacitance) reads 10.4 MHz at tt 27 C, 11 % above the measured 9.30 MHz, and the DC loop gain 1183 against 1178 (`pytest -s tests/test_cmfb_loop.py`). A copy without the Miller capacitors crossed at 75 MHz with -42 degrees in one run that was not kept.

| corner | loop gain at 1 kHz, idle and peak | crossover | phase margin, idle and peak |
|---|---|---|---|
| tt 27 C | 61.4 and 57.2 dB | 9.30 MHz | 75.9 and 75.9 degrees |
| tt 0 C | 62.0 and 57.8 dB | 9.99 MHz | 75.7 and 75.7 degrees |
| tt 70 C | 60.4 and 56.1 dB | 8.36 MHz | 76.3 and 76.3 degrees |
| ss 0 C | 62.3 and 58.0 dB | 9.89 MHz | 74.6 and 74.6 degrees |
| ss 70 C | 60.6 and 56.2 dB | 8.30 MHz | 75.3 and 75.3 degrees |
| ff 0 C | 61.8 and 57.6 dB | 10.09 MHz | 76.8 and 76.7 degrees |
| ff 70 C | 60.1 and 55.9 dB | 8.43 MHz | 77.3 and 77.2 degrees |
| sf 0 C | 62.0 and 57.7 dB | 9.93 MHz | 75.8 and 75.7 degrees |
| sf 70 C | 60.3 and 56.0 dB | 8.32 MHz | 76.4 and 76.3 degrees |
| fs 0 C | 62.1 and 57.9 dB | 10.05 MHz | 75.6 and 75.6 degrees |
| fs 70 C | 60.4 and 56.2 dB | 8.41 MHz | 76.2 and 76.2 degrees |

After its schematic pass, `make cmfb` runs again with `--extracted`, which adds to the opened cmfb a capacitor to VSS on OUTP, OUTN, VOC, DB and FR (the pair's gates are VOC and FR) holding the wiring capacitance that Magic's netlists of the drawn iamp and cmfb carry on that net, and the zero-bias junction capacitance of every drain and source on it whose body is on another net. The Miller capacitors, whose drains, sources and well are all on DB, add no junction. From `make cmfb` on the layouts at 41fb9bc, the capacitance is 278.7 fF on OUTP, 279.6 fF on OUTN, 24.3 fF on VOC, 297.6 fF on DB and 95.9 fF on FR. The crossover falls to 8.03 (ss 70 C) to 9.77 MHz (ff 0 C), and the least phase margin is 71.1 degrees, at ss 0 C at the peak, against 74.6 degrees on the schematic. The capacitance of the top's wiring between iamp and cmfb is not in these figures. tests/test_cmfb_loop.py sums the capacitance of two cut-down extracted netlists by hand and fails on a missing net, a garbled line and a capacitance that is not positive.

The cmfb bench (designs/transconductor/benches/cmfb.sp) reads the correction from the device currents of the sinks and the fixed sources, so it runs on the schematic only, and its rows are in signoff/cmfb.toml, judged by `make schematic` (`signoff sim signoff/cmfb.toml cmfb --schematic`). It forces a common-mode current into both outputs, 60 uA either way and 150 uA either way, which is past the range. The range is the lesser of the two outputs at 150 uA. The correction at idle must stay within half of the architecture's 60 uA.

| figure | row | over the eleven corners | tt 27 C | 40 samples at tt 27 C |
|---|---|---|---|---|
| range_sink_ua | at least 60 uA | 84.8 (sf 0 C) to 85.8 uA | 85.2 uA | 78.2 to 89.8 uA |
| range_source_ua | at least 60 uA | 80.5 (sf 0 C) to 81.4 uA | 80.9 uA | 77.8 to 83.5 uA |
| correction_p_ua, idle | -30 to 30 uA | 0.74 to 1.19 uA (fs 70 C) | 0.90 uA | -10.0 to 11.0 uA |
| correction_n_ua, idle | -30 to 30 uA | 0.74 to 1.19 uA (fs 70 C) | 0.90 uA | -10.5 to 9.2 uA |
| vcm_sink_60_mv | none | 115 to 139 mV (ss 70 C) | 124 mV | 90 to 167 mV |
| vcm_source_60_mv | none | -124 to -152 mV (ss 70 C) | -135 mV | -104 to -205 mV |

The pair works in weak inversion and saturates early, so 60 uA of forced current moves the common mode by 115 to 152 mV over the corners, while the largest correction over the 40 samples, 11.0 uA, keeps vcm_idle_mv within -25.1 to 16.7 mV (see the ac figures below). With the cmfb in place of the iamp bench's ideal stand-in, drive_sense_pct moves by -0.018 % at every corner (-0.0175 to -0.0194 %), because the correction sinks' output conductance at CORP lowers the drive legs' output resistance a little. The headroom check covers every cmfb device and every bias device of the top (see Current amplifier).

### Common-mode feedback layout

cmfb is drawn by `cmfb()` in designs/transconductor/layout.py with `route.channel_block`, in two rows facing one channel, and every device of cmfb.spice comes from a primitive. The 20/4 um pfet units of the tail, the fixed sources and the follower bias are two fingers of 10/4 um, and the PBIAS diode (XPBIASD, which the top's schematic held before) stands in cmfb.spice, so that it sits in one common-centroid array with the fixed sources that it sets. The tail and the follower bias stand beside that array, because a common centroid takes one branch with an odd count of units only.

| row | left to right |
|---|---|
| upper, pfet, turned over under the VDD rail | Miller capacitors (one ABBA pair of 2 x 10/10 um a side, every terminal but the gates on DB), input pair (ABBA, 4 x 20/1 um a side, body on TAIL), tail, fixed sources (1:4:4 of 2 x 10/4 um units under 10/1 um cascodes, the PBIAS diode as input), follower bias |
| lower, nfet, on the VSS rail | follower FP, follower sinks (NB mirror 2:2:2:2), resistor chain (40 unit segments with VOC after 20), pair load and correction sinks (DB mirror 1:8:8), load LA, replica follower FR, follower FN (mirrored) |

The followers' drains are on VDD in the lower row, so each runs on metal 2 straight across the channel to the VDD rail (see Library). The block is 259.38 by 109.03 um, 0.0283 mm2 (cmfb.area_um2 = 28280 in `signoff run signoff/transconductor.toml --only drc,lvs,pex`, which found it clean in DRC, LVS and extraction), and the structural check finds 23 rows, 272 devices and 12 rings in it.

![cmfb layout](doc/transconductor/cmfb_layout.png)

### Transconductor layout

The whole block is drawn by `transconductor()` in designs/transconductor/layout.py with `route.stack`, as four blocks on one centre line. Each block is two rows facing one channel, drawn by `route.channel_block`, with its signal ports on metal 3 at its left or right edge and its VDD and VSS rails on metal 4.

| tier, bottom to top | block | size |
|---|---|---|
| 1 | mult4q | 319.54 by 51.35 um |
| 2 | the top's bias devices: PBIAS and VBP copies of IBIAS, the VBN copy of PBIAS and the diodes of VBN and VBP | 40.67 by 35.36 um |
| 3 | iamp | 332.80 by 130.11 um |
| 4 | cmfb | 259.38 by 109.03 um |

Every signal net runs in a metal 2 column beside the stack, on the side where all its ports end, with a metal 3 stub from each port. The OUTP half (OUTP, SNSP, CORP, INP) runs on the left and the OUTN half on the right, so both see the same column length. The block's own ports (VACP, VACN, VDCP, VDCN, OUTP, OUTN, SNSP, SNSN, VREF, IBIAS) are labelled on their columns at the column's lowest end, so the output columns span iamp and cmfb only. Each block's rails are widened on metal 4 to the widest block. VDD runs on three 10 um metal 5 straps across all four, one on the centre line and two mirrored about it, and VSS on two, each joined to every rail of its net by via 4 arrays, with the supply pins at the bottom. The design review (doc/design_review.rst, whole block T1 to T3) found the drop from the VDD pin to iamp's sources at 6.02 mV against the 5 mV budget and the OUTP drop and capacitance past theirs while the output ports and the supply pin stood at the bottom edge with two VDD straps. The centre strap and the port labels answer that, and neither figure has been measured again. The block is 349.60 by 337.85 um, 0.118 mm2 (transconductor.area_um2 = 1.1811e+05) with an aspect ratio of 1.03, against 0.15 mm2 and 3 to 1.

`signoff run signoff/transconductor.toml --only drc,lvs,pex` with the drawn block (`-D top=build/gds/transconductor.gds`, as `make signoff` runs it) finds it clean in DRC, LVS and extraction, and the structural check finds 102 rows, 1455 devices and 58 rings. The whole run still judges every locked row on the schematic, because the benches on the extracted block take longer than CI allows (see CI time). `signoff sim signoff/transconductor.toml ac --corner tt_27C -D top=build/gds/transconductor.gds`, on the layout of 350fc46 (output ports at the bottom edge, two VDD straps), meets every binding row of the ac bench at tt 27 C on Magic's netlist of the whole block.

| figure | row | schematic, tt 27 C | extracted block, tt 27 C |
|---|---|---|---|
| idd_idle_ma | at most 3.5 mA | 2.817 mA | 2.842 mA |
| vcm_idle_mv | -50 to 50 mV | -2.54 mV | -5.21 mV |
| vcm_dc_mv | -50 to 50 mV | -2.94 mV | -5.83 mV |
| gm_f3db_mhz | at least 10 MHz | 16.57 MHz | 13.37 MHz |
| zout_10k_kohm | at least 1000 kohm | 4178 kohm | 4004 kohm |
| zout_1meg_kohm | at least 100 kohm, stretch 1000 | 451.1 kohm | 218.2 kohm |
| drive_sense_pct | -1 to 1 % | 0.019 % | 0.020 % |
| g_drive_ua_per_v | at least 0 | 999.28 uA/V | 998.86 uA/V |
| g_sense_ua_per_v | at least 0 | 999.09 uA/V | 998.65 uA/V |

`signoff sim signoff/transconductor.toml tran --corner tt_27C` on the same netlist meets every binding row of the tran bench.

| figure | row | schematic, tt 27 C | extracted block, tt 27 C |
|---|---|---|---|
| thd_pct | at most 1 % | 0.120 % | 0.138 % |
| iout_pp_ma | 0.98 to 1.02 mA | 1.0025 mA | 1.0025 mA |
| idd_ma | at most 3.5 mA | 2.890 mA | 2.913 mA |
| vcm_err_mv | -50 to 50 mV | -3.15 mV | -6.09 mV |
| sense_drive_pct | -1 to 1 % | -0.051 % | -0.054 % |
| thd_pct at 1.8 mA p-p | stretch, at most 1 % | 4.46 % | 4.83 % |
| sense_drive_pct at 1.8 mA p-p | stretch, -1 to 1 % | -0.192 % | -0.218 % |

These single runs took about 2 minutes for the ac bench, 3 for the tran bench at 1 mA p-p and 5.4 for its two transients at 1.8 mA p-p, each on one core while other simulations shared the machine. The 51 ac runs, 22 tran runs and 11 fault runs of the whole sign-off would come to about 220 core-minutes at those times.

![transconductor layout](doc/transconductor/transconductor_layout.png)

The transconductor, rendered by `make pictures`: mult4q at the bottom, the bias block, iamp and cmfb, the signal columns at both sides and the four metal 5 straps.

### Transconductor

designs/transconductor/transconductor.spice joins mult4q, iamp and cmfb. IBIAS enters iamp's bias diode (two 10/2 um nfet units), and the top's bias mirrors copy it: two nfet units into the pfet diode PBIAS (20/4 um at 20 uA, drawn in cmfb), whose units bias the cmfb and the fvf level shifts (a 5/4 um nfet diode at 20 uA), and a 12/2 um nfet into the fvf source diode (20/2 um pfet at 12 uA, the length of the fvf source itself). No ideal element is inside. Each fvf buffer draws 33.9 uA in the top, against 32 uA in the sizing study (12 uA in its source and 20 uA in its level shift), because the bias copies' drains sit higher than their diodes (supply bench).

The ac bench (designs/transconductor/benches/ac.sp) holds every operating-point and small-signal row. The 400 ohm load stays for every operating point, is opened with ac=1T for the output impedance only, and is put back with `alter` to ac=400 for the transconductance and the drive and sense gains. The control setting for 1 mA p-p comes from the load current per volt of V_AC at 500 kHz, found twice. The rows are held on the schematic by `signoff run signoff/transconductor.toml`, because the benches on the extracted block take longer than CI allows, and remain open in signoff/pending for the extracted netlist. From `signoff sim signoff/transconductor.toml ac --schematic`, which runs the same decks:

| figure | row | over the eleven corners | tt 27 C | 40 samples at tt 27 C |
|---|---|---|---|---|
| idd_idle_ma | at most 3.5 mA | 2.804 to 2.859 mA (ss 70 C) | 2.817 mA | 2.658 to 2.950 mA |
| vcm_idle_mv | -50 to 50 mV | -3.16 (sf 70 C) to -2.12 mV | -2.54 mV | -25.1 to 16.7 mV |
| vcm_dc_mv | -50 to 50 mV | -3.54 (sf 70 C) to -2.50 mV | -2.94 mV | -20.6 to 15.5 mV |
| gm_f3db_mhz | at least 10 MHz | 14.87 (fs 70 C) to 17.93 MHz | 16.57 MHz | 16.09 to 16.90 MHz |
| zout_10k_kohm | at least 1000 kohm | 3983 (ff 70 C) to 4315 kohm | 4179 kohm | 3734 to 4937 kohm |
| zout_1meg_kohm | at least 100 kohm, stretch 1000 | 447.8 (ff 70 C) to 453.6 kohm | 451.1 kohm | 450.2 to 452.0 kohm |
| drive_sense_pct | -1 to 1 % | 0.012 to 0.027 % (ss 70 C) | 0.019 % | -0.210 to 0.264 %, mean 0.011 %, 3 sigma 0.373 % |
| g_drive_ua_per_v | at least 0 | 999.12 (fs 70 C) to 999.38 uA/V | 999.28 uA/V | 999.21 to 999.31 uA/V |
| g_sense_ua_per_v | at least 0 | 998.87 (ss 70 C) to 999.26 uA/V | 999.09 uA/V | 996.65 to 1001.4 uA/V |
| control_v | none | 0.270 (sf 0 C) to 0.432 V (ss 70 C) | 0.323 V | 0.311 to 0.333 V |
| vout_idle_mv | none | 0 mV | 0 mV | -34.3 to 22.4 mV |

The tran bench (designs/transconductor/benches/tran.sp) holds the large-signal rows. It takes the control setting as the ac bench does, runs one transient at 500 kHz and {ipp} mA p-p (1.0, and 1.8 for the stretch rows), and runs a second one only when the load current's peak-to-peak falls outside 0.98 to 1.02 of {ipp}. It settles for two periods and writes the next four on a grid of 200 points a period. Its post script (designs/transconductor/benches/tran.py, standard library only, run by signoff with the system's python3) takes harmonics 2 to 9 of the differential load current as coherent DFT bins of the four periods, and the picks of the other figures over the same window. It refuses a window that is not a whole number of periods, an uneven grid or a garbled line. tests/test_tran_post.py holds it to known sines and to each of its limits, and tests/test_tran_hand.py to ngspice's own `fourier` and vector picks of the same transient at tt 27 C (THD 0.12032 against 0.120321 %). From `signoff sim signoff/transconductor.toml tran --schematic` in `make datasheet` on 2026-12-23:

| figure | row | over the eleven corners at 1 mA p-p | tt 27 C | over the eleven corners at 1.8 mA p-p |
|---|---|---|---|---|
| thd_pct | at most 1 %, stretch at 1.8 mA p-p | 0.109 to 0.129 % (fs 70 C) | 0.120 % | 4.05 to 4.71 % (fs 0 C), stretch missed |
| iout_pp_ma | 0.98 to 1.02 mA at 1 mA p-p | 1.0015 to 1.0030 mA | 1.0025 mA | 1.750 to 1.753 mA after the second transient |
| idd_ma | at most 3.5 mA | 2.879 to 2.933 mA (ss 70 C) | 2.890 mA | 2.988 to 3.082 mA |
| vcm_err_mv | -50 to 50 mV | -3.82 (sf 70 C) to -2.69 mV | -3.15 mV | -64.4 to -46.8 mV, no row |
| sense_drive_pct | -1 to 1 %, stretch at 1.8 mA p-p | -0.069 (ss 70 C) to -0.036 % | -0.051 % | -0.310 (ss 70 C) to -0.139 % |
| control_v | none | 0.270 to 0.432 V | 0.323 V | 0.515 to 0.819 V |

The legs idle at 0.4 mA, so at 1.8 mA p-p they leave class A at the peaks: the amplitude compresses to 1.75 mA p-p, the odd harmonics rise to -28 to -54 dBc, and thd_1p8 is missed at every corner. doc/transconductor.rst is the start of the datasheet, with every figure of both benches at every corner, the load-current spectrum at tt 27 C and drive_sense_pct over the 40 samples, all rewritten by `make datasheet`.

The supply at idle at tt 27 C, branch by branch, from `signoff sim signoff/transconductor.toml supply --schematic --corner tt_27C --samples 0`. The supply bench sums the drain currents of every device whose source or drain is on VDD, group by group, and 1.6 uA of the 2817.4 uA that VDD delivers is left over, in the junctions.

| branch | mA |
|---|---|
| quad, through iamp's input diodes | 0.209 |
| half copies of the quad sums into X, Y, NA and NB | 0.209 |
| fixed bias I0 into X and Y | 0.080 |
| copies of X and Y into the pfet diodes PX and PY | 0.160 |
| drive copy, two legs at 0.4 mA | 0.800 |
| sense copy, two legs at 0.4 mA | 0.800 |
| iamp bias diodes and the NCAS copy | 0.102 |
| four fvf buffers, sources and level shifts | 0.136 |
| cmfb followers and replica | 0.063 |
| cmfb pair tail | 0.021 |
| cmfb fixed correction sources | 0.162 |
| cmfb follower bias | 0.021 |
| cmfb PBIAS diode | 0.020 |
| bias mirrors of the top | 0.033 |
| total | 2.817, against 3.5 |

## Library

```python
import klayout.db as db
import oshmirror

layout = db.Layout()
device = oshmirror.mos_finger(layout, kind="nfet", w=5.0, l=1.0, fingers=2, dummies=1)
device.write("build")   # build/gds/NAME.gds, build/spice/NAME.spice, build/pins/NAME.pins
```

| function | parameters |
|---|---|
| `mos_finger(layout, kind, w, l, fingers, dummies, ring, name)` | kind nfet or pfet, w of one finger and l in um, dummies at each end, ring ptap for the nfet and nwell for the pfet |
| `mirror(layout, kind, w, l, ratio, dummies, ring, name, cascode, cascoded, middles, current)` | units of two w/l fingers sharing a drain, ratio the unit count of each branch with the diode-connected input first, dummies at each row end and dummy rows above and below, cascode (w, l) of a cascode finger over each finger of the branches numbered in cascoded (0 is the input, all by default), middles the branches whose middle node is a port, current the largest current of one unit in uA (20 by default) |
| `pair(layout, kind, w, l, fingers, dummies, ring, name, pattern)` | two devices of fingers fingers each (an even count) on one diffusion with a shared source, pattern ABBA or ABAB |
| `resistor_array(layout, width, length, count, dummies, ring, name, taps)` | count sky130_fd_pr__res_high_po segments of one width class (0.35, 0.69, 1.41, 2.85 or 5.73 um) and body length in um, dummies at each end tied to the ring, ports A1, B1, A2, B2 and so on, and B, or with taps (a mapping of port name to a number of segments) one chain with ports A, Z, the taps and B |
| `guard_ring(layout, kind, box, name)` | kind ptap or nwell, box (left, bottom, right, top) in um that the ring encloses |
| `route.channel_block(layout, name, lower, upper, connections, ports, widths, pairs, rail)` | two rows of cells, (instance, cell) or (instance, cell, "mirrored") left to right, facing one channel; connections maps each net to its (instance, port) pins, ports each signal port to the side where its track ends, widths a track width in um for some nets, pairs the nets whose tracks share a level, rail the supply rails' width in um (12 by default, at least 10) |
| `route.stack(layout, name, tiers, connections, ports, widths)` | blocks drawn by channel_block, (instance, cell) from the bottom up, on one centre line; connections maps each signal net to its (instance, port) pins, which all end on one side, ports each port of the stack to its side, widths a column width in um for some nets |

The mirror places its units on the grid nearest to square on which every branch has its centroid at the centre: slots are taken in pairs mirrored through the centre, from the centre outwards, so that the branches interleave, and a branch with an odd count holds the centre slot. Only one branch can do so, so a ratio such as 1:3 is refused. Slots left empty become dummies at row ends. Its ports are IN (the input's drain and the common gate), OUT1, OUT2 and so on, S and B. The pair's ports are DA, DB, GA, GB, S and B. Both join their rows through metal 3 buses at their right edge, inside the ring. The pair draws each device as units of two fingers that share a drain. ABBA with 4, 8 or 12 fingers a device places whole units about the centre (A B B A for 4). With 2, 6 or 10 it splits one unit of A into its two fingers at the row's ends and alternates B and A units between them, so the fingers read A B B A for 2 and A B B A A B B A A B B A for 6. Both ends of such a row are A's drain, so its end dummies are tied to DA, which carries their junction capacitance. sample_pair_two (nfet, 2 fingers of 5/1 um a device) is held to a hand-written netlist, and pair_abba_6 and pair_abba_10 are signed off beside it.

With taps the resistor array joins its segments end to end into a serpentine, by metal 1 straps across the poly.9 gap between neighbouring heads, at the bottom after the first segment, at the top after the second, and so on. Its ports are A at the top end of the first segment, Z at the free end of the last one (the top end for an even count), each tap at the joint after its number of segments, and B for the ring and the substrate, all metal 2 stubs on the top edge as in the array. The dummies stay tied to the ring. The subcircuit lists every segment as an instance of its own between inner nodes N1, N2 and so on, with each tap in place of its node. A tap at 0, at count or after a number of segments that is not whole, two taps at one joint, a name that does not start with a letter and hold only letters, digits and underscores, and a name equal to A, Z, B, an inner node or another tap without regard to case are refused (SPICE ignores case), and `--taps VOC=20` gives a chain from the command line. sample_chain, `resistor_array(width=2.85, length=7.52, count=40, dummies=1, taps={"VOC": 20})`, holds the cmfb's two resistors with their midpoint VOC and is held to a hand-written netlist. It is 141.28 by 13.58 um and reads 39.90 kohm from A to Z at tt, against 39.37 kohm from forty times the array's segment figure (130.36 ohm of ends and 113.56 ohm/um of body), with VOC at half the voltage (`pytest -s tests/test_resistor.py -k series`). resistor_chain_odd, five 5.73 by 2 um segments with taps after one, two and three of them, is signed off beside it for the ends that fall at the bottom, which reach the top edge through metal 3 buses at the right as the array's B ends do. Both are clean in DRC, LVS and extraction in `signoff run signoff/primitives.toml`. signoff merges series resistors and drops the shorted dummies before netgen compares the two sides, so netgen sees one resistor between each pair of neighbouring ports (two for sample_chain) and merges nothing itself.

A cascoded mirror stacks the cascode on each unit's own diffusion, so a cascoded unit reads S, mirror finger, middle, cascode finger, drain, cascode finger, middle, mirror finger, S, and the cascode's w must be the unit's. Each branch's middle nodes are joined (MID0 for the input, MIDn for OUTn), and every cascode gate is on the port CAS. A cascoded input has its common gate on its cascode's drain, IN, and an input that `cascoded` leaves out is a plain diode. A unit without a cascode in a cascoded mirror keeps the cascoded unit's width and centre, with its two fingers in the middle between dummies of the cascode's length, so every branch stays centred. The subcircuit has one line for each finger, as the plain mirror's, and never m=. A cascode on a branch that does not exist, a cascode length below poly.13, a cascode width other than the unit's and a middle port on a branch without a cascode are refused. The current amplifier's mirrors are drawn as below, each iamp.spice unit as two fingers of half its width (`pytest -s tests/test_cascode_mirror.py`, which holds each subcircuit to iamp.spice).

| mirror of iamp | call | drawn size |
|---|---|---|
| INP, INN | `mirror(kind="pfet", w=10, l=1, ratio=(4, 2, 2), cascode=(10, 1), current=40)` | 51.17 by 36.84 um |
| PX, PY | `mirror(kind="pfet", w=10, l=1, ratio=(2, 10, 10), cascode=(10, 1), current=65)` | 69.39 by 53.91 um |
| X, Y | `mirror(kind="nfet", w=5, l=2, ratio=(1, 10, 10, 2), cascode=(5, 2), cascoded=(1, 2, 3), middles=(1,), current=65)`, MID1 being CORN or CORP | 61.21 by 53.78 um |
| PB | `mirror(kind="pfet", w=10, l=4, ratio=(1, 2, 2, 2), cascode=(10, 1), cascoded=(2, 3), current=20)` | 49.45 by 60.88 um |

Every mirror, plain or cascoded, joins the sources of a row through a metal 1 bar below the row with a metal 2 strap of the same size on it, fed at every source column through a column of vias, and the rows through a metal 3 bus at the right that ends in a landing and a port stub as wide as itself. From `current` the mirror sizes the bar for about 1 mV along its row and the bus for about 1 mV over the cell's height, with the sheet resistances of the kit's Magic technology file (oshmirror/tech.py). The bar stays below 3 um, so that it never becomes huge metal. `make drop` extracts sample_cascode_mirror with the resistance of its wiring and runs `python -m sizing.drop`, which holds every unit at the diode's voltage with 40 uA (idle) and 65 uA (the 1 mA p-p peak) a unit at tt 27 C and reads the drop from the S port to the source terminal of every unit. It fails above 5 mV at idle, above 10 mV at the peak, or when the mean drops of the drive and sense branches (OUT1 and OUT2) are more than 0.3 mV apart. The same shape drawn without cascodes by the library before the straps (6e0d6c0), with one 0.32 um metal 1 bar a row and single vias, reads 25.0 and 40.7 mV, with drive and sense 0.29 and 0.47 mV apart. About 1.5 mV of the drop at 65 uA is common to every unit: Magic gives each finger's source terminal a resistance of its own, 47 ohm on the finger that reads the largest drop.

| sample_cascode_mirror, `make drop` | largest drop | branch means, IN, OUT1, OUT2 |
|---|---|---|
| idle, 40 uA a unit | 2.420 mV | 2.235, 2.155, 2.152 mV |
| peak, 65 uA a unit | 3.931 mV | 3.631, 3.502, 3.497 mV |

tests/test_drop.py holds the script to each aim just inside and just past, picks the largest drop in either order, and fails on a garbled netlist or a source that the run did not print. It also compares the drop along one strap with a hand calculation: cascode_input stands in one row, so the spread over its interior source columns at 65 uA a unit is the drop along its bar and strap, 0.708 mV extracted against 0.805 mV from the sheet resistance, 0.516 ohm a unit length.

![sample_cascode_mirror](doc/primitives/sample_cascode_mirror.png)

sample_cascode_mirror (PX's shape, 69.4 by 53.9 um), rendered by `make pictures` (`python -m oshmirror.picture`, KLayout's own renderer with the kit's layer colours): two rows of eleven units between dummy rows, the metal 2 drain and middle straps across each row, the cascode gate pads and the IN poly bar above it, the source bar and strap below it, and the buses at the right with the wide S bus last.

Every diffusion must lie within 15 um of a contact on a tap of the other type (LU.2 for N-diffusion and a P-tap, LU.3 for P-diffusion and an N-tap), measured in x and y apart from the contact's centre, as Magic does. The library counts the channel as diffusion, which Magic does not, so its limit is a little tighter than the kit's deck. Each primitive checks the reach from the geometry it places: every row of fingers records its diffusion box and every ring side and strip the box of its row of tap contacts, and the diffusion outside those boxes grown by the reach is out of reach. `oshmirror.ring.out_of_reach` finds the same from a finished cell's shapes, and tests/test_guard_ring.py holds the two to each other on wide devices, mirrors and pairs, also with the reach cut to 4 um. Where the ring alone would leave a middle row of a mirror out of reach, the mirror puts a tap strip across the ring between two rows, drawn by the same function as a ring side and abutting the ring at both ends, so the strip is part of the ring and adds nothing to the subcircuit. Strips are placed from the bottom up, each as late as the rows allow. At l = 2 um a 1:10 nfet mirror needs its first strip at units of 4.33 um, and mirror_copies (nfet 1:10:10 of 10/2 um units) carries two. A device whose fingers are too wide to be reached even between two strips (a 12-finger pfet pair at l = 2 um beyond w = 27.04 um, for example) is refused with a ValueError that names w and the rule.

Contacts and vias are placed as arrays of one cut cell for each layer and size (licon_170x170, mcon_170x170, via_150x150 and so on), an array for each run of equal pitch, so the GDS holds one array reference where it held a box for every cut. signoff's Magic runs read each cell flattened.

`make benchmark` runs benchmarks/compare.py, which draws 100 nfet_g5v0d10v5 devices (w = 4 um, l = 1 um, 1 to 10 fingers in turn, no dummies, each in its own P-tap ring, 20 um apart) into one GDS twice, once with the library (benchmarks/hundred_nfets.py) and once with Magic's sky130 device generator (benchmarks/hundred_nfets.tcl, `sky130::sky130_fd_pr__nfet_g5v0d10v5_draw` with w 4, l 1, nf 1 to 10 and guard 1, written by Magic's default `gds write`). It takes five pairs of whole-process runs, the order changing from pair to pair, and reports the median times, the median of the five ratios and both file sizes. It is a benchmark, outside CI, and gates nothing.

| `make benchmark`, 8 cores, 2026-12-23 | library | Magic | library / Magic |
|---|---|---|---|
| whole-process time, median of 5, at b61a597 | 0.468 s | 2.544 s | 0.183 |
| GDS size at b61a597 | 494934 bytes | 2125466 bytes | 0.233 |
| whole-process time, median of 5, at a468871 | 0.795 s | 2.559 s | 0.311 |
| GDS size at a468871 | 2584836 bytes | 2125466 bytes | 1.216 |

The a468871 rows ran the same two scripts against the library as it was before the cut arrays, when every cut was a box of its own and the reach check ran region operations over the whole cell. Magic's default `gds write` also writes every cut as a box.

A bad parameter raises a ValueError that begins with the parameter's name and gives the rule, and nothing is drawn or written. From the command line, `python -m oshmirror mos_finger --kind pfet --w 2 --l 0.5 --fingers 3 --out build` writes the same three files (and `mirror --ratio 1:10` and `pair --pattern ABBA` likewise, and `mirror --ratio 1:10:10:2 --cascode 5 2 --cascoded 1,2,3 --middles 1 --current 65` for a cascoded mirror), and a bad parameter exits with status 2 and one line.

A block is drawn by `route.channel_block` as two rows that face one routing channel. The nfet cells stand in the lower row with their ports on its top edge, and the pfet cells in the upper row, turned over so that their ports face the channel from above. A cell marked mirrored is also flipped left to right, and each row is centred on one centre line, so a row that reads the same from both ends, with the right half mirrored, is a mirror image about that line. VSS and VDD run on metal 4 rails, at least 10 um wide, over each row's edge on the channel. Every S and B port on a supply is tied to its rail at the pin, through a via 2 array and a via 3 array in a band between the row and the channel, so that no supply current flows in a channel track. A VDD pin of the lower row, such as the drain of an nfet source follower, runs on metal 2 of the pin's width straight across the channel into the VDD tie band, where via 2 and via 3 arrays join it to the rail. A VSS pin of the upper row, such as the body of an nfet turned over there, runs down into the VSS tie band in the same way. Such a strap crosses the tracks on metal 2 without touching them, so no pin of the other row may stand within one pad and one spacing of its x, and such a placement is refused. Every other net has one metal 3 track in the channel, 0.4 um wide unless widths gives more, with a metal 2 stub from each pin of the lower row and a metal 4 stub from each pin of the upper row, so no two nets meet on one layer. The metal 4 stub stands on a metal 3 pad, so a pin of the upper row that stands closer to another signal pin of that row than a pad and its spacing (the ports of a channel row such as fvf, one stub pitch apart) drops to its track on metal 2 instead, under the same rule as a strap. Nets whose tracks share no x share a level, and the nets of a pair take one level where both fit. A signal port ends its track on the block's left or right edge, where a metal 3 pin is labelled, and the rails are labelled on metal 4 at the centre line. A pin on no net, a strap or a metal 2 drop within reach of a pin of the other row, a track below 0.4 um and a rail below 10 um are refused, and nothing is drawn.

`route.stack` places blocks drawn by channel_block one above the other, 4 um apart, on their common centre line. Each signal net gets one metal 2 column beside the widest block, on the side where every one of its ports ends, and a metal 3 stub with a via 2 array from each port to it. Columns are ordered outwards by their lowest port, 0.4 um wide unless widths gives more, and each runs from its lowest port to its highest. A port of the stack is a metal 2 pin at its column's lowest end. Each block's metal 4 rails are widened to the widest block, and 10 um metal 5 straps cross every block, three for VDD (one on the centre line) and two for VSS, joined by via 4 arrays to the rails of their own net only. A net with ports on both sides, a port on no side of its block, a block without rails and a stack too narrow for four straps are refused, and nothing is drawn.

`python -m oshmirror.structure GDS...` checks drawn cells from their GDS alone, in any of the eight orientations, and `make structure` runs it on every cell that holds devices but resistor_single, which is drawn without dummies. It fails, naming the cell and the place, when a diffusion row with active gates does not start and end with a dummy (a gate tied to both its sides), when a row of res_high_po segments (poly under polyres) does not start and end with a dummy segment (both heads on the net of its ring's tap), when a gate is not inside a closed P-tap ring (nfet) or N-tap ring in an N-well (pfet), when a resistor segment is not inside a closed P-tap ring, when a pfet's N-well does not reach its ring's N-tap (so that nothing ties its body), when that ring has no contact beyond one of the four sides of one of its holes, or when an array lacks a dummy row at either end. A row runs from gate to gate across their source and drain sides, and rows stack the other way. A row of resistor segments holds the segments of one hole that run along one axis over the same span, side by side across it, and a segment's ends are the poly just beyond its body, which the check does not count as a conductor. A ring is closed only through overlap or abutment along an edge, never at a corner point. A ring with tap strips across it is one tap polygon with several holes, and counts as one ring. An array is a ring holding two or more rows with active gates, or a mirror (active gates on one gate net with three or more source and drain nets); its lowest and highest rows over all the ring's holes must hold only dummies and span the active rows. A missing or unreadable file, or a cell without devices, fails too. oshmirror/tech.py holds the GDS layers and every rule value that the drawing uses, under the names of the kit's periphery rules (HugeM, the width above which metal counts as huge, is named in the kit's table of assumptions).

## Use

On a fresh machine:

```
make          # builds every layout, netlist and pin list into build/
make check    # the tests, the structural check, the mirror's source drop, the iamp headroom on the schematic and the extracted iamp, the cmfb loop, the iamp and cmfb rows on the schematic, the filtered netlists, signoff run of every configuration, then the open items
make sizing   # the sizing study, outside CI; it rewrites doc/sizing/
make datasheet  # both transconductor benches at every corner and over the samples, outside CI; it rewrites doc/transconductor/
make pictures # pictures of drawn cells, outside CI; it rewrites doc/primitives/ and doc/transconductor/iamp_layout.png
make budgets  # the drops and node capacitance of the extracted iamp, outside make check, whose tests hold each budget
make benchmark  # the library against Magic's device generator on 100 nfets, outside CI
```

The Makefile installs the package and its test extra into build/venv, and `make sizing` and `make datasheet` add matplotlib for their plots. The tools it needs are on the machine: Python 3.10 or newer, GNU make, and `signoff`, which runs the kit's KLayout DRC deck, Magic's DRC and extraction, netgen LVS and the benches. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that everything that fails is listed in signoff/pending, the one list of unmet figures and unbuilt parts, which `make check` prints at the end.

| configuration | cells |
|---|---|
| signoff/primitives.toml | sample_nfet, sample_pfet, sample_mirror (nfet 1:10, units of 2 x 5/2 um), sample_cascode_mirror (PX's shape, pfet 2:10:10 of 2 x 10/1 um units under 10/1 um cascode fingers), sample_pair (pfet ABBA, 4 x 4/1 um each), sample_pair_two (nfet ABBA, 2 x 5/1 um each), sample_resistors (two unit segments), sample_ptap_ring and sample_nwell_ring, sample_chain (40 unit segments in series with VOC after 20), and ten resistor_array cases (every width class, the least length of 0.51 um, one segment without dummies, eight with two, six long 5.73 um segments whose straps are huge metal 1, and resistor_chain_odd, a chain of five with three taps), two large mirror cases (mirror_copies, nfet 1:10:10 of 2 x 10/2 um units, and mirror_pfet, pfet 1:10 of 2 x 7/2 um units, drawn before iamp chose its units) the other three cascoded mirrors of iamp's table above (cascode_input, cascode_legs and cascode_bias) and two ABBA pairs with one unit of A split over the row's ends (pair_abba_6, pfet 6 x 4/1 um each, and pair_abba_10, nfet 10 x 2/0.5 um each with two dummies at each end), each case held to the netlist its primitive writes. The two mirror samples and cascode_input are extracted with the resistance of their wiring, so the ratio rows include the layout's own error. LVS refuses a cell without devices, so a test that the ring is one net under its pin stands in for it on the two ring samples. The match bench prints the pair's offset, the difference of two neighbouring resistor segments, and the ratio errors of both mirror samples with their outputs held at the input's voltage and 1 V from it, and three planted faults (poly_diff_spacing, guard_ring_missing and dummy_row_missing) must be caught by DRC and the structural check |
| signoff/transconductor.toml | fvf, mult4q, rsense, iamp and cmfb, the ac and tran benches, which hold the schematic to every locked row, the iamp bench with iamp's own rows on the extracted iamp, the supply bench, which no row uses, and the fault ibias_raised (IBIAS raised by 30 % in the ac bench), which supply_current_idle must catch |
| signoff/cmfb.toml | the transconductor configuration with the cmfb bench and its own rows, for `signoff sim` on the schematic only |

The limits files beside them are locked copies and are never edited.

The primitives configuration adds rows of the project's own for the cascoded sample. Its ratio error is held within 1 % at every corner like mirror_ratio, and its mean over the 40 samples within 1 %. Its sigma and the errors with an output 1 V from the diode are measured only. In the match bench the cascoded sample copies 80 uA at PX's idle, with its cascode gate on a 5.15/4 um pfet diode at 20 uA as PCAS in iamp, OUT1 at the diode's voltage and OUT2 1 V below it. A second copy has its cascode gates at 0 V, where the cascodes are switches and the units work as a plain mirror's. From `signoff run signoff/primitives.toml` on the extracted samples:

| figure | row | over the eleven corners | 40 samples at tt 27 C |
|---|---|---|---|
| mirror_ratio_pct, plain 1:10, output at the diode | within 1 % | 0.216 (ss 70 C) to 0.264 % (ff 0 C) | sigma 1.21 % |
| mirror_ratio_1v_pct, output 1 V above the diode | measured | 1.008 to 1.116 % (sf 0 C) | |
| cascode_ratio_pct, OUT1 at the diode | within 1 %, mean within 1 % | 0.057 (ss 70 C) to 0.067 % (ff 0 C) | mean -0.029 %, sigma 1.47 % |
| cascode_ratio_1v_pct, OUT2 1 V below the diode | measured | 0.246 to 0.313 % (fs 70 C) | |
| shorted_ratio_1v_pct, cascodes as switches, 1 V below | measured | 5.42 to 6.36 % (fs 70 C) | |

The cascode holds the copy within 0.31 % where the same units alone lose 5.4 to 6.4 %. The sigma of 1.47 % is that of a 1:5 copy of single 20/1 um pfet units, two in the diode and ten in the copy. In iamp the drive and sense copies share that diode, so its share cancels in drive_sense_pct. `tests/test_match_bench.py` runs the bench on the library's netlists at tt 27 C and holds cascode_ratio_pct to the drawn ratio: 0 % as drawn and -20 % and +20 % with two units moved from one copy to the other (2:8:12 and 2:12:8).

## CI time

CI must end within 60 minutes on two cores. Each figure below is the wall time of one run of the command, measured on this machine on 2026-12-23 in a fresh clone of main with a copy of shared/ beside it, read-only. On 8 cores the whole .ci/run ran at ff95303 and the single steps at 53a8fba, which differs from it only in the router's pin check and draws the same GDS. On two cores both ran at 53a8fba, the whole .ci/run under `taskset -c 0,1` while the steps ran one after another under `taskset -c 2,3`. `make` includes creating build/venv and installing the package from PyPI, and each step after it ran in the clone that `make` had built. `bash .ci/run` was run from an empty build folder with HOME empty and CI=true.

| step | command | 8 cores | 2 cores |
|---|---|---|---|
| build | `make` | 18 s | 16 s |
| tests | `make test` | 350 s | 471 s |
| structural check | `make structure` | 6 s | 6 s |
| source drop of the cascoded sample | `make drop` | 9 s | 9 s |
| headroom, schematic and extracted | `make headroom` | 94 s | 221 s |
| cmfb loop | `make cmfb` | 8 s | 23 s |
| iamp and cmfb rows on the schematic | `make schematic` | 26 s | 77 s |
| netlists less the supply dummies, with the four-digit comparison | `make filtered` | 77 s | 62 s |
| tran bench, eleven corners at both amplitudes | `signoff sim signoff/transconductor.toml tran --schematic` | 20 s | 60 s |
| sign-off | `signoff run signoff/transconductor.toml` | 172 s | 593 s |
| sign-off | `signoff run signoff/primitives.toml` | 31 s | 71 s |
| all | `bash .ci/run` | 830 s | 1542 s |

The whole .ci/run under `taskset -c 0,1` took 1729 s at c5bc3e8 and 2687 s at 67c3a21, which adds the cmfb and whole-block extractions to `make filtered`, the cmfb loop's pass with the extracted capacitance, the headroom check on the transconductor with the extracted cmfb, and `make signoff`'s run of drc, lvs and pex on the whole block. In that run the tests took 791 s (299 s of it the sizing proofs' sweep), the transconductor sign-off's spec check 620 s and the whole block's drc, lvs and pex about 150 s. The single steps in the table were not measured again.

The tests hold the sizing proofs, 21 ngspice runs of the multiplier and its buffer on the schematic, five runs of the match deck, one extraction and two operating points for the source drop, the sense resistors at three corners, the headroom and cmfb loop checks, the budgets of the drawn iamp (one extraction and one run at three points), the router's cases on small blocks, the dummy filter and the solver timing on small netlists, the hand checks of iamp and of the transconductor at tt 27 C, and the cases on patched copies of the transconductor. At 31c5854 they also held the R8 case (IBIAS raised by 30 %), which ran `signoff run --only spec` and took 239 s of the tests on two cores. The case is now the [[fault]] entry ibias_raised of signoff/transconductor.toml, which must fail spec:supply_current_idle and which signoff simulates for that row alone, 11 ac runs. In `signoff run signoff/transconductor.toml --only faults` the patched copy took 12 s on 4 cores, with the row judged on the schematic. A whole run takes the clean result from its own spec check, where `--only faults` ran the spec check once more (331 s on 4 cores). The other cases, among them the tran bench against ngspice's own fourier, run single corners. The headroom check runs eleven corners on the schematic and again on the extracted iamp, the cmfb loop check eleven corners at two points, and the iamp and cmfb rows run their benches at eleven corners and 40 samples. The primitives sign-off checked 22 cells at 53a8fba (25 since sample_pair_two, pair_abba_6 and pair_abba_10, and 27 since sample_chain and resistor_chain_odd), runs the match deck at eleven corners and 40 samples and plants its three faults, and the transconductor sign-off runs the ac bench at eleven corners and 40 samples and the tran bench at eleven corners and both amplitudes on the schematic, and the iamp bench at eleven corners and 40 samples on the extracted iamp, mult4q and rsense. The tran bench row above is not a step of CI; it is the part of the sign-off that the tran bench takes. The plan's estimate for the finished project is about 45 core-minutes of simulation.

### Extracted netlists

Every simulation of signoff/transconductor.toml, and of signoff/cmfb.toml, which includes it, runs with ngspice's KLU solver and rshunt (`options = "klu rshunt=1e16"` in its [spice] table), which reaches each deck that signoff writes as `.option seed=1 klu rshunt=1e16`, and each log says "Using KLU as Direct Linear Solver". Without rshunt KLU needs many Newton iterations on the extracted block (see the timing below). The sign-off simulates Magic's netlists of iamp and mult4q less the MOS devices whose drain, gate, source and body are all on VDD or VSS or on one of their pieces (NET__*). Such a dummy carries no current and joins no two nets. `python -m sizing.dummies IN OUT` (sizing/dummies.py) writes the netlist without them, keeps every other device, resistor and capacitor, and fails on a line that it cannot read, on a missing file and on a supply piece that would be left without a DC path. `make filtered` extracts both cells with `signoff extract -D filtered=`, which empties their `extracted` key, writes the filtered netlists into build/filtered/, where the key points, and runs the iamp bench at tt 27 C once on each netlist. It fails when any figure differs in its first four significant digits, and `make signoff` depends on it. signoff accepts the filtered netlists because they match the schematic and keep all of Magic's wiring capacitance (3774 fF for iamp in `signoff run signoff/transconductor.toml --only lvs,pex`).

| cell | MOS devices in Magic's netlist | removed | kept | in the schematic |
|---|---|---|---|---|
| iamp | 1059 | 579 | 480 | 240 |
| mult4q | 104 | 24 | 80 | 28 |

The other 32 dummies of mult4q have their drain, gate and source on an inner net (a quad source or an fvf node) and stay. Of the wiring, iamp keeps 26133 resistors and 1102 capacitors, and the resistor count moves by a few tens from one extraction to the next. From `make filtered` at 6b8fb15, with mult4q in two rows:

| figure | Magic's netlist | filtered |
|---|---|---|
| idd_ma | 2.34879 | 2.34879 |
| drain_v | 3.7536 | 3.7536 |
| correction_ua | 0.750718 | 0.750718 |
| control_v | 0.324962 | 0.324962 |
| gain_drive | 9.93297 | 9.93297 |
| gain_sense | 9.92889 | 9.92889 |
| drive_sense_pct | 0.0388134 | 0.0388133 |
| gain_10meg_ratio | 0.885421 | 0.885422 |

`python -m sizing.timing` (sizing/timing.py) times single ngspice runs at tt 27 C on one core and writes build/timing/timing.md. It takes each deck from `signoff sim`, so the kit's models and the start-up file are signoff's own, and it runs each with the default solver, with KLU, and with KLU and rshunt, as the configuration has it. It fails when a run does not name the solver that it was meant to use or prints no figures. The tran run of the iamp bench is designs/transconductor/benches/iamp_tran.sp, the same circuit driven at 500 kHz and 1 mA p-p for three periods, which is used for this timing only. The transconductor's benches run on the schematic with the extracted iamp, mult4q and rsense put in place of theirs, and cmfb and the top stay on the schematic. The figures below are from one pass at 4c57642 under `taskset -c 7` while other simulations ran on the machine.

| iamp bench, ac run | solver | seconds | against the schematic with the default solver |
|---|---|---|---|
| schematic | default | 1.2 | 1.0 |
| schematic | KLU and rshunt | 1.2 | 0.9 |
| extracted | default | 157.1 | 127 |
| extracted | KLU | 40.3 | 32 |
| extracted | KLU and rshunt | 42.8 | 34 |
| extracted, filtered | default | 84.7 | 68 |
| extracted, filtered | KLU | 24.9 | 20 |
| extracted, filtered | KLU and rshunt | 22.5 | 18 |

| iamp bench, tran run | solver | seconds | against the schematic with the default solver |
|---|---|---|---|
| schematic | default | 1.6 | 1.0 |
| schematic | KLU and rshunt | 1.5 | 0.9 |
| extracted | default | 152.5 | 96 |
| extracted | KLU | 57.0 | 36 |
| extracted | KLU and rshunt | 43.3 | 27 |
| extracted, filtered | default | 110.4 | 69 |
| extracted, filtered | KLU | 33.7 | 21 |
| extracted, filtered | KLU and rshunt | 23.3 | 15 |

| transconductor bench, KLU and rshunt | schematic | extracted | extracted, filtered |
|---|---|---|---|
| ac | 4.2 s | 126.4 s | 78.9 s |
| tran at 1 mA p-p | 4.5 s | 113.9 s | 82.7 s |
| tran at 1.8 mA p-p, two transients | 12.1 s | 165.0 s | 108.9 s |

The iamp bench's figures agree to five significant digits between the solvers and between Magic's netlist and the filtered one, except that KLU alone moved the filtered tran run's load current in the fourth (1.00263 against 1.00269 mA). With KLU alone, the transconductor's tran bench on the extracted iamp took about 48 Newton iterations a time point (10126 for 211 accepted points over the first 1 us at tt 27 C), and its operating points needed source stepping, and the earlier timing put the whole run at about 58 minutes. rshunt puts a 1e16 ohm resistor from every node to ground, and with it the same microsecond took 310 iterations for 108 points. The ac and tran figures at tt 27 C with KLU and rshunt equal those of the default solver without it in every printed digit (vcm_dc_mv -3.29395 mV, thd_pct 0.12695 %, vcm_err_mv -3.56951 mV), where KLU alone read -3.28791 and -3.56584 mV. These comparisons were run once from signoff's decks at c5bc3e8, outside sizing.timing, and their logs were not kept.

From these times and the plan's count of extracted runs, with the 11 ac runs of ibias_raised added, the extracted runs before dac4 come to about 220 core-minutes, 110 minutes on two cores, which is still past the limit before the rest of CI is counted. The ac deck solves seven operating points, two fewer than before, since the two output impedance frequencies now share one sweep and a spare operating point is gone (the figures at tt 27 C on the schematic are unchanged in every printed digit). Each takes about 6 s on the extracted netlist against 0.9 s with the wire resistors shorted, so the resistor mesh is the next lever.

| extracted runs | count | seconds a run | core-minutes |
|---|---|---|---|
| transconductor ac bench, 11 corners and 40 samples | 51 | 78.9 | 67 |
| transconductor tran bench at 1 mA p-p | 11 | 82.7 | 15 |
| transconductor tran bench at 1.8 mA p-p, two transients | 11 | 108.9 | 20 |
| iamp bench, 11 corners and 40 samples | 51 | 22.5 | 19 |
| faults, 40 + 11 + 11 ac runs and 11 for ibias_raised | 73 | 78.9 | 96 |
| total | 197 | | 217 |
