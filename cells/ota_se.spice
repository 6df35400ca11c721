* Two-stage Miller OTA, single-ended
.subckt ota_se vdd vss inp inn out ibn

* bias input
* 10 uA reference diode, wide so that the tail copy sits near weak inversion
xmd ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10x: 100 uA tail, Vdsat about 65 mV, 106 mV of headroom at ss_cold with the input at vdd/2 - 0.1
xmt tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3

* input pair
* The pair sits in its own p-well on deep n-well with the body tied to the tail, which removes
* about 20 mV of body effect from Vgs. The tail headroom at ss_cold depends on it.
* 100 um2: offset sigma 0.55 mV a device; l = 0.5 for the lowest Vgs at this area (gm 1.1 mS)
xm1a ca inn tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=58 as=58 pd=404.6 ps=404.6
* matched to xm1a
xm1b cb inp tail tail sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=8 ad=58 as=58 pd=404.6 ps=404.6

* cascodes on the pair
* The cascode gate rides on the tail node through xmcb, so the pair keeps about 0.15 V of Vds
* over the whole input common-mode range.
* short L: little capacitance at the first-stage output
xm2a da vcas ca vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
* matched to xm2a
xm2b db vcas cb vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
* narrow and long: Vgs about 0.15 V above the cascodes at 5 uA
xmcb vcas vcas tail vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1/10 of xm3a: 5 uA into xmcb, tracks the pair current
xmpb vcas da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* active load
* 24 um2: mirror pole near 3x the common-mode crossover; offset sigma 1.0 mV at the input with the pair
xm3a da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
* matched to xm3a
xm3b db da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1.2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* second stage
* L = 0.7: small gate load on the first stage, which sets the output pole
xm6 out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=4 ad=29 as=29 pd=202.3 ps=202.3
* 23x: 230 uA sink
xms out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=368 l=1 nf=32 ad=106.7 as=106.7 pd=754.6 ps=754.6

* compensation
* 2.2 kOhm: left-half-plane zero near the common-mode crossover; larger values push the crossover
* out at ss_cold, where the resistor is high and 1/gm6 low
xrz db cz vss sky130_fd_pr__res_high_po w=2 l=11
* 1.7 pF: sets the closed-loop bandwidth to 8.9 MHz at ss_cold
xcc cz out sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* wire load estimates
cwire_db db vss 10f
cwire_out out vss 15f
.ends
