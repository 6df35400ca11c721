gain cells differential loop margins
* The cell under test has its own tap switches held open, and a copy of the
* selected switch closes the loop through the probe, because the loop is
* entirely inside the cell.

.include cells/trim_cell.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
bvcm vcm 0 v = v(vdd) / 2
vcmt vcmt 0 1.05
vss vss 0 0
ibg vdd ibg 10u
ibt vdd ibt 10u

* gain cell driven from vcm, trim cell as its load
xg vdd 0 vcm vcm gp gn vcm hig hibg srvp srvn ibg gain_cell
xt vdd 0 gp gn tp tn vcmt hit hibt vss vss vss vdd ibt trim_cell
cload_p tp 0 60f
cload_n tn 0 60f

* servo output impedance
rsrvp srvp vcm 10meg
rsrvn srvn vcm 10meg

* gain controls and switch copies
vhig hig 0 0
vhibg hibg 0 0
vhit hit 0 {vdd}
vhibt hibt 0 0
vg20g g20g 0 0
vg0g g0g 0 0
vg20t g20t 0 0
vg0t g0t 0 0

* gain cell probe
xbg1p ygp g20g xg.t1p 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg2p ygp g0g xg.t2p 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbgcp ygp g0g xg.cfp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg1n ygn g20g xg.t1n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbg2n ygn g0g xg.t2n 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbgcn ygn g0g xg.cfn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbggp ygp g20g xg.cgp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbggn ygn g20g xg.cgn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpgp ygp xg.ap dc 0 ac 0
vpgn ygn xg.an dc 0 ac 0
ipgp 0 xg.ap dc 0 ac 0
ipgn 0 xg.an dc 0 ac 0

* trim cell probe at code 8
xbt1p ytp g20t xt.vp07 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt2p ytp g0t xt.up 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtcp ytp g0t xt.cfp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbt1n ytn g20t xt.vn07 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbt2n ytn g0t xt.un 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtcn ytn g0t xt.cfn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtgp ytp g20t xt.cgp 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbtgn ytn g20t xt.cgn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vptp ytp xt.ap dc 0 ac 0
vptn ytn xt.an dc 0 ac 0
iptp 0 xt.ap dc 0 ac 0
iptn 0 xt.an dc 0 ac 0

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"

* gain20 loop
alter vhig dc = 0
alter vhibg dc = 0
alter vg20g dc = $vs
alter vg0g dc = 0
alter vhit dc = $vs
alter vhibt dc = 0
alter vg20t dc = 0
alter vg0t dc = 0
alter vpgp ac = 1
alter vpgn ac = -1
alter ipgp ac = 0
alter ipgn ac = 0
ac dec 40 10k 3g
let tv = -(v(ygp) - v(ygn)) / (v(xg.ap) - v(xg.an))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = -1
ac dec 40 10k 3g
let idiff = (i(vpgp) - i(vpgn)) / 2
let ti = -idiff / (1 + idiff)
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
echo "gain20 loop gain at 10 kHz $&t0, crossing near $&fc Hz"

* gain0 loop
alter vhig dc = 0
alter vhibg dc = 0
alter vg20g dc = 0
alter vg0g dc = $vs
alter vhit dc = $vs
alter vhibt dc = 0
alter vg20t dc = 0
alter vg0t dc = 0
alter vpgp ac = 1
alter vpgn ac = -1
alter ipgp ac = 0
alter ipgn ac = 0
ac dec 40 10k 3g
let tv = -(v(ygp) - v(ygn)) / (v(xg.ap) - v(xg.an))
alter vpgp ac = 0
alter vpgn ac = 0
alter ipgp ac = 1
alter ipgn ac = -1
ac dec 40 10k 3g
let idiff = (i(vpgp) - i(vpgn)) / 2
let ti = -idiff / (1 + idiff)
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
echo "gain0 loop gain at 10 kHz $&t0, crossing near $&fc Hz"

* trim20 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vg20g dc = 0
alter vg0g dc = 0
alter vhit dc = 0
alter vhibt dc = 0
alter vg20t dc = $vs
alter vg0t dc = 0
alter vptp ac = 1
alter vptn ac = -1
alter iptp ac = 0
alter iptn ac = 0
ac dec 40 10k 3g
let tv = -(v(ytp) - v(ytn)) / (v(xt.ap) - v(xt.an))
alter vptp ac = 0
alter vptn ac = 0
alter iptp ac = 1
alter iptn ac = -1
ac dec 40 10k 3g
let idiff = (i(vptp) - i(vptn)) / 2
let ti = -idiff / (1 + idiff)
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
echo "trim20 loop gain at 10 kHz $&t0, crossing near $&fc Hz"

* trim0 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vg20g dc = 0
alter vg0g dc = 0
alter vhit dc = 0
alter vhibt dc = 0
alter vg20t dc = 0
alter vg0t dc = $vs
alter vptp ac = 1
alter vptn ac = -1
alter iptp ac = 0
alter iptn ac = 0
ac dec 40 10k 3g
let tv = -(v(ytp) - v(ytn)) / (v(xt.ap) - v(xt.an))
alter vptp ac = 0
alter vptn ac = 0
alter iptp ac = 1
alter iptn ac = -1
ac dec 40 10k 3g
let idiff = (i(vptp) - i(vptn)) / 2
let ti = -idiff / (1 + idiff)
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
echo "trim0 loop gain at 10 kHz $&t0, crossing near $&fc Hz"

.endc
.end
