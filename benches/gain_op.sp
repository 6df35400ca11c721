gain cells operating point, gains, trim span and headroom

.include cells/trim_cell.spice

vdd vdd 0 {vdd}
vddg vdd vddg 0
vddt vdd vddt 0
* bias cell, and the output stage as trim_cell's load and vcmt source
iref vdd ibias 10u
xbias vdd 0 ibias vin ib1 ib2 ibg ibt ib5 ib6 bias
vclkx clkx 0 0
xdclk clkx 0 0 vdd vdd clk sky130_fd_sc_hd__inv_2
xout vdd 0 tp tn outp outn sfp sfn vcmt clk ib6 output_stage

* differential input of 1 V at AC
vinp inp vin dc 0 ac 0.5
vinn inn vin dc 0 ac -0.5

xg vddg 0 inp inn gp gn gp gn vin hig hibg srvp srvn ibg gain_cell
xt vddt 0 gp gn tp tn tp tn vcmt hit hibt b0 b1 b2 b3 ibt trim_cell

* servo output impedance
rsrvp srvp vin 10meg
rsrvn srvn vin 10meg

* gain and trim controls, code 8 at 20 dB
vhig hig 0 {vdd}
vhibg hibg 0 0
vhit hit 0 {vdd}
vhibt hibt 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 {vdd}

.control
set num_threads=1
op
let vsup = v(vdd)
set vs = "$&vsup"
set headroom_s = "10"
set ron_s = "0"
set widest = "none"

* 20 dB in both cells, trim code 8
let ron = $ron_s
let r = 1 / (@m.xg.xst1pn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xst1pp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xst1p"
end
let r = 1 / (@m.xg.xst1nn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xst1np.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xst1n"
end
let r = 1 / (@m.xg.xscgpn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xscgpp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xscgp"
end
let r = 1 / (@m.xg.xscgnn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xscgnp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xscgn"
end
let r = 1 / (@m.xt.xswp08n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp08p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp08"
end
let r = 1 / (@m.xt.xswn08n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn08p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn08"
end
let r = 1 / (@m.xt.xscgpn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xscgpp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xscgp"
end
let r = 1 / (@m.xt.xscgnn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xscgnp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xscgn"
end
set ron_s = "$&ron"
let headroom = $headroom_s
let margin = abs(@m.xg.xota.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmb0"
end
let margin = abs(@m.xg.xota.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmb1"
end
let margin = abs(@m.xg.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmb2"
end
let margin = abs(@m.xg.xota.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmt1"
end
let margin = abs(@m.xg.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm1"
end
let margin = abs(@m.xg.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm2"
end
let margin = abs(@m.xg.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmcb"
end
let margin = abs(@m.xg.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmcd"
end
let margin = abs(@m.xg.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmc1"
end
let margin = abs(@m.xg.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmc2"
end
let margin = abs(@m.xg.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm3"
end
let margin = abs(@m.xg.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm4"
end
let margin = abs(@m.xg.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm5"
end
let margin = abs(@m.xg.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm6"
end
let margin = abs(@m.xg.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm7"
end
let margin = abs(@m.xg.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm8"
end
let margin = abs(@m.xg.xota.xme0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xme0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xme0"
end
let margin = abs(@m.xg.xota.xme1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xme1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xme1"
end
let margin = abs(@m.xg.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmes"
end
let margin = abs(@m.xg.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmer"
end
let margin = abs(@m.xg.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmps"
end
let margin = abs(@m.xg.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmpr"
end
let margin = abs(@m.xt.xota.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmb0"
end
let margin = abs(@m.xt.xota.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmb1"
end
let margin = abs(@m.xt.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmb2"
end
let margin = abs(@m.xt.xota.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmt1"
end
let margin = abs(@m.xt.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm1"
end
let margin = abs(@m.xt.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm2"
end
let margin = abs(@m.xt.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmcb"
end
let margin = abs(@m.xt.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmcd"
end
let margin = abs(@m.xt.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmc1"
end
let margin = abs(@m.xt.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmc2"
end
let margin = abs(@m.xt.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm3"
end
let margin = abs(@m.xt.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm4"
end
let margin = abs(@m.xt.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm5"
end
let margin = abs(@m.xt.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm6"
end
let margin = abs(@m.xt.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm7"
end
let margin = abs(@m.xt.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm8"
end
let margin = abs(@m.xt.xota.xme0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xme0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xme0"
end
let margin = abs(@m.xt.xota.xme1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xme1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xme1"
end
let margin = abs(@m.xt.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmes"
end
let margin = abs(@m.xt.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmer"
end
let margin = abs(@m.xt.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmps"
end
let margin = abs(@m.xt.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmpr"
end
set headroom_s = "$&headroom"
let idd_gain_ua = 1e6 * abs(i(vddg))
let idd_trim_ua = 1e6 * abs(i(vddt))
set idd_gain_ua = "$&idd_gain_ua"
set idd_trim_ua = "$&idd_trim_ua"
ac dec 40 10k 1g
let g20 = abs(v(gp) - v(gn))
let t20 = abs((v(tp) - v(tn)) / (v(gp) - v(gn)))
let gain_g20 = g20[0]
let gain_t20_code8 = t20[0]
let bw_g20_mhz = 0
let bw_t20_mhz = 0
let k = 0
while k < length(g20) - 1
  if g20[k] >= gain_g20 / sqrt(2) and g20[k+1] < gain_g20 / sqrt(2)
    let bw_g20_mhz = frequency[k] / 1e6
  end
  if t20[k] >= gain_t20_code8 / sqrt(2) and t20[k+1] < gain_t20_code8 / sqrt(2)
    let bw_t20_mhz = frequency[k] / 1e6
  end
  let k = k + 1
end
set gain_g20 = "$&gain_g20"
set gain_t20_code8 = "$&gain_t20_code8"
set bw_g20_mhz = "$&bw_g20_mhz"
set bw_t20_mhz = "$&bw_t20_mhz"

* trim code 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp00n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp00p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp00"
end
let r = 1 / (@m.xt.xswn00n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn00p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn00"
end
set ron_s = "$&ron"
ac lin 2 10k 20k
let tr = abs((v(tp) - v(tn)) / (v(gp) - v(gn)))
let gain_t20_code0 = mean(tr)
set gain_t20_code0 = "$&gain_t20_code0"

* trim code 1
alter vb0 dc = $vs
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp01n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp01p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp01"
end
let r = 1 / (@m.xt.xswn01n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn01p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn01"
end
set ron_s = "$&ron"

* trim code 2
alter vb0 dc = 0
alter vb1 dc = $vs
alter vb2 dc = 0
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp02n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp02p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp02"
end
let r = 1 / (@m.xt.xswn02n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn02p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn02"
end
set ron_s = "$&ron"

* trim code 3
alter vb0 dc = $vs
alter vb1 dc = $vs
alter vb2 dc = 0
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp03n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp03p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp03"
end
let r = 1 / (@m.xt.xswn03n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn03p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn03"
end
set ron_s = "$&ron"

* trim code 4
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = $vs
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp04n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp04p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp04"
end
let r = 1 / (@m.xt.xswn04n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn04p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn04"
end
set ron_s = "$&ron"

* trim code 5
alter vb0 dc = $vs
alter vb1 dc = 0
alter vb2 dc = $vs
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp05n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp05p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp05"
end
let r = 1 / (@m.xt.xswn05n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn05p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn05"
end
set ron_s = "$&ron"

* trim code 6
alter vb0 dc = 0
alter vb1 dc = $vs
alter vb2 dc = $vs
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp06n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp06p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp06"
end
let r = 1 / (@m.xt.xswn06n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn06p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn06"
end
set ron_s = "$&ron"

* trim code 7
alter vb0 dc = $vs
alter vb1 dc = $vs
alter vb2 dc = $vs
alter vb3 dc = 0
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp07n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp07p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp07"
end
let r = 1 / (@m.xt.xswn07n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn07p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn07"
end
set ron_s = "$&ron"

* trim code 9
alter vb0 dc = $vs
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp09n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp09p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp09"
end
let r = 1 / (@m.xt.xswn09n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn09p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn09"
end
set ron_s = "$&ron"

* trim code 10
alter vb0 dc = 0
alter vb1 dc = $vs
alter vb2 dc = 0
alter vb3 dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp10n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp10p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp10"
end
let r = 1 / (@m.xt.xswn10n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn10p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn10"
end
set ron_s = "$&ron"

* trim code 11
alter vb0 dc = $vs
alter vb1 dc = $vs
alter vb2 dc = 0
alter vb3 dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp11n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp11p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp11"
end
let r = 1 / (@m.xt.xswn11n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn11p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn11"
end
set ron_s = "$&ron"

* trim code 12
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = $vs
alter vb3 dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp12n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp12p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp12"
end
let r = 1 / (@m.xt.xswn12n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn12p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn12"
end
set ron_s = "$&ron"

* trim code 13
alter vb0 dc = $vs
alter vb1 dc = 0
alter vb2 dc = $vs
alter vb3 dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp13n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp13p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp13"
end
let r = 1 / (@m.xt.xswn13n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn13p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn13"
end
set ron_s = "$&ron"

* trim code 14
alter vb0 dc = 0
alter vb1 dc = $vs
alter vb2 dc = $vs
alter vb3 dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp14n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp14p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp14"
end
let r = 1 / (@m.xt.xswn14n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn14p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn14"
end
set ron_s = "$&ron"

* trim code 15
alter vb0 dc = $vs
alter vb1 dc = $vs
alter vb2 dc = $vs
alter vb3 dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xt.xswp15n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswp15p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswp15"
end
let r = 1 / (@m.xt.xswn15n.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xswn15p.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xswn15"
end
set ron_s = "$&ron"
ac lin 2 10k 20k
let tr = abs((v(tp) - v(tn)) / (v(gp) - v(gn)))
let gain_t20_code15 = mean(tr)
set gain_t20_code15 = "$&gain_t20_code15"

* 0 dB in both cells
alter vhig dc = 0
alter vhibg dc = $vs
alter vhit dc = 0
alter vhibt dc = $vs
op
let ron = $ron_s
let r = 1 / (@m.xg.xst2pn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xst2pp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xst2p"
end
let r = 1 / (@m.xg.xst2nn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xst2np.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xst2n"
end
let r = 1 / (@m.xg.xscfpn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xscfpp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xscfp"
end
let r = 1 / (@m.xg.xscfnn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xg.xscfnp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xg.xscfn"
end
let r = 1 / (@m.xt.xsupn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xsupp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xsup"
end
let r = 1 / (@m.xt.xsunn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xsunp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xsun"
end
let r = 1 / (@m.xt.xscfpn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xscfpp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xscfp"
end
let r = 1 / (@m.xt.xscfnn.msky130_fd_pr__nfet_01v8_lvt[gds] + @m.xt.xscfnp.msky130_fd_pr__pfet_01v8_lvt[gds])
if r > ron
  let ron = r
  set widest = "xt.xscfn"
end
set ron_s = "$&ron"
let headroom = $headroom_s
let margin = abs(@m.xg.xota.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmb0"
end
let margin = abs(@m.xg.xota.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmb1"
end
let margin = abs(@m.xg.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmb2"
end
let margin = abs(@m.xg.xota.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmt1"
end
let margin = abs(@m.xg.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm1"
end
let margin = abs(@m.xg.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm2"
end
let margin = abs(@m.xg.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmcb"
end
let margin = abs(@m.xg.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmcd"
end
let margin = abs(@m.xg.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmc1"
end
let margin = abs(@m.xg.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmc2"
end
let margin = abs(@m.xg.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm3"
end
let margin = abs(@m.xg.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm4"
end
let margin = abs(@m.xg.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm5"
end
let margin = abs(@m.xg.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm6"
end
let margin = abs(@m.xg.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm7"
end
let margin = abs(@m.xg.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xm8"
end
let margin = abs(@m.xg.xota.xme0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xme0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xme0"
end
let margin = abs(@m.xg.xota.xme1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xg.xota.xme1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xme1"
end
let margin = abs(@m.xg.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmes"
end
let margin = abs(@m.xg.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmer"
end
let margin = abs(@m.xg.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmps"
end
let margin = abs(@m.xg.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xg.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xg.xota.xmpr"
end
let margin = abs(@m.xt.xota.xmb0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xmb0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmb0"
end
let margin = abs(@m.xt.xota.xmb1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xmb1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmb1"
end
let margin = abs(@m.xt.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmb2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmb2"
end
let margin = abs(@m.xt.xota.xmt1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xmt1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmt1"
end
let margin = abs(@m.xt.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm1"
end
let margin = abs(@m.xt.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm2"
end
let margin = abs(@m.xt.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmcb.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmcb"
end
let margin = abs(@m.xt.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmcd.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmcd"
end
let margin = abs(@m.xt.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmc1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmc1"
end
let margin = abs(@m.xt.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmc2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmc2"
end
let margin = abs(@m.xt.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm3"
end
let margin = abs(@m.xt.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm4"
end
let margin = abs(@m.xt.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm5.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm5"
end
let margin = abs(@m.xt.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xm6.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm6"
end
let margin = abs(@m.xt.xota.xm7.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xm7.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm7"
end
let margin = abs(@m.xt.xota.xm8.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xm8.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xm8"
end
let margin = abs(@m.xt.xota.xme0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xme0.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xme0"
end
let margin = abs(@m.xt.xota.xme1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xt.xota.xme1.msky130_fd_pr__nfet_01v8[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xme1"
end
let margin = abs(@m.xt.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmes.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmes"
end
let margin = abs(@m.xt.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmer.msky130_fd_pr__nfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmer"
end
let margin = abs(@m.xt.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmps.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmps"
end
let margin = abs(@m.xt.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xt.xota.xmpr.msky130_fd_pr__pfet_01v8_lvt[vdsat])
if margin < headroom
  let headroom = margin
  set weakest = "xt.xota.xmpr"
end
set headroom_s = "$&headroom"
ac lin 2 10k 20k
let gr = abs(v(gp) - v(gn))
let tr = abs((v(tp) - v(tn)) / (v(gp) - v(gn)))
let gain_g0 = mean(gr)
let gain_t0 = mean(tr)
set gain_g0 = "$&gain_g0"
set gain_t0 = "$&gain_t0"

let trim_span_lo_pct = 100 * ($gain_t20_code0 / $gain_t20_code8 - 1)
let trim_span_hi_pct = 100 * ($gain_t20_code15 / $gain_t20_code8 - 1)
let headroom_min_mv = 1000 * $headroom_s
set trim_span_lo_pct = "$&trim_span_lo_pct"
set trim_span_hi_pct = "$&trim_span_hi_pct"
set headroom_min_mv = "$&headroom_min_mv"
set ron_max_ohm = "$ron_s"
echo "gain_g20 = $gain_g20"
echo "gain_g0 = $gain_g0"
echo "gain_t20_code8 = $gain_t20_code8"
echo "gain_t0 = $gain_t0"
echo "trim_span_lo_pct = $trim_span_lo_pct"
echo "trim_span_hi_pct = $trim_span_hi_pct"
echo "ron_max_ohm = $ron_max_ohm"
echo "headroom_min_mv = $headroom_min_mv"
echo "idd_gain_ua = $idd_gain_ua"
echo "idd_trim_ua = $idd_trim_ua"
echo "bw_g20_mhz = $bw_g20_mhz"
echo "bw_t20_mhz = $bw_t20_mhz"
echo "smallest headroom in $weakest"
echo "largest switch resistance in $widest"
.endc
.end
