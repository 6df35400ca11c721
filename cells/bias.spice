* bias
.subckt bias vdd vss ibias vcm ib1 ib2 ib3 ib4 ib5 ib6

* reference input
xmin ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop ptop ibias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS distribution mirror, 10 uA a leg
* L = 2 keeps each leg within 1% over the 0.6 to 1.2 V that a block's ibn can sit at
xmptop ptop ptop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp1 ib1 ptop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 ib2 ptop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3 ib3 ptop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp4 ib4 ptop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp5 ib5 ptop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp6 ib6 ptop vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* vcm divider, 2 x 100 kOhm, 9 uA at 1.8 V
* w = 1.41 um, a kit width
xrtop vdd vcm vss sky130_fd_pr__res_high_po w=1.41 l=429.6
xrbot vcm vss vss sky130_fd_pr__res_high_po w=1.41 l=429.6
* 4 pF in four MIM units: holds vcm against the CMFB sense network's kick
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcm3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcvcm4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
.ends bias
