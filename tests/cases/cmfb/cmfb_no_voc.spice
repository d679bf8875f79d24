.subckt cmfb OUTP OUTN VREF CORP CORN PBIAS VDD VSS
XFP1 VDD OUTP FP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XFN1 VDD OUTN FN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XR1 FP VMID VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR2 VMID FN VSS sky130_fd_pr__res_high_po_2p85 l=7.52
* pair
XPA1 DA VMID TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPA2 DA VMID TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPB1 DB FR TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPB2 DB FR TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
.ends cmfb
