* nfet mirror 1:10:10:2 of X and Y: units of two 5/2 um fingers, the copies under 5/2 um cascode fingers on
* the same diffusion, the input a plain diode between dummies of the cascode's length, the drive copy's
* middle MID1 a port; units about a common centre on a 5 by 5 grid, bottom row first, two corners empty
.subckt cascode_legs IN OUT1 OUT2 OUT3 CAS MID1 S B
* dummy row
XDUMMY0_1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_2 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_3 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_4 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_5 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_6 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_7 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_8 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_9 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_10 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_11 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_12 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_13 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_14 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_15 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_16 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_17 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_18 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_19 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_20 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_21 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY0_22 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* OUT2 OUT2 OUT1 OUT1 empty
XDUMMY1_1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM1 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM2 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM3 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM4 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM5 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM6 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM7 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM8 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM9 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM10 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM11 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM12 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM13 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM14 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM15 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM16 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY1_18 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY1_19 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY1_20 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY1_21 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY1_22 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* OUT1 OUT2 OUT1 OUT3 OUT2
XDUMMY2_1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM17 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM18 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM19 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM20 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM21 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM22 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM23 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM24 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM25 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM26 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM27 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM28 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM29 MID3 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM30 OUT3 CAS MID3 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM31 OUT3 CAS MID3 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM32 MID3 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM33 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM34 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM35 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM36 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY2_22 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* OUT2 OUT1 IN OUT1 OUT2
XDUMMY3_1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM37 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM38 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM39 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM40 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM41 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM42 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM43 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM44 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY3_10 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM45 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM46 IN IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY3_13 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM47 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM48 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM49 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM50 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM51 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM52 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM53 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM54 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY3_22 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* OUT2 OUT3 OUT1 OUT2 OUT1
XDUMMY4_1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM55 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM56 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM57 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM58 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM59 MID3 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM60 OUT3 CAS MID3 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM61 OUT3 CAS MID3 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM62 MID3 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM63 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM64 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM65 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM66 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM67 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM68 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM69 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM70 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM71 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM72 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM73 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM74 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY4_22 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* empty OUT1 OUT1 OUT2 OUT2
XDUMMY5_1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY5_2 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY5_3 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY5_4 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY5_5 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM75 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM76 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM77 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM78 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM79 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM80 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM81 OUT1 CAS MID1 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM82 MID1 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM83 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM84 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM85 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM86 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM87 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM88 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM89 OUT2 CAS MID2 B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XM90 MID2 IN S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY5_22 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
* dummy row
XDUMMY6_1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_2 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_3 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_4 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_5 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_6 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_7 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_8 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_9 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_10 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_11 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_12 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_13 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_14 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_15 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_16 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_17 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_18 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_19 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_20 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_21 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
XDUMMY6_22 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends
