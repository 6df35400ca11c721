* static gain and boost levels, complements of gaincode and boosted, and the trim levels
vg0 g0x 0 {vdd*(1-gaincode+2*floor(gaincode/2))}
vg1 g1x 0 {vdd*(1-floor(gaincode/2))}
vbst bstx 0 {vdd*(1-boosted)}
.include benches/trim_pins.spice
