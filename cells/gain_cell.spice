* inverting gain cell, 0 or 20 dB
.subckt gain_cell vdd vss inp inn outp outn vcm hi hib srvp srvn ibn

xota vdd vss ap an outp outn vcm ibn ota_fd

* p string, 2u + 9u + 11u
* u = 5 kOhm at w = 2 um, unit sigma about 0.3%
xrp01 inp sp01 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp02 sp01 t1p vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp03 t1p sp03 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp04 sp03 sp04 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp05 sp04 sp05 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp06 sp05 sp06 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp07 sp06 sp07 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp08 sp07 sp08 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp09 sp08 sp09 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp10 sp09 sp10 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp11 sp10 t2p vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp12 t2p sp12 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp13 sp12 sp13 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp14 sp13 sp14 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp15 sp14 sp15 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp16 sp15 sp16 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp17 sp16 sp17 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp18 sp17 sp18 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp19 sp18 sp19 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp20 sp19 sp20 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp21 sp20 sp21 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrp22 sp21 outn vss sky130_fd_pr__res_high_po w=2 l=29.53

* p tap switches, no current flows
* 8 um: R_on about 600 Ohm at tt
xst1p ap hi t1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xst2p ap hib t2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfp ap hib cfp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.3 pF: R_f C_f = R_in C_sum at the 0 dB tap
xcfp cfp outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xscgp ap hi cgp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 fF: bypasses the distributed capacitance of the 100 kOhm feedback string
xcgp cgp outn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* p servo current into the selected tap
xsv1p t1p hi srvp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv2p t2p hib srvp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* n string, 2u + 9u + 11u
* u = 5 kOhm at w = 2 um, unit sigma about 0.3%
xrn01 inn sn01 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn02 sn01 t1n vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn03 t1n sn03 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn04 sn03 sn04 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn05 sn04 sn05 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn06 sn05 sn06 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn07 sn06 sn07 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn08 sn07 sn08 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn09 sn08 sn09 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn10 sn09 sn10 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn11 sn10 t2n vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn12 t2n sn12 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn13 sn12 sn13 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn14 sn13 sn14 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn15 sn14 sn15 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn16 sn15 sn16 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn17 sn16 sn17 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn18 sn17 sn18 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn19 sn18 sn19 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn20 sn19 sn20 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn21 sn20 sn21 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrn22 sn21 outp vss sky130_fd_pr__res_high_po w=2 l=29.53

* n tap switches, no current flows
* 8 um: R_on about 600 Ohm at tt
xst1n an hi t1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xst2n an hib t2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfn an hib cfn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.3 pF: R_f C_f = R_in C_sum at the 0 dB tap
xcfn cfn outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xscgn an hi cgn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 fF: bypasses the distributed capacitance of the 100 kOhm feedback string
xcgn cgn outp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* n servo current into the selected tap
xsv1n t1n hi srvn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv2n t2n hib srvn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
cwire_ap ap vss 10f
cwire_an an vss 10f
cwire_t1p t1p vss 5f
cwire_t2p t2p vss 5f
cwire_t1n t1n vss 5f
cwire_t2n t2n vss 5f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
.ends gain_cell
