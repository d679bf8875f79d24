* an extracted iamp that keeps every net that the headroom check reads but PXS, which is left only as its
* pieces
.subckt iamp INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS
X0 PXS__1 PX__1 VDD__1 VDD__1 sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=20 l=1
X1 SNSP__1 PCAS__1 PXS__2 VDD__1 sky130_fd_pr__pfet_g5v0d10v5 ad=1.4 pd=10.28 as=1.4 ps=10.28 w=20 l=1
Rw0 PXS__1 PXS__2 1.52
Rw1 PX PX__1 2.07
Rw2 PCAS PCAS__1 0.86
Rw3 VDD VDD__1 0.12
Rw4 SNSP SNSP__1 0.35
Cw0 CAN VSS 1.5e-15
Cw1 CAX VSS 2.5e-15
Cw2 CBN VSS 3.5e-15
Cw3 CBY VSS 4.5e-15
Cw4 DA VSS 5.5e-15
Cw5 DB VSS 6.5e-15
Cw6 FX VSS 7.5e-15
Cw7 FY VSS 1.5e-15
Cw8 NA VSS 2.5e-15
Cw9 NB VSS 3.5e-15
Cw10 NCAS VSS 4.5e-15
Cw11 PB VSS 5.5e-15
Cw12 PCAS VSS 6.5e-15
Cw13 PCASI VSS 7.5e-15
Cw14 PX VSS 1.5e-15
Cw15 PXD VSS 2.5e-15
Cw16 PXO VSS 3.5e-15
Cw17 PY VSS 4.5e-15
Cw18 PYD VSS 5.5e-15
Cw19 PYO VSS 6.5e-15
Cw20 PYS VSS 7.5e-15
Cw21 X VSS 1.5e-15
Cw22 XP VSS 2.5e-15
Cw23 XS VSS 3.5e-15
Cw24 Y VSS 4.5e-15
Cw25 YP VSS 5.5e-15
Cw26 YS VSS 6.5e-15
.ends iamp
