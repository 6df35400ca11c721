Input cell loop gain, differential and common-mode loops
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ota_se.spice
.include cells/input_network.spice

* supplies and bias
vdd vdd 0 {vdd}
ibiasp vdd ibna 10u
ibiasn vdd ibnb 10u
vmid mid 0 {vdd/2}

* detector source, 2.5 kOhm a side
rsp mid sp 2.5k
rsn mid sn 2.5k

* input cell with a loop-gain probe at each amplifier output
xotap vdd 0 sp fbp odp ibna ota_se
xotan vdd 0 sn fbn odn ibnb ota_se
xnet 0 outp outn fbp fbn input_network

* probes
* The n side has one source of each kind for the differential run (180 deg) and one for the
* common-mode run, so the four runs only switch magnitudes.
vtp outp odp dc 0 ac 0
itp 0 odp dc 0 ac 0
vtnd outn xn dc 0 ac 0 180
vtnc xn odn dc 0 ac 0
itnd 0 odn dc 0 ac 0 180
itnc 0 odn dc 0 ac 0

* next stage: 10 kOhm to a virtual ground at mid-supply and 0.2 pF a side
vload vload 0 {vdd/2}
xrlp outp vload 0 sky130_fd_pr__res_high_po w=2.85 l=88.5
xrln outn vload 0 sky130_fd_pr__res_high_po w=2.85 l=88.5
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
option klu
set num_threads=1

* differential loop: voltage run, then current run
alter @vtp[acmag]=1
alter @vtnd[acmag]=1
ac dec 20 1k 3g
alter @vtp[acmag]=0
alter @vtnd[acmag]=0
alter @itp[acmag]=1
alter @itnd[acmag]=1
ac dec 20 1k 3g
alter @itp[acmag]=0
alter @itnd[acmag]=0

* common-mode loop
alter @vtp[acmag]=1
alter @vtnc[acmag]=1
ac dec 20 1k 3g
alter @vtp[acmag]=0
alter @vtnc[acmag]=0
alter @itp[acmag]=1
alter @itnc[acmag]=1
ac dec 20 1k 3g

* combine the two runs of each loop on the p side
let tv_dm = -ac1.v(odp)/ac1.v(outp)
let if_dm = -ac2.i(vtp)
let ti_dm = (1 - if_dm)/if_dm
let t_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)
let tv_cm = -ac3.v(odp)/ac3.v(outp)
let if_cm = -ac4.i(vtp)
let ti_cm = (1 - if_cm)/if_cm
let t_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

* crossover and margin
let mag_dm = db(t_dm)
let ph_dm = cph(t_dm)*180/pi
let mag_cm = db(t_cm)
let ph_cm = cph(t_cm)*180/pi
meas ac fu_dm when mag_dm=0
meas ac phu_dm find ph_dm at=fu_dm
meas ac fu_cm when mag_cm=0
meas ac phu_cm find ph_cm at=fu_cm
let pm_dm = 180 + phu_dm
let pm_cm = 180 + phu_cm
let ugf_dm = fu_dm/1e6
let ugf_cm = fu_cm/1e6
let tdc_dm = mag_dm[0]
let tdc_cm = mag_cm[0]
meas ac t10k_dm_db find mag_dm at=10k
let loop_gain = 10^(t10k_dm_db/20)

echo "pm_deg = $&pm_dm"
echo "pm_deg = $&pm_cm"
echo "pm_dm_deg = $&pm_dm"
echo "pm_cm_deg = $&pm_cm"
echo "ugf_dm_mhz = $&ugf_dm"
echo "ugf_cm_mhz = $&ugf_cm"
echo "t0_dm_db = $&tdc_dm"
echo "t0_cm_db = $&tdc_cm"
echo "loop_gain_min = $&loop_gain"
.endc
.end
