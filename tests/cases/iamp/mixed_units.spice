.subckt iamp IN OUT VDD VSS
XD IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XC1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends iamp
