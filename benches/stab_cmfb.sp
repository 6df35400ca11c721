gain cells common-mode loop margins
* Each cell has its OTA outputs and its feedback-string ends on separate pins.
* A probe pair between them breaks the differential and the common-mode loop
* together. Driving the two probes in common gives the common-mode loop alone.

.include cells/trim_cell.spice

vdd vdd 0 {vdd}
vss vss 0 0

* bias cell, and the output stage as trim_cell's load and vcmt source
iref vdd ibias 10u
xbias vdd 0 ibias vcm ib1 ib2 ibg ibt ib5 ib6 bias
vclkx clkx 0 0
xdclk clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xout vdd 0 tp tn outp outn sfp sfn vcmt clk ib6 output_stage

* gain cell driven from vcm, trim cell as its load at code 8
xg vdd 0 vcm vcm gp gn gfp gfn vcm hig hibg srvp srvn ibg gain_cell
xt vdd 0 gp gn tp tn tfp tfn vcmt hit hibt vss vss vss vdd ibt trim_cell

* servo output impedance
rsrvp srvp vcm 10meg
rsrvn srvn vcm 10meg

* gain controls
vhig hig 0 {vdd}
vhibg hibg 0 0
vhit hit 0 {vdd}
vhibt hibt 0 0

* gain cell probe pair
vpgp gp gfp dc 0 ac 0
vpgn gn gfn dc 0 ac 0
ipgp 0 gfp dc 0 ac 0
ipgn 0 gfn dc 0 ac 0

* trim cell probe pair
vptp tp tfp dc 0 ac 0
vptn tn tfn dc 0 ac 0
iptp 0 tfp dc 0 ac 0
iptn 0 tfn dc 0 ac 0

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"

* gain20 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vhit dc = $vs
alter vhibt dc = 0
alter vpgp ac = 1
alter vpgn ac = 1
ac dec 40 10k 3g
let tv = -(v(gp) + v(gn)) / (v(gfp) + v(gfn))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = 1
ac dec 40 10k 3g
let ihalf = (i(vpgp) + i(vpgn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
alter ipgp ac = 0
alter ipgn ac = 0
let mag = abs(tl)
let phase = 180 / pi * cph(tl)
let pm = 0
let fc = 0
let k = 0
while k < length(mag) - 1
  if mag[k] >= 1 and mag[k+1] < 1
    let pm = 180 + phase[k] + (phase[k+1] - phase[k]) * (mag[k] - 1) / (mag[k] - mag[k+1])
    let fc = frequency[k]
  end
  let k = k + 1
end
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_gain20_deg = $&pm"
echo "gain20 common-mode loop gain at 10 kHz $&t0, crossing near $&fc Hz"

* gain0 loop
alter vhig dc = 0
alter vhibg dc = $vs
alter vhit dc = $vs
alter vhibt dc = 0
alter vpgp ac = 1
alter vpgn ac = 1
ac dec 40 10k 3g
let tv = -(v(gp) + v(gn)) / (v(gfp) + v(gfn))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = 1
ac dec 40 10k 3g
let ihalf = (i(vpgp) + i(vpgn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
alter ipgp ac = 0
alter ipgn ac = 0
let mag = abs(tl)
let phase = 180 / pi * cph(tl)
let pm = 0
let fc = 0
let k = 0
while k < length(mag) - 1
  if mag[k] >= 1 and mag[k+1] < 1
    let pm = 180 + phase[k] + (phase[k+1] - phase[k]) * (mag[k] - 1) / (mag[k] - mag[k+1])
    let fc = frequency[k]
  end
  let k = k + 1
end
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_gain0_deg = $&pm"
echo "gain0 common-mode loop gain at 10 kHz $&t0, crossing near $&fc Hz"

* trim20 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vhit dc = $vs
alter vhibt dc = 0
alter vptp ac = 1
alter vptn ac = 1
ac dec 40 10k 3g
let tv = -(v(tp) + v(tn)) / (v(tfp) + v(tfn))
alter vptp ac = 0
alter vptn ac = 0
alter iptp ac = 1
alter iptn ac = 1
ac dec 40 10k 3g
let ihalf = (i(vptp) + i(vptn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
alter iptp ac = 0
alter iptn ac = 0
let mag = abs(tl)
let phase = 180 / pi * cph(tl)
let pm = 0
let fc = 0
let k = 0
while k < length(mag) - 1
  if mag[k] >= 1 and mag[k+1] < 1
    let pm = 180 + phase[k] + (phase[k+1] - phase[k]) * (mag[k] - 1) / (mag[k] - mag[k+1])
    let fc = frequency[k]
  end
  let k = k + 1
end
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_trim20_deg = $&pm"
echo "trim20 common-mode loop gain at 10 kHz $&t0, crossing near $&fc Hz"

* trim0 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vhit dc = 0
alter vhibt dc = $vs
alter vptp ac = 1
alter vptn ac = 1
ac dec 40 10k 3g
let tv = -(v(tp) + v(tn)) / (v(tfp) + v(tfn))
alter vptp ac = 0
alter vptn ac = 0
alter iptp ac = 1
alter iptn ac = 1
ac dec 40 10k 3g
let ihalf = (i(vptp) + i(vptn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
alter iptp ac = 0
alter iptn ac = 0
let mag = abs(tl)
let phase = 180 / pi * cph(tl)
let pm = 0
let fc = 0
let k = 0
while k < length(mag) - 1
  if mag[k] >= 1 and mag[k+1] < 1
    let pm = 180 + phase[k] + (phase[k+1] - phase[k]) * (mag[k] - 1) / (mag[k] - mag[k+1])
    let fc = frequency[k]
  end
  let k = k + 1
end
let t0 = mag[0]
echo "pm_deg = $&pm"
echo "pm_trim0_deg = $&pm"
echo "trim0 common-mode loop gain at 10 kHz $&t0, crossing near $&fc Hz"

.endc
.end
