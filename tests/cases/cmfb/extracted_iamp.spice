* iamp's output nets as resistance extraction writes them, cut down to gates on them, so that no junction counts
.subckt iamp INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS
X0 VSS OUTP__t1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
X1 VSS OUTN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.4 pd=5.56 as=1.4 ps=5.56 w=5 l=2
Rw0 OUTP OUTP__t1 4.7k
Cw0 OUTP__t1 VSS 20f
Cw1 OUTN VDD 30f
.ends
