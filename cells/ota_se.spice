* Two-stage Miller OTA, single-ended
.subckt ota_se vdd vss inp inn out ibn

* bias input
* 10 uA reference diode, wide so that the tail copy sits near weak inversion
xmd ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 10x: 100 uA tail, Vdsat about 65 mV, 106 mV of headroom at ss_cold with the input at vdd/2 - 0.1
xmt tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3

* cascode bias legs, fixed copies of the reference
* Both cascode gates hang on fixed 5 uA legs, so the bias has no zero-current state and needs no
* start-up circuit.
xmbn1 nb1 ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbp1 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbn2 vpc ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stacked diode, four 4/1 units at the load cascodes' L, so it tracks their
* threshold, with 16 um2 of gate against its mismatch, which lands on the load mirror's Vsd
xmbp2a vpc1 vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2b vpc2 vpc vpc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2c vpc3 vpc vpc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmbp2d vpc vpc vpc3 vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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
* 5 uA into xmcb from the fixed leg
xmpb vcas nb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1.2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* active load, low-voltage cascode mirror
* The cascode lifts the first stage from 46 to about 58 dB at ff_hot, which the 20 dB loop needs for
* a loop gain of 300. W/L = 30 keeps the mirror in moderate inversion, so Vsg less Vdsat still leaves the
* diode-side cascode its Vds at ff_hot; 30 um2 gives about 1 mV of offset sigma at the input.
xm3a pa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* matched to xm3a
xm3b pb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* load cascodes, L = 1: gm/gds near 20 at fs and 85 C; their pole at pa and pb sits near the
* common-mode crossover at ss_cold, which the larger Miller capacitor pays for
xm4a da vpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
* matched to xm4a
xm4b db vpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=1 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96

* second stage
* L = 0.7: small gate load on the first stage, which sets the output pole
xm6 out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.7 nf=4 ad=29 as=29 pd=202.3 ps=202.3
* 40x: 400 uA sink, for gm6 and a Vsg that leaves the load stack its headroom at ff_hot
xms out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=1 nf=64 ad=185.6 as=185.6 pd=1317.1 ps=1317.1

* compensation
* 2.2 kOhm: left-half-plane zero near the common-mode crossover; larger values push the crossover
* out at ss_cold, where the resistor is high and 1/gm6 low
xrz db cz vss sky130_fd_pr__res_high_po w=2.85 l=16.2
* 2 pF in two MIM units: sets the closed-loop bandwidth and the common-mode margin at ss_cold
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire load estimates
cwire_db db vss 10f
cwire_out out vss 15f
.ends
