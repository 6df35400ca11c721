switched-out feedback plates at a gain change, chopped full-scale step
.param trimcode=8
.param step=0.8m
.include benches/harness.spice
.include benches/trim_pins.spice

* gain 11, then 00 at 2.3 us and 11 again at 4.3 us, each on a high plateau; no boost
vg0 g0x 0 pwl(0 0 2.3u 0 2.302u {vdd} 4.3u {vdd} 4.302u 0)
vg1 g1x 0 pwl(0 0 2.3u 0 2.302u {vdd} 4.3u {vdd} 4.302u 0)
vbst bstx 0 {vdd}

* 20 MHz clock and the detector's 1 MHz full-scale chopped step from 0.1 us
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)
vsp sp cmi pwl(0 0 0.099u 0 0.101u {step/4} 0.599u {step/4} 0.601u {-step/4} 1.099u {-step/4} 1.101u {step/4}) r=0.101u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save xdut.xgain.cfp xdut.xgain.cfn xdut.xgain.cgp xdut.xgain.cgn xdut.xgain.ap xdut.xgain.an outp outn
tran 2n 5.5u

* plate voltage against its switch's OTA side just before each change
let cfp = v(xdut.xgain.cfp)-v(xdut.xgain.ap)
let cfn = v(xdut.xgain.cfn)-v(xdut.xgain.an)
let cgp = v(xdut.xgain.cgp)-v(xdut.xgain.ap)
let cgn = v(xdut.xgain.cgn)-v(xdut.xgain.an)
meas tran dcfp find cfp at=2.29u
meas tran dcfn find cfn at=2.29u
meas tran dcgp find cgp at=4.29u
meas tran dcgn find cgn at=4.29u

* charge onto the summing node: 400 fF for C_f, 91 fF for the lead capacitor
let qcf_fc = 400*max(abs(dcfp), abs(dcfn))
let qcg_fc = 91*max(abs(dcgp), abs(dcgn))
echo "plate_cf: $&dcfp V and $&dcfn V"
echo "plate_cg: $&dcgp V and $&dcgn V"
echo "charge_cf_fc = $&qcf_fc"
echo "charge_cg_fc = $&qcg_fc"
let vout = v(outp)-v(outn)
wrdata plate.txt vout
.endc
.end
