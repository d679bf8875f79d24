.subckt fvf IN OUT VBP VDD VSS
* follower, 1 finger of 4 um
XM1 X IN OUT VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4
* shunt, 1 finger of 7.5 um
XM2 OUT X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=7.5 l=8
* current source, 8 fingers of 10 um
XM3 X VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=80 l=2
.ends fvf
