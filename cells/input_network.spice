* Input cell feedback network
.subckt input_network vss outp outn fbp fbn

* gain-setting resistor R1 between the inverting inputs
* Every unit is 0.98 kOhm at w = 5.73 um, the widest kit width, and is drawn as its own instance, so
* mismatch is drawn per unit.
* unit sigma about 0.24% with the head term
xr1a fbp r1m vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr1b r1m fbn vss sky130_fd_pr__res_high_po w=5.73 l=16.37

* feedback resistor R2, p side
xr2p1 outp r2p1 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p2 r2p1 r2p2 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p3 r2p2 r2p3 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p4 r2p3 r2p4 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p5 r2p4 r2p5 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p6 r2p5 r2p6 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p7 r2p6 r2p7 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p8 r2p7 r2p8 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2p9 r2p8 fbp vss sky130_fd_pr__res_high_po w=5.73 l=16.37

* feedback resistor R2, n side
xr2n1 outn r2n1 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n2 r2n1 r2n2 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n3 r2n2 r2n3 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n4 r2n3 r2n4 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n5 r2n4 r2n5 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n6 r2n5 r2n6 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n7 r2n6 r2n7 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n8 r2n7 r2n8 vss sky130_fd_pr__res_high_po w=5.73 l=16.37
xr2n9 r2n8 fbn vss sky130_fd_pr__res_high_po w=5.73 l=16.37

* common-mode lead capacitors
* Each inverting input gets C2 from its own output and an equal Cx from the opposite output. In
* common mode they add to 1.3 pF across R2, which cancels the pole of R2 into the OTA input
* capacitance. In differential mode they cancel, so the gain stays flat and keeps its bandwidth.
* 0.66 pF: half the common-mode lead
xc2p fbp outp sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* matched to xc2p
xc2n fbn outn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* matched to xc2p
xcxp fbp outn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
* matched to xc2p
xcxn fbn outp sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* wire load estimates
cwire_fbp fbp vss 15f
cwire_fbn fbn vss 15f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
.ends
