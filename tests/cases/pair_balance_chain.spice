* pair_balance resistor chains: tap s1 4 fF against n1 5 fF
.subckt cell p0 n0 p4 n4 vss
X1 p0 net_a vss sky130_fd_pr__res_high_po_2p85 l=42.6
X2 t net_a vss sky130_fd_pr__res_high_po_2p85 l=42.6
X3 t net_b vss sky130_fd_pr__res_high_po_2p85 l=42.6
X4 net_b p4 vss sky130_fd_pr__res_high_po_2p85 l=42.6
X5 n0 net_c vss sky130_fd_pr__res_high_po_2p85 l=42.6
X6 net_c tn vss sky130_fd_pr__res_high_po_2p85 l=42.6
X7 tn net_d vss sky130_fd_pr__res_high_po_2p85 l=42.6
X8 net_d n4 vss sky130_fd_pr__res_high_po_2p85 l=42.6
X9 p4 m vss sky130_fd_pr__res_high_po_0p69 l=25.37
X10 n4 m vss sky130_fd_pr__res_high_po_0p69 l=25.37
C1 net_a vss 4f
C2 net_c vss 5f
C3 net_b vss 4f
C4 net_d vss 4f
C5 t vss 10f
C6 tn vss 10f
C7 p0 vss 1f
C8 n0 vss 1f
C9 p4 vss 2f
C10 n4 vss 2f
.ends cell
