* fully differential two-stage Miller OTA
.subckt ota_fd vdd vss inp inn outp outn vcm ibn

* bias mirrors
* 10 uA reference, 0.12 V Vdsat
xmb0 ibn ibn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb1 pb ibn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* 170 uA tail, 10 uA of it from the cascode bias, 0.12 V Vdsat
xmt1 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=85 l=1 nf=17 ad=24.65 as=24.65 pd=179.9 ps=179.9

* input pair
* gm/Id near 18, small gate for the summing-node pole
xm1 c1n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64
xm2 c1p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=84.64 ps=84.64

* cascodes biased from the tail
* The cascode gate rides on the tail node, so the pair keeps about 0.2 V of Vds
* over the whole input common-mode range (0.8 V in gain_cell to 1.05 V in trim_cell).
xmcb bnc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* replica of the cascode at its own current density
xmcd bnc bnc dr vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 20 kOhm: 0.2 V of pair Vds at 10 uA
xrd dr tail vss sky130_fd_pr__res_high_po w=1 l=60
* 80 uA a side
xmc1 x1n bnc c1n vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
xmc2 x1p bnc c1p vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32

* first-stage loads, all of their current set by the common-mode loop
* With the outputs low the sense pair is off and the loads carry nothing, so
* the input pair's leakage and the start-up pull-down can always lift the outputs.
* 80 uA a side, four times the sense diode
xm3 x1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xm4 x1p cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* second stage
* 180 uA a side, gm about 2 mS for the 10 kOhm load of the next cell
xm5 outp x1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
xm6 outn x1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=46.4 as=46.4 pd=329.3 ps=329.3
* 180 uA sinks, 18 times the reference
xm7 outp ibn vss vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=18 ad=26.1 as=26.1 pd=190.4 ps=190.4
xm8 outn ibn vss vss sky130_fd_pr__nfet_01v8 w=90 l=1 nf=18 ad=26.1 as=26.1 pd=190.4 ps=190.4

* Miller compensation with nulling resistor
* about 600 Ohm, near 1/gm of the second stage
xrzp x1n zp vss sky130_fd_pr__res_high_po w=2 l=3
xrzn x1p zn vss sky130_fd_pr__res_high_po w=2 l=3
* 0.8 pF: GBW about 250 MHz at gm1 = 1.4 mS
xccp zp outp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccn zn outn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output common-mode sense
* 40 kOhm a side, light against the 10 kOhm load
xrsp outp cms vss sky130_fd_pr__res_high_po w=1 l=120
xrsn outn cms vss sky130_fd_pr__res_high_po w=1 l=120
* 55 fF across each sense resistor, so the sense node has no pole
xcsp outp cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xcsn outn cms sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* common-mode error amplifier, 1:4 into the loads
* The pair is degenerated to about 80 uS so that the common-mode loop,
* which has a feedback factor of one, crosses well below the second pole.
* 20 uA a side
xme0 etp ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xme1 etn ibn vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
xrde etp etn vss sky130_fd_pr__res_high_po w=1 l=60.4
xmes cmc cms etp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmer cmr vcm etn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=2.32 as=2.32 pd=18.32 ps=18.32
xmps cmc cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpr cmr cmr vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up pull-down
* about 0.5 uA pull-up, on only while the outputs sit below a threshold
xmsu nsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsd nsu cms vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* small, off in normal operation
xmsp x1n nsu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmsn x1p nsu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_fd
