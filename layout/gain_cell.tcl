# gain_cell layout

# resistor strings
set res_l 42.6
set res_units 22
set res_dummies 2

# switches: width, length
set tap_n {16 0.15}
set tap_p {32 0.35}
set servo_n {4 0.15}
set servo_p {8 0.35}

# capacitors
set cf_side 14
set cg_side 6.5

# OTA devices as in cells/ota_fd.spice: total width, length, fingers
# Magic extracts every finger as a separate device, so the large devices use fingers of
# 20 to 30 um to keep the extracted netlist short. The tail stays at 25.5 um because 30 um
# fingers break the latch-up tap distance (LU.2) in the middle of a device that long.
set ota_mb {30 2 3}
set ota_mb2 {16 1 2}
set ota_mpq {3 1 1}
set ota_mt {510 2 20}
set ota_m1 {200 0.5 20}
set ota_mcb {16 1 2}
set ota_mcd {5 0.5 1}
set ota_mc {40 0.5 4}
set ota_m3 {320 1 16}
set ota_m3c {320 1 16}
set ota_m5 {120 1 6}
set ota_m7 {540 2 18}
set ota_me {118 2 4}
set ota_mes {32 0.5 4}
set ota_mps {160 1 8}
set ota_mpc {160 1 8}
set ota_msu {0.42 20 1}
set ota_msd {2 1 1}
set ota_msp {1 0.5 1}

# OTA resistors: width, length, series units; capacitors: side
set ota_rd {1.41 85.6 4}
set ota_rz {2.85 12.4 1}
set ota_rs {0.69 253.7 10}
set ota_rde {0.69 54 5}
set ota_cc 26
set ota_cs 5

# wiring
set track 0.4
set stub 1.0

# convert um to internal units of 5 nm
proc n {um} {
    return [expr {int(round($um * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [n [expr {min($x1, $x2)}]] [n [expr {min($y1, $y2)}]] [n [expr {max($x1, $x2)}]] [n [expr {max($y1, $y2)}]]
    paint $layer
}

proc hwire {layer x1 x2 y w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.14}] [expr {$x + 0.2}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# contacts from a guard ring's local interconnect up to metal1
proc ringcon {x1 y1 x2 y2} {
    rect mcon $x1 $y1 $x2 $y2
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.06}] [expr {$x2 + 0.06}] [expr {$y2 + 0.06}]
}

proc label_port {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box values [n $x1] [n $y1] [n $x2] [n $y2]
    label $name c $layer
    port make
}

# Place a kit device with the lower-left corner of its fixed bounding box at x y,
# and record its centre and size from that box
proc place {name device x y args} {
    global cx cy fw fh fl fr
    box values [n $x] [n $y] [n $x] [n $y]
    magic::gencell sky130::$device $name {*}$args
    set fixed [cellname property [instance list celldef $name] FIXED_BBOX]
    lassign $fixed llx lly urx ury
    set cx($name) [expr {$x - $llx / 200.0}]
    set cy($name) [expr {$y - $lly / 200.0}]
    set fw($name) [expr {($urx - $llx) / 200.0}]
    set fh($name) [expr {($ury - $lly) / 200.0}]
    set fl($name) $x
    set fr($name) [expr {$x + $fw($name)}]
}

# Place a kit device with its origin, the centre of its channel or body, at y, and its
# fixed box's left or right edge or its origin at x
proc put {name device edge x y args} {
    global cx cy fl fr
    place $name $device 0 0 {*}$args
    set from [dict get [list left $fl($name) right $fr($name) origin $cx($name)] $edge]
    set dx [expr {$x - $from}]
    set dy [expr {$y - $cy($name)}]
    select cell $name
    delete
    place $name $device $dx $dy {*}$args
}

# MOS with its sizes kept for wiring: total width, length, fingers; no gate contact on top
proc mos {name device edge x y w l nf} {
    global mw ml mnf mgate
    set mw($name) [expr {double($w) / $nf}]
    set ml($name) $l
    set mnf($name) $nf
    set mgate($name) [expr {[string match *pfet* $device] ? 0.32 : 0.275}]
    put $name $device $edge $x $y w $mw($name) l $l nf $nf topc 0
}

# x of source or drain strip k, counted from the left
proc strip_x {name k} {
    global cx ml mnf
    return [expr {$cx($name) + ($k - $mnf($name) / 2.0) * ($ml($name) + 0.29)}]
}

# y of the gate contacts below the channel
proc gate_y {name} {
    global cy mw mgate
    return [expr {$cy($name) - $mw($name) / 2.0 - $mgate($name)}]
}

# Join every gate contact and take the gate down to a metal2 track at y
proc gate_to {name y} {
    global cx mnf
    set g [gate_y $name]
    if {$mnf($name) > 1} {
        set left [expr {[strip_x $name 0] + 0.2}]
        set right [expr {[strip_x $name $mnf($name)] - 0.2}]
        rect metal1 $left [expr {$g - 0.115}] $right [expr {$g + 0.115}]
    }
    rect metal1 [expr {$cx($name) - 0.145}] $y [expr {$cx($name) + 0.145}] [expr {$g + 0.115}]
    via1 $cx($name) $y
}

snap internal
load gain_cell

# Place the resistor units, p and n alternating, dummies at both ends
set units [expr {2 * $res_units + 2 * $res_dummies}]
place r0 sky130_fd_pr__res_high_po_2p85 0 0 l $res_l
set pitch $fw(r0)
for {set k 1} {$k < $units} {incr k} {
    place r$k sky130_fd_pr__res_high_po_2p85 [expr {$k * $pitch}] 0 l $res_l
}
set array_right [expr {$units * $pitch}]
set array_top $fh(r0)
set pad_x [expr {$pitch / 2.0 - 0.585}]
set pad_hi [expr {$fh(r0) / 2.0 - 0.625}]
set pad_lo [expr {$fh(r0) / 2.0 - 2.67}]

# array position of unit index (from 1) of the p or n string
proc unit_of {side index} {
    global res_dummies
    return [expr {$res_dummies + 2 * ($index - 1) + ($side eq "n")}]
}

# pad of unit k: top or bottom, as y centre
proc pad_y {k end} {
    global cy pad_hi pad_lo
    set mid [expr {($pad_hi + $pad_lo) / 2.0}]
    return [expr {$end eq "top" ? $cy(r$k) + $mid : $cy(r$k) - $mid}]
}

# Link units i and i + 1 of each string, at the top for odd i and at the bottom for even i
set link_y(top,p) [expr {$array_top + 0.8}]
set link_y(top,n) [expr {$array_top + 1.6}]
set link_y(bottom,p) -0.8
set link_y(bottom,n) -1.6
foreach side {p n} {
    for {set i 1} {$i < $res_units} {incr i} {
        set end [expr {$i % 2 ? "top" : "bottom"}]
        set y $link_y($end,$side)
        set a [unit_of $side $i]
        set b [unit_of $side [expr {$i + 1}]]
        foreach k [list $a $b] {
            vwire metal1 $cx(r$k) [pad_y $k $end] $y $stub
            via1 $cx(r$k) $y
        }
        hwire metal2 $cx(r$a) $cx(r$b) $y $track
        set link($side,$i) [list [expr {($cx(r$a) + $cx(r$b)) / 2.0}] $y]
    }
}

# Tie the dummies' pads to the guard ring, reached at the array's outer edges
foreach {first edge} [list 0 0 [expr {$units - $res_dummies}] $array_right] {
    set last [expr {$first + $res_dummies - 1}]
    foreach end {top bottom} {
        set y [pad_y $first $end]
        set h [expr {($pad_hi - $pad_lo) / 2.0}]
        rect metal1 [expr {min($edge, $cx(r$first) - $pad_x)}] [expr {$y - $h}] [expr {max($edge, $cx(r$last) + $pad_x)}] [expr {$y + $h}]
    }
    ringcon [expr {$edge - 0.085}] [expr {$cy(r0) - 23.0}] [expr {$edge + 0.085}] [expr {$cy(r0) + 23.0}]
}

# String ends: inputs and far ends at the bottom
set port_y -2.4
foreach {net side index} {inp p 1 inn n 1 fbn p 22 fbp n 22} {
    set k [unit_of $side $index]
    vwire metal1 $cx(r$k) [pad_y $k bottom] [expr {$port_y + 0.2}] $stub
    label_port $net metal1 [expr {$cx(r$k) - $stub / 2.0}] [expr {$port_y - 0.3}] [expr {$cx(r$k) + $stub / 2.0}] [expr {$port_y + 0.2}]
}

# Switch rows, centred on the cell's axis above the array
set axis [expr {$array_right / 2.0}]
set row_y [expr {$array_top + 28.0}]
set gap_centre 2.0
set gap_rows 2.5
set gap_size 1.0

# track of each net of a side across both rows, over the channels
array set track_dy {srv -1.2 t1 -0.4 t2 0.4 a 1.2 cf 2.0 cg 2.8}
set gate_dy(hi) -19.0
set gate_dy(hib) -19.8

# devices from the axis outward: name, size, nets left and right on the p side, gate
set nmos_row {
    scgn tap_n a cg hi
    scfn tap_n a cf hib
    st2n tap_n a t2 hib
    st1n tap_n a t1 hi
    sv2n servo_n srv t2 hib
    sv1n servo_n srv t1 hi
}
set pmos_row {
    scgp tap_p a cg hib
    scfp tap_p a cf hi
    st2p tap_p a t2 hi
    st1p tap_p a t1 hib
    sv2p servo_p srv t2 hi
    sv1p servo_p srv t1 hib
}

foreach side {p n} {
    # p to the left of the axis, n mirrored to the right
    set sign [expr {$side eq "p" ? -1 : 1}]
    set edge [expr {$side eq "p" ? "right" : "left"}]
    set x [expr {$axis + $sign * $gap_centre}]
    foreach {row device} [list $nmos_row sky130_fd_pr__nfet_01v8_lvt $pmos_row sky130_fd_pr__pfet_01v8_lvt] {
        set last ""
        set row_start $x
        foreach {base size left right gate} $row {
            set name x[string range $base 0 end-1]$side[string index $base end]
            lassign [set $size] w l

            # Guard rings of unequal height must not overlap: leave a gap and bridge it
            if {$last ne "" && $size ne $last} {
                set from $x
                set x [expr {$x + $sign * $gap_size}]
                rect locali $from [expr {$row_y - 0.5}] $x [expr {$row_y + 0.5}]
            }
            set last $size
            mos $name $device $edge $x $row_y $w $l 1
            set x [expr {$side eq "p" ? $fl($name) : $fr($name)}]
            if {$side eq "n"} {
                lassign [list $right $left] left right
            }
            via1 [strip_x $name 0] [expr {$row_y + $track_dy($left)}]
            via1 [strip_x $name 1] [expr {$row_y + $track_dy($right)}]
            gate_to $name [expr {$row_y + $gate_dy($gate)}]
        }
        set row_end($side,$device) $x

        # One well under the whole PMOS row
        if {[string match *pfet* $device]} {
            set half [expr {[lindex $tap_p 0] / 2.0 + 1.1}]
            rect nwell $row_start [expr {$row_y - $half}] $x [expr {$row_y + $half}]
        }
        set x [expr {$x + $sign * $gap_rows}]
    }
}

# Feedback and lead capacitors outside the PMOS rows. Each top plate is reached on the side away
# from the plate's own contact strip, through a via stack kept 1.34 um from the capacitor (capm.11).
set gap_caps 3.5
foreach side {p n} {
    set x [expr {$row_end($side,sky130_fd_pr__pfet_01v8_lvt) + ($side eq "p" ? -$gap_caps : $gap_caps)}]
    foreach {kind size} [list f $cf_side g $cg_side] {
        set name xc$kind$side

        # the bottom plate reaches 1.46 um past the fixed box on the right
        if {$side eq "p"} {
            put $name sky130_fd_pr__cap_mim_m3_1 right [expr {$x - 1.46}] $row_y w $size l $size
        } else {
            put $name sky130_fd_pr__cap_mim_m3_1 left [expr {$x + 1.8}] $row_y w $size l $size
        }
        set plate_left [expr {$cx($name) - $size / 2.0 - 0.93}]
        set plate_right [expr {$cx($name) + $size / 2.0 + 0.93}]
        set stack [expr {$plate_left - 1.8}]

        # top plate stack down to the track
        set y [expr {$row_y + $track_dy(c$kind)}]
        hwire metal4 $stack [expr {$cx($name) - 0.73 - $size / 2.0 + 0.5}] $row_y $track
        vwire metal4 $stack $row_y $y $track
        via3 $stack $y
        via2 $stack $y
        rect metal3 [expr {$stack - 0.25}] [expr {$y - 0.25}] [expr {$stack + 0.25}] [expr {$y + 0.25}]
        # the capacitor itself sits 0.73 um left of the generator's origin
        set cap_x($side,$kind) [expr {$cx($name) - 0.73}]
        set cap_bottom($side,$kind) [expr {$row_y - $size / 2.0 - 0.2}]
        set track_end($side,c$kind) $stack
        set x [expr {$side eq "p" ? $stack - 2.0 : $plate_right + 1.6}]
    }
    set outer($side) [expr {$side eq "p" ? $plate_left - 2.6 : $plate_right + 0.8}]
}

# Tracks of each side, from the outer end to the axis
foreach side {p n} {
    set sign [expr {$side eq "p" ? -1 : 1}]
    set far $row_end($side,sky130_fd_pr__pfet_01v8_lvt)
    foreach {net reach} [list srv $outer($side) t1 [expr {$axis + $sign * 3.0}] t2 [lindex $link($side,11) 0] \
            a [expr {$axis + $sign * 1.2}] cf $track_end($side,cf) cg $track_end($side,cg)] {
        set inner [expr {$axis + $sign * $gap_centre}]
        set ends [list $far $inner $reach]
        hwire metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] [expr {$row_y + $track_dy($net)}] $track
    }
}

# Gate lines shared by both sides
set gate_left [expr {$row_end(p,sky130_fd_pr__pfet_01v8_lvt) - 1.0}]
set gate_right [expr {$row_end(n,sky130_fd_pr__pfet_01v8_lvt) + 1.0}]
foreach net {hi hib} {
    set y [expr {$row_y + $gate_dy($net)}]
    hwire metal2 $gate_left $gate_right $y $track
    label_port $net metal2 [expr {$gate_left - 0.2}] [expr {$y - 0.2}] [expr {$gate_left + 0.4}] [expr {$y + 0.2}]
}

# Servo ports at the outer ends of their tracks
foreach side {p n} {
    set y [expr {$row_y + $track_dy(srv)}]
    set x $outer($side)
    label_port srv$side metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# Bus above the array: first taps to the axis, far ends to the capacitors
set bus_y(t1p) [expr {$array_top + 2.8}]
set bus_y(t1n) [expr {$array_top + 3.6}]
set bus_y(fbn) [expr {$array_top + 4.4}]
set bus_y(fbp) [expr {$array_top + 5.2}]
foreach side {p n} {
    set sign [expr {$side eq "p" ? -1 : 1}]
    lassign $link($side,2) x y
    set up [expr {$axis + $sign * 3.0}]
    set b $bus_y(t1$side)
    via2 $x $y
    vwire metal3 $x $y $b $track
    via2 $x $b
    hwire metal2 $x $up $b $track
    via2 $up $b
    vwire metal3 $up $b [expr {$row_y + $track_dy(t1)}] $track
    via2 $up [expr {$row_y + $track_dy(t1)}]

    lassign $link($side,11) x y
    via2 $x $y
    vwire metal3 $x $y [expr {$row_y + $track_dy(t2)}] $track
    via2 $x [expr {$row_y + $track_dy(t2)}]
}
foreach {side net} {p fbn n fbp} {
    set k [unit_of $side 22]
    set x $cx(r$k)
    set b $bus_y($net)
    via1 $x $port_y
    via2 $x $port_y
    vwire metal3 $x $port_y $b $track
    via2 $x $b
    set ends [list $x $cap_x($side,f) $cap_x($side,g)]
    hwire metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $b $track
    foreach kind {f g} {
        via2 $cap_x($side,$kind) $b
        vwire metal3 $cap_x($side,$kind) $b [expr {$cap_bottom($side,$kind) + 0.3}] $track
    }
}

# Ground: the array's ring at both ends to a rail below it, the NMOS rows' inner rings to a strap
set frame_left -3.0
set frame_right [expr {$array_right + 3.0}]
set rail_y -3.4
set vss_y [expr {$row_y + 10.0}]
set vdd_y [expr {$row_y + 12.0}]
hwire metal2 $frame_left $array_right $rail_y $track
foreach x [list 0 $array_right] {
    vwire metal1 $x $rail_y 1.0 0.29
    via1 $x $rail_y
}
via2 $frame_left $rail_y
foreach side {p n} {
    set x [expr {$axis + ($side eq "p" ? -$gap_centre : $gap_centre)}]
    ringcon [expr {$x - 0.085}] [expr {$row_y - 7.0}] [expr {$x + 0.085}] [expr {$row_y + 7.0}]
    vwire metal1 $x [expr {$row_y + 7.0}] $vss_y 0.29
}
hwire metal1 [expr {$axis - $gap_centre}] [expr {$axis + $gap_centre}] $vss_y 0.29
via1 $axis $vss_y
hwire metal2 $frame_left $axis $vss_y $track
via2 $frame_left $vss_y

# Supply: the PMOS rows' outer rings to a strap
foreach side {p n} {
    set x $row_end($side,sky130_fd_pr__pfet_01v8_lvt)
    ringcon [expr {$x - 0.085}] [expr {$row_y - 3.5}] [expr {$x + 0.085}] [expr {$row_y + 3.5}]
    vwire metal1 $x [expr {$row_y + 3.5}] $vdd_y 0.29
    via1 $x $vdd_y
}
hwire metal2 $row_end(p,sky130_fd_pr__pfet_01v8_lvt) $frame_right $vdd_y $track
via2 $frame_right $vdd_y

# Frames
vwire metal3 $frame_left $rail_y $vss_y 0.6
vwire metal3 $frame_right $vdd_y [expr {$vdd_y + 5.0}] 0.6
label_port vss metal3 [expr {$frame_left - 0.3}] $rail_y [expr {$frame_left + 0.3}] [expr {$rail_y + 1.0}]
label_port vdd metal3 [expr {$frame_right - 0.3}] $vdd_y [expr {$frame_right + 0.3}] [expr {$vdd_y + 1.0}]


# OTA
# Each row of devices has a channel of metal2 tracks below it, one for each net of the row.
# Every terminal drops to its track on metal3, and nets that span channels or leave the OTA
# run on metal3 spines to the left of the rows.

# Fixed box of a kit device around its origin, without keeping the device
proc measure {device args} {
    box values 0 0 0 0
    magic::gencell sky130::$device measured {*}$args
    set fixed [cellname property [instance list celldef measured] FIXED_BBOX]
    select cell measured
    delete
    set out {}
    foreach v $fixed {
        lappend out [expr {$v / 200.0}]
    }
    return $out
}

proc res_device {width} {
    return sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
}

# Extent of an item around its origin: fixed box left and right, then the room it needs
# (left, right, bottom, top) with its drops and ring contact
proc extent {item} {
    set kind [lindex $item 0]
    if {$kind eq "mos"} {
        lassign $item kind name model w l nf
        lassign [measure sky130_fd_pr__$model w [expr {double($w) / $nf}] l $l nf $nf topc 0] left bottom right top
        set extra [expr {$nf == 1 && $l + 0.29 < 1.6 ? 1.0 : 0.0}]
        return [list $left $right [expr {$left - 1.6}] [expr {$right + $extra}] [expr {$bottom - 0.3}] $top]
    } elseif {$kind eq "res"} {
        lassign $item kind name width l units
        lassign [measure [res_device $width] l [expr {double($l) / $units}]] left bottom right top
        set last [expr {$left + $units * ($right - $left)}]
        return [list $left $last [expr {$left - 1.6}] $last $bottom $top]
    } else {
        lassign $item kind name side
        lassign [measure sky130_fd_pr__cap_mim_m3_1 w $side l $side] left bottom right top
        return [list $left $right [expr {$left - 2.3}] [expr {$right + 1.5}] $bottom $top]
    }
}

# Take a terminal at x y down to its net's track in the channel below
proc drop {net x y} {
    global drops
    via2 $x $y
    lappend drops($net) [list $x $y]
}

# Contact a guard ring's left side at x y and take it to the supply's track
proc ring_drop {net x y} {
    ringcon [expr {$x - 0.085}] [expr {$y - 1.0}] [expr {$x + 0.085}] [expr {$y + 1.0}]
    hwire metal1 $x [expr {$x - 1.2}] $y 0.29
    via1 [expr {$x - 1.2}] $y
    drop $net [expr {$x - 1.2}] $y
}

proc draw_mos {item x y} {
    global cx mw ml mnf
    lassign $item kind name model w l nf d g s
    mos $name sky130_fd_pr__$model origin $x $y $w $l $nf
    set wf $mw($name)
    set pitch [expr {$l + 0.29}]
    set gy [expr {[gate_y $name] - 0.5}]
    if {$nf == 1} {
        # Small devices carry their strip metal off centre: contact them above the middle
        if {$wf >= 1.2} {
            set ys [expr {$y + $wf / 4.0}]
            set yd [expr {$y - $wf / 4.0}]
        } else {
            set ys [expr {$y + 0.2}]
            set yd $ys
        }
        via1 [strip_x $name 0] $ys
        via1 [strip_x $name 1] $yd
        drop $s [strip_x $name 0] $ys
        drop $d [strip_x $name 1] $yd
        gate_to $name $gy
        set gx [expr {$pitch >= 1.6 ? $cx($name) : $cx($name) + $pitch / 2.0 + 0.8}]
        hwire metal2 $cx($name) $gx $gy 0.3
        drop $g $gx $gy
    } else {
        set ys [expr {$y + $wf / 4.0}]
        set yd [expr {$y - $wf / 4.0}]
        for {set k 0} {$k <= $nf} {incr k} {
            via1 [strip_x $name $k] [expr {$k % 2 ? $yd : $ys}]
        }
        set last_even [expr {$nf - $nf % 2}]
        set last_odd [expr {$nf - 1 + $nf % 2}]
        hwire metal2 [strip_x $name 0] [strip_x $name $last_even] $ys 0.3
        hwire metal2 [strip_x $name 1] [strip_x $name $last_odd] $yd 0.3
        gate_to $name $gy
        hwire metal2 [strip_x $name 0] [strip_x $name $nf] $gy 0.3
        drop $s [strip_x $name 0] $ys
        drop $d [strip_x $name 1] $yd
        drop $g [strip_x $name 2] $gy
    }
}

# Series units, joined top and bottom in turn
proc draw_res {item x y} {
    global fw fh
    lassign $item kind name width l units a b
    set device [res_device $width]
    set lu [expr {double($l) / $units}]
    for {set k 0} {$k < $units} {incr k} {
        if {$k == 0} {
            put ${name}_0 $device origin $x $y l $lu
            set unit $fw(${name}_0)
        } else {
            put ${name}_$k $device origin [expr {$x + $k * $unit}] $y l $lu
        }
    }
    set pad(top) [expr {$y + $fh(${name}_0) / 2.0 - 1.645}]
    set pad(bottom) [expr {$y - $fh(${name}_0) / 2.0 + 1.645}]
    set half [expr {$width / 2.0 - 0.05}]
    for {set k 0} {$k < $units - 1} {incr k} {
        set end [expr {$k % 2 ? "bottom" : "top"}]
        rect metal1 [expr {$x + $k * $unit - $half}] [expr {$pad($end) - 0.2}] [expr {$x + ($k + 1) * $unit + $half}] [expr {$pad($end) + 0.2}]
    }
    set last [expr {$units - 1}]
    set end [expr {$last % 2 ? "bottom" : "top"}]
    if {$units == 1} {
        set xa [expr {$x - 0.6}]
        set xb [expr {$x + 0.6}]
    } else {
        set xa $x
        set xb [expr {$x + $last * $unit}]
    }
    via1 $xa $pad(bottom)
    drop $a $xa $pad(bottom)
    via1 $xb $pad($end)
    drop $b $xb $pad($end)
}

# MIM capacitor: top plate through a stack on its left, bottom plate from below
proc draw_cap {item x y} {
    lassign $item kind name side top bottom
    put $name sky130_fd_pr__cap_mim_m3_1 origin $x $y w $side l $side
    set stack [expr {$x - $side / 2.0 - 0.93 - 1.8}]
    hwire metal4 $stack [expr {$x - 0.73 - $side / 2.0 + 0.5}] $y $::track
    via3 $stack $y
    rect metal3 [expr {$stack - 0.25}] [expr {$y - 0.25}] [expr {$stack + 0.25}] [expr {$y + 0.25}]
    drop $top $stack $y
    set plate [expr {$y - $side / 2.0 - 0.2}]
    vwire metal3 [expr {$x - 0.73}] [expr {$plate - 0.5}] [expr {$plate + 0.1}] $::track
    drop $bottom [expr {$x - 0.73}] [expr {$plate - 0.5}]
}

# nets of an item's terminals
proc item_nets {item} {
    switch [lindex $item 0] {
        mos {return [lrange $item 6 8]}
        res {return [lrange $item 5 6]}
        cap {return [lrange $item 3 4]}
    }
}

# half of a split device: width and fingers halved
proc half {size} {
    lassign $size w l nf
    return [list [expr {$w / 2.0}] $l [expr {$nf / 2}]]
}

# OTA rows, bottom to top. Pairs are split in two and drawn A B B A, the sinks A B over B A.
set ota_rows [subst {
    {nmos
        {mos xmda nfet_01v8_lvt [half [half $ota_m1]] vss vss vss}
        {mos xm1a nfet_01v8_lvt [half $ota_m1] c1n ap tail}
        {mos xm2a nfet_01v8_lvt [half $ota_m1] c1p an tail}
        {mos xm2b nfet_01v8_lvt [half $ota_m1] c1p an tail}
        {mos xm1b nfet_01v8_lvt [half $ota_m1] c1n ap tail}
        {mos xmdb nfet_01v8_lvt [half [half $ota_m1]] vss vss vss}
        {mos xmc1a nfet_01v8_lvt [half $ota_mc] x1n bnc c1n}
        {mos xmc2a nfet_01v8_lvt [half $ota_mc] x1p bnc c1p}
        {mos xmc2b nfet_01v8_lvt [half $ota_mc] x1p bnc c1p}
        {mos xmc1b nfet_01v8_lvt [half $ota_mc] x1n bnc c1n}
        {mos xmcd nfet_01v8_lvt $ota_mcd bnc bnc dr}
        {mos xmt1 nfet_01v8 $ota_mt tail ibn vss}
    }
    {nmos
        {mos xmb0 nfet_01v8 $ota_mb ibn ibn vss}
        {mos xmb1 nfet_01v8 $ota_mb pb ibn vss}
        {mos xmb3 nfet_01v8 $ota_mb pcas ibn vss}
        {mos xm7a nfet_01v8 [half $ota_m7] outp ibn vss}
        {mos xm8a nfet_01v8 [half $ota_m7] outn ibn vss}
    }
    {nmos
        {mos xme0 nfet_01v8 $ota_me etp ibn vss}
        {mos xm8b nfet_01v8 [half $ota_m7] outn ibn vss}
        {mos xm7b nfet_01v8 [half $ota_m7] outp ibn vss}
        {mos xme1 nfet_01v8 $ota_me etn ibn vss}
    }
    {nmos
        {mos xmes nfet_01v8_lvt $ota_mes cmc cms etp}
        {mos xmer nfet_01v8_lvt $ota_mes cmr vcm etn}
        {mos xmsd nfet_01v8 $ota_msd nsu cms vss}
        {mos xmsp nfet_01v8 $ota_msp x1n nsu vss}
        {mos xmsn nfet_01v8 $ota_msp x1p nsu vss}
        {res xrd $ota_rd dr tail}
        {res xrzp $ota_rz x1n zp}
        {res xrzn $ota_rz x1p zn}
        {res xrsp $ota_rs fbp cms}
        {res xrsn $ota_rs fbn cms}
        {res xrde $ota_rde etp etn}
    }
    {cap
        {cap xccp $ota_cc zp outp}
        {cap xccn $ota_cc zn outn}
        {cap xcsp $ota_cs fbp cms}
        {cap xcsn $ota_cs fbn cms}
    }
    {pmos
        {mos xm3a pfet_01v8_lvt [half $ota_m3] l1n cmc vdd}
        {mos xm4a pfet_01v8_lvt [half $ota_m3] l1p cmc vdd}
        {mos xm4b pfet_01v8_lvt [half $ota_m3] l1p cmc vdd}
        {mos xm3b pfet_01v8_lvt [half $ota_m3] l1n cmc vdd}
        {mos xmps pfet_01v8_lvt $ota_mps cmd cmc vdd}
        {mos xmpr pfet_01v8_lvt $ota_mps crd cmr vdd}
        {mos xm5 pfet_01v8_lvt $ota_m5 outp x1n vdd}
        {mos xm6 pfet_01v8_lvt $ota_m5 outn x1p vdd}
    }
    {pmos
        {mos xm3ca pfet_01v8_lvt [half $ota_m3c] x1n pcas l1n}
        {mos xm4ca pfet_01v8_lvt [half $ota_m3c] x1p pcas l1p}
        {mos xm4cb pfet_01v8_lvt [half $ota_m3c] x1p pcas l1p}
        {mos xm3cb pfet_01v8_lvt [half $ota_m3c] x1n pcas l1n}
        {mos xmpsc pfet_01v8_lvt $ota_mpc cmc pcas cmd}
        {mos xmprc pfet_01v8_lvt $ota_mpc cmr pcas crd}
        {mos xmb2 pfet_01v8_lvt $ota_mb2 pb pb vdd}
        {mos xmcb pfet_01v8_lvt $ota_mcb bnc pb vdd}
        {mos xmpq pfet_01v8_lvt $ota_mpq pcas pcas vdd}
        {mos xmsu pfet_01v8 $ota_msu nsu vss vdd}
    }
}]

# Nets of each row, and nets that need a spine: shared by rows or leaving the OTA
set external {vss vdd outp outn vcm ibn fbp fbn}
set row_count [llength $ota_rows]
for {set r 0} {$r < $row_count} {incr r} {
    set kind [lindex $ota_rows $r 0]
    set nets($r) [dict get {nmos {vss} pmos {vdd} cap {}} $kind]
    foreach item [lrange [lindex $ota_rows $r] 1 end] {
        foreach net [item_nets $item] {
            if {$net ni $nets($r)} {
                lappend nets($r) $net
            }
        }
    }
    # the pair's gates come up from the switches on the lowest tracks
    set low [lsearch -all -inline -exact -not [lsearch -all -inline -regexp $nets($r) {^a[pn]$}] {}]
    set nets($r) [concat [lsort $low] [lsearch -all -inline -regexp -not $nets($r) {^a[pn]$}]]
    foreach net $nets($r) {
        dict lappend rows_of $net $r
    }
}
set spined {}
dict for {net rows} $rows_of {
    if {[llength $rows] > 1 || $net in $external} {
        lappend spined $net
    }
}
set spined [lsort $spined]
set ota_left [expr {$frame_left + 3.0 + 0.8 * [llength $spined]}]
set i 0
foreach net $spined {
    set spine_x($net) [expr {$ota_left - 1.0 - 0.8 * $i}]
    incr i
}

# Rows and their channels, from above the switches upward
set y [expr {$row_y + 18.0}]
for {set r 0} {$r < $row_count} {incr r} {
    set row [lindex $ota_rows $r]
    set kind [lindex $row 0]
    set items [lrange $row 1 end]

    # tracks of this row's channel
    set i 0
    foreach net $nets($r) {
        set track_y($r,$net) [expr {$y + 0.5 + 0.8 * $i}]
        incr i
    }
    set channel_top [expr {$y + 0.8 * $i + 0.3}]

    # place the items left to right
    set x $ota_left
    set low 0.0
    set high 0.0
    set origins {}
    set boxes {}
    foreach item $items {
        lassign [extent $item] box_left box_right room_left room_right bottom top
        set origin [expr {$x - $room_left}]
        lappend origins $origin
        lappend boxes [list [expr {$origin + $box_left}] [expr {$origin + $box_right}]]
        set x [expr {$origin + $room_right + 2.0}]
        set low [expr {min($low, $bottom)}]
        set high [expr {max($high, $top)}]
    }
    set centre [expr {$channel_top + 0.8 - $low}]
    array unset drops
    foreach item $items origin $origins {
        draw_[lindex $item 0] $item $origin $centre
    }

    # join the guard rings and tie them to the row's supply
    if {$kind ne "cap"} {
        set supply [expr {$kind eq "pmos" ? "vdd" : "vss"}]
        for {set k 1} {$k < [llength $boxes]} {incr k} {
            rect locali [lindex $boxes [expr {$k - 1}] 1] [expr {$centre - 0.3}] [lindex $boxes $k 0] [expr {$centre + 0.3}]
        }
        ring_drop $supply [lindex $boxes 0 0] $centre
    }
    if {$kind eq "pmos"} {
        rect nwell [expr {[lindex $boxes 0 0] - 0.3}] [expr {$centre + $low}] [expr {[lindex $boxes end 1] + 0.3}] [expr {$centre + $high + 0.3}]
    }

    # tracks, then the drops onto them
    foreach net $nets($r) {
        set ty $track_y($r,$net)
        set xs {}
        foreach point $drops($net) {
            lassign $point px py
            lappend xs $px
            vwire metal3 $px $ty $py $track
            via2 $px $ty
        }
        if {$net in $spined} {
            lappend xs $spine_x($net)
        }
        if {$net eq "ap"} {
            lappend xs [expr {$axis - 1.2}]
        } elseif {$net eq "an"} {
            lappend xs [expr {$axis + 1.2}]
        }
        hwire metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ty $track
    }
    set y [expr {$centre + $high + 1.0}]
    set row_top($r) $y
}
set ota_top $y

# Inputs up from the switches
foreach {net x} [list ap [expr {$axis - 1.2}] an [expr {$axis + 1.2}]] {
    set ty $track_y(0,$net)
    vwire metal3 $x [expr {$row_y + $track_dy(a)}] $ty $track
    via2 $x [expr {$row_y + $track_dy(a)}]
    via2 $x $ty
}

# Spines, with their ends at the supplies, the bus or a port label
set anchor(vss) $vss_y
set anchor(vdd) $vdd_y
set anchor(fbn) $bus_y(fbn)
set anchor(fbp) $bus_y(fbp)
hwire metal2 $spine_x(vdd) $row_end(p,sky130_fd_pr__pfet_01v8_lvt) $vdd_y $track
hwire metal2 $spine_x(fbn) $cap_x(p,g) $bus_y(fbn) $track
hwire metal2 $spine_x(fbp) $cap_x(n,f) $bus_y(fbp) $track
foreach net $spined {
    set ys {}
    foreach r [dict get $rows_of $net] {
        lappend ys $track_y($r,$net)
        via2 $spine_x($net) $track_y($r,$net)
    }
    if {[info exists anchor($net)]} {
        lappend ys $anchor($net)
        via2 $spine_x($net) $anchor($net)
    }
    set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.6}]
    vwire metal3 $spine_x($net) $bottom [tcl::mathfunc::max {*}$ys] $track
    if {$net in {outp outn vcm ibn}} {
        label_port $net metal3 [expr {$spine_x($net) - 0.2}] [expr {$bottom - 0.2}] [expr {$spine_x($net) + 0.2}] [expr {$bottom + 0.3}]
    }
}

# Write
file mkdir build/gds
gds write build/gds/gain_cell.gds
puts "gain_cell: wrote build/gds/gain_cell.gds"

# Check with the full rule deck, as sign-off does, since the default style skips the latch-up
# tap distances (LU.2, LU.3) that limit the finger width. Check only after writing, because
# selecting that style leaves gds write without half of the resistor markers (rpm), and the
# extracted resistors then become generic poly.
select top cell
drc style drc(full)
drc check
drc catchup
puts "gain_cell: [drc list count total] DRC errors"
quit -noprompt
