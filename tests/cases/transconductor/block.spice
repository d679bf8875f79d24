.subckt leg IN MID OUT VSS
* nfet unit under a cascode, and the cascode's bias diode
XM MID IN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XC OUT CAS MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XB CAS CAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4
.ends leg

.subckt top A OUT VDD VSS
XLEG A MID OUT VSS leg
XP OUT PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
XR1 OUT HALF VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR2 HALF A VSS sky130_fd_pr__res_high_po_2p85 l=7.52
.ends top
