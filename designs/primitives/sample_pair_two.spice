* nfet pair of two 5/1 um fingers each, A B B A on one diffusion, one dummy at each end tied to DA
.subckt sample_pair_two DA DB GA GB S B
XDUMMY1 DA DA DA B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XM1 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XM2 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XM3 DB GB S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XM4 DA GA S B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
XDUMMY6 DA DA DA B sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
.ends
