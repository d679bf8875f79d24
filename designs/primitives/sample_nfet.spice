* two fingers of 5/1 um between one dummy at each end
.subckt sample_nfet D G S B
XDUMMY1 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XM1 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XM2 D G S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XDUMMY4 S S S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends
