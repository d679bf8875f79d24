* a cascoded pfet mirror as resistance extraction writes it: pieces of S as S__*, a dummy on S alone, the
* input's unit with its source written as the drain, and the cascodes, which touch no S piece
.subckt mirror IN OUT1 OUT2 CAS S B
X0 S__t1 S__t2 S__t1 B sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=10 l=1
X1 S__t3 IN MID0__t1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X2 MID1 IN S__t4 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X3 MID2__t7 IN S B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X4 IN CAS MID0__t1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X5 OUT1__t2 CAS MID1 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
X6 OUT2 CAS MID2__t7 B sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1
R0 S S__t3 1.5
R1 S S__t4 2.5
R2 S__t3 S__t1 1
.ends
