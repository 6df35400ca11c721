Input cell headroom in the whole chain
.param gaincode=3
.param trimcode=8
.param boosted=0
.include benches/harness.spice
.include benches/pins.spice

* sampling switch held closed, detector at rest
vclk clkx 0 0
rsp cmi inp 2.5k
rsn cmi inn 2.5k

.control
option klu
set num_threads=1
let hr_min = 1e6

* read the supply
op
let vsupply = v(vdd)
let cm = vsupply/2 - 0.1
set cm_lo = $&cm
let cm = vsupply/2 + 0.1
set cm_hi = $&cm

* headroom of every device at both ends of the input common-mode range
foreach cm $cm_lo $cm_hi
  alter @vcmi[dc] = $cm
  op
  echo "input_op: detector common mode $cm V"
  foreach side p n
    foreach dev md mt m1a m1b m2a m2b mcb mbn1 mbn2 ms
      let hr = 1000*(@m.xdut.xin.xota{$side}.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xin.xota{$side}.x{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat])
      echo "headroom_{$side}_{$dev}_mv = $&hr"
      let hr_min = min(hr_min, hr)
    end
    foreach dev mpb mbp1 mbp2d m3a m3b m4a m4b m6
      let hr = 1000*(@m.xdut.xin.xota{$side}.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.xdut.xin.xota{$side}.x{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat])
      echo "headroom_{$side}_{$dev}_mv = $&hr"
      let hr_min = min(hr_min, hr)
    end
  end
end
echo "headroom_min_mv = $&hr_min"
.endc
.end
