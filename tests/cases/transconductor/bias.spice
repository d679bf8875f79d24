.subckt top A OUT VDD VSS
* 20 uA into the nfet diode on A, copied 3:2 into the pfet diode PB, and from there 1:4 into NB
XDA A A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XCP PB A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=15 l=2
XPD PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCN NB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
XND NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
* a copy of the diode's own kind, which takes current instead of giving it
XSD SAME SAME VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSC SAME A VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.ends top
