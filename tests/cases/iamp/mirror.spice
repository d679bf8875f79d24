.subckt iamp IN OUT VDD VSS
* nfet 1:3 with the copy under a cascode, and the cascode's bias diode
XD IN IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XC1 C IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XC2 C IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XC3 C IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XK OUT CAS C VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XB CAS CAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4
.ends iamp
