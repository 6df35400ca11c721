* gain_cell, extracted by Magic
.subckt gain_cell vdd vss inp inn outp outn fbp fbn vcm hi hib srvp srvn ibn
X0 xota_tail__a_10_20t0 ibn__label9xt0 vss__label8xt0 vss__label8xt1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X1 vss__label8xt2 ibn__label9xt1 xota_tail__a_10_20t1 vss__label8xt1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29
Rw0 xota_tail xota_tail__a_10_20t0 5.2
Rw1 xota_tail__a_10_20t0 xota_ta
