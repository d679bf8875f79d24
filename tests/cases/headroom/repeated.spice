.subckt iamp INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS
* three units of XA, two of XAC, a lone XB, a lone pfet XP and a two-unit pfet group XPC
XA1 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XA2 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XA3 A B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XAC1 C B A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XAC2 C B A VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XB B B VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XP C C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPC1 B C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPC2 B C VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
R1 A C 1k
.ends iamp
