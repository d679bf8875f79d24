* pfet mirror 2:10:10 under cascodes, PX's shape: units of two 10/1 um fingers, each finger under a 10/1 um
* cascode finger on the same diffusion (S M MID C D C MID M S), the input's common gate on its cascode's drain
* units about a common centre on a 2 by 11 grid, one dummy finger at each row end, one dummy row below and above
.subckt sample_cascode_mirror IN OUT1 OUT2 CAS S B
* dummy row
XDUMMY0_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_3 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_4 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_6 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_8 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_9 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_10 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_11 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_12 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_15 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_16 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_17 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_18 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_19 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_20 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_21 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_22 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_23 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_24 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_25 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_26 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_27 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_28 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_29 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_30 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_31 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_32 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_33 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_34 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_35 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_36 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_37 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_38 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_39 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_40 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_41 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_42 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_43 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_44 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_45 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_46 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
* OUT1 OUT1 OUT1 OUT2 OUT2 OUT1 OUT1 IN OUT2 OUT2 OUT2
XDUMMY1_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM1 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM2 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM3 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM4 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM5 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM6 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM7 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM8 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM9 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM10 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM11 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM12 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM13 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM14 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM15 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM16 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM17 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM18 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM19 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM20 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM21 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM22 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM23 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM24 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM25 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM26 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM27 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM28 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM29 MID0 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM30 IN CAS MID0 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM31 IN CAS MID0 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM32 MID0 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM33 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM34 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM35 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM36 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM37 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM38 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM39 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM40 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM41 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM42 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM43 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM44 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY1_46 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
* OUT2 OUT2 OUT2 IN OUT1 OUT1 OUT2 OUT2 OUT1 OUT1 OUT1
XDUMMY2_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM45 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM46 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM47 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM48 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM49 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM50 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM51 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM52 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM53 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM54 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM55 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM56 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM57 MID0 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM58 IN CAS MID0 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM59 IN CAS MID0 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM60 MID0 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM61 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM62 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM63 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM64 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM65 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM66 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM67 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM68 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM69 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM70 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM71 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM72 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM73 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM74 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM75 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM76 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM77 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM78 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM79 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM80 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM81 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM82 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM83 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM84 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM85 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM86 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM87 OUT1 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM88 MID1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY2_46 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
* dummy row
XDUMMY3_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_3 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_4 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_6 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_8 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_9 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_10 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_11 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_12 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_15 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_16 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_17 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_18 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_19 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_20 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_21 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_22 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_23 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_24 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_25 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_26 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_27 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_28 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_29 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_30 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_31 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_32 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_33 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_34 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_35 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_36 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_37 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_38 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_39 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_40 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_41 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_42 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_43 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_44 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_45 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_46 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
.ends
