* fully differential OTA, reduced to the fingers of cell_op_extracted.spice
.subckt ota_fd vdd vss inp inn outp outn senp senn vcm ibn
xmt1 tail ibn vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3 l1n cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmps cmd cmc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
xmpsc cmc pcas cmd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=1 ad=2.9 as=2.9 pd=20.29 ps=20.29
xrd dr tail vss sky130_fd_pr__res_high_po w=1.41 l=21.4
xmsu nsu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsp x1n nsu vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota_fd
