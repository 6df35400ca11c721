* static pin levels, complements of gaincode, trimcode and boosted
vg0 g0x 0 {vdd*(1-gaincode+2*floor(gaincode/2))}
vg1 g1x 0 {vdd*(1-floor(gaincode/2))}
vt0 t0x 0 {vdd*(1-trimcode+2*floor(trimcode/2))}
vt1 t1x 0 {vdd*(1-floor(trimcode/2)+2*floor(trimcode/4))}
vt2 t2x 0 {vdd*(1-floor(trimcode/4)+2*floor(trimcode/8))}
vt3 t3x 0 {vdd*(1-floor(trimcode/8))}
vbst bstx 0 {vdd*(1-boosted)}
