.subckt cmfb OUTP OUTN VREF CORP CORN PBIAS VDD VSS
* source followers on OUTP and OUTN, and the replica on VREF, 20 uA each
XFP1 VDD OUTP FP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XFP2 VDD OUTP FP VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XFN1 VDD OUTN FN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XFN2 VDD OUTN FN VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XFR1 VDD VREF FR VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XFR2 VDD VREF FR VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSP1 FP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSP2 FP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSN1 FN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSN2 FN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSR1 FR NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XSR2 FR NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

* midpoint VOC between two resistors of 20 unit segments each, with a dummy at each end
XRDUMMY1 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR1 FP RP1 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR2 RP1 RP2 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR3 RP2 RP3 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR4 RP3 RP4 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR5 RP4 RP5 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR6 RP5 RP6 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR7 RP6 RP7 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR8 RP7 RP8 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR9 RP8 RP9 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR10 RP9 RP10 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR11 RP10 RP11 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR12 RP11 RP12 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR13 RP12 RP13 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR14 RP13 RP14 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR15 RP14 RP15 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR16 RP15 RP16 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR17 RP16 RP17 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR18 RP17 RP18 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR19 RP18 RP19 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR20 RP19 VOC VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR21 VOC RN19 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR22 RN19 RN18 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR23 RN18 RN17 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR24 RN17 RN16 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR25 RN16 RN15 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR26 RN15 RN14 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR27 RN14 RN13 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR28 RN13 RN12 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR29 RN12 RN11 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR30 RN11 RN10 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR31 RN10 RN9 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR32 RN9 RN8 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR33 RN8 RN7 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR34 RN7 RN6 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR35 RN6 RN5 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR36 RN5 RN4 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR37 RN4 RN3 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR38 RN3 RN2 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR39 RN2 RN1 VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XR40 RN1 FN VSS sky130_fd_pr__res_high_po_2p85 l=7.52
XRDUMMY2 VSS VSS VSS sky130_fd_pr__res_high_po_2p85 l=7.52

* pair, VOC against the replica, 10 uA a side
XPA1 DA VOC TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPA2 DA VOC TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPA3 DA VOC TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPA4 DA VOC TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPB1 DB FR TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPB2 DB FR TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPB3 DB FR TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XPB4 DB FR TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XTAIL TAIL PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4

* pair loads; the replica side's diode DB sets the correction sinks, 80 uA each at balance
XLA DA DA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XLB DB DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP1 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP2 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP3 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP4 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP5 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP6 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP7 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKP8 CORP DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN1 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN2 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN3 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN4 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN5 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN6 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN7 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XKN8 CORN DB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2

* fixed 80 uA into CORP and CORN, so that the correction spans plus and minus 80 uA;
* the cascodes take their gate from VREF, which leaves about 1 V across the sources
XCP1 CASP PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCP2 CASP PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCP3 CASP PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCP4 CASP PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCASP1 CORP VREF CASP VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCASP2 CORP VREF CASP VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCASP3 CORP VREF CASP VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCASP4 CORP VREF CASP VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCN1 CASN PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCN2 CASN PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCN3 CASN PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCN4 CASN PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XCASN1 CORN VREF CASN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCASN2 CORN VREF CASN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCASN3 CORN VREF CASN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1
XCASN4 CORN VREF CASN VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1

* miller capacitors from each output to DB, pfets in accumulation with the well on DB, make DB the
* loop's dominant pole; each also loads its output, which costs output impedance at 1 MHz
XMP DB OUTP DB DB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10
XMN DB OUTN DB DB sky130_fd_pr__pfet_g5v0d10v5 w=20 l=10

* follower bias
XBN NB PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4

* the PBIAS diode stands in the fixed sources' array
XPBIASD PBIAS PBIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4
XNB1 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
XNB2 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2
.ends cmfb
