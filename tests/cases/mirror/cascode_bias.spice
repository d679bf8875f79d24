* pfet mirror 1:2:2:2 of PB: units of two 10/4 um fingers, only OUT2 and OUT3 under 10/1 um cascode
* fingers, the input and OUT1 between dummies of the cascode's length; a 3 by 3 grid, bottom row first
.subckt cascode_bias IN OUT1 OUT2 OUT3 CAS S B
* dummy row
XDUMMY0_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY0_2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY0_3 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_4 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY0_6 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY0_7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_8 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_9 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY0_10 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY0_11 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_12 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY0_13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY0_14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
* OUT3 OUT2 empty
XDUMMY1_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM1 MID3 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM2 OUT3 CAS MID3 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM3 OUT3 CAS MID3 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM4 MID3 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM5 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM6 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM7 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM8 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY1_10 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY1_11 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY1_12 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY1_13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY1_14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
* OUT1 IN OUT1
XDUMMY2_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY2_2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM9 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM10 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY2_5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY2_6 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM11 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM12 IN IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY2_9 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY2_10 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM13 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM14 OUT1 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY2_13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY2_14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
* empty OUT2 OUT3
XDUMMY3_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY3_2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY3_3 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_4 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY3_5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM15 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM16 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM17 OUT2 CAS MID2 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM18 MID2 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM19 MID3 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XM20 OUT3 CAS MID3 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM21 OUT3 CAS MID3 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XM22 MID3 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY3_14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
* dummy row
XDUMMY4_1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY4_2 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY4_3 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY4_4 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY4_5 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY4_6 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY4_7 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY4_8 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY4_9 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY4_10 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY4_11 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY4_12 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
XDUMMY4_13 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
XDUMMY4_14 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=4
.ends
