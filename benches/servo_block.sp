* offset servo block figures
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include cells/offset_servo.spice
.param vdd=1.8
.param b0=1 b1=1 bst=0 gain=99.75 vos=0 vdc=0 sq=0

* supplies and bias
vdd vdd 0 {vdd}
vidd vdd vddx 0
ib vdd ibn 10u
vboost boost 0 {bst*vdd}
vg0 g0 0 {b0*vdd}
vg1 g1 0 {b1*vdd}

* taps of gain_cell, held at vdd/2
vtap tap 0 {vdd/2}
rtp srvp tap 10k
rtn srvn tap 10k

* chain stand-in: tap voltage back to the follower outputs with the loop's sign
* The feedback passes a 1e9 s low-pass, so the loop is closed for the operating point and open for AC and transients.
efb fb 0 srvp srvn 1
rfz fb fbz 1e9
cfz fbz 0 1
vac xac 0 dc 0 ac 1
vsqa sqa 0 pulse(0 {0.4*sq} 0 2n 2n 498n 1u)
vsqb sqb sqa pulse(0 {-0.4*sq} 500n 2n 2n 498n 1u)
vos xos xdc pwl(0 0 1n {vos})
vdc xdc 0 {vdc}
bsen sd 0 v=0.6*tanh((-{gain}*v(fbz)+v(xos)+v(xac))/0.6)+v(sqb)
vcm cm 0 0.45
esp senp cm sd 0 0.5
esn senn cm sd 0 -0.5

xdut vddx 0 senp senn srvp srvn boost g0 g1 ibn offset_servo

* capacitance of one integrator plate, for gm1 in siemens
vcal cal 0 dc 0 ac 1
xccal cal 0 sky130_fd_pr__cap_mim_m3_1 w=29 l=29 m=36

* off copies of the devices on each low-current node, at the node's own voltages
* Each copy has its gate on its source, so it passes only what the real device leaks when cut off.
ec_intp c_intp 0 xdut.xcore.intp 0 1
es_intp_0 cs_intp_0 0 xdut.xcore.tail 0 1
vl_intp_0 c_intp d_intp_0 0
xoff_intp_0 d_intp_0 cs_intp_0 cs_intp_0 vdd sky130_fd_pr__pfet_01v8 w=20 l=3 nf=1 m=1 ad=5.80 as=5.80 pd=40.58 ps=40.58
vl_intp_1 c_intp d_intp_1 0
xoff_intp_1 d_intp_1 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 m=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vl_intp_2 c_intp d_intp_2 0
xoff_intp_2 d_intp_2 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_intp_3 c_intp d_intp_3 0
xoff_intp_3 d_intp_3 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vl_intp_4 c_intp d_intp_4 0
xoff_intp_4 d_intp_4 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vl_intp_5 c_intp d_intp_5 0
xoff_intp_5 d_intp_5 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ec_tail c_tail 0 xdut.xcore.tail 0 1
vl_tail_0 c_tail d_tail_0 0
xoff_tail_0 d_tail_0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_ptail c_ptail 0 xdut.xcore.ptail 0 1
vl_ptail_0 c_ptail d_ptail_0 0
xoff_ptail_0 d_ptail_0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_ptail_1 c_ptail d_ptail_1 0
xoff_ptail_1 d_ptail_1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_nsum c_nsum 0 xdut.xcore.nsum 0 1
vl_nsum_0 c_nsum d_nsum_0 0
xoff_nsum_0 d_nsum_0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_nsum_1 c_nsum d_nsum_1 0
xoff_nsum_1 d_nsum_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=76 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_nsum_2 c_nsum d_nsum_2 0
xoff_nsum_2 d_nsum_2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ec_cmtail c_cmtail 0 xdut.xcore.cmtail 0 1
vl_cmtail_0 c_cmtail d_cmtail_0 0
xoff_cmtail_0 d_cmtail_0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_cma c_cma 0 xdut.xcore.cma 0 1
vl_cma_0 c_cma d_cma_0 0
xoff_cma_0 d_cma_0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
es_cma_1 cs_cma_1 0 xdut.xcore.cmtail 0 1
vl_cma_1 c_cma d_cma_1 0
xoff_cma_1 d_cma_1 cs_cma_1 cs_cma_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ec_cmfb c_cmfb 0 xdut.cmfb 0 1
vl_cmfb_0 c_cmfb d_cmfb_0 0
xoff_cmfb_0 d_cmfb_0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_cmfb_1 c_cmfb d_cmfb_1 0
xoff_cmfb_1 d_cmfb_1 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
vl_cmfb_2 c_cmfb d_cmfb_2 0
xoff_cmfb_2 d_cmfb_2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ec_pcode4 c_pcode4 0 xdut.xcore.pcode4 0 1
vl_pcode4_0 c_pcode4 d_pcode4_0 0
xoff_pcode4_0 d_pcode4_0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_pcode4_1 c_pcode4 d_pcode4_1 0
xoff_pcode4_1 d_pcode4_1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_ncode3 c_ncode3 0 xdut.xcore.ncode3 0 1
vl_ncode3_0 c_ncode3 d_ncode3_0 0
xoff_ncode3_0 d_ncode3_0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_ncode3_1 c_ncode3 d_ncode3_1 0
xoff_ncode3_1 d_ncode3_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
option klu
set num_threads=1
save all @m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmc6.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmc8.msky130_fd_pr__pfet_01v8[id] @m.xdut.xcore.xmk.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmkx.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmns.msky130_fd_pr__nfet_01v8[id] @m.xdut.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xmtd.msky130_fd_pr__pfet_01v8[id]
let pi = 3.14159265
let asf = 0.95
let rtap = 10e3

* capacitance of an integrator plate
echo "servo_block: integrator capacitance"
ac lin 1 100 100
let cint = abs(i(vcal))/(2*pi*100)
set cint = "$&cint"
let cint_pf = cint*1e12
echo "cint_pf = $&cint_pf"

* each gain code (g1 g0) in normal mode and in boost
* each code sets gain_cell's feedback resistance and trim_cell's gain
foreach mode 0 1
  foreach code 11 10 01 00
    if $code = 11
      alterparam b1=1
      alterparam b0=1
      set rfb = 100e3
      set a3 = 10.5
    end
    if $code = 10
      alterparam b1=1
      alterparam b0=0
      set rfb = 55e3
      set a3 = 10.5
    end
    if $code = 01
      alterparam b1=0
      alterparam b0=1
      set rfb = 100e3
      set a3 = 1.05
    end
    if $code = 00
      alterparam b1=0
      alterparam b0=0
      set rfb = 55e3
      set a3 = 1.05
    end
    alterparam bst = $mode
    let gfb = $rfb*$a3*asf/rtap
    set gfb = "$&gfb"
    alterparam gain = $gfb
    reset
    echo "servo_block: code $code boost $mode"
    op
    let tail_na = (@m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id] + @m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id])*1e9
    set tail = "$&tail_na"
    ac lin 1 100 100
    let vin = abs(v(senp)-v(senn))
    let vint = abs(v(xdut.xcore.intp)-v(xdut.xcore.intn))
    let gm1 = 2*pi*100*$cint*vint/vin
    let gm2 = abs(v(srvp)-v(srvn))/rtap/vint
    let kloop = gm2*$rfb*$a3*asf
    let fhp_khz = kloop*gm1/(2*pi*$cint)/1e3
    let gm1_ns = gm1*1e9
    let gm2_us = gm2*1e6
    if $mode = 0
      echo "tail{$code}_na = $tail"
      echo "gm1_{$code}_ns = $&gm1_ns"
      echo "fhp{$code}_khz = $&fhp_khz"
      echo "k{$code} = $&kloop"
      if $code = 11
        echo "gm2_us = $&gm2_us"
      end
    else
      echo "tailb{$code}_na = $tail"
      echo "gm1b_{$code}_ns = $&gm1_ns"
      echo "fhpb{$code}_khz = $&fhp_khz"
    end
  end
end

* currents against leakage at code 11 in normal mode, where they are least
alterparam b1=1
alterparam b0=1
alterparam bst=0
alterparam gain=99.75
reset
echo "servo_block: currents and leakage at code 11"
op
let ratio_min = 1e9
let i_intp_na = (abs(@m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id]))*1e9
let leak_intp_pa = (abs(i(vl_intp_0)) + abs(i(vl_intp_1)) + abs(i(vl_intp_2)) + abs(i(vl_intp_3)) + abs(i(vl_intp_4)) + abs(i(vl_intp_5)))*1e12
let ratio_intp = i_intp_na*1e3/leak_intp_pa
echo "i_intp_na = $&i_intp_na"
echo "leak_intp_pa = $&leak_intp_pa"
if ratio_intp < ratio_min
  let ratio_min = ratio_intp
end
let i_tail_na = (abs(@m.xdut.xcore.xm1n.msky130_fd_pr__pfet_01v8[id]) + abs(@m.xdut.xcore.xm1p.msky130_fd_pr__pfet_01v8[id]))*1e9
let leak_tail_pa = (abs(i(vl_tail_0)))*1e12
let ratio_tail = i_tail_na*1e3/leak_tail_pa
echo "i_tail_na = $&i_tail_na"
echo "leak_tail_pa = $&leak_tail_pa"
if ratio_tail < ratio_min
  let ratio_min = ratio_tail
end
let i_ptail_na = (abs(@m.xdut.xcore.xmtd.msky130_fd_pr__pfet_01v8[id]))*1e9
let leak_ptail_pa = (abs(i(vl_ptail_0)) + abs(i(vl_ptail_1)))*1e12
let ratio_ptail = i_ptail_na*1e3/leak_ptail_pa
echo "i_ptail_na = $&i_ptail_na"
echo "leak_ptail_pa = $&leak_ptail_pa"
if ratio_ptail < ratio_min
  let ratio_min = ratio_ptail
end
let i_nsum_na = (abs(@m.xdut.xcore.xmns.msky130_fd_pr__nfet_01v8[id]))*1e9
let leak_nsum_pa = (abs(i(vl_nsum_0)) + abs(i(vl_nsum_1)) + abs(i(vl_nsum_2)))*1e12
let ratio_nsum = i_nsum_na*1e3/leak_nsum_pa
echo "i_nsum_na = $&i_nsum_na"
echo "leak_nsum_pa = $&leak_nsum_pa"
if ratio_nsum < ratio_min
  let ratio_min = ratio_nsum
end
let i_cmtail_na = (abs(@m.xdut.xcore.xmk.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xcore.xmkx.msky130_fd_pr__nfet_01v8[id]))*1e9
let leak_cmtail_pa = (abs(i(vl_cmtail_0)))*1e12
let ratio_cmtail = i_cmtail_na*1e3/leak_cmtail_pa
echo "i_cmtail_na = $&i_cmtail_na"
echo "leak_cmtail_pa = $&leak_cmtail_pa"
if ratio_cmtail < ratio_min
  let ratio_min = ratio_cmtail
end
let i_cma_na = (abs(@m.xdut.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[id]))*1e9
let leak_cma_pa = (abs(i(vl_cma_0)) + abs(i(vl_cma_1)))*1e12
let ratio_cma = i_cma_na*1e3/leak_cma_pa
echo "i_cma_na = $&i_cma_na"
echo "leak_cma_pa = $&leak_cma_pa"
if ratio_cma < ratio_min
  let ratio_min = ratio_cma
end
let i_cmfb_na = (abs(@m.xdut.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[id]))*1e9
let leak_cmfb_pa = (abs(i(vl_cmfb_0)) + abs(i(vl_cmfb_1)) + abs(i(vl_cmfb_2)))*1e12
let ratio_cmfb = i_cmfb_na*1e3/leak_cmfb_pa
echo "i_cmfb_na = $&i_cmfb_na"
echo "leak_cmfb_pa = $&leak_cmfb_pa"
if ratio_cmfb < ratio_min
  let ratio_min = ratio_cmfb
end
let i_pcode4_na = (abs(@m.xdut.xcore.xmc8.msky130_fd_pr__pfet_01v8[id]))*1e9
let leak_pcode4_pa = (abs(i(vl_pcode4_0)) + abs(i(vl_pcode4_1)))*1e12
let ratio_pcode4 = i_pcode4_na*1e3/leak_pcode4_pa
echo "i_pcode4_na = $&i_pcode4_na"
echo "leak_pcode4_pa = $&leak_pcode4_pa"
if ratio_pcode4 < ratio_min
  let ratio_min = ratio_pcode4
end
let i_ncode3_na = (abs(@m.xdut.xcore.xmc6.msky130_fd_pr__nfet_01v8[id]))*1e9
let leak_ncode3_pa = (abs(i(vl_ncode3_0)) + abs(i(vl_ncode3_1)))*1e12
let ratio_ncode3 = i_ncode3_na*1e3/leak_ncode3_pa
echo "i_ncode3_na = $&i_ncode3_na"
echo "leak_ncode3_pa = $&leak_ncode3_pa"
if ratio_ncode3 < ratio_min
  let ratio_min = ratio_ncode3
end
echo "leak_ratio_min = $&ratio_min"

* injection range: no feedback and an offset that the servo cannot null
alterparam b1=1
alterparam b0=1
alterparam bst=0
alterparam gain=0
alterparam vdc=0.3
reset
echo "servo_block: injection range"
op
let ipos = (v(srvp)-v(srvn))/2e4
set ipos = "$&ipos"
alterparam vdc=-0.3
reset
op
let ineg = (v(srvp)-v(srvn))/2e4
let ipos_ua = $ipos*1e6
let ineg_ua = ineg*1e6
let range_ua = min(abs(ipos_ua), abs(ineg_ua))
echo "ipos_ua = $&ipos_ua"
echo "ineg_ua = $&ineg_ua"
echo "range_ua = $&range_ua"

* boost slew at code 11 from a nulled loop
alterparam gain=99.75
alterparam vdc=0
alterparam vos=0.3
alterparam bst=1
reset
echo "servo_block: boost slew"
tran 0.2u 300u
let vintd = v(xdut.xcore.intp)-v(xdut.xcore.intn)
let v0 = vintd[0]
let vstart = v0 + 0.02
let vstop = v0 + 0.12
let vend = v0 + 0.2
meas tran tstart when vintd=vstart cross=1
meas tran tstop when vintd=vstop cross=1
meas tran t200 when vintd=vend cross=1
let slew = 0.1/(tstop-tstart)/1e3
let t200_us = t200*1e6
echo "slew_boost_v_per_ms = $&slew"
echo "t200_boost_us = $&t200_us"

* normal-mode slew at code 11, for comparison
alterparam bst=0
reset
echo "servo_block: normal slew"
tran 1u 300u
let vintd = v(xdut.xcore.intp)-v(xdut.xcore.intn)
let v0 = vintd[0]
let moved = vintd[length(vintd)-1] - v0
let slewn = moved/300e-6/1e3
echo "slew_normal_v_per_ms = $&slewn"

* supply current, net common-mode current and averager ripple with the full-scale chopped signal
alterparam vos=0
alterparam sq=1
reset
echo "servo_block: chopped signal"
tran 5n 60u 0 10n
let iblock = i(vidd)
meas tran idd avg iblock from=40u to=60u
meas tran vtp avg v(srvp) from=40u to=60u
meas tran vtn avg v(srvn) from=40u to=60u
meas tran vt avg v(tap) from=40u to=60u
let vavd = v(xdut.xcore.avp)-v(xdut.xcore.avn)
meas tran rmax max vavd from=50u to=60u
meas tran rlow min vavd from=50u to=60u
let idd_ua = idd*1e6
let icm_ua = (vtp+vtn-2*vt)/10e3*1e6
let ripple_mv = (rmax-rlow)/2*1e3
echo "idd_ua = $&idd_ua"
echo "icm_ua = $&icm_ua"
echo "ripple_mv = $&ripple_mv"
.endc
.end
