* the devices of centroid_gain_cell.ext as a flat netlist
.subckt gain_cell vdd vss inp inn outp outn fbp fbn vcm ibn
X0 c1n ap tail vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5
X1 tail an c1p vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5
X2 tail ap c1n vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5
X3 c1p an tail vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5
X4 c1n bnc x1n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X5 x1n bnc c1n vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X6 x1p bnc c1p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X7 c1p bnc x1p vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X8 bnc bnc dr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5
X9 vdd cmc l1n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X10 l1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X11 cmd cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X12 x1n pcas l1n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X13 l1n pcas x1n vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X14 l1p pcas x1p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X15 x1p pcas l1p vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1
X16 outp x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X17 vdd x1p outn vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=1
X18 outp ibn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=2
X19 vss ibn outp vss sky130_fd_pr__nfet_01v8 w=22.5 l=2
X20 vss ibn outn vss sky130_fd_pr__nfet_01v8 w=22.5 l=2
X21 outn ibn vss vss sky130_fd_pr__nfet_01v8 w=22.5 l=2
X22 cmc cms etp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X23 etn vcm cmr vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5
X24 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=2
X25 vss ibn tail vss sky130_fd_pr__nfet_01v8 w=30 l=2
X26 etp ibn vss vss sky130_fd_pr__nfet_01v8 w=25 l=2
X27 vss ibn etn vss sky130_fd_pr__nfet_01v8 w=25 l=2
X28 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=25 l=2
X29 pb ibn vss vss sky130_fd_pr__nfet_01v8 w=25 l=2
X30 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=12.5 l=0.5
X31 fbp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
X32 t2p a_n300_3650# vss sky130_fd_pr__res_high_po_2p85 l=40.16
X33 inp t1p vss sky130_fd_pr__res_high_po_2p85 l=40.16
X34 fbn t2p vss sky130_fd_pr__res_high_po_2p85 l=40.16
X35 t1p a_n300_3650# vss sky130_fd_pr__res_high_po_2p85 l=40.16
X36 fbn cms vss sky130_fd_pr__res_high_po_0p69 l=40.16
X37 t1n inn vss sky130_fd_pr__res_high_po_2p85 l=40.16
X38 t1n a_900_3650# vss sky130_fd_pr__res_high_po_2p85 l=40.16
X39 a_900_3650# t2n vss sky130_fd_pr__res_high_po_2p85 l=40.16
X40 t2n fbp vss sky130_fd_pr__res_high_po_2p85 l=40.16
X41 cms fbp vss sky130_fd_pr__res_high_po_0p69 l=40.16
C0 ap an 1.5f
C1 outp vss 12.3f
.ends gain_cell
