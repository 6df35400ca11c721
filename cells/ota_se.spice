* Two-stage Miller OTA, single-ended
.subckt ota_se vdd vss inp inn out ibn

* bias input
* Every NMOS copy of ibn is a count of one 8/1 finger. The models bin on finger width, so a ratio
* of unequal fingers drifts with the corner.
* 10 uA reference diode, 2 fingers, wide so that the tail copy sits near weak inversion
xmd ibn ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
* 20 fingers, 10:1: 100 uA tail, Vdsat about 65 mV, 109 mV of headroom at ss_cold with the input at
* vdd/2 - 0.1. The tail's Vds is far below the diode's there, so it carries 9.0 times the reference.
xmt tail ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=160 l=1 nf=20 ad=46.4 as=46.4 pd=331.6 ps=331.6

* cascode bias legs, fixed copies of the reference
* Both cascode gates hang on fixed 5 uA legs, so the bias has no zero-current state and needs no
* start-up circuit.
* 1 finger each, 1:2
xmbn1 nb1 ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W/L = 16: Vdsat at most about 0.15 V, so its copy xmpb stays saturated under the cascode gate at
* 1.6 V
xmbp1 nb1 nb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xmbn2 vpc ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* stacked diode, four 4.25/0.7 units at the load cascodes' L, so it tracks their threshold
* Its Vsg less the cascodes' Vsg is the load mirror's Vsd, and its mismatch (11.9 um2 of gate) lands
* there. The width splits the mirror's Vsg evenly between the mirror and the diode-side cascode at
* fs and 85 C, where that Vsg is smallest.
xmbp2a vpc1 vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=0.7 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08
xmbp2b vpc2 vpc vpc1 vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=0.7 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08
xmbp2c vpc3 vpc vpc2 vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=0.7 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08
xmbp2d vpc vpc vpc3 vdd sky130_fd_pr__pfet_01v8_lvt w=4.25 l=0.7 nf=1 ad=1.232 as=1.232 pd=9.08 ps=9.08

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
* narrow and long: Vgs about 0.14 V above the cascodes at 5 uA, which leaves the cascodes their
* Vds at sf, 1.6 V and the high input common mode
xmcb vcas vcas tail vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=1.5 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
* 5 uA into xmcb from the fixed leg, matched to xmbp1
xmpb vcas nb1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16

* active load, low-voltage cascode mirror
* The diode-side cascode's Vsd is the mirror's Vsg less the mirror's Vsd, so the mirror's Vsg must
* cover both Vdsat and both margins. It is smallest at fs and 85 C, where the LVT PMOS threshold is
* near 0.2 V.
* W/L = 25 at L = 1.2: Vsg less Vdsat about 12 mV above a 30/1 device at fs and 85 C, with a Vsg at
* sf and -20 C still low enough for the pair cascodes; 36 um2 gives about 0.9 mV of offset sigma at
* the input
xm3a pa da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.2 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* matched to xm3a
xm3b pb da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=30 l=1.2 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
* load cascodes, W/L = 570 near weak inversion: Vdsat about 0.09 V at fs and 85 C against 0.16 V at
* 120/1. L = 0.7 holds down the gate area that they put at pa and pb, whose pole sits near the
* common-mode crossover; a longer L raises the loop gain at fs and 85 C but costs that margin.
xm4a da vpc pa vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 ad=116 as=116 pd=823.2 ps=823.2
* matched to xm4a
xm4b db vpc pb vdd sky130_fd_pr__pfet_01v8_lvt w=400 l=0.7 nf=40 ad=116 as=116 pd=823.2 ps=823.2

* second stage
* W/L sized so that its Vsg sits close to the mirror's and db follows da: the pair cascode keeps its
* Vds at sf and 1.6 V, and the load cascode at fs and 85 C. L = 0.85 raises ro for the loop gain
* at fs and 85 C, against a smaller gate load at L = 0.7 that would help the output pole.
xm6 out db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=155 l=0.85 nf=5 ad=44.95 as=44.95 pd=312.9 ps=312.9
* 80 fingers, 40:1: 400 uA sink, for gm6 and a Vsg that leaves the load stack its headroom at ff_hot
xms out ibn vss vss sky130_fd_pr__nfet_01v8_lvt w=640 l=1 nf=80 ad=185.6 as=185.6 pd=1326.4 ps=1326.4

* compensation
* about 2 kOhm: left-half-plane zero near the common-mode crossover; larger values push the
* crossover out at ss_cold, where the resistor is high and 1/gm6 low, and smaller ones cost margin
* at ff_hot
xrz db cz vss sky130_fd_pr__res_high_po w=2.85 l=15
* 2 pF in two MIM units: sets the closed-loop bandwidth and the common-mode margin at ss_cold
* and ff_hot. A larger value buys margin but slows the chain's step settling.
xcc1 cz out sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcc2 cz out sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* wire load estimates
cwire_db db vss 10f
cwire_out out vss 15f
.ends
