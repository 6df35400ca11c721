# Drawing helpers for the mirrored analog cells
# Lengths are in um. A row is mirrored about x = 0, and a net of the p side has its twin on the
# n side at the mirrored x.

# Box over a rectangle
proc area {x1 y1 x2 y2} {
    set s 200.0
    box values [expr {round(min($x1, $x2) * $s)}] [expr {round(min($y1, $y2) * $s)}] \
        [expr {round(max($x1, $x2) * $s)}] [expr {round(max($y1, $y2) * $s)}]
}

# Paint a layer over a rectangle
proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

proc hbar {layer x1 x2 y w} {
    rect $layer $x1 [expr {$y - $w / 2.0}] $x2 [expr {$y + $w / 2.0}]
}

proc vbar {layer x y1 y2 w} {
    rect $layer [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2
}

# Via stack between two metals with the kit's via procedures, centred at x y
proc stack {x y from to {w 0.4} {h 0.4}} {
    foreach level {1 2 3} {
        if {$level >= $from && $level < $to} {
            area [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
            sky130::via${level}_draw
        }
    }
}

# Kit device drawn once; its copies are placed by their origin
proc template {key device args} {
    global template
    if {![info exists template($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device template_$key {*}$args
        set template($key) [instance list celldef template_$key]
        select cell template_$key
        delete
    }
    return $template($key)
}

proc place {name key x y {orient ""}} {
    global template
    area $x $y $x $y
    if {$orient eq ""} {
        getcell $template($key) child 0 0
    } else {
        getcell $template($key) $orient child 0 0
    }
    identify $name
}

# MOS unit kind: model, finger width, length, fingers
proc unit {kind model w l nf} {
    global kinds
    set kinds($kind) [list $model $w $l $nf]
    template $kind $model w $w l $l nf $nf guard 0 botc 0
}

# Place a row of units, left to right, centred on x = 0, with the bottom of every channel at
# base. Each unit carries the tag of the device it belongs to ("-" for a dummy). Strips are
# numbered from the left; on the right half an odd unit is mirrored, so its first strip is a drain.
proc row {name base gap kinds_list tags} {
    global kinds rows
    # an even row leaves room at the axis for the crossings of its pair straps
    set middle [expr {[llength $kinds_list] % 2 ? $gap : 3.0}]
    set width [expr {$middle - $gap}]
    foreach kind $kinds_list {
        lassign $kinds($kind) model w l nf
        set width [expr {$width + $nf * ($l + 0.29) + 0.29 + $gap}]
    }
    set x [expr {-($width - $gap) / 2.0}]
    set rows($name,units) {}
    set rows($name,base) $base
    set rows($name,top) $base
    set rows($name,left) $x
    set rows($name,p) [string match *pfet* [lindex $kinds([lindex $kinds_list 0]) 0]]
    set k 0
    foreach kind $kinds_list tag $tags {
        lassign $kinds($kind) model w l nf
        set span [expr {$nf * ($l + 0.29) + 0.29}]
        set xc [expr {$x + $span / 2.0}]
        set lift [expr {[string match *pfet* $model] ? 0.18 : 0.155}]
        place ${name}_$k $kind $xc [expr {$base + $w / 2.0 + $lift}]
        set pad [expr {$base + $w + ($rows($name,p) ? 0.32 : 0.275)}]
        set strips {}
        for {set i 0} {$i <= $nf} {incr i} {
            set role [expr {$i % 2 ? "d" : "s"}]
            if {$nf % 2 && $xc > 0} {
                set role [expr {$i % 2 ? "s" : "d"}]
            }
            lappend strips [list [expr {$xc + ($i - $nf / 2.0) * ($l + 0.29)}] $role]
        }

        # gate bar over every finger's contact
        set first [lindex $strips 0 0]
        set last [lindex $strips end 0]
        hbar metal1 [expr {$first - 0.115}] [expr {$last + 0.115}] $pad 0.23
        lappend rows($name,units) [list $tag $xc $w $pad $strips]
        set rows($name,top) [expr {max($rows($name,top), $pad)}]
        set x [expr {$x + $span + $gap}]
        incr k
        if {$k == [llength $kinds_list] / 2 && $middle != $gap} {
            set x [expr {$x + $middle - $gap}]
        }
    }
    set rows($name,right) [expr {-$rows($name,left)}]
}

# Strips of the units of a tag with a role (s, d or g for the gate), as {x w pad}
proc strips_of {name tag role} {
    global rows
    set out {}
    foreach unit $rows($name,units) {
        lassign $unit t xc w pad strips
        if {$t ne $tag} continue
        if {$role eq "g"} {
            lappend out [list $xc $w $pad]
            continue
        }
        foreach strip $strips {
            if {[lindex $strip 1] eq $role} {
                lappend out [list [lindex $strip 0] $w $pad]
            }
        }
    }
    return $out
}

# Tie a diode's drain strips to its gate bar
proc diode {name tag} {
    global rows
    foreach strip [strips_of $name $tag d] {
        lassign $strip x w pad
        vbar metal1 $x [expr {$rows($name,base) + $w - 0.3}] $pad 0.23
    }
}

# Guard ring of a row, substrate taps for NMOS or an n-well with its taps for PMOS, with its
# bottom side strapped on metal1 to metal4 as the row's supply. Every strip of the tags listed
# runs down to it, and a dummy's strips and gate too.
proc ring {name net {tied {}} {below 1.2} {above 0.9}} {
    global rows frame
    set x1 [expr {$rows($name,left) - 1.0}]
    set x2 [expr {$rows($name,right) + 1.0}]
    set y1 [expr {$rows($name,base) - $below}]
    set y2 [expr {$rows($name,top) + $above}]
    set rows($name,ring) [list $x1 $y1 $x2 $y2]
    area $x1 $y1 $x2 $y2
    if {$rows($name,p)} {
        sky130::nwell_draw
    } else {
        sky130::subconn_guard_draw
    }
    area [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    sky130::mcon_draw
    hbar metal1 [expr {$x1 + 0.3}] [expr {$x2 - 0.3}] $y1 0.5
    stack 0 $y1 1 4 [expr {$x2 - $x1 - 1.2}] 0.4
    hbar metal4 [expr {-$frame($net)}] $frame($net) $y1 2.0
    stack [expr {-$frame($net)}] $y1 3 4 2.0 1.6
    stack $frame($net) $y1 3 4 2.0 1.6

    set pairs {}
    foreach {tag role} $tied {
        lappend pairs "$tag $role"
    }
    foreach unit $rows($name,units) {
        lassign $unit tag xc w pad strips
        foreach strip $strips {
            lassign $strip x role
            if {$tag eq "-" || "$tag $role" in $pairs} {
                vbar metal1 $x $y1 [expr {$rows($name,base) + 0.3}] 0.23
            }
        }
        if {$tag eq "-"} {
            vbar metal1 [lindex $strips 0 0] [expr {$rows($name,base) + $w - 0.3}] $pad 0.23
        }
    }
}

# Base of the next row above a row's ring
proc above {name {gap 2.0}} {
    global rows
    return [expr {[lindex $rows($name,ring) 3] + $gap + 1.2}]
}

# Record a strap's end on a channel column
proc reach {net x y} {
    global drops
    lappend drops($net) [list $x $y]
}

# Column of a net: a net of the p side runs on the left, its twin on the right, any other net
# on both sides
proc columns {net} {
    global column twin
    if {[info exists column($net)]} {
        if {[info exists twin($net)]} {
            return [list $column($net)]
        }
        return [list $column($net) [expr {-$column($net)}]]
    }
    foreach {p n} [array get twin] {
        if {$n eq $net} {
            return [list [expr {-$column($p)}]]
        }
    }
    error "no column for $net"
}

# Metal2 strap at height dy over a row's channels, joining the strips of the tags listed
# (tag role pairs, role g for the gate) and running out to the net's columns
proc strap {name net dy members} {
    global rows
    set y [expr {$rows($name,base) + $dy}]
    set xs {}
    foreach {tag role} $members {
        set found [strips_of $name $tag $role]
        if {$found eq ""} {
            error "strap $net: no $role of $tag in $name"
        }
        foreach strip $found {
            lassign $strip x w pad
            if {$role eq "g"} {
                vbar metal1 $x $pad $y 0.23
            } elseif {$dy < 0} {
                vbar metal1 $x [expr {$y - 0.2}] [expr {$rows($name,base) + 0.3}] 0.23
            } elseif {$dy < 0.25 || $dy > $w - 0.25} {
                error "strap $net at $dy misses a strip of $tag in $name"
            }
            stack $x $y 1 2 0.26 0.26
            lappend xs $x
        }
    }
    foreach x [columns $net] {
        lappend xs $x
        reach $net $x $y
    }
    hbar metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.4
    set rows($name,top) [expr {max($rows($name,top), $y)}]
}

# Differential strap pair: the p net runs at dy1 on the left half and dy2 on the right, its twin
# the other way round, and the two cross at the axis, the p net on metal3
proc pair_strap {name net dy1 dy2 members twin_members} {
    global rows column twin
    set y1 [expr {$rows($name,base) + $dy1}]
    set y2 [expr {$rows($name,base) + $dy2}]
    set far(p) 0
    set far(n) 0
    foreach side {p n} list [list $members $twin_members] {
        foreach {tag role} $list {
            foreach strip [strips_of $name $tag $role] {
                lassign $strip x w pad
                set upper [expr {($side eq "p") == ($x > 0)}]
                set y [expr {$upper ? $y2 : $y1}]
                if {$role eq "g"} {
                    vbar metal1 $x $pad $y 0.23
                }
                stack $x $y 1 2 0.26 0.26
                set far($side) [expr {max($far($side), abs($x))}]
            }
        }
    }
    set rows($name,top) [expr {max($rows($name,top), $y2)}]
    set far(p) [expr {max($far(p), $far(n))}]
    set far(n) $far(p)
    set c 1.0
    hbar metal2 $column($net) [expr {-$c}] $y1 0.4
    hbar metal2 $c $far(p) $y2 0.4
    hbar metal2 [expr {-$far(n)}] 0 $y2 0.4
    hbar metal2 0 [expr {-$column($net)}] $y1 0.4
    vbar metal2 0 [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    stack [expr {-$c}] $y1 2 3
    stack $c $y2 2 3
    vbar metal3 [expr {-$c}] [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
    hbar metal3 [expr {-$c - 0.2}] [expr {$c + 0.2}] $y2 0.4
    reach $net $column($net) $y1
    reach $twin($net) [expr {-$column($net)}] $y1
}

# Resistor units side by side, their guard rings abutting, centred at x0 with their middle at y.
# Returns the x of each unit; a unit's pads sit at y +- (l / 2 + 1.0).
proc resistors {name model l x0 y count} {
    global rows
    template $name $model l $l
    place ${name}_0 $name 0 [expr {$y + 1000.0}]
    select cell ${name}_0
    lassign [box values] llx lly urx ury
    delete
    set pitch [expr {($urx - $llx) / 200.0 - 0.53}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        set x [expr {$x0 + ($k - ($count - 1) / 2.0) * $pitch}]
        place ${name}_$k $name $x $y
        lappend xs $x
    }
    set rows($name,pitch) $pitch
    return $xs
}

# Pad of a resistor unit, top or bottom
proc pad_y {y l end} {
    return [expr {$end eq "top" ? $y + $l / 2.0 + 1.0 : $y - $l / 2.0 - 1.0}]
}

# Series chain through neighbouring units, joined at alternate ends on metal1
proc chain {xs y l first_end} {
    set end $first_end
    for {set k 0} {$k < [llength $xs] - 1} {incr k} {
        set end [expr {$end eq "top" ? "bottom" : "top"}]
        hbar metal1 [lindex $xs $k] [lindex $xs [expr {$k + 1}]] [pad_y $y $l $end] 0.6
    }
}

# Tie the pads of dummy units to the ring's contact at the outer side, which runs the whole
# height of the ring
proc tie_dummies {xs y l edge} {
    foreach end {top bottom} {
        set py [pad_y $y $l $end]
        hbar metal1 [tcl::mathfunc::min $edge {*}$xs] [tcl::mathfunc::max $edge {*}$xs] $py 0.6
    }
    area [expr {$edge - 0.085}] [expr {$y - $l / 2.0}] [expr {$edge + 0.085}] [expr {$y + $l / 2.0}]
    sky130::mcon_draw vert
    vbar metal1 $edge [expr {$y - $l / 2.0 - 2.5}] [expr {$y + $l / 2.0 + 2.5}] 0.5
}

# Tie a block's ring to the supply: via stack at the ring's contact, metal4 out to the frame
proc to_frame {net x y} {
    global frame
    stack $x $y 1 4 0.4 0.8
    set side [expr {$x < 0 ? -1 : 1}]
    hbar metal4 $x [expr {$side * $frame($net)}] $y 1.0
    stack [expr {$side * $frame($net)}] $y 3 4 2.0 0.8
}

# Take a resistor pad out on metal2 to its net's columns
proc tap {net x pad y} {
    vbar metal1 $x $pad $y 0.5
    stack $x $y 1 2 0.26 0.26
    set xs [list $x]
    foreach column [columns $net] {
        lappend xs $column
        reach $net $column $y
    }
    hbar metal2 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $y 0.4
}

# MIM capacitor with its plate centred at x y, the bottom plate's contact strip outward
proc capacitor {name side x y} {
    template cap$side sky130_fd_pr__cap_mim_m3_1 w $side l $side
    if {$x < 0} {
        place $name cap$side [expr {$x - 0.73}] $y h
    } else {
        place $name cap$side [expr {$x + 0.73}] $y
    }
}

# Channel columns: one metal3 column for each net and side, through all of the net's straps.
# Each column carries its net's name, which the layout checks read.
proc draw_columns {} {
    global drops
    foreach net [array names drops] {
        lassign [lindex $drops($net) 0] x y
        area $x $y $x $y
        label $net c metal3
        foreach x [lsort -unique -real [lmap d $drops($net) {lindex $d 0}]] {
            set ys [lmap d $drops($net) {if {[lindex $d 0] != $x} continue; lindex $d 1}]
            set y1 [tcl::mathfunc::min {*}$ys]
            set y2 [tcl::mathfunc::max {*}$ys]
            vbar metal3 $x [expr {$y1 - 0.2}] [expr {$y2 + 0.2}] 0.4
            foreach y $ys {
                stack $x $y 2 3
            }
        }
    }
}

# Port label on a piece of metal at the cell's edge
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}
