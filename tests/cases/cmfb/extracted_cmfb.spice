* cmfb as resistance extraction writes it, cut down: a follower, a pair unit on each gate, a Miller capacitor
* with its body on DB, the midpoint segment, and capacitors to other nets, inside one net and between two of its nets
.subckt cmfb OUTP OUTN VREF CORP CORN PBIAS VDD VSS
X0 VDD OUTP__t1 FP VSS sky130_fd_pr__nfet_g5v0d10v5 ad=2.8 pd=20.56 as=2.8 ps=20.56 w=10 l=2
X1 DA VOC TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 ad=2.8 pd=40.28 as=2.8 ps=40.28 w=20 l=1
X2 DB__t1 FR__t1 TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 ad=2.8 pd=40.28 as=2.8 ps=40.28 w=20 l=1
X3 DB OUTN DB__t2 DB sky130_fd_pr__pfet_g5v0d10v5 ad=2.8 pd=20.56 as=2.8 ps=20.56 w=10 l=10
X4 FP VOC__t1 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
Rw0 OUTP OUTP__t1 12.5
Rw1 DB DB__t1 3.0
Rw2 DB DB__t2 3.0
Rw3 FR FR__t1 40.0
Rw4 VOC VOC__t1 8.0
Cw0 OUTP__t1 VSS 10f
Cw1 OUTP VDD 5e-15
Cw2 OUTP OUTP__t1 3f
Cw3 OUTN VSS 7f
Cw4 VOC__t1 VSS 2f
Cw5 VOC FR 1.5f
Cw6 DB__t1 VSS 4f
Cw7 FR__t1 VSS 6f
Cw8 OUTP OUTN 0.5f
.ends
