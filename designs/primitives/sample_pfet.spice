* three fingers of 2/0.5 um, so the right-hand dummy sits on the drain
.subckt sample_pfet D G S B
XDUMMY1 S S S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XM1 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XM2 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XM3 D G S B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
XDUMMY5 D D D B sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.ends
