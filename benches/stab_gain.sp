gain cells differential loop margins
* Driving each probe pair in opposition gives the differential loop alone.

.include benches/gain_loops.spice

.control
option klu
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"
set lowest_s = "1e9"

* gain20 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vhit dc = $vs
alter vhibt dc = 0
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
alter ipgp ac = 0
alter ipgn ac = 0
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let fc = -1
let phc = -180
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = (fc gt 0) * (180 + phc)
let t0 = mag(tl[0])
let lowest = min($lowest_s, t0)
set lowest_s = "$&lowest"
echo "pm_deg = $&pm"
echo "pm_gain20_deg = $&pm"
echo "gain20 loop gain at 10 kHz $&t0, crossing at $&fc Hz"

* gain0 loop
alter vhig dc = 0
alter vhibg dc = $vs
alter vhit dc = $vs
alter vhibt dc = 0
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
alter ipgp ac = 0
alter ipgn ac = 0
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let fc = -1
let phc = -180
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = (fc gt 0) * (180 + phc)
let t0 = mag(tl[0])
let lowest = min($lowest_s, t0)
set lowest_s = "$&lowest"
echo "pm_deg = $&pm"
echo "pm_gain0_deg = $&pm"
echo "gain0 loop gain at 10 kHz $&t0, crossing at $&fc Hz"

* trim20 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vhit dc = $vs
alter vhibt dc = 0
alter vptp ac = 1
alter vptn ac = -1
ac dec 20 10k 3g
let tv = -(v(tp) - v(tn)) / (v(tfp) - v(tfn))
alter vptp ac = 0
alter vptn ac = 0
alter iptp ac = 1
alter iptn ac = -1
ac dec 20 10k 3g
let ihalf = (i(vptp) - i(vptn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac5.tv * ti - 1) / (ac5.tv + ti + 2)
alter iptp ac = 0
alter iptn ac = 0
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let fc = -1
let phc = -180
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = (fc gt 0) * (180 + phc)
let t0 = mag(tl[0])
let lowest = min($lowest_s, t0)
set lowest_s = "$&lowest"
echo "pm_deg = $&pm"
echo "pm_trim20_deg = $&pm"
echo "trim20 loop gain at 10 kHz $&t0, crossing at $&fc Hz"

* trim0 loop
alter vhig dc = $vs
alter vhibg dc = 0
alter vhit dc = 0
alter vhibt dc = $vs
alter vptp ac = 1
alter vptn ac = -1
ac dec 20 10k 3g
let tv = -(v(tp) - v(tn)) / (v(tfp) - v(tfn))
alter vptp ac = 0
alter vptn ac = 0
alter iptp ac = 1
alter iptn ac = -1
ac dec 20 10k 3g
let ihalf = (i(vptp) - i(vptn)) / 2
let ti = -ihalf / (1 + ihalf)
let tl = (ac7.tv * ti - 1) / (ac7.tv + ti + 2)
alter iptp ac = 0
alter iptn ac = 0
let tdb = db(tl)
let tph = 180 / pi * cph(tl)
let fc = -1
let phc = -180
meas ac fc when tdb=0 fall=last
meas ac phc find tph when tdb=0 fall=last
let pm = (fc gt 0) * (180 + phc)
let t0 = mag(tl[0])
let lowest = min($lowest_s, t0)
set lowest_s = "$&lowest"
echo "pm_deg = $&pm"
echo "pm_trim0_deg = $&pm"
echo "trim0 loop gain at 10 kHz $&t0, crossing at $&fc Hz"

* smallest 10 kHz loop gain of the four
echo "loop_gain_min = $lowest_s"

.endc
.end
