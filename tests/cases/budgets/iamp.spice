* iamp as resistance extraction writes it, cut down to one unit a leg: pieces NET__*, a dummy on VSS alone, units
* with their source written as the drain, the output cascodes, a capacitor inside one net and one between two nets
.subckt iamp INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS
X0 VSS__t1 VSS__t2 VSS__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=0 ps=0 w=5 l=2
X1 VSS__t3 X__t1 CORN__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X2 CORN__t2 X__t2 VSS__t4 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X3 XS__t1 X VSS__t5 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X4 OUTN__t1 NCAS CORN__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X5 SNSN NCAS XS__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X6 CORP__t1 Y VSS__t6 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X7 YS Y VSS__t7 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X8 OUTP__t1 NCAS CORP__t1 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X9 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X10 X__t1 X__t1 VSS__t8 VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X11 PXO__t1 PX VDD__t1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X12 VDD__t2 PX PXS VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X13 OUTP__t2 PCAS PXO__t1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X14 PXS PCAS SNSP__t1 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X15 PYO PY VDD__t3 VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X16 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X17 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
X18 SNSN__t2 PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=10 l=1
Rw0 VSS VSS__t3 1.5
Rw1 VSS__t3 VSS__t4 2m
Rw2 OUTP OUTP__t1 4.7k
Rfloat0 VSS__t1 0 1e15
Cw0 X__t1 VSS__t8 10f
Cw1 X__t2 Y 5e-15
Cw2 X X__t1 1f
Cw3 OUTP__t1 OUTN 2.5f
Cw4 NA NB 0.5f
.ends iamp
