# gain_cell layout
# Coordinates are in um with x = 0 on the cell's axis. The floorplan is in the design notes.

source layout/draw.tcl
snap internal
load gain_cell

# Units: model, width of one finger, length, fingers. Each device of ota_fd and gain_cell is
# drawn as whole units of its group: xmt1 as 16 TAIL units (510 um), xme0 and xme1 as 4 ETAIL
# units each (118 um), xm7 and xm8 as 4 SINK units each (540 um). Switches under 0.26 um long
# have one finger a unit, because the generator staggers the gate contacts of several.
unit DUMMY_L2 sky130_fd_pr__nfet_01v8 15 2 2
unit DUMMY_PAIR sky130_fd_pr__nfet_01v8_lvt 12.5 0.5 2
unit DUMMY_CAS sky130_fd_pr__nfet_01v8_lvt 5 0.5 2
unit DUMMY_ERR sky130_fd_pr__nfet_01v8_lvt 4 0.5 2
unit DUMMY_LOAD sky130_fd_pr__pfet_01v8_lvt 20 1 2
unit DUMMY_OUT sky130_fd_pr__pfet_01v8_lvt 15 1 2
unit TAIL sky130_fd_pr__nfet_01v8 15.94 2 2
unit ETAIL sky130_fd_pr__nfet_01v8 14.75 2 2
unit REF sky130_fd_pr__nfet_01v8 15 2 2
unit SINK sky130_fd_pr__nfet_01v8 22.5 2 6
unit BIAS sky130_fd_pr__nfet_01v8 15 2 1
unit KICK sky130_fd_pr__nfet_01v8 1 0.5 1
unit SENSE sky130_fd_pr__nfet_01v8 1 1 1
unit PAIR sky130_fd_pr__nfet_01v8_lvt 12.5 0.5 4
unit CASN sky130_fd_pr__nfet_01v8_lvt 5 0.5 2
unit REPLICA sky130_fd_pr__nfet_01v8_lvt 2.5 0.5 1
unit ERR sky130_fd_pr__nfet_01v8_lvt 4 0.5 2
unit LOAD sky130_fd_pr__pfet_01v8_lvt 15 1 2
unit LOAD_CAS sky130_fd_pr__pfet_01v8_lvt 20 1 4
unit OUT sky130_fd_pr__pfet_01v8_lvt 15 1 2
unit PBIAS sky130_fd_pr__pfet_01v8_lvt 8 1 1
unit PCAS sky130_fd_pr__pfet_01v8_lvt 1.4 1 1
unit PULLUP sky130_fd_pr__pfet_01v8 0.42 20 1
unit DUMMY_SW sky130_fd_pr__nfet_01v8_lvt 8 0.15 1
unit DUMMY_SWP sky130_fd_pr__pfet_01v8_lvt 8 0.35 2
unit SWN sky130_fd_pr__nfet_01v8_lvt 8 0.15 1
unit SWP sky130_fd_pr__pfet_01v8_lvt 8 0.35 4
unit SVN sky130_fd_pr__nfet_01v8_lvt 2 0.15 1
unit SVP sky130_fd_pr__pfet_01v8_lvt 4 0.35 2

# Frame: supply columns at both edges, port columns outside them
array set frame {vss 110.0 vdd 114.0}

# Channel columns of the OTA's nets on the left side, mirrored on the right
array set column {
    x1n -80 outp -81 l1n -82 c1n -83 ap -86.6
    cmc -87.6 cmr -88.6 cmd -89.6 crd -90.6 pcas -91.6 pb -92.6 bnc -93.6
    tail -94.6 dr -95.6 etp -96.6 ibn -98.6 cms -99.6 vcm -100.6 nsu -101.6
    vss -110.0 t1p -25.0 cfp -51.0 cgp -50.0 srvp -118.5 hi -116.5 hib -117.5
}
array set twin {x1n x1p outp outn l1n l1p c1n c1p ap an fbn fbp etp etn zp zn t1p t1n t2p t2n
    cfp cfn cgp cgn srvp srvn}

# Feedback strings
# p and n units alternate with two dummies at each end. The p string's slot j is unit 2j and
# its mirror image in the n string unit 47 - 2j. Each section's slots lie about the array's
# centre: the input section 10 and 13, the middle section 2 to 21 and the feedback section 1 to
# 22 in between them. Links run on metal2 tracks, one per section and side, above and below.
set string_l 42.6
set string_y 33.0
set units [resistors string sky130_fd_pr__res_high_po_2p85 $string_l 0 $string_y 48]
set string_pitch $rows(string,pitch)
set column(t2p) [lindex $units 4]
set column(fbn) [lindex $units 2]
tie_dummies [lrange $units 0 1] $string_y $string_l [expr {[lindex $units 0] - $string_pitch / 2.0}]
tie_dummies [lrange $units 46 47] $string_y $string_l [expr {[lindex $units 47] + $string_pitch / 2.0}]
foreach side {-1 1} {
    set x [expr {$side * ([lindex $units 47] + $string_pitch / 2.0)}]
    stack $x $string_y 1 4 0.4 30.0
    hbar metal4 $x [expr {$side * $frame(vss)}] $string_y 3.0
    stack [expr {$side * $frame(vss)}] $string_y 3 4 2.0 2.6
}

set order {13 10 21 19 17 15 11 8 6 4 2 22 20 18 16 14 12 9 7 5 3 1}
set top_track [expr {$string_y + $string_l / 2.0 + 3.845}]
set bottom_track [expr {$string_y - $string_l / 2.0 - 3.845}]
# Track of each section and side, counted from the array; the two sides' tracks mirror about
# the middle of each group, so that a link and its twin see the same neighbours.
array set track {
    top,c,0 0 top,b,0 1 top,a,0 2 top,t2,0 3 top,t2,1 4 top,a,1 5 top,b,1 6 top,c,1 7
    bottom,c,0 0 bottom,b,0 1 bottom,t1,0 2 bottom,t1,1 3 bottom,b,1 4 bottom,c,1 5
}
set end bottom
for {set i 0} {$i < 21} {incr i} {
    set end [expr {$end eq "top" ? "bottom" : "top"}]
    set section [expr {$i == 0 ? "a" : $i == 1 ? "t1" : $i < 10 ? "b" : $i == 10 ? "t2" : "c"}]
    foreach {twin_side sign} {0 -1 1 1} {
        set k1 [expr {2 * [lindex $order $i]}]
        set k2 [expr {2 * [lindex $order [expr {$i + 1}]]}]
        if {$twin_side} {
            set k1 [expr {47 - $k1}]
            set k2 [expr {47 - $k2}]
        }
        set step [expr {$end eq "top" ? 0.8 : -0.8}]
        set y [expr {($end eq "top" ? $top_track : $bottom_track) + $step * $track($end,$section,$twin_side)}]
        foreach k [list $k1 $k2] {
            vbar metal1 [lindex $units $k] [pad_y $string_y $string_l $end] $y 0.5
            stack [lindex $units $k] $y 1 2 0.26 0.26
        }
        hbar metal2 [lindex $units $k1] [lindex $units $k2] $y 0.4
        if {$section eq "t2"} {
            reach [expr {$twin_side ? "t2n" : "t2p"}] [expr {$sign * -$column(t2p)}] $y
        }
        # The middle tap leaves the array inside the switch rows' rings, so it steps out on
        # metal3 below them.
        if {$section eq "t1"} {
            set x [expr {-$sign * [lindex $units 20]}]
            set jog [expr {$top_track + 8.0}]
            stack $x $y 2 3
            vbar metal3 $x [expr {$y - 0.2}] [expr {$jog + 0.2}] 0.4
            hbar metal3 $x [expr {$sign * -$column(t1p)}] $jog 0.4
            reach [expr {$twin_side ? "t1n" : "t1p"}] [expr {$sign * -$column(t1p)}] $jog
        }
    }
}

# String ends: inputs and far ends down to ports at the bottom edge, far ends up to the
# capacitors and the OTA
foreach {net twin_net slot} {inp inn 13 fbn fbp 1} {
    foreach {name k} [list $net [expr {2 * $slot}] $twin_net [expr {47 - 2 * $slot}]] {
        set x [lindex $units $k]
        vbar metal1 $x 0 [pad_y $string_y $string_l bottom] 0.5
        pin $name metal1 [expr {$x - 0.25}] 0 [expr {$x + 0.25}] 0.5
    }
}
foreach net {fbn fbp} k {2 45} {
    set y [pad_y $string_y $string_l bottom]
    stack [lindex $units $k] $y 1 2 0.4 0.4
    reach $net [lindex $units $k] $y
}

# Tap switches: p side on the left, n side mirrored
set switch_y 70.0
row ns $switch_y 0.8 {DUMMY_SW SVN SVN SVN SVN SWN SWN SWN SWN SWN SWN SWN SWN \
        SWN SWN SWN SWN SWN SWN SWN SWN SVN SVN SVN SVN DUMMY_SW} \
    {- sv1pn sv1pn sv2pn sv2pn st1pn st1pn st2pn st2pn scfpn scfpn scgpn scgpn \
        scgnn scgnn scfnn scfnn st2nn st2nn st1nn st1nn sv2nn sv2nn sv1nn sv1nn -}
foreach {net twin_net dy members twin_members} {
    srvp srvn 0.4 {sv1pn s sv2pn s} {sv1nn s sv2nn s}
    t1p t1n 1.0 {st1pn s sv1pn d} {st1nn s sv1nn d}
    t2p t2n 1.6 {st2pn s sv2pn d} {st2nn s sv2nn d}
    ap an 2.4 {st1pn d st2pn d scfpn d scgpn d} {st1nn d st2nn d scfnn d scgnn d}
    cfp cfn 3.2 {scfpn s} {scfnn s}
    cgp cgn 4.0 {scgpn s} {scgnn s}
} {
    strap ns $net $dy $members
    strap ns $twin_net $dy $twin_members
}
strap ns hi 9.1 {sv1pn g st1pn g scgpn g sv1nn g st1nn g scgnn g}
strap ns hib 9.9 {sv2pn g st2pn g scfpn g sv2nn g st2nn g scfnn g}
ring ns vss

row ps [above ns] 0.8 {DUMMY_SWP SVP SVP SWP SWP SWP SWP SWP SWP SWP SWP SVP SVP DUMMY_SWP} \
    {- sv1pp sv2pp st1pp st2pp scfpp scgpp scgnp scfnp st2np st1np sv2np sv1np -}
foreach {net twin_net dy members twin_members} {
    srvp srvn 0.4 {sv1pp s sv2pp s} {sv1np s sv2np s}
    t1p t1n 1.0 {st1pp s sv1pp d} {st1np s sv1np d}
    t2p t2n 1.6 {st2pp s sv2pp d} {st2np s sv2np d}
    ap an 2.4 {st1pp d st2pp d scfpp d scgpp d} {st1np d st2np d scfnp d scgnp d}
    cfp cfn 3.2 {scfpp s} {scfnp s}
    cgp cgn 4.0 {scgpp s} {scgnp s}
} {
    strap ps $net $dy $members
    strap ps $twin_net $dy $twin_members
}
strap ps hib 9.1 {sv1pp g st1pp g scgpp g sv1np g st1np g scgnp g}
strap ps hi 9.9 {sv2pp g st2pp g scfpp g sv2np g st2np g scfnp g}
ring ps vdd

# Feedback and lead capacitors, the bottom plates out to the string's far end
set cap_y [expr {[lindex $rows(ps,ring) 3] + 10.0}]
foreach {name net side dy stack_x} {cf cfp 18 0 -51.0 cg cgp 6.5 15.4 -50.0} {
    foreach sign {-1 1} suffix {p n} {
        set x [expr {$sign * 62.0}]
        set y [expr {$cap_y + $dy}]
        capacitor xc$name$suffix $side $x $y
        set reach_x [expr {$sign * -$stack_x}]
        hbar metal4 [expr {$x - $sign * ($side / 2.0 - 0.8)}] $reach_x $y 1.0
        stack $reach_x $y 3 4 0.6 0.6
        reach [string map [list p $suffix] $net] $reach_x $y
        hbar metal3 [expr {$sign * -$column(fbn)}] [expr {$x + $sign * ($side / 2.0 + 0.6)}] $y 1.0
        reach [expr {$sign < 0 ? "fbn" : "fbp"}] [expr {$sign * -$column(fbn)}] $y
    }
}


# OTA resistors and capacitors
# Common-mode sense resistors, n half on the left beside fbn, joined at the middle as cms
set sense_l 25.37
set sense_y [expr {$cap_y + 42.0}]
set sense [resistors sense sky130_fd_pr__res_high_po_0p69 $sense_l 0 $sense_y 22]
set sense_pitch $rows(sense,pitch)
chain [lrange $sense 1 10] $sense_y $sense_l top
chain [lrange $sense 11 20] $sense_y $sense_l top
hbar metal1 [lindex $sense 10] [lindex $sense 11] [pad_y $sense_y $sense_l top] 0.6
foreach side {-1 1} k {0 21} {
    set edge [expr {[lindex $sense $k] + $side * $sense_pitch / 2.0}]
    tie_dummies [list [lindex $sense $k]] $sense_y $sense_l $edge
    to_frame vss $edge [expr {$sense_y - $sense_l / 2.0 - 2.0}]
}
tap cms 0 [pad_y $sense_y $sense_l top] [expr {$sense_y + $sense_l / 2.0 + 4.0}]
tap fbn [lindex $sense 1] [pad_y $sense_y $sense_l top] [expr {$sense_y + $sense_l / 2.0 + 4.8}]
tap fbp [lindex $sense 20] [pad_y $sense_y $sense_l top] [expr {$sense_y + $sense_l / 2.0 + 4.8}]

# Miller resistors and capacitors, mirrored
set miller_l 12.4
foreach side {-1 1} suffix {p n} {
    set x [expr {$side * 36.0}]
    resistors rz$suffix sky130_fd_pr__res_high_po_2p85 $miller_l $x $sense_y 1
    set edge [expr {$x + $side * $rows(rz$suffix,pitch) / 2.0}]
    tie_dummies {} $sense_y $miller_l $edge
    set tie_y [expr {$sense_y - $sense_l / 2.0 - 2.0}]
    vbar metal1 $edge [expr {$tie_y - 0.4}] $sense_y 0.5
    to_frame vss $edge $tie_y
    tap [expr {$side < 0 ? "x1n" : "x1p"}] $x [pad_y $sense_y $miller_l bottom] [expr {$sense_y - $miller_l / 2.0 - 3.0}]

    set cx [expr {$side * 62.0}]
    capacitor xcc$suffix 26 $cx $sense_y
    set stack_x [expr {$cx - $side * 15.0}]
    hbar metal4 [expr {$cx - $side * 12.0}] $stack_x $sense_y 1.0
    stack $stack_x $sense_y 2 4 0.6 0.6
    vbar metal1 $x [pad_y $sense_y $miller_l top] [expr {$sense_y + $miller_l / 2.0 + 3.0}] 0.5
    stack $x [expr {$sense_y + $miller_l / 2.0 + 3.0}] 1 2 0.26 0.26
    vbar metal2 $stack_x $sense_y [expr {$sense_y + $miller_l / 2.0 + 3.0}] 0.4
    hbar metal2 $x $stack_x [expr {$sense_y + $miller_l / 2.0 + 3.0}] 0.4
    set plate_x [expr {$cx + $side * 14.2}]
    stack $plate_x $sense_y 2 3 0.6 0.6
    set out [expr {$side < 0 ? "outp" : "outn"}]
    hbar metal2 $plate_x [lindex [columns $out] 0] $sense_y 0.4
    reach $out [lindex [columns $out] 0] $sense_y
}

# Sense capacitors across the sense resistors, mirrored
set sense_c 7
foreach side {-1 1} suffix {n p} {
    set cx [expr {$side * 30.0}]
    capacitor xcs$suffix $sense_c $cx $cap_y
    set stack_x [expr {$cx - $side * ($sense_c / 2.0 + 2.0)}]
    hbar metal4 [expr {$cx - $side * ($sense_c / 2.0 - 0.5)}] $stack_x $cap_y 0.8
    stack $stack_x $cap_y 2 4 0.6 0.6
    set far [expr {$side < 0 ? "fbn" : "fbp"}]
    vbar metal2 $stack_x $cap_y [expr {$cap_y + 2.0}] 0.4
    hbar metal2 $stack_x [lindex [columns $far] 0] [expr {$cap_y + 2.0}] 0.4
    reach $far [lindex [columns $far] 0] [expr {$cap_y + 2.0}]
    set plate_x [expr {$cx + $side * ($sense_c / 2.0 + 2.7)}]
    hbar metal3 [expr {$cx + $side * ($sense_c / 2.0 + 1.1)}] $plate_x [expr {$cap_y - 2.6}] 0.6
    stack $plate_x [expr {$cap_y - 2.6}] 2 3 0.6 0.6
    hbar metal2 $plate_x [expr {$side * -$column(cms)}] [expr {$cap_y - 2.6}] 0.4
    reach cms [expr {$side * -$column(cms)}] [expr {$cap_y - 2.6}]
}

# Degeneration resistor of the error pair, etp to etn, on the axis
set degen_l 9.0
set degen_y [expr {$cap_y + 8.0}]
set degen [resistors degen sky130_fd_pr__res_high_po_0p69 $degen_l 0 $degen_y 8]
chain [lrange $degen 1 6] $degen_y $degen_l top
foreach side {-1 1} k {0 7} {
    set edge [expr {[lindex $degen $k] + $side * $rows(degen,pitch) / 2.0}]
    tie_dummies [list [lindex $degen $k]] $degen_y $degen_l $edge
}
to_frame vss [expr {[lindex $degen 0] - $rows(degen,pitch) / 2.0}] [expr {$degen_y + 2.0}]
to_frame vss [expr {[lindex $degen 7] + $rows(degen,pitch) / 2.0}] [expr {$degen_y + 2.0}]
tap etp [lindex $degen 1] [pad_y $degen_y $degen_l top] [expr {$degen_y + $degen_l / 2.0 + 4.0}]
tap etn [lindex $degen 6] [pad_y $degen_y $degen_l top] [expr {$degen_y + $degen_l / 2.0 + 4.0}]

# Replica's source resistor, dr to tail, in two halves about the axis
set replica_l 21.4
foreach side {-1 1} half {left right} {
    set units [resistors rd$half sky130_fd_pr__res_high_po_1p41 $replica_l [expr {$side * 14.0}] $degen_y 3]
    set rd($half) [expr {$side < 0 ? [lrange $units 1 2] : [lrange $units 0 1]}]
    set dummy [expr {$side < 0 ? [lindex $units 0] : [lindex $units 2]}]
    set edge [expr {$dummy + $side * $rows(rd$half,pitch) / 2.0}]
    tie_dummies [list $dummy] $degen_y $replica_l $edge
}
chain $rd(left) $degen_y $replica_l top
chain $rd(right) $degen_y $replica_l top
set link_y [expr {$degen_y + $replica_l / 2.0 + 3.0}]
foreach x [list [lindex $rd(left) 1] [lindex $rd(right) 0]] {
    vbar metal1 $x [pad_y $degen_y $replica_l top] $link_y 0.5
    stack $x $link_y 1 2 0.26 0.26
}
hbar metal2 [lindex $rd(left) 1] [lindex $rd(right) 0] $link_y 0.4
tap dr [lindex $rd(left) 0] [pad_y $degen_y $replica_l top] [expr {$link_y + 0.8}]
tap tail [lindex $rd(right) 1] [pad_y $degen_y $replica_l top] [expr {$link_y + 1.6}]

# OTA rows, bottom to top. A differential pair runs B A A B | A B B A, so that the mirror image
# of each A unit is a B unit and both centroids sit on the axis.

# sinks, bias legs and start-up pull-downs
row n7 [expr {$sense_y + $sense_l / 2.0 + 10.0}] 0.8 {DUMMY_L2 KICK BIAS BIAS SINK SINK SINK SINK SINK SINK SINK SINK BIAS BIAS KICK DUMMY_L2} \
    {- msp mb3 mb1 m8 m7 m7 m8 m7 m8 m8 m7 mb1 mb3 msn -}
strap n7 x1n 0.5 {msp d}
strap n7 x1p 0.5 {msn d}
strap n7 pb 1.3 {mb1 d}
strap n7 pcas 2.1 {mb3 d}
pair_strap n7 outp 2.9 3.7 {m7 d} {m8 d}
strap n7 ibn 23.6 {m7 g m8 g mb1 g mb3 g}
strap n7 nsu 24.4 {msp g msn g}
ring n7 vss {m7 s m8 s mb1 s mb3 s msp s msn s}

# tail, error tails and bias reference in one common-centroid group
row n6 [above n7] 0.6 {DUMMY_L2 TAIL ETAIL TAIL ETAIL TAIL TAIL ETAIL TAIL ETAIL TAIL TAIL TAIL REF \
        TAIL TAIL TAIL ETAIL TAIL ETAIL TAIL TAIL ETAIL TAIL ETAIL TAIL DUMMY_L2} \
    {- mt1 me0 mt1 me1 mt1 mt1 me1 mt1 me0 mt1 mt1 mt1 mb0 mt1 mt1 mt1 me0 mt1 me1 mt1 mt1 me1 mt1 me0 mt1 -}
diode n6 mb0
strap n6 tail 1.0 {mt1 d}
pair_strap n6 etp 2.0 3.0 {me0 d} {me1 d}
strap n6 ibn 17.0 {mt1 g me0 g me1 g mb0 g}
ring n6 vss {mt1 s me0 s me1 s mb0 s}

# common-mode error pair, ABBA on each side, and the start-up sense
row n8 [above n6] 0.8 {DUMMY_ERR SENSE ERR ERR ERR ERR ERR ERR ERR ERR SENSE DUMMY_ERR} \
    {- msd mes mer mer mes mes mer mer mes msd -}
strap n8 nsu 0.5 {msd d}
strap n8 cmc 1.3 {mes d}
strap n8 cmr 2.1 {mer d}
pair_strap n8 etp 2.9 3.7 {mes s} {mer s}
strap n8 cms 5.1 {mes g msd g}
strap n8 vcm 5.9 {mer g}
ring n8 vss {msd s}

# input pair
row n5 [above n8] 0.8 {DUMMY_PAIR PAIR PAIR PAIR PAIR PAIR PAIR PAIR PAIR DUMMY_PAIR} \
    {- m2 m1 m1 m2 m1 m2 m2 m1 -}
strap n5 tail 1.0 {m1 s m2 s}
pair_strap n5 c1n 2.0 3.0 {m1 d} {m2 d}
pair_strap n5 ap 13.6 14.4 {m1 g} {m2 g}
ring n5 vss

# cascodes and their replica bias
row n4 [above n5] 0.8 {DUMMY_CAS REPLICA CASN CASN CASN CASN CASN CASN CASN CASN REPLICA DUMMY_CAS} \
    {- mcd mc2 mc1 mc1 mc2 mc1 mc2 mc2 mc1 mcd -}
diode n4 mcd
strap n4 bnc 0.5 {mcd d}
strap n4 dr 1.3 {mcd s}
pair_strap n4 x1n 2.1 2.9 {mc1 d} {mc2 d}
pair_strap n4 c1n 3.7 4.5 {mc1 s} {mc2 s}
strap n4 bnc 6.1 {mc1 g mc2 g mcd g}
ring n4 vss

# load cascodes and the common-mode diodes' cascodes
row p2 [above n4 3.0] 0.8 {DUMMY_LOAD LOAD_CAS LOAD_CAS LOAD_CAS LOAD_CAS LOAD_CAS LOAD_CAS LOAD_CAS LOAD_CAS \
        LOAD_CAS LOAD_CAS LOAD_CAS LOAD_CAS DUMMY_LOAD} \
    {- mpsc mprc m4c m3c m3c m4c m3c m4c m4c m3c mprc mpsc -}
pair_strap p2 x1n 1.0 2.0 {m3c d} {m4c d}
strap p2 cmc 3.0 {mpsc d}
strap p2 cmr 4.0 {mprc d}
pair_strap p2 l1n 5.0 6.0 {m3c s} {m4c s}
strap p2 cmd 7.0 {mpsc s}
strap p2 crd 8.0 {mprc s}
strap p2 pcas 21.1 {m3c g m4c g mpsc g mprc g}
ring p2 vdd

# loads and the common-mode diodes, 1:2
row p1 [above p2] 0.8 {DUMMY_OUT LOAD LOAD LOAD LOAD LOAD LOAD LOAD LOAD LOAD LOAD LOAD LOAD DUMMY_OUT} \
    {- mps mpr m4 m3 m3 m4 m3 m4 m4 m3 mpr mps -}
pair_strap p1 l1n 1.0 2.0 {m3 d} {m4 d}
strap p1 cmd 3.0 {mps d}
strap p1 crd 4.0 {mpr d}
strap p1 cmc 16.1 {m3 g m4 g mps g}
strap p1 cmr 16.9 {mpr g}
ring p1 vdd {m3 s m4 s mps s mpr s}

# second stage and the PMOS bias
row p3 [above p1] 0.8 {DUMMY_OUT PCAS PBIAS PBIAS OUT OUT OUT OUT OUT OUT OUT OUT PBIAS PBIAS PCAS DUMMY_OUT} \
    {- mpq mcb mb2 m6 m5 m5 m6 m5 m6 m6 m5 mb2 mcb mpq -}
diode p3 mb2
diode p3 mpq
strap p3 pcas 0.5 {mpq d}
strap p3 pb 1.3 {mb2 d}
strap p3 bnc 2.1 {mcb d}
pair_strap p3 outp 2.9 3.7 {m5 d} {m6 d}
pair_strap p3 x1n 16.1 16.9 {m5 g} {m6 g}
strap p3 pb 17.7 {mcb g mb2 g}
ring p3 vdd {m5 s m6 s mb2 s mcb s mpq s}


# start-up pull-up on the axis
row p0 [above p3 4.0] 0.8 {PULLUP} {msu}
strap p0 nsu -0.8 {msu d}
strap p0 vss 2.0 {msu g}
ring p0 vdd {msu s} 2.0

# Frame and ports
set top [expr {[lindex $rows(p0,ring) 3] + 3.0}]
foreach net {vss vdd} {
    foreach side {-1 1} {
        vbar metal3 [expr {$side * $frame($net)}] 0 $top 3.0
    }
    pin $net metal3 [expr {-$frame($net) - 1.5}] [expr {$top - 1.0}] [expr {-$frame($net) + 1.5}] $top
}
foreach net {outp outn ibn vcm} {
    foreach x [columns $net] {
        reach $net $x $top
    }
    set x [lindex [columns $net] 0]
    pin $net metal3 [expr {$x - 0.2}] [expr {$top - 0.6}] [expr {$x + 0.2}] [expr {$top + 0.2}]
}
foreach net {hi hib srvp srvn} {
    foreach x [columns $net] {
        reach $net $x 0.2
    }
    set x [lindex [columns $net] 0]
    pin $net metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.6
}
draw_columns

file mkdir build/gds
gds write build/gds/gain_cell.gds
puts "gain_cell: wrote build/gds/gain_cell.gds"

# Magic's own check, for the designer; sign-off runs the kit's decks
drc style drc(full)
drc check
drc catchup
select top cell
puts "gain_cell: [drc list count total] DRC errors"
foreach {why boxes} [drc listall why] {
    puts "gain_cell: $why at [lmap v [lindex $boxes 0] {expr {$v / 200.0}}], [llength $boxes] in all"
}
