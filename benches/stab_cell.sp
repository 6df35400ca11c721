Drawn gain cell loop margins, differential and common mode, both gain settings
* The probe pairs of gain_loops.spice sit outside the cell, between its OTA outputs and its
* string ends, so they break the loops of the extracted netlist as they do the schematic's.
* Driving a pair in opposition gives the differential loop, in common the common-mode loop.
* The unwrapped phase can start a whole turn away from zero, so each loop's phase is
* taken back by whole turns to start within 180 deg of zero before the margin is read.

.include cells/bias.spice
.include cells/ota_fd.spice
.include cells/output_stage.spice
.include benches/gain_loops.spice

.control
option klu
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"

* trim cell at 20 dB, as in the chain
alter vhit dc = $vs
alter vhibt dc = 0

* differential loop at 20 dB: voltage run, then current run
alter vhig dc = $vs
alter vhibg dc = 0
alter vpgp ac = 1
alter vpgn ac = -1
ac dec 20 10k 3g
let tv = -(v(gp) - v(gn)) / (v(gfp) - v(gfn))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = -1
ac dec 20 10k 3g
let ihalf = (i(vpgp) - i(vpgn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let mag = db(tl)
let phase = cph(tl) * 180 / pi
let phase = phase - 360 * floor((phase[0] + 180) / 360)
meas ac fc_dm20 when mag=0
meas ac ph_dm20 find phase at=fc_dm20
let pm = 180 + ph_dm20
let fc = fc_dm20 / 1e6
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_dm20_deg = $&pm"
echo "fc_dm20_mhz = $&fc"
echo "t0_dm20_db = $&t0"
alter ipgp ac = 0
alter ipgn ac = 0

* differential loop at 0 dB
alter vhig dc = 0
alter vhibg dc = $vs
alter vpgp ac = 1
alter vpgn ac = -1
ac dec 20 10k 3g
let tv = -(v(gp) - v(gn)) / (v(gfp) - v(gfn))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = -1
ac dec 20 10k 3g
let ihalf = (i(vpgp) - i(vpgn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
let mag = db(tl)
let phase = cph(tl) * 180 / pi
let phase = phase - 360 * floor((phase[0] + 180) / 360)
meas ac fc_dm0 when mag=0
meas ac ph_dm0 find phase at=fc_dm0
let pm = 180 + ph_dm0
let fc = fc_dm0 / 1e6
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_dm0_deg = $&pm"
echo "fc_dm0_mhz = $&fc"
echo "t0_dm0_db = $&t0"
alter ipgp ac = 0
alter ipgn ac = 0

* common-mode loop at 20 dB
alter vhig dc = $vs
alter vhibg dc = 0
alter vpgp ac = 1
alter vpgn ac = 1
ac dec 20 10k 3g
let tv = -(v(gp) + v(gn)) / (v(gfp) + v(gfn))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = 1
ac dec 20 10k 3g
let ihalf = (i(vpgp) + i(vpgn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
let mag = db(tl)
let phase = cph(tl) * 180 / pi
let phase = phase - 360 * floor((phase[0] + 180) / 360)
meas ac fc_cm20 when mag=0
meas ac ph_cm20 find phase at=fc_cm20
let pm = 180 + ph_cm20
let fc = fc_cm20 / 1e6
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_cm20_deg = $&pm"
echo "fc_cm20_mhz = $&fc"
echo "t0_cm20_db = $&t0"
alter ipgp ac = 0
alter ipgn ac = 0

* common-mode loop at 0 dB
alter vhig dc = 0
alter vhibg dc = $vs
alter vpgp ac = 1
alter vpgn ac = 1
ac dec 20 10k 3g
let tv = -(v(gp) + v(gn)) / (v(gfp) + v(gfn))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = 1
ac dec 20 10k 3g
let ihalf = (i(vpgp) + i(vpgn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
let mag = db(tl)
let phase = cph(tl) * 180 / pi
let phase = phase - 360 * floor((phase[0] + 180) / 360)
meas ac fc_cm0 when mag=0
meas ac ph_cm0 find phase at=fc_cm0
let pm = 180 + ph_cm0
let fc = fc_cm0 / 1e6
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_cm0_deg = $&pm"
echo "fc_cm0_mhz = $&fc"
echo "t0_cm0_db = $&t0"

.endc
.end
