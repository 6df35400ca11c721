* gain cell, 0 or 20 dB
.subckt gain_cell vdd vss inp inn outp outn fbp fbn vcm hi hib srvp srvn ibn

xota vdd vss ap an outp outn fbp fbn vcm ibn ota_fd

* p string, 2u + 9u + 11u
* u = 4.9 kOhm at w = 2.85 um, a kit width, unit sigma about 0.2%
xrp01 inp sp01 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp02 sp01 t1p vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp03 t1p sp03 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp04 sp03 sp04 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp05 sp04 sp05 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp06 sp05 sp06 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp07 sp06 sp07 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp08 sp07 sp08 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp09 sp08 sp09 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp10 sp09 sp10 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp11 sp10 t2p vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp12 t2p sp12 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp13 sp12 sp13 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp14 sp13 sp14 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp15 sp14 sp15 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp16 sp15 sp16 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp17 sp16 sp17 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp18 sp17 sp18 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp19 sp18 sp19 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp20 sp19 sp20 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp21 sp20 sp21 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrp22 sp21 fbn vss sky130_fd_pr__res_high_po w=2.85 l=42.6

* p tap switches, no current flows
* transmission gates, 16 + 32 um: R_on under 0.75 kOhm from 0.7 to 0.9 V at 1.6 V, slow, -20 C
xst1pn ap hi t1p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xst1pp ap hib t1p vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xst2pn ap hib t2p vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xst2pp ap hi t2p vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* p feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfpn ap hib cfp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscfpp ap hi cfp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 660 fF: R_f C_f = R_in C_sum at the 0 dB tap, C_sum being the pair's 423 fF of gate,
* about 100 fF of switch drains and the drawn summing node's 117 fF
xcfp cfp fbn sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xscgpn ap hi cgp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscgpp ap hib cgp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 91 fF: above R_in C_sum / R_f = 64 fF, to bypass the string's distributed capacitance too
xcgp cgp fbn sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* p servo current into the selected tap
xsv1pn t1p hi srvp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv1pp t1p hib srvp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsv2pn t2p hib srvp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv2pp t2p hi srvp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n string, 2u + 9u + 11u
* u = 4.9 kOhm at w = 2.85 um, a kit width, unit sigma about 0.2%
xrn01 inn sn01 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn02 sn01 t1n vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn03 t1n sn03 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn04 sn03 sn04 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn05 sn04 sn05 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn06 sn05 sn06 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn07 sn06 sn07 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn08 sn07 sn08 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn09 sn08 sn09 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn10 sn09 sn10 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn11 sn10 t2n vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn12 t2n sn12 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn13 sn12 sn13 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn14 sn13 sn14 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn15 sn14 sn15 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn16 sn15 sn16 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn17 sn16 sn17 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn18 sn17 sn18 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn19 sn18 sn19 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn20 sn19 sn20 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn21 sn20 sn21 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrn22 sn21 fbp vss sky130_fd_pr__res_high_po w=2.85 l=42.6

* n tap switches, no current flows
* transmission gates, 16 + 32 um: R_on under 0.75 kOhm from 0.7 to 0.9 V at 1.6 V, slow, -20 C
xst1nn an hi t1n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xst1np an hib t1n vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xst2nn an hib t2n vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xst2np an hi t2n vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* n feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfnn an hib cfn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscfnp an hi cfn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 660 fF: R_f C_f = R_in C_sum at the 0 dB tap, C_sum being the pair's 423 fF of gate,
* about 100 fF of switch drains and the drawn summing node's 117 fF
xcfn cfn fbp sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xscgnn an hi cgn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscgnp an hib cgn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 91 fF: above R_in C_sum / R_f = 64 fF, to bypass the string's distributed capacitance too
xcgn cgn fbp sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5

* n servo current into the selected tap
xsv1nn t1n hi srvn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv1np t1n hib srvn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsv2nn t2n hib srvn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsv2np t2n hi srvn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends gain_cell
