* the cmfb's two resistors as one chain of forty 2.85 by 7.52 um res_high_po segments, FP at A, FN at Z and
* the midpoint VOC after twenty segments, with a dummy at each end
.subckt sample_chain A VOC Z B
XDUMMY1 B B B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR1 A N1 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR2 N1 N2 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR3 N2 N3 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR4 N3 N4 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR5 N4 N5 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR6 N5 N6 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR7 N6 N7 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR8 N7 N8 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR9 N8 N9 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR10 N9 N10 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR11 N10 N11 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR12 N11 N12 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR13 N12 N13 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR14 N13 N14 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR15 N14 N15 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR16 N15 N16 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR17 N16 N17 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR18 N17 N18 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR19 N18 N19 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR20 N19 VOC B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR21 VOC N21 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR22 N21 N22 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR23 N22 N23 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR24 N23 N24 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR25 N24 N25 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR26 N25 N26 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR27 N26 N27 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR28 N27 N28 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR29 N28 N29 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR30 N29 N30 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR31 N30 N31 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR32 N31 N32 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR33 N32 N33 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR34 N33 N34 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR35 N34 N35 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR36 N35 N36 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR37 N36 N37 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR38 N37 N38 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR39 N38 N39 B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XR40 N39 Z B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
XDUMMY2 B B B sky130_fd_pr__res_high_po_2p85 w=2.85 l=7.52
.ends
