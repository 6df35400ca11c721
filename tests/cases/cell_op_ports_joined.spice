* gain_cell, extracted by Magic
.subckt gain_cell vdd vss inp inn outp outn fbp fbn vcm hi hib srvp srvn ibn
X0 xota_tail ibn vss vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
Rw0 vss vss__label8xt0 0.51
Rw1 vss__label8xt0 vdd__label7xt0 0.62
Rw2 vdd__label7xt0 vdd 0.8
.ends gain_cell
