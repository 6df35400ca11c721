* trim cell, 0 or 20 dB over the follower gain
.subckt trim_cell vdd vss inp inn outp outn fbp fbn vcmt hi hib t0 t1 t2 t3 ibn

xota vdd vss ap an outp outn fbp fbn vcmt ibn ota_fd

* trim decoder, code c selects vernier tap 15 - c
xinv0 t0 vss vss vdd vdd t0b sky130_fd_sc_hd__inv_1
xinv1 t1 vss vss vdd vdd t1b sky130_fd_sc_hd__inv_1
xinv2 t2 vss vss vdd vdd t2b sky130_fd_sc_hd__inv_1
xinv3 t3 vss vss vdd vdd t3b sky130_fd_sc_hd__inv_1
xlo0 t0 t1 vss vss vdd vdd lo0 sky130_fd_sc_hd__nor2_1
xlo1 t0b t1 vss vss vdd vdd lo1 sky130_fd_sc_hd__nor2_1
xlo2 t0 t1b vss vss vdd vdd lo2 sky130_fd_sc_hd__nor2_1
xlo3 t0b t1b vss vss vdd vdd lo3 sky130_fd_sc_hd__nor2_1
xhi0 t2 t3 vss vss vdd vdd hh0 sky130_fd_sc_hd__nor2_1
xhi1 t2b t3 vss vss vdd vdd hh1 sky130_fd_sc_hd__nor2_1
xhi2 t2 t3b vss vss vdd vdd hh2 sky130_fd_sc_hd__nor2_1
xhi3 t2b t3b vss vss vdd vdd hh3 sky130_fd_sc_hd__nor2_1

* select lines, complement for the PMOS of each gate and its inverse for the NMOS
xselb00 hi lo0 hh0 vss vss vdd vdd selb00 sky130_fd_sc_hd__nand3_1
xsel00 selb00 vss vss vdd vdd sel00 sky130_fd_sc_hd__inv_1
xselb01 hi lo1 hh0 vss vss vdd vdd selb01 sky130_fd_sc_hd__nand3_1
xsel01 selb01 vss vss vdd vdd sel01 sky130_fd_sc_hd__inv_1
xselb02 hi lo2 hh0 vss vss vdd vdd selb02 sky130_fd_sc_hd__nand3_1
xsel02 selb02 vss vss vdd vdd sel02 sky130_fd_sc_hd__inv_1
xselb03 hi lo3 hh0 vss vss vdd vdd selb03 sky130_fd_sc_hd__nand3_1
xsel03 selb03 vss vss vdd vdd sel03 sky130_fd_sc_hd__inv_1
xselb04 hi lo0 hh1 vss vss vdd vdd selb04 sky130_fd_sc_hd__nand3_1
xsel04 selb04 vss vss vdd vdd sel04 sky130_fd_sc_hd__inv_1
xselb05 hi lo1 hh1 vss vss vdd vdd selb05 sky130_fd_sc_hd__nand3_1
xsel05 selb05 vss vss vdd vdd sel05 sky130_fd_sc_hd__inv_1
xselb06 hi lo2 hh1 vss vss vdd vdd selb06 sky130_fd_sc_hd__nand3_1
xsel06 selb06 vss vss vdd vdd sel06 sky130_fd_sc_hd__inv_1
xselb07 hi lo3 hh1 vss vss vdd vdd selb07 sky130_fd_sc_hd__nand3_1
xsel07 selb07 vss vss vdd vdd sel07 sky130_fd_sc_hd__inv_1
xselb08 hi lo0 hh2 vss vss vdd vdd selb08 sky130_fd_sc_hd__nand3_1
xsel08 selb08 vss vss vdd vdd sel08 sky130_fd_sc_hd__inv_1
xselb09 hi lo1 hh2 vss vss vdd vdd selb09 sky130_fd_sc_hd__nand3_1
xsel09 selb09 vss vss vdd vdd sel09 sky130_fd_sc_hd__inv_1
xselb10 hi lo2 hh2 vss vss vdd vdd selb10 sky130_fd_sc_hd__nand3_1
xsel10 selb10 vss vss vdd vdd sel10 sky130_fd_sc_hd__inv_1
xselb11 hi lo3 hh2 vss vss vdd vdd selb11 sky130_fd_sc_hd__nand3_1
xsel11 selb11 vss vss vdd vdd sel11 sky130_fd_sc_hd__inv_1
xselb12 hi lo0 hh3 vss vss vdd vdd selb12 sky130_fd_sc_hd__nand3_1
xsel12 selb12 vss vss vdd vdd sel12 sky130_fd_sc_hd__inv_1
xselb13 hi lo1 hh3 vss vss vdd vdd selb13 sky130_fd_sc_hd__nand3_1
xsel13 selb13 vss vss vdd vdd sel13 sky130_fd_sc_hd__inv_1
xselb14 hi lo2 hh3 vss vss vdd vdd selb14 sky130_fd_sc_hd__nand3_1
xsel14 selb14 vss vss vdd vdd sel14 sky130_fd_sc_hd__inv_1
xselb15 hi lo3 hh3 vss vss vdd vdd selb15 sky130_fd_sc_hd__nand3_1
xsel15 selb15 vss vss vdd vdd sel15 sky130_fd_sc_hd__inv_1

* p input resistor, 9659.3 Ohm
* units of 5 kOhm at w = 2.85 um as in gain_cell, one shorter piece for the remainder
xrpa1 inp spa vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpa2 spa vp00 vss sky130_fd_pr__res_high_po w=2.85 l=39.6

* p vernier, 730 Ohm with 15 steps of 48.7 Ohm
* 1 kOhm steps at w = 2.85 um across a 767 Ohm shunt at w = 5.73 um, so a step is 0.53% of the gain
xrps vp00 vp15 vss sky130_fd_pr__res_high_po w=5.73 l=12.24
xrpv00 vp00 vp01 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv01 vp01 vp02 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv02 vp02 vp03 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv03 vp03 vp04 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv04 vp04 vp05 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv05 vp05 vp06 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv06 vp06 vp07 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv07 vp07 vp08 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv08 vp08 vp09 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv09 vp09 vp10 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv10 vp10 vp11 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv11 vp11 vp12 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv12 vp12 vp13 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv13 vp13 vp14 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrpv14 vp14 vp15 vss sky130_fd_pr__res_high_po w=2.85 l=7.515

* p string to the 0 dB tap, 45088.2 Ohm
xrpb00 vp15 spb00 vss sky130_fd_pr__res_high_po w=2.85 l=43.29
xrpb01 spb00 spb01 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpb02 spb01 spb02 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpb03 spb02 spb03 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpb04 spb03 spb04 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpb05 spb04 spb05 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpb06 spb05 spb06 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpb07 spb06 spb07 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpb08 spb07 up vss sky130_fd_pr__res_high_po w=2.85 l=42.6

* p feedback resistor at 0 dB, 56667.5 Ohm
xrpc01 up spc01 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc02 spc01 spc02 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc03 spc02 spc03 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc04 spc03 spc04 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc05 spc04 spc05 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc06 spc05 spc06 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc07 spc06 spc07 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc08 spc07 spc08 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc09 spc08 spc09 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc10 spc09 spc10 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc11 spc10 spc11 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrpc12 spc11 fbn vss sky130_fd_pr__res_high_po w=2.85 l=13.26

* p trim switches, no current flows
* transmission gates, 32 + 16 um: R_on under 1 kOhm at the 0.83 V summing node, slow, -20 C
xswp00n ap sel00 vp15 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp00p ap selb00 vp15 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp01n ap sel01 vp14 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp01p ap selb01 vp14 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp02n ap sel02 vp13 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp02p ap selb02 vp13 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp03n ap sel03 vp12 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp03p ap selb03 vp12 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp04n ap sel04 vp11 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp04p ap selb04 vp11 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp05n ap sel05 vp10 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp05p ap selb05 vp10 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp06n ap sel06 vp09 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp06p ap selb06 vp09 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp07n ap sel07 vp08 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp07p ap selb07 vp08 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp08n ap sel08 vp07 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp08p ap selb08 vp07 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp09n ap sel09 vp06 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp09p ap selb09 vp06 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp10n ap sel10 vp05 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp10p ap selb10 vp05 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp11n ap sel11 vp04 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp11p ap selb11 vp04 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp12n ap sel12 vp03 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp12p ap selb12 vp03 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp13n ap sel13 vp02 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp13p ap selb13 vp02 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp14n ap sel14 vp01 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp14p ap selb14 vp01 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswp15n ap sel15 vp00 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswp15p ap selb15 vp00 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* p 0 dB tap switch, PMOS-heavy for the 0.93 V node
xsupn ap hib up vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsupp ap hi up vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* p feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfpn ap hib cfp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscfpp ap hi cfp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 400 fF: R_f C_f = R_in C_sum at the 0 dB tap
xcfp cfp fbn sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xscgpn ap hi cgp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscgpp ap hib cgp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 115 fF: bypasses the summing node and the distributed capacitance of the string
xcgp cgp fbn sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* n input resistor, 9659.3 Ohm
* units of 5 kOhm at w = 2.85 um as in gain_cell, one shorter piece for the remainder
xrna1 inn sna vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrna2 sna vn00 vss sky130_fd_pr__res_high_po w=2.85 l=39.6

* n vernier, 730 Ohm with 15 steps of 48.7 Ohm
* 1 kOhm steps at w = 2.85 um across a 767 Ohm shunt at w = 5.73 um, so a step is 0.53% of the gain
xrns vn00 vn15 vss sky130_fd_pr__res_high_po w=5.73 l=12.24
xrnv00 vn00 vn01 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv01 vn01 vn02 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv02 vn02 vn03 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv03 vn03 vn04 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv04 vn04 vn05 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv05 vn05 vn06 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv06 vn06 vn07 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv07 vn07 vn08 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv08 vn08 vn09 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv09 vn09 vn10 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv10 vn10 vn11 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv11 vn11 vn12 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv12 vn12 vn13 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv13 vn13 vn14 vss sky130_fd_pr__res_high_po w=2.85 l=7.515
xrnv14 vn14 vn15 vss sky130_fd_pr__res_high_po w=2.85 l=7.515

* n string to the 0 dB tap, 45088.2 Ohm
xrnb00 vn15 snb00 vss sky130_fd_pr__res_high_po w=2.85 l=43.29
xrnb01 snb00 snb01 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnb02 snb01 snb02 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnb03 snb02 snb03 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnb04 snb03 snb04 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnb05 snb04 snb05 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnb06 snb05 snb06 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnb07 snb06 snb07 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnb08 snb07 un vss sky130_fd_pr__res_high_po w=2.85 l=42.6

* n feedback resistor at 0 dB, 56667.5 Ohm
xrnc01 un snc01 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc02 snc01 snc02 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc03 snc02 snc03 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc04 snc03 snc04 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc05 snc04 snc05 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc06 snc05 snc06 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc07 snc06 snc07 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc08 snc07 snc08 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc09 snc08 snc09 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc10 snc09 snc10 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc11 snc10 snc11 vss sky130_fd_pr__res_high_po w=2.85 l=42.6
xrnc12 snc11 fbp vss sky130_fd_pr__res_high_po w=2.85 l=13.26

* n trim switches, no current flows
* transmission gates, 32 + 16 um: R_on under 1 kOhm at the 0.83 V summing node, slow, -20 C
xswn00n an sel00 vn15 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn00p an selb00 vn15 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn01n an sel01 vn14 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn01p an selb01 vn14 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn02n an sel02 vn13 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn02p an selb02 vn13 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn03n an sel03 vn12 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn03p an selb03 vn12 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn04n an sel04 vn11 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn04p an selb04 vn11 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn05n an sel05 vn10 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn05p an selb05 vn10 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn06n an sel06 vn09 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn06p an selb06 vn09 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn07n an sel07 vn08 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn07p an selb07 vn08 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn08n an sel08 vn07 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn08p an selb08 vn07 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn09n an sel09 vn06 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn09p an selb09 vn06 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn10n an sel10 vn05 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn10p an selb10 vn05 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn11n an sel11 vn04 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn11p an selb11 vn04 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn12n an sel12 vn03 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn12p an selb12 vn03 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn13n an sel13 vn02 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn13p an selb13 vn02 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn14n an sel14 vn01 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn14p an selb14 vn01 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswn15n an sel15 vn00 vss sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
xswn15p an selb15 vn00 vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* n 0 dB tap switch, PMOS-heavy for the 0.93 V node
xsunn an hib un vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsunp an hi un vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58

* n feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfnn an hib cfn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscfnp an hi cfn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 400 fF: R_f C_f = R_in C_sum at the 0 dB tap
xcfn cfn fbp sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xscgnn an hi cgn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xscgnp an hib cgn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* 115 fF: bypasses the summing node and the distributed capacitance of the string
xcgn cgn fbp sky130_fd_pr__cap_mim_m3_1 w=7.3 l=7.3

* estimated wire loads
cwire_ap ap vss 20f
cwire_an an vss 20f
cwire_up up vss 5f
cwire_un un vss 5f
cwire_vp07 vp07 vss 5f
cwire_vn07 vn07 vss 5f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
.ends trim_cell
