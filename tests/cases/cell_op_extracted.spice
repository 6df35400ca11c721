* gain_cell, extracted by Magic
.subckt gain_cell vdd vss inp inn outp outn fbp fbn vcm hi hib srvp srvn ibn
X0 xota_tail__a_10_20t0 ibn__label9xt0 vss__label8xt0 vss__label8xt1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X1 vss__label8xt2 ibn__label9xt1 xota_tail__a_10_20t1 vss__label8xt1 sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X2 xota_l1n__a_40_80t0 xota_cmc vdd__label7xt0 vdd sky130_fd_pr__pfet_01v8_lvt ad=0.87 pd=6.58 as=0.87 ps=6.58 w=5 l=1
X3 ap__a_60_10t0 hi__label4xt0 t1p vss__label8xt3 sky130_fd_pr__nfet_01v8_lvt ad=4.64 pd=32.58 as=4.64 ps=32.58 w=16 l=0.15
X4 ap hib__label5xt0 cfp__a_70_10t0 vdd__label7xt1 sky130_fd_pr__pfet_01v8_lvt ad=9.28 pd=64.58 as=9.28 ps=64.58 w=32 l=0.35
X5 vss__label8xt4 vss__label8xt5 vss__label8xt4 vss__label8xt1 sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=0 ps=0 w=10 l=0.5
X6 xota_x1n__a_20_90t0 xota_pcas xota_x1n__a_20_90t1 vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X7 xota_x1n xota_nsu__a_30_50t0 vss__label8xt6 vss__label8xt1 sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X8 xota_nsu vss__label8xt7 vdd__label7xt2 vdd sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=20
X9 xota_dr__a_50_60t0 xota_tail__a_10_20t2 vss__label8xt8 sky130_fd_pr__res_high_po_1p41 l=21.4
X10 xota_zp__a_80_70t0 outp__label12xt0 sky130_fd_pr__cap_mim_m3_1 w=26 l=26
X11 xota_cmc__a_90_80t0 xota_pcas xota_cmd vdd__label7xt2 sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
X12 vdd__label7xt2 xota_cmc__a_90_80t0 xota_cmd vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1
Rw0 xota_tail xota_tail__a_10_20t0 5.2
Rw1 xota_tail__a_10_20t0 xota_tail__a_10_20t1 1.1
Rw2 xota_tail__a_10_20t1 xota_tail__a_10_20t2 0.7
Rw3 vss vss__label8xt0 0.51
Rw4 vss__label8xt0 vss__label8xt1 0.62
Rw5 vss__label8xt1 vss__label8xt2 0.33
Rw6 vss__label8xt2 vss 0.44
Rw7 vss__label8xt2 vss__label8xt3 2.5
Rw8 vss__label8xt3 vss__label8xt4 1.0
Rw9 vss__label8xt4 vss__label8xt5 1.0
Rw10 vss__label8xt5 vss__label8xt6 1.0
Rw11 vss__label8xt6 vss__label8xt7 1.0
Rw12 vss__label8xt7 vss__label8xt8 1.0
Rw13 vdd vdd__label7xt0 0.8
Rw14 vdd__label7xt0 vdd__label7xt1 0.8
Rw15 vdd__label7xt1 vdd__label7xt2 0.8
Rw16 ibn ibn__label9xt0 3.3
Rw17 ibn__label9xt0 ibn__label9xt1 3.3
Rw18 xota_dr xota_dr__a_50_60t0 12.8
Rw19 hi hi__label4xt0 4.0
Rw20 hib hib__label5xt0 4.0
Rw21 xota_nsu xota_nsu__a_30_50t0 9.3
Rw22 outp outp__label12xt0 0.2
Rw23 xota_x1n xota_x1n__a_20_90t0 1.5
Rw24 xota_x1n__a_20_90t0 xota_x1n__a_20_90t1 1.5
Rw25 xota_l1n xota_l1n__a_40_80t0 1.2
Rw26 ap ap__a_60_10t0 2.0
Rw27 cfp cfp__a_70_10t0 2.0
Rw28 xota_zp xota_zp__a_80_70t0 0.9
Rw29 xota_cmc xota_cmc__a_90_80t0 1.0
Cw0 xota_tail xota_tail__a_10_20t0 1.2e-16
Cw1 xota_tail__a_10_20t1 vss__label8xt0 2.4e-15
Cw2 outp__label12xt0 vss 3.1e-15
.ends gain_cell
