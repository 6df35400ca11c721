gain cells common-mode loop margins
* Each common-mode loop closes inside ota_fd. The error amplifier compares
* the sensed output average with its vcm pin, so a signal on that pin enters
* the loop exactly as a series source at the sense node would, and the loop
* gain follows from the closed-loop response H as T = H / (1 - H).

.include cells/trim_cell.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
bvin vin 0 v = v(vdd) / 2
bvref vref 0 v = v(vdd) / 2
vcmg vcmg vref dc 0 ac 0
vcmt vcmt 0 dc 1.05 ac 0
ibg vdd ibg 10u
ibt vdd ibt 10u
vss vss 0 0

* gain cell from a quiet input, trim cell as its load
xg vdd 0 vin vin gp gn vcmg hig hibg srvp srvn ibg gain_cell
xt vdd 0 gp gn tp tn vcmt hit hibt vss vss vss vdd ibt trim_cell
cload_p tp 0 60f
cload_n tn 0 60f

* servo output impedance
rsrvp srvp vin 10meg
rsrvn srvn vin 10meg

* gain controls
vhig hig 0 {vdd}
vhibg hibg 0 0
vhit hit 0 {vdd}
vhibt hibt 0 0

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
alter vcmg ac = 1
ac dec 40 10k 3g
alter vcmg ac = 0
let h = v(xg.xota.cms) / v(vcmg)
let tl = h / (1 - h)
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
alter vcmg ac = 1
ac dec 40 10k 3g
alter vcmg ac = 0
let h = v(xg.xota.cms) / v(vcmg)
let tl = h / (1 - h)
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
alter vcmt ac = 1
ac dec 40 10k 3g
alter vcmt ac = 0
let h = v(xt.xota.cms) / v(vcmt)
let tl = h / (1 - h)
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
alter vcmt ac = 1
ac dec 40 10k 3g
alter vcmt ac = 0
let h = v(xt.xota.cms) / v(vcmt)
let tl = h / (1 - h)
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
