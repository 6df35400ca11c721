* offset servo
.subckt offset_servo vdd vss senp senn srvp srvn boost g0 g1 ibn

* mode bits
xinv0 g0 vss vss vdd vdd g0b sky130_fd_sc_hd__inv_1
xinv1 boost vss vss vdd vdd boostb sky130_fd_sc_hd__inv_1

* reference mirrors
* 2 uA a finger
xmb0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA for the PMOS reference
xmb1 pref ibn vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA a finger, the unit of every PMOS mirror from pref
xmb2 pref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* averager
* 2 x 1 MOhm and 10 pF across set 8 kHz and +/-5 mV of ripple at full scale
xra1p senp avp1 vss sky130_fd_pr__res_high_po w=0.35 l=498
xra2p avp1 avp vss sky130_fd_pr__res_high_po w=0.35 l=498
xra1n senn avn1 vss sky130_fd_pr__res_high_po w=0.35 l=498
xra2n avn1 avn vss sky130_fd_pr__res_high_po w=0.35 l=498
xcav avp avn sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
* boost shorts half of each arm (16 kHz). No DC current flows, so R_on does not matter.
xsap senp boost avp1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsan senn boost avn1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
cwire_avp avp vss 30f
cwire_avn avn vss 30f

* gain-code current chain
* 0.5 uA into the 25-unit diode
xmc0 ncode1 pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 20 nA a finger
xmc1 ncode1 ncode1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=25 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc2 pcode2 ncode1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 2 nA a finger
xmc3 pcode2 pcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* g1 low: eleven times the tail, ten for the ratio and one for the lower gm/I
xmc4 ncode3 pcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc5 ncode3 pcode2 sg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source-side switches keep the leg devices matched to their diodes
xsg1 sg1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 71 pA a finger at g1 high
xmc6 ncode3 ncode3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3/4 of the diode, which sets f_hp to 1.5 kHz
xmc7 pcode4 ncode3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc8 pcode4 pcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm1 tail legs: 11 units, 21 at g0 low (ratio 1.82 and the lower gm/I), x3.6 in boost
xmt1 tail pcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 tail pcode4 st2 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2 st2 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 tail pcode4 st3 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3 st3 boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 tail pcode4 st4 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4a st4 boostb st4b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4b st4b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode amplifier tail legs, a copy of the gm1 tail
xmk1 cmtail ncode3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk2 cmtail ncode3 sk2 vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk2 sk2 g0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk3 cmtail ncode3 sk3 vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk3 sk3 boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmk4 cmtail ncode3 sk4 vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk4a sk4 boost sk4b vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsk4b sk4b g0b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm1 pair
* Each device drives the opposite side, so senp above senn raises intp and cuts gm2's sink on srvp.
* 100 um2 (offset sigma 1.1 mV), wide so that gm/I falls only 17% from code 11 to code 00
xm1n intp avn tail vdd sky130_fd_pr__pfet_01v8 w=60 l=1.7 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
xm1p intn avp tail vdd sky130_fd_pr__pfet_01v8 w=60 l=1.7 nf=1 ad=17.4 as=17.4 pd=120.58 ps=120.58
* loads, 80 um2: offset sigma 0.6 mV
xm2p intp cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n intn cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator, 20 pF a side
* The series resistor puts a zero on the averager's pole (R_z C_int = 2 R_arm C_av, same resistor
* and capacitor types), so the loop stays first order and its high-pass response does not peak.
xrzp intp izp vss sky130_fd_pr__res_high_po w=0.35 l=498
xrzp2 izp izp2 vss sky130_fd_pr__res_high_po w=0.35 l=498
xcip izp2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
xrzn intn izn vss sky130_fd_pr__res_high_po w=0.35 l=498
xrzn2 izn izn2 vss sky130_fd_pr__res_high_po w=0.35 l=498
xcin izn2 vss sky130_fd_pr__cap_mim_m3_1 w=100 l=100
cwire_intp intp vss 50f
cwire_intn intn vss 50f

* slew aid, enabled in boost
* The pair's 0.5 uA tail is split against 360 nA thresholds, so only an input beyond about 40 mV
* passes current, and the 2:1 mirrors give up to 70 nA a side. It adds no gm near balance.
xmx0 xtail pref sx vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsx sx boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmxp xap avp xtail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmxn xan avn xtail vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmhp xap ncode1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmhn xan ncode1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=18 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdp xap xap vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdn xan xan vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* avp above avn: pull intn down, push intp up
xmsn intn xan vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyn yn xan vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzn yn yn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqn intp yn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* avn above avp: pull intp down, push intn up
xmsp intp xap vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmyp yp xap vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmzp yp yp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmqp intn yp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gm2 pair
* 4 uA a side
xmgt_p sgp pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgt_n sgn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT in moderate inversion, whose low Vsg leaves the tails 0.3 V at 1.6 V, slow, -20 C
xmg_p foldp intp sgp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmg_n foldn intn sgn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2 x 79 kOhm for 8.5 uS in the pair and 17 uS after the 1:2 fold
* The midpoint follows the integrator's common mode and feeds the common-mode amplifier.
xrdp sgp cmsense vss sky130_fd_pr__res_high_po w=0.35 l=78
xrdn cmsense sgn vss sky130_fd_pr__res_high_po w=0.35 l=78

* fold to the taps, 1:2
* L = 2 um: DIBL at the 0.9 V tap would upset the cancellation below
xmfp foldp foldp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfn foldn foldn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmop_p srvp foldp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmop_n srvn foldn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 8 uA each, against the fold outputs' common mode
xmcp srvp pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn srvn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode reference
* LVT diode at 1 uA, about 0.5 V, the middle of the integrator swing
xmrf cmref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrd cmref cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of one gm2 finger at its current density
xmrs repsrc pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp vss cmref repsrc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode amplifier onto the gm1 loads
* tail equal to gm1's, so the diode copies half of it into each load
xmaa cma cmsense cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmab vdd repsrc cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT: the regular PMOS diode leaves the pair no Vds at 1.6 V, slow, -20 C
xmpa cma cma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb cmfb cma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=10 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* as the loads
xmld cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends offset_servo
