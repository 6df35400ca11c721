servo node currents against off-state leakage in the whole chain
.param gaincode=3
.param trimcode=8
.param boosted=0
.include benches/harness.spice
.include benches/pins.spice

* sampling switch held closed
vclk clkx 0 0

* detector at rest
rsp cmi inp 2.5k
rsn cmi inn 2.5k

* off copies of the devices on each low-current node, at the node's own voltages
* Each copy has its gate on its source, so it passes only what the real device leaks when cut off.
ec_intp c_intp 0 xdut.xservo.xcore.intp 0 1
es_intp_0 cs_intp_0 0 xdut.xservo.xcore.tail 0 1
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
ec_tail c_tail 0 xdut.xservo.xcore.tail 0 1
vl_tail_0 c_tail d_tail_0 0
xoff_tail_0 d_tail_0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_ptail c_ptail 0 xdut.xservo.xcore.ptail 0 1
vl_ptail_0 c_ptail d_ptail_0 0
xoff_ptail_0 d_ptail_0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_ptail_1 c_ptail d_ptail_1 0
xoff_ptail_1 d_ptail_1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_nsum c_nsum 0 xdut.xservo.xcore.nsum 0 1
vl_nsum_0 c_nsum d_nsum_0 0
xoff_nsum_0 d_nsum_0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_nsum_1 c_nsum d_nsum_1 0
xoff_nsum_1 d_nsum_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=76 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_nsum_2 c_nsum d_nsum_2 0
xoff_nsum_2 d_nsum_2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ec_cmtail c_cmtail 0 xdut.xservo.xcore.cmtail 0 1
vl_cmtail_0 c_cmtail d_cmtail_0 0
xoff_cmtail_0 d_cmtail_0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_cma c_cma 0 xdut.xservo.xcore.cma 0 1
vl_cma_0 c_cma d_cma_0 0
xoff_cma_0 d_cma_0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
es_cma_1 cs_cma_1 0 xdut.xservo.xcore.cmtail 0 1
vl_cma_1 c_cma d_cma_1 0
xoff_cma_1 d_cma_1 cs_cma_1 cs_cma_1 0 sky130_fd_pr__nfet_01v8 w=2 l=4 nf=1 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ec_cmfb c_cmfb 0 xdut.xservo.cmfb 0 1
vl_cmfb_0 c_cmfb d_cmfb_0 0
xoff_cmfb_0 d_cmfb_0 vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20 nf=1 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_cmfb_1 c_cmfb d_cmfb_1 0
xoff_cmfb_1 d_cmfb_1 0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=20 nf=1 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
vl_cmfb_2 c_cmfb d_cmfb_2 0
xoff_cmfb_2 d_cmfb_2 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 nf=1 m=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
ec_pcode4 c_pcode4 0 xdut.xservo.xcore.pcode4 0 1
vl_pcode4_0 c_pcode4 d_pcode4_0 0
xoff_pcode4_0 d_pcode4_0 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_pcode4_1 c_pcode4 d_pcode4_1 0
xoff_pcode4_1 d_pcode4_1 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=21 ad=0.29 as=0.29 pd=2.58 ps=2.58
ec_ncode3 c_ncode3 0 xdut.xservo.xcore.ncode3 0 1
vl_ncode3_0 c_ncode3 d_ncode3_0 0
xoff_ncode3_0 d_ncode3_0 0 0 0 sky130_fd_pr__nfet_01v8 w=1 l=10 nf=1 m=28 ad=0.29 as=0.29 pd=2.58 ps=2.58
vl_ncode3_1 c_ncode3 d_ncode3_1 0
xoff_ncode3_1 d_ncode3_1 vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=10 nf=1 m=14 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
option klu
save vl_intp_0#branch vl_intp_1#branch vl_intp_2#branch vl_intp_3#branch vl_intp_4#branch vl_intp_5#branch
save vl_tail_0#branch vl_ptail_0#branch vl_ptail_1#branch vl_nsum_0#branch vl_nsum_1#branch vl_nsum_2#branch
save vl_cmtail_0#branch vl_cma_0#branch vl_cma_1#branch vl_cmfb_0#branch vl_cmfb_1#branch vl_cmfb_2#branch
save vl_pcode4_0#branch vl_pcode4_1#branch vl_ncode3_0#branch vl_ncode3_1#branch

* operating point at code 11 in normal mode, where the servo's currents are least
echo "servo_leak: operating point at code 11"
op

* node currents, summed over the units of each diode
let i_m1n = abs(@m.xdut.xservo.xcore.xm1n.msky130_fd_pr__pfet_01v8[id])
let i_m1p = abs(@m.xdut.xservo.xcore.xm1p.msky130_fd_pr__pfet_01v8[id])
let i_ptail = abs(@m.xdut.xservo.xcore.xmtd.msky130_fd_pr__pfet_01v8[id])
let i_cma = abs(@m.xdut.xservo.xcore.xmpa.msky130_fd_pr__pfet_01v8_lvt[id])
let i_cmfb = abs(@m.xdut.xservo.xcore.xmpb.msky130_fd_pr__pfet_01v8_lvt[id])
let i_nsum = 0
foreach k 1 2 3 4 5 6 7 8 9 10
  let i_nsum = i_nsum + abs(@m.xdut.xservo.xcore.xmns_{$k}.msky130_fd_pr__nfet_01v8[id])
end
let i_cmtail = abs(@m.xdut.xservo.xcore.xmk_1.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xservo.xcore.xmk_2.msky130_fd_pr__nfet_01v8[id])
foreach k 1 2 3 4 5 6 7 8
  let i_cmtail = i_cmtail + abs(@m.xdut.xservo.xcore.xmkx_{$k}.msky130_fd_pr__nfet_01v8[id])
end
let i_pcode4 = 0
let i_ncode3 = 0
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28
  let i_pcode4 = i_pcode4 + abs(@m.xdut.xservo.xcore.xmc8_{$k}.msky130_fd_pr__pfet_01v8[id])
  let i_ncode3 = i_ncode3 + abs(@m.xdut.xservo.xcore.xmc6_{$k}.msky130_fd_pr__nfet_01v8[id])
end

* leakage of the off copies on each node
let leak_intp = abs(i(vl_intp_0)) + abs(i(vl_intp_1)) + abs(i(vl_intp_2)) + abs(i(vl_intp_3)) + abs(i(vl_intp_4)) + abs(i(vl_intp_5))
let leak_tail = abs(i(vl_tail_0))
let leak_ptail = abs(i(vl_ptail_0)) + abs(i(vl_ptail_1))
let leak_nsum = abs(i(vl_nsum_0)) + abs(i(vl_nsum_1)) + abs(i(vl_nsum_2))
let leak_cmtail = abs(i(vl_cmtail_0))
let leak_cma = abs(i(vl_cma_0)) + abs(i(vl_cma_1))
let leak_cmfb = abs(i(vl_cmfb_0)) + abs(i(vl_cmfb_1)) + abs(i(vl_cmfb_2))
let leak_pcode4 = abs(i(vl_pcode4_0)) + abs(i(vl_pcode4_1))
let leak_ncode3 = abs(i(vl_ncode3_0)) + abs(i(vl_ncode3_1))

* ratio on each node and the least of them
let i_intp = i_m1n
let i_tail = i_m1n + i_m1p
set ratio_min = 1e9
foreach node intp tail ptail nsum cmtail cma cmfb pcode4 ncode3
  let current_na = i_{$node}*1e9
  let leak_pa = leak_{$node}*1e12
  let ratio = i_{$node}/leak_{$node}
  echo "i_{$node}_na = $&current_na"
  echo "leak_{$node}_pa = $&leak_pa"
  echo "servo_leak: ratio on $node $&ratio"
  let least = $ratio_min
  if ratio < least
    set ratio_min = "$&ratio"
  end
end
echo "leak_ratio_min = $ratio_min"
.endc
.end
