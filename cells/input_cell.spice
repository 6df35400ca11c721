* Input cell, 20 dB instrumentation-amplifier front end
.subckt input_cell vdd vss inp inn outp outn ibna ibnb

* amplifiers
xotap vdd vss inp fbp outp ibna ota_se
xotan vdd vss inn fbn outn ibnb ota_se

* feedback network
xnet vss outp outn fbp fbn input_network
.ends
