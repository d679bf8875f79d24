.subckt transconductor VACP VACN VDCP VDCN OUTP OUTN SNSP SNSN VREF IBIAS VDD VSS
XAMP INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS iamp
XPBIASD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
.ends transconductor
