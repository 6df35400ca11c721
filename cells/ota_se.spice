* Two-stage Miller OTA, single-ended
.subckt ota_se vdd vss inp inn out ibn

* bias input
* 10 uA reference diode, L matched to tail and sink
xmd ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 10x: 100 uA tail, wide to keep Vdsat low at the low input common mode
xmt tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* input pair
* 100 um2: offset sigma 0.55 mV a device, gm 1 mS; larger pairs add input capacitance that the R2 follower loop cannot take
xm1a ca inn tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=29 as=29 pd=202.3 ps=202.3
* 100 um2: matched to xm1a
xm1b cb inp tail vss sky130_fd_pr__nfet_01v8_lvt w=100 l=1 nf=4 ad=29 as=29 pd=202.3 ps=202.3

* cascodes on the pair
* The cascode gate rides on the tail node through xmcb, so the pair keeps about 0.15 V of Vds
* over the whole input common-mode range. Without the cascodes the first stage gives only 37 dB.
* short L: adds little capacitance at the first-stage output
xm2a da vcas ca vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
* matched to xm2a
xm2b db vcas cb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
* narrow and long: Vgs about 0.15 V above the cascodes at 5 uA
xmcb vcas vcas tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/10 of xm3a: 5 uA into xmcb, tracks the pair current
xmpb vcas da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1.7 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* active load
* 51 um2: offset sigma 1.5 mV a device, 0.65 mV at the input since gm3/gm1 = 0.3
xm3a da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.7 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16
* matched to xm3a
xm3b db da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.7 nf=2 ad=8.7 as=8.7 pd=61.16 ps=61.16

* second stage
* L = 0.7: small gate load on the first stage, which sets the output pole
xm6 out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=4 ad=29 as=29 pd=202.3 ps=202.3
* 23x: 230 uA sink
xms out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=92 l=1 nf=8 ad=26.68 as=26.68 pd=188.6 ps=188.6

* compensation
* 2.8 kOhm: left-half-plane zero that buys back the phase of the output pole
xrz db cz vss sky130_fd_pr__res_high_po w=2 l=16
* 1.2 pF: gm1/Cc near 2 pi x 130 MHz, bottom plate on the output
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=24 l=24

* wire load estimates
cwire_db db vss 10f
cwire_out out vss 15f
.ends
