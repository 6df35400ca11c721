* offset servo
.subckt offset_servo vdd vss senp senn srvp srvn boost g0 g1 ibn
xcore vdd vss senp senn srvp srvn boost g0 g1 ibn cmfb cmfb servo_core
.ends offset_servo

* servo core
* The loads' gate (cmld) has a pin of its own, so that a probe can break the integrator's
* common-mode loop there.
.subckt servo_core vdd vss senp senn srvp srvn boost g0 g1 ibn cmfb cmld

* mode bits
xinv1 boost vss vss vdd vdd boostb sky130_fd_sc_hd__inv_1
xinv2 g1 vss vss vdd vdd g1b sky130_fd_sc_hd__inv_1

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
* six 29 um units, 10.1 pF
xcav1 avp avn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcav2 avp avn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcav3 avp avn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcav4 avp avn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcav5 avp avn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcav6 avp avn sky130_fd_pr__cap_mim_m3_1 w=29 l=29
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
* 200 nA, so that every node below carries ten times its leakage at 85 C
xmc2 pcode2 ncode1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 20 nA a finger
xmc3 pcode2 pcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* g1 low: fourteen times the current, ten for the ratio and four for the lower gm/I at code 00
xmc4 ncode3 pcode2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc5 ncode3 pcode2 sg1 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=13 ad=0.29 as=0.29 pd=2.58 ps=2.58
* source-side switches keep the leg devices matched to their diodes
xsg1 sg1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.71 nA a finger at g1 high
xmc6 ncode3 ncode3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 3/4 of the diode, which sets f_hp to 0.75 kHz
xmc7 pcode4 ncode3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc8 pcode4 pcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58

* code legs: 11 units, 21 at g0 low (ratio 1.82 and the lower gm/I), x3.6 in boost
* They sum into nsum at ten times the gm1 tail, so the off legs leak onto a node that carries nA.
xmt1 nsum pcode4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt2 nsum pcode4 st2 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst2 st2 g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt3 nsum pcode4 st3 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=29 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst3 st3 boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt4 nsum pcode4 st4 vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=26 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4a st4 boostb st4b vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xst4b st4b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten units, each one gm1 tail
xmns nsum nsum vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58

* gm1 tail, one unit through a PMOS diode
xmtn ptail nsum vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtd ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtp tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* common-mode amplifier tail, ten gm1 tails at g1 high and two at g1 low
* At g1 low the gm1 tail is 12 to 22 times larger, and half of ten tails would need more Vsg in
* xmpa than 1.6 V leaves at slow PMOS and -20 C, so in boost at code 00 the integrator ran to the
* supply. Eight units here and eight of the diode's are switched out at g1 low, which keeps the
* amplifier balanced at half its tail and leaves its loop gain as it was.
xmk cmtail nsum vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkx cmtail gkx vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The units' gates are switched rather than their sources, because source switches left floating
* nodes that stalled the start-up transient at fs, 1.95 V, 85 C. The pass device is long to keep
* its leakage off nsum, and the pull-down only holds the gate.
xpkx nsum g1 gkx vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xokx gkx g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* gm1 pair
* Each device drives the opposite side, so senp above senn raises intp and cuts gm2's sink on srvp.
* 60 um2 (offset sigma 1.4 mV), still in weak inversion at code 00 in boost
xm1n intp avn tail vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xm1p intn avp tail vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* The pair's drain-gate transcapacitance (about 10 fF at code 11) feeds the gate signal into R_z,
* which makes loop gain at -180 deg above the averager's pole and lifted the midband gain by 1%.
* A capacitor from each gate to the integrator node that its own device does not drive cancels it.
xcnp avp intp sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
xcnn avn intn sky130_fd_pr__cap_mim_m3_1 w=2.24 l=2.24
* loads, 80 um2: offset sigma 0.6 mV
xm2p intp cmld vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm2n intn cmld vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* integrator, 60 pF a side
* 60 pF puts the high-pass corner near 0.75 kHz, where its droop over the last five held samples
* of a chop half period is about 0.05% of the step.
* The series resistor puts a zero on the averager's pole (R_z C_int = 2 R_arm C_av, same resistor
* and capacitor types), so the loop stays first order and its high-pass response does not peak.
xrzp intp izp2 vss sky130_fd_pr__res_high_po w=0.35 l=332
* thirty-six 29 um units, 60.6 pF
xcip1 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip2 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip3 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip4 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip5 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip6 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip7 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip8 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip9 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip10 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip11 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip12 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip13 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip14 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip15 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip16 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip17 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip18 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip19 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip20 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip21 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip22 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip23 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip24 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip25 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip26 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip27 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip28 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip29 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip30 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip31 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip32 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip33 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip34 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip35 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcip36 izp2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xrzn intn izn2 vss sky130_fd_pr__res_high_po w=0.35 l=332
xcin1 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin2 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin3 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin4 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin5 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin6 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin7 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin8 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin9 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin10 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin11 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin12 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin13 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin14 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin15 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin16 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin17 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin18 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin19 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin20 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin21 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin22 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin23 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin24 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin25 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin26 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin27 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin28 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin29 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin30 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin31 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin32 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin33 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin34 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin35 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcin36 izn2 vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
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
* 6 uA a side
xmgt_p sgp pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgt_n sgn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT in moderate inversion, whose low Vsg leaves the tails 0.3 V at 1.6 V, slow, -20 C
xmg_p foldp intp sgp vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmg_n foldn intn sgn vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 2 x 45 kOhm for 14 uS in the pair and 28 uS after the 1:2 fold, so that +/-11 uA of reach
* needs no more than 0.6 V across the integrator
* The midpoint follows the integrator's common mode and feeds the common-mode amplifier.
xrdp sgp cmsense vss sky130_fd_pr__res_high_po w=0.35 l=44
xrdn cmsense sgn vss sky130_fd_pr__res_high_po w=0.35 l=44

* fold to the taps, 1:2
* L = 2 um: DIBL at the 0.9 V tap would upset the cancellation below
xmfp foldp foldp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmfn foldn foldn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmop_p srvp foldp vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmop_n srvn foldn vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 12 uA each, against the fold outputs' common mode: +/-12 uA of reach
xmcp srvp pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmcn srvn pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=24 ad=0.58 as=0.58 pd=4.58 ps=4.58

* common-mode reference
* LVT diode at 1 uA, about 0.5 V, the middle of the integrator swing
xmrf cmref pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrd cmref cmref vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica of one gm2 finger at half its current density
xmrs repsrc pref vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrp vss cmref repsrc vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode amplifier onto the gm1 loads
* Tail and diode at ten units to a load's one (two at g1 low), so every device carries at least
* twice the loads' current.
xmaa cma cmsense cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmab vdd repsrc cmtail vss sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* LVT, because a regular PMOS diode needs 0.9 V at -20 C, slow. At w/l = 1/20 its leakage with
* no gate drive is a quarter of the w/l = 2/10 device's 0.5 nA at 85 C, fast PMOS.
xmpa cma cma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb cmfb cma vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ten load units at g1 high, two at g1 low
xmld cmfb cmfb vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmldx cmfb gld vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 m=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* gate switches as for the tail units
xpld cmfb g1 gld vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xold gld g1b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* common-mode slew aid, enabled in boost
* From a discharged start the loads are off and the gm1 tail alone would take 7 to 24 ms to lift
* C_int. NMOS followers shift cmsense and repsrc down by one Vgs, so an LVT PMOS pair has headroom
* at 1.6 V, -20 C. Below the operating point the sense side passes more than 1.2 times the
* reference side, and a fifth of the excess (up to 520 nA) charges each plate. The threshold is
* a ratio of like devices, so it stays a few mV below balance at every corner.
xmfa vdd cmsense lsa vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmfb vdd repsrc lsb vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 2 uA sinks, off outside boost
xmka lsa ibn ska vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xska ska boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkb lsb ibn skb vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xskb skb boost vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 4 uA tail
xmut cmaid pref sut vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsut sut boostb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak inversion, 20 um2 a side
xmua ua lsa cmaid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmub ub lsb cmaid vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* 10:12 mirror of the reference side onto the sense side, the excess into a 10-unit diode
xmnb ub ub vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm ua ub vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=12 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnd ua ua vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmus ur ua vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* regular-Vt output mirror, 1:1, so that the integrator nodes see only regular-Vt leakage
xmur ur ur vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* separate outputs, so that their mismatch puts little differential charge on C_int
* two units a side: the 60 pF plates take twice the charge within the same boost
xmup intp ur vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmun intn ur vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmup2 intp ur vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmun2 intn ur vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends servo_core
