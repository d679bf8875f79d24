.subckt iamp INP INN OUTP OUTN SNSP SNSN CORP CORN IBIAS VDD VSS
* no pfet is 1.5 to 3 um long: there the kit's ff model gives the 5 V pfet a large impact
* ionisation current (14 % of its drain current at l = 2 um and 3 V), which would add to the copies

* input diode at INP, I1 + I3, and its half copies to X and NA, each under a cascode so that all
* sit at one V_SD
XDA1 DA INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDA2 DA INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDA3 DA INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDA4 DA INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDAC1 INP PCASI DA VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDAC2 INP PCASI DA VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDAC3 INP PCASI DA VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDAC4 INP PCASI DA VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCAX1 CAX INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCAX2 CAX INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCAXC1 X PCASI CAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCAXC2 X PCASI CAX VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCAN1 CAN INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCAN2 CAN INP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCANC1 NA PCASI CAN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCANC2 NA PCASI CAN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1

* input diode at INN, I2 + I4, and its half copies to Y and NB
XDB1 DB INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDB2 DB INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDB3 DB INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDB4 DB INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDBC1 INN PCASI DB VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDBC2 INN PCASI DB VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDBC3 INN PCASI DB VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XDBC4 INN PCASI DB VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBY1 CBY INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBY2 CBY INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBYC1 Y PCASI CBY VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBYC2 Y PCASI CBY VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBN1 CBN INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBN2 CBN INN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBNC1 NB PCASI CBN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCBNC2 NB PCASI CBN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1

* half sums, each sunk from the other side's difference node
XNAD1 NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNAD2 NA NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNAS1 Y NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNAS2 Y NA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNBD1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNBD2 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNBS1 X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNBS2 X NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

* fixed bias I0 = 40 uA into each difference node
XFX1 FX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XFX2 FX PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XFXC1 X PCASI FX VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XFXC2 X PCASI FX VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XFY1 FY PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XFY2 FY PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XFYC1 Y PCASI FY VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XFYC2 Y PCASI FY VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1

* X carries I0 + D/2, with D = (I1 + I3) - (I2 + I4): nfet legs at OUTN and SNSN, and the copy
* into the pfet diode PX
XXD X X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO1 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO2 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO3 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO4 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO5 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO6 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO7 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO8 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO9 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXO10 CORN X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC1 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC2 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC3 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC4 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC5 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC6 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC7 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC8 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC9 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXOC10 OUTN NCAS CORN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS1 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS2 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS3 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS4 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS5 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS6 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS7 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS8 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS9 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXS10 XS X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC1 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC2 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC3 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC4 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC5 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC6 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC7 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC8 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC9 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXSC10 SNSN NCAS XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXP1 XP X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXP2 XP X VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXPC1 PX NCAS XP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XXPC2 PX NCAS XP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

* Y carries I0 - D/2: nfet legs at OUTP and SNSP, and the copy into PY
XYD Y Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO1 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO2 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO3 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO4 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO5 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO6 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO7 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO8 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO9 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYO10 CORP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC1 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC2 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC3 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC4 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC5 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC6 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC7 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC8 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC9 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYOC10 OUTP NCAS CORP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS1 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS2 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS3 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS4 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS5 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS6 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS7 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS8 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS9 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYS10 YS Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC1 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC2 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC3 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC4 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC5 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC6 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC7 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC8 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC9 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYSC10 SNSP NCAS YS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYP1 YP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYP2 YP Y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYPC1 PY NCAS YP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XYPC2 PY NCAS YP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

* PX carries 2 I0 + D: pfet diode under a cascode, and the pfet legs at OUTP and SNSP
XPXD1 PXD PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXD2 PXD PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXDC1 PX PCAS PXD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXDC2 PX PCAS PXD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO1 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO2 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO3 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO4 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO5 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO6 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO7 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO8 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO9 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXO10 PXO PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC1 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC2 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC3 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC4 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC5 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC6 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC7 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC8 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC9 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXOC10 OUTP PCAS PXO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS1 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS2 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS3 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS4 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS5 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS6 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS7 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS8 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS9 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXS10 PXS PX VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC1 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC2 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC3 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC4 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC5 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC6 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC7 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC8 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC9 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPXSC10 SNSP PCAS PXS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1

* PY carries 2 I0 - D: pfet legs at OUTN and SNSN
XPYD1 PYD PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYD2 PYD PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYDC1 PY PCAS PYD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYDC2 PY PCAS PYD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO1 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO2 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO3 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO4 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO5 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO6 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO7 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO8 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO9 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYO10 PYO PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC1 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC2 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC3 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC4 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC5 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC6 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC7 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC8 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC9 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYOC10 OUTN PCAS PYO VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS1 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS2 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS3 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS4 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS5 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS6 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS7 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS8 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS9 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYS10 PYS PY VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC1 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC2 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC3 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC4 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC5 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC6 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC7 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC8 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC9 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPYSC10 SNSN PCAS PYS VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1

* bias from IBIAS, 20 uA to each bias diode, and 40 uA from PB into NCAS
XBIAS1 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XBIAS2 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XBIASB1 PB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XBIASB2 PB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XBIASI1 PCASI IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XBIASI2 PCASI IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XBIASP1 PCAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XBIASP2 PCAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XPB PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XPBN1 NCAS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XPBN2 NCAS PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
* cascode gates from diodes at a high current density, sized so that mirror devices and
* cascodes keep 0.1 V above V_DSAT at 1 mA p-p at every corner (make headroom)
XCASI PCASI PCASI VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5 l=4
XCASP PCAS PCAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=5.15 l=4
XCASN NCAS NCAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1.2 l=4
.ends iamp
