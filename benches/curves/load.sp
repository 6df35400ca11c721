chain at 60 dB with capacitance added on outp and outn
.param gaincode=3
.param trimcode=8
.param boosted=0
.param step=0.4m
.param cext=0
.include benches/harness.spice
.include benches/pins.spice

* external load a side, in addition to the macro's own 1 pF
cextp outp 0 {cext}
cextn outn 0 {cext}

* 20 MHz clock and the chain bench's chopped step
vclk clkx 0 pulse({vdd} 0 5n 2n 2n 23n 50n)
vsp sp cmi pwl(0 0 0.099u 0 0.101u {step/4} 0.599u {step/4} 0.601u {-step/4} 1.099u {-step/4} 1.101u {step/4}) r=0.101u
esn sn cmi sp cmi -1
rsp sp inp 2.5k
rsn sn inn 2.5k

.control
option klu
save outp outn
foreach load 0 1p 2p 4p 8p
  alterparam cext=$load
  reset
  tran 2n 1.15u
  let vout = v(outp)-v(outn)
  wrdata load_{$load}.txt vout
end
.endc
.end
