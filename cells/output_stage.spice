* output stage
.subckt output_stage vdd vss inp inn outp outn sfp sfn vcmt clk ibn

* bias input
xmdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* follower sinks, 40:1 from ibn, 0.4 mA each
* w = 320 puts Vdsat near 0.1 V, which keeps the rest level and vcmt low
xmsinkp sfp ibn vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=46.4 pd=370 ps=370
xmsinkn sfn ibn vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=46.4 pd=370 ps=370

* followers, body to source in their own p-well over deep n-well
* L = 0.5 keeps DIBL small, so the replica with Vds = Vgs tracks
xmsfp vdd inp sfp sfp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=47 ps=47
xmsfn vdd inn sfn sfn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=47 ps=47

* replica follower, 1/20 of a follower at 20 uA
* vcmt = the replica's Vgs + 0.2 V across rrep + speak, so each follower rests 0.2 V above speak
xmpmir pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnmir pmir ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmprep vcmt pmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmrep vcmt vcmt srep srep sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 10.5 kOhm at w = 2.85 um: 0.2 V, the peak of full scale, at the replica's 19 uA at tt
xrrep srep speak vss sky130_fd_pr__res_high_po w=2.85 l=91

* sink replica at the peak
* xmsrep is 3/32 of a sink on ibn, so it has the sink's Vdsat and carries about 37 uA:
* the replica follower's 19 uA and about 18 uA from xmhold
xmsrep speak ibn vss vss sky130_fd_pr__nfet_01v8 w=30 l=1 nf=3 ad=4.35 as=4.35 pd=33.5 ps=33.5
* xmhold holds speak at Vgs(xmlev) - Vgs(xmhold), about 0.12 V above xmsrep's Vdsat at every corner.
* xmlev (1/1 at 10 uA) runs at about 9 times xmhold's current density, and all three share
* the sink's device and L, so the difference follows the sink's overdrive.
* Body to source in its own p-well over deep n-well, to keep body effect out of the margin.
xmplev vlev pmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlev vlev vlev vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhold vdd vlev speak speak sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* 4 pF in four MIM units: filters the replica's noise off trim_cell's CM reference
xcrep1 vcmt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcrep2 vcmt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcrep3 vcmt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcrep4 vcmt vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* clock driver
xbuf1 clk vss vss vdd vdd clkb1 sky130_fd_sc_hd__inv_2
xbuf2 clkb1 vss vss vdd vdd phi sky130_fd_sc_hd__inv_4

* sampling switches and hold capacitors, 1 pF each
xmswp sfp phi outp vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmswn sfn phi outn vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xchp outp vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2
xchn outn vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2

* estimated wire loads
cwire_sfp sfp vss 30f
cwire_sfn sfn vss 30f
cwire_outp outp vss 20f
cwire_outn outn vss 20f
.ends output_stage
