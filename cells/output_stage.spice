* output stage
.subckt output_stage vdd vss inp inn outp outn sfp sfn vcmt clk ibn

* bias input
xmdiode ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* follower sinks, 40:1 from ibn, 0.4 mA each
* w = 320: Vdsat low enough that the sink stays saturated at the -0.2 V peak with the replica
* resistor low (ss with low resistors, where the follower rests near 0.41 V)
xmsinkp sfp ibn vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=46.4 pd=370 ps=370
xmsinkn sfn ibn vss vss sky130_fd_pr__nfet_01v8 w=320 l=1 nf=32 ad=46.4 as=46.4 pd=370 ps=370

* followers, body to source in their own p-well over deep n-well
* L = 0.5 keeps DIBL small, so the replica with Vds = Vgs tracks
xmsfp vdd inp sfp sfp sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=47 ps=47
xmsfn vdd inn sfn sfn sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=5.8 as=5.8 pd=47 ps=47

* replica follower, 1/20 of a follower at 20 uA
* vcmt = 0.45 V across rrep plus the replica's Vgs, so each follower sits near 0.45 V
xmpmir pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnmir pmir ibn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmprep vcmt pmir vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xmrep vcmt vcmt srep srep sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 22 kOhm at w = 2.85 um: 0.45 V at 20 uA
xrrep srep vss vss sky130_fd_pr__res_high_po w=2.85 l=196.2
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
