* inverting trim cell, 0 or 20 dB over the follower gain
.subckt trim_cell vdd vss inp inn outp outn vcmt hi hib t0 t1 t2 t3 ibn

xota vdd vss ap an outp outn vcmt ibn ota_fd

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
xsel00 hi lo0 hh0 vss vss vdd vdd sel00 sky130_fd_sc_hd__and3_1
xsel01 hi lo1 hh0 vss vss vdd vdd sel01 sky130_fd_sc_hd__and3_1
xsel02 hi lo2 hh0 vss vss vdd vdd sel02 sky130_fd_sc_hd__and3_1
xsel03 hi lo3 hh0 vss vss vdd vdd sel03 sky130_fd_sc_hd__and3_1
xsel04 hi lo0 hh1 vss vss vdd vdd sel04 sky130_fd_sc_hd__and3_1
xsel05 hi lo1 hh1 vss vss vdd vdd sel05 sky130_fd_sc_hd__and3_1
xsel06 hi lo2 hh1 vss vss vdd vdd sel06 sky130_fd_sc_hd__and3_1
xsel07 hi lo3 hh1 vss vss vdd vdd sel07 sky130_fd_sc_hd__and3_1
xsel08 hi lo0 hh2 vss vss vdd vdd sel08 sky130_fd_sc_hd__and3_1
xsel09 hi lo1 hh2 vss vss vdd vdd sel09 sky130_fd_sc_hd__and3_1
xsel10 hi lo2 hh2 vss vss vdd vdd sel10 sky130_fd_sc_hd__and3_1
xsel11 hi lo3 hh2 vss vss vdd vdd sel11 sky130_fd_sc_hd__and3_1
xsel12 hi lo0 hh3 vss vss vdd vdd sel12 sky130_fd_sc_hd__and3_1
xsel13 hi lo1 hh3 vss vss vdd vdd sel13 sky130_fd_sc_hd__and3_1
xsel14 hi lo2 hh3 vss vss vdd vdd sel14 sky130_fd_sc_hd__and3_1
xsel15 hi lo3 hh3 vss vss vdd vdd sel15 sky130_fd_sc_hd__and3_1

* p input resistor, 9659.3 Ohm
* units of 5 kOhm at w = 2 um, odd lengths for the remainders
xrpa1 inp spa vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpa2 spa vp00 vss sky130_fd_pr__res_high_po w=2 l=27.44

* p vernier, 730 Ohm with 15 steps of 48.7 Ohm
* 1 kOhm steps across a shunt, so a step is 0.53% of the gain
xrps vp00 vp15 vss sky130_fd_pr__res_high_po w=6 l=12.88
xrpv00 vp00 vp01 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv01 vp01 vp02 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv02 vp02 vp03 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv03 vp03 vp04 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv04 vp04 vp05 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv05 vp05 vp06 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv06 vp06 vp07 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv07 vp07 vp08 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv08 vp08 vp09 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv09 vp09 vp10 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv10 vp10 vp11 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv11 vp11 vp12 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv12 vp12 vp13 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv13 vp13 vp14 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrpv14 vp14 vp15 vss sky130_fd_pr__res_high_po w=2 l=4.92

* p string to the 0 dB tap, 45764.5 Ohm
xrpb00 vp15 spb00 vss sky130_fd_pr__res_high_po w=2 l=3.47
xrpb01 spb00 spb01 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb02 spb01 spb02 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb03 spb02 spb03 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb04 spb03 spb04 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb05 spb04 spb05 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb06 spb05 spb06 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb07 spb06 spb07 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb08 spb07 spb08 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpb09 spb08 up vss sky130_fd_pr__res_high_po w=2 l=29.53

* p feedback resistor at 0 dB, 59109.3 Ohm
xrpc01 up spc01 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc02 spc01 spc02 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc03 spc02 spc03 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc04 spc03 spc04 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc05 spc04 spc05 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc06 spc05 spc06 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc07 spc06 spc07 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc08 spc07 spc08 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc09 spc08 spc09 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc10 spc09 spc10 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc11 spc10 spc11 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrpc12 spc11 outn vss sky130_fd_pr__res_high_po w=2 l=24.05

* p trim switches, no current flows
* 4 um each, to keep the summing node small
xswp00 ap sel00 vp15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp01 ap sel01 vp14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp02 ap sel02 vp13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp03 ap sel03 vp12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp04 ap sel04 vp11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp05 ap sel05 vp10 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp06 ap sel06 vp09 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp07 ap sel07 vp08 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp08 ap sel08 vp07 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp09 ap sel09 vp06 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp10 ap sel10 vp05 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp11 ap sel11 vp04 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp12 ap sel12 vp03 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp13 ap sel13 vp02 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp14 ap sel14 vp01 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp15 ap sel15 vp00 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* p 0 dB tap switch
xsup ap hib up vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* p feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfp ap hib cfp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.3 pF: R_f C_f = R_in C_sum at the 0 dB tap
xcfp cfp outn sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xscgp ap hi cgp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 fF: bypasses the distributed capacitance of the feedback string
xcgp cgp outn sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

* n input resistor, 9659.3 Ohm
* units of 5 kOhm at w = 2 um, odd lengths for the remainders
xrna1 inn sna vss sky130_fd_pr__res_high_po w=2 l=29.53
xrna2 sna vn00 vss sky130_fd_pr__res_high_po w=2 l=27.44

* n vernier, 730 Ohm with 15 steps of 48.7 Ohm
* 1 kOhm steps across a shunt, so a step is 0.53% of the gain
xrns vn00 vn15 vss sky130_fd_pr__res_high_po w=6 l=12.88
xrnv00 vn00 vn01 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv01 vn01 vn02 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv02 vn02 vn03 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv03 vn03 vn04 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv04 vn04 vn05 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv05 vn05 vn06 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv06 vn06 vn07 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv07 vn07 vn08 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv08 vn08 vn09 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv09 vn09 vn10 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv10 vn10 vn11 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv11 vn11 vn12 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv12 vn12 vn13 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv13 vn13 vn14 vss sky130_fd_pr__res_high_po w=2 l=4.92
xrnv14 vn14 vn15 vss sky130_fd_pr__res_high_po w=2 l=4.92

* n string to the 0 dB tap, 45764.5 Ohm
xrnb00 vn15 snb00 vss sky130_fd_pr__res_high_po w=2 l=3.47
xrnb01 snb00 snb01 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb02 snb01 snb02 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb03 snb02 snb03 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb04 snb03 snb04 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb05 snb04 snb05 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb06 snb05 snb06 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb07 snb06 snb07 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb08 snb07 snb08 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnb09 snb08 un vss sky130_fd_pr__res_high_po w=2 l=29.53

* n feedback resistor at 0 dB, 59109.3 Ohm
xrnc01 un snc01 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc02 snc01 snc02 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc03 snc02 snc03 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc04 snc03 snc04 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc05 snc04 snc05 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc06 snc05 snc06 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc07 snc06 snc07 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc08 snc07 snc08 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc09 snc08 snc09 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc10 snc09 snc10 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc11 snc10 snc11 vss sky130_fd_pr__res_high_po w=2 l=29.53
xrnc12 snc11 outp vss sky130_fd_pr__res_high_po w=2 l=24.05

* n trim switches, no current flows
* 4 um each, to keep the summing node small
xswn00 an sel00 vn15 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn01 an sel01 vn14 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn02 an sel02 vn13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn03 an sel03 vn12 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn04 an sel04 vn11 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn05 an sel05 vn10 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn06 an sel06 vn09 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn07 an sel07 vn08 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn08 an sel08 vn07 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn09 an sel09 vn06 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn10 an sel10 vn05 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn11 an sel11 vn04 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn12 an sel12 vn03 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn13 an sel13 vn02 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn14 an sel14 vn01 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn15 an sel15 vn00 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* n 0 dB tap switch
xsun an hib un vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n feedback capacitors, C_f for 0 dB and a lead capacitor for 20 dB
xscfn an hib cfn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.3 pF: R_f C_f = R_in C_sum at the 0 dB tap
xcfn cfn outp sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xscgn an hi cgn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 fF: bypasses the distributed capacitance of the feedback string
xcgn cgn outp sky130_fd_pr__cap_mim_m3_1 w=4.3 l=4.3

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
