Input cell operating point, headroom, gain and bandwidth
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include cells/ota_se.spice
.include cells/input_network.spice
.include cells/input_cell.spice

* supplies and bias
vdd vdd 0 {vdd}
ibiasp vdd ibna 10u
ibiasn vdd ibnb 10u

* detector source, 2.5 kOhm a side around the input common mode
vcm_in cmi 0 {vdd/2}
vsp sp0 cmi dc 0 ac 0.5
vsn sn0 cmi dc 0 ac 0.5 180
rsp sp0 sp 2.5k
rsn sn0 sn 2.5k

* cell under test
xdut vdd 0 sp sn outp outn ibna ibnb input_cell

* next stage: 10 kOhm to a virtual ground at mid-supply and 0.2 pF a side
vload vload 0 {vdd/2}
xrlp outp vload 0 sky130_fd_pr__res_high_po w=2 l=60.3
xrln outn vload 0 sky130_fd_pr__res_high_po w=2 l=60.3
xclp outp 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcln outn 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* separate ota_se for its open-loop gain
* The loop is closed for DC through 1 GH and opened for AC through 1 F. The load is the cell's
* differential one: R2 plus R1/2 (10 kOhm) and the next stage (10 kOhm), both to mid-supply.
vddol vddol 0 {vdd}
ibiaso vddol ibo 10u
xola vddol 0 ola olb olo ibo ota_se
vola ola vload dc 0
lola olo olf 1g
rolf olf olb 1
cola olb olac 1
vacol olac vload dc 0 ac 0
xrola olo vload 0 sky130_fd_pr__res_high_po w=2 l=60.3
xrolb olo vload 0 sky130_fd_pr__res_high_po w=2 l=60.3
xcola olo 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

.control
set num_threads=1

* headroom at the low and the high end of the input common-mode range
let hr_lo = vector(24)
let hr_hi = vector(24)

* read the supply, then move to the low end
op
let vsupply = v(vdd)
let cm = vsupply/2 - 0.1
set cm_lo = $&cm
let cm = vsupply/2 + 0.1
set cm_hi = $&cm
let cm = vsupply/2
set cm_mid = $&cm
alter @vcm_in[dc] = $cm_lo
op
let hr_lo[0] = @m.xdut.xotap.xmd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[1] = @m.xdut.xotap.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[2] = @m.xdut.xotap.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[3] = @m.xdut.xotap.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[4] = @m.xdut.xotap.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[5] = @m.xdut.xotap.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[6] = @m.xdut.xotap.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[7] = @m.xdut.xotap.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[8] = @m.xdut.xotap.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[9] = @m.xdut.xotap.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[10] = @m.xdut.xotap.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[11] = @m.xdut.xotap.xms.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[12] = @m.xdut.xotan.xmd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[13] = @m.xdut.xotan.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[14] = @m.xdut.xotan.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[15] = @m.xdut.xotan.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[16] = @m.xdut.xotan.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[17] = @m.xdut.xotan.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[18] = @m.xdut.xotan.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_lo[19] = @m.xdut.xotan.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[20] = @m.xdut.xotan.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[21] = @m.xdut.xotan.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[22] = @m.xdut.xotan.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_lo[23] = @m.xdut.xotan.xms.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* high end
alter @vcm_in[dc] = $cm_hi
op
let hr_hi[0] = @m.xdut.xotap.xmd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[1] = @m.xdut.xotap.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[2] = @m.xdut.xotap.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[3] = @m.xdut.xotap.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[4] = @m.xdut.xotap.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[5] = @m.xdut.xotap.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[6] = @m.xdut.xotap.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[7] = @m.xdut.xotap.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[8] = @m.xdut.xotap.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[9] = @m.xdut.xotap.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[10] = @m.xdut.xotap.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotap.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[11] = @m.xdut.xotap.xms.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotap.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[12] = @m.xdut.xotan.xmd.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xmd.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[13] = @m.xdut.xotan.xmt.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xmt.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[14] = @m.xdut.xotan.xm1a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm1a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[15] = @m.xdut.xotan.xm1b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm1b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[16] = @m.xdut.xotan.xm2a.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm2a.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[17] = @m.xdut.xotan.xm2b.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xm2b.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[18] = @m.xdut.xotan.xmcb.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xmcb.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let hr_hi[19] = @m.xdut.xotan.xmpb.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xmpb.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[20] = @m.xdut.xotan.xm3a.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xm3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[21] = @m.xdut.xotan.xm3b.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xm3b.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[22] = @m.xdut.xotan.xm6.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xotan.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let hr_hi[23] = @m.xdut.xotan.xms.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xotan.xms.msky130_fd_pr__nfet_01v8_lvt[vdsat]

* report the smaller of the two
let k = 0
foreach side p n
  foreach dev md mt m1a m1b m2a m2b mcb mpb m3a m3b m6 ms
    let hr = 1000*min(hr_lo[k], hr_hi[k])
    echo "headroom_{$side}_{$dev}_mv = $&hr"
    let k = k + 1
  end
end
let hr_min = 1000*min(vecmin(hr_lo), vecmin(hr_hi))
echo "headroom_min_mv = $&hr_min"

* supply current at mid-supply common mode, bias sources included
alter @vcm_in[dc] = $cm_mid
op
let idd = -1e6*i(vdd)
echo "idd_ua = $&idd"

* closed-loop gain and bandwidth
ac dec 40 1k 1g
let gain = db(v(outp) - v(outn))
meas ac g100k find gain at=100k
let g3 = g100k - 3
meas ac f3 when gain=g3 fall=1
let bw = f3/1e6
echo "gain_db = $&g100k"
echo "bw_mhz = $&bw"

* ota_se open-loop gain into its load
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @vacol[acmag] = 1
ac dec 10 1 1k
let aol = db(-v(olo))
let a0 = aol[0]
echo "a0_db = $&a0"
.endc
.end
