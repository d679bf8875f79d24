.subckt iamp IN OUT VDD VSS
* copies on IN, but the diode was left out
XC1 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XC2 OUT IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.ends iamp
