.subckt top OUTP OUTN VDD VSS
* a leg, a follower with its sink, and a capacitor on each output; a divider between the follower
* sources, and one plate shared by the capacitors
XLP OUTP PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XLN OUTN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XFP VDD OUTP FP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XFN VDD OUTN FN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSP FP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSN FN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XR1 FP MID VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR2 MID FN VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XCP PLATE OUTP PLATE PLATE sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10
XCN PLATE OUTN PLATE PLATE sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10
.ends top
