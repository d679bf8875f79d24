.subckt transconductor VACP VACN VDCP VDCN OUTP OUTN SNSP SNSN VREF IBIAS VDD VSS
XMULT VACP VACN VDCP VDCN VBP VBN INP INN INP INN VDD VSS mult4q
XAMP INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS iamp
XCMFB OUTP OUTN VREF CORP CORN PBIAS VDD VSS cmfb

* bias mirrors on iamp's IBIAS diode, two 10/2 um units at 20 uA: PBIAS for the cmfb at 20 uA a unit,
* and the fvf sources and level shifts at 12 and 20 uA, as in the sizing study
XPBIAS1 PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XPBIAS2 PBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XVBN VBN PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XVBND VBN VBN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4
XVBP VBP IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2
* the fvf source diode keeps the fvf source's 20/2 um
XVBPD VBP VBP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2
.ends transconductor
