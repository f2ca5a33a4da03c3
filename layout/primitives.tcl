# painting primitives shared by the layout scripts; this file places nothing

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc area {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y half} {
    area $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# lines end inside the via pads at their ends, so a thin line leaves no notch
proc hline {layer x1 x2 y {half 0.2}} {
    set end [expr {min($half, 0.2)}]
    area $layer [expr {min($x1, $x2) - $end}] [expr {$y - $half}] [expr {max($x1, $x2) + $end}] [expr {$y + $half}]
}

proc vline {layer x y1 y2 {half 0.2}} {
    set end [expr {min($half, 0.2)}]
    area $layer [expr {$x - $half}] [expr {min($y1, $y2) - $end}] [expr {$x + $half}] [expr {max($y1, $y2) + $end}]
}

# via from metal level to level + 1; without a size, the least pads of the rules, with a
# size, a square cut of that size and square pads wider by pad on each side
proc via {level x y {size ""} {pad 0.1}} {
    if {$size ne ""} {
        set lower [lindex {- m1 m2 m3 m4} $level]
        set upper [lindex {- m2 m3 m4 m5} $level]
        square $lower $x $y [expr {$size / 2.0 + $pad}]
        square $upper $x $y [expr {$size / 2.0 + $pad}]
        square via$level $x $y [expr {$size / 2.0}]
        return
    }
    switch $level {
        1 {
            area m1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            area m2 [expr {$x - 0.18}] [expr {$y - 0.14}] [expr {$x + 0.18}] [expr {$y + 0.14}]
            square via1 $x $y 0.13
        }
        2 {
            area m2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
            square m3 $x $y 0.2
            square via2 $x $y 0.14
        }
        3 { square m3 $x $y 0.21; square m4 $x $y 0.21; square via3 $x $y 0.16 }
        default { error "via: no level $level" }
    }
}

# label on a small square of layer; with an index, the label is also a port of that order
proc pin {name layer x y {index ""}} {
    box [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$index ne ""} { port make $index }
}

# port brought up to a fourth-metal pad by stacked vias from its own level, labelled there,
# so that the level above reaches every port from above; the pads meet the least area
proc terminal {name level x y {index ""}} {
    for {set step $level} {$step < 4} {incr step} { via $step $x $y }
    if {$level < 3} { square m3 $x $y 0.25 }
    square m4 $x $y 0.25
    pin $name m4 $x $y $index
}

# guarded generator call
# the kit's generators report a refused or clipped size only as a message and draw on, so
# any message other than the bounding-box note stops the build, and every changed
# parameter is read back from the drawn cell
proc generate {device name changes} {
    set parameters [sky130::sky130_fd_pr__${device}_defaults]
    foreach {key value} $changes { dict set parameters $key $value }
    box values 0 0 0 0
    set ::generator_messages {}
    rename ::puts ::kit_puts
    proc ::puts {args} {
        set text [lindex $args end]
        if {![string match "Diagnostic: Device bounding box*" $text]} {
            lappend ::generator_messages $text
        }
    }
    set failed [catch {magic::gencell sky130::sky130_fd_pr__$device $name {*}$parameters} result]
    rename ::puts {}
    rename ::kit_puts ::puts
    if {$failed} { lappend ::generator_messages $result }
    set cell [instance list celldef $name]
    if {$cell eq ""} {
        lappend ::generator_messages "no cell was placed"
    } else {
        set drawn [cellname list property $cell parameters]
        foreach {key value} $changes {
            if {![dict exists $drawn $key] || [dict get $drawn $key] != $value} {
                lappend ::generator_messages "$key drawn differs from $value"
            }
        }
    }
    if {[llength $::generator_messages] > 0} {
        foreach message $::generator_messages {
            puts stderr "layout: $name ($device $changes): $message"
        }
        exit 1
    }
}

# generated device centred on x y; turn is none, rotate (90 degrees) or sideways (mirrored)
proc place {device name x y changes {turn none}} {
    generate $device $name $changes
    select cell $name
    switch $turn {
        none {}
        rotate { rotate 90; select cell $name }
        sideways { sideways; select cell $name }
        default { error "place: no turn $turn" }
    }
    set bounds [box values]
    set width [magic::i2u [expr {[lindex $bounds 2] - [lindex $bounds 0]}]]
    set height [magic::i2u [expr {[lindex $bounds 3] - [lindex $bounds 1]}]]
    move to [grid [expr {$x - $width / 2.0}]]um [grid [expr {$y - $height / 2.0}]]um
    select clear
}

# tap rings on their centre lines, with first metal over the local interconnect
proc ring_metal {x1 y1 x2 y2} {
    foreach {a1 b1 a2 b2} [list $x1 $y1 $x2 $y1 $x1 $y2 $x2 $y2 $x1 $y1 $x1 $y2 $x2 $y1 $x2 $y2] {
        area m1 [expr {$a1 - 0.175}] [expr {$b1 - 0.175}] [expr {$a2 + 0.175}] [expr {$b2 + 0.175}]
    }
    area mcon [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y1 + 0.085}]
    area mcon [expr {$x1 + 0.4}] [expr {$y2 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]
    area mcon [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x1 + 0.085}] [expr {$y2 - 0.4}]
    area mcon [expr {$x2 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]
}

proc substrate_ring {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::subconn_guard_draw
    ring_metal $x1 $y1 $x2 $y2
}

proc well_ring {x1 y1 x2 y2} {
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    sky130::nwell_draw
    ring_metal $x1 $y1 $x2 $y2
}

# folded row of res_high_po segments, every one a separate device; the end segments are
# dummies tied to the guard ring. returns the segment centres from left to right
proc resistor_row {name x y length segments} {
    set count [expr {$segments + 2}]
    place res_high_po_0p35 $name $x $y [list l $length nx $count]
    set pitch 0.83
    set ring [expr {(($count - 1) * $pitch + 0.35) / 2.0 + 0.65}]
    set top1 [expr {$y + $length / 2.0 - 0.055}]
    set top2 [expr {$y + $length / 2.0 + 2.05}]
    set bottom1 [expr {$y - $length / 2.0 - 2.05}]
    set bottom2 [expr {$y - $length / 2.0 + 0.055}]
    set xs {}
    for {set k 0} {$k < $count} {incr k} {
        lappend xs [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
    }

    # series links, alternately at the top and the bottom
    for {set k 1} {$k < $segments} {incr k} {
        set left [expr {[lindex $xs $k] - 0.125}]
        set right [expr {[lindex $xs [expr {$k + 1}]] + 0.125}]
        if {$k % 2} {
            area m1 $left $top1 $right $top2
        } else {
            area m1 $left $bottom1 $right $bottom2
        }
    }

    # dummies to the ring
    foreach k [list 0 [expr {$count - 1}]] side {-1 1} {
        set edge [expr {$x + $side * $ring}]
        set pad [expr {[lindex $xs $k] - $side * 0.125}]
        foreach {low high} [list $top1 $top2 $bottom1 $bottom2] {
            set middle [expr {($low + $high) / 2.0}]
            area locali $edge [expr {$middle - 0.2}] [expr {$edge + $side * 0.6}] [expr {$middle + 0.2}]
            area mcon [expr {$edge + $side * 0.33}] [expr {$middle - 0.085}] [expr {$edge + $side * 0.5}] [expr {$middle + 0.085}]
            area m1 [expr {$edge + $side * 0.56}] $low $pad $high
        }
    }
    return $xs
}

# bounding box of the cell in edit, in um
proc cell_size {} {
    select top cell
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
}
