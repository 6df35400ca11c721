* static trim pin levels, complements of trimcode
vt0 t0x 0 {vdd*(1-trimcode+2*floor(trimcode/2))}
vt1 t1x 0 {vdd*(1-floor(trimcode/2)+2*floor(trimcode/4))}
vt2 t2x 0 {vdd*(1-floor(trimcode/4)+2*floor(trimcode/8))}
vt3 t3x 0 {vdd*(1-floor(trimcode/8))}
