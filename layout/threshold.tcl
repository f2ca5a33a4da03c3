set segment_length 37.8
set segments 52
set fast_unit 21.1
set lp_unit 24.26

source [file join [file dirname [info script]] primitives.tcl]

# line from a segment's bottom pad down to a via at level
proc pad_down {x bottom level} {
    area m1 [expr {$x - 0.125}] [expr {$level - 0.25}] [expr {$x + 0.125}] [expr {$bottom + 0.01}]
    via 1 $x $level 0.3 0.1
}

# plate array of two columns; the left column is mirrored so that both top plates face the gap
proc plate_array {name x y unit rows} {
    set pitch [expr {$unit + 3.06}]
    set left [expr {$x - $pitch / 2.0}]
    set right [expr {$x + $pitch / 2.0}]
    set changes [list w $unit l $unit ny $rows]
    place cap_mim_m3_1 ${name}_a $left $y $changes sideways
    place cap_mim_m3_1 ${name}_b $right $y $changes
    set height [expr {$rows * ($unit + 0.4) + ($rows - 1) * 1.2}]
    set bottom [expr {$y - $height / 2.0}]

    # bottom plates joined on metal 3; top plates joined by one metal 4 strip in the gap,
    # which runs on below the array to the via stack
    area m3 [expr {$left + $unit / 2.0 + 0.93}] $bottom [expr {$right - $unit / 2.0 - 0.93}] [expr {$bottom + $height}]
    area m4 [expr {$left + $unit / 2.0 + 0.535}] [expr {$bottom - 3.3}] \
        [expr {$right - $unit / 2.0 - 0.535}] [expr {$bottom + $height - 1.0}]

    # top plate down to metal 2 below the array
    area m3 [expr {$x - 0.3}] [expr {$bottom - 4.3}] [expr {$x + 0.3}] [expr {$bottom - 2.5}]
    area via3 [expr {$x - 0.2}] [expr {$bottom - 3.1}] [expr {$x + 0.2}] [expr {$bottom - 2.7}]
    via 2 $x [expr {$bottom - 3.9}] 0.4 0.1

    # bottom plate tab to the vss line
    set edge [expr {$x - $pitch / 2.0 - $unit / 2.0 - 0.93}]
    area m3 [expr {$edge + 0.5}] [expr {$bottom - 8.5}] [expr {$edge + 1.5}] [expr {$bottom + 0.5}]
    via 2 [expr {$edge + 1.0}] [expr {$bottom - 8.0}] 0.4 0.1
    return $bottom
}

# one averager: resistor row under its plates, centred or at their foot, lines to the left edge
proc averager {name x y unit rows row_at} {
    global segment_length segments
    set bottom [plate_array ${name}_c $x $y $unit $rows]
    if {$row_at eq "foot"} {
        set row_y [expr {$bottom + 0.2 + $segment_length / 2.0 + 2.91}]
    } else {
        set row_y $y
    }
    set xs [resistor_row ${name}_r $x $row_y $segment_length $segments]
    set pad_bottom [expr {$row_y - $segment_length / 2.0 - 2.05}]
    set output [lindex $xs $segments]
    pad_down [lindex $xs 0] $pad_bottom [expr {$bottom - 8.0}]
    pad_down [lindex $xs 1] $pad_bottom [expr {$bottom - 6.0}]
    pad_down $output $pad_bottom [expr {$bottom - 3.9}]
    if {$row_at eq "centre"} {
        # the dummy's pad lands beside the plate tab's via; one strip leaves no notch between them
        area m2 [expr {$x - $unit - 2.46 + 0.7}] [expr {$bottom - 8.3}] [expr {[lindex $xs 0] + 0.25}] [expr {$bottom - 7.7}]
    }
    area m2 $x [expr {$bottom - 4.1}] [expr {$output + 0.25}] [expr {$bottom - 3.7}]
    area m2 -60.3 [expr {$bottom - 6.2}] [expr {[lindex $xs 1] + 0.25}] [expr {$bottom - 5.8}]
    area m2 -58.3 [expr {$bottom - 8.2}] [expr {[lindex $xs 0] + 0.25}] [expr {$bottom - 7.8}]
    via 2 -60.0 [expr {$bottom - 6.0}] 0.4 0.1
    via 2 -58.0 [expr {$bottom - 8.0}] 0.4 0.1
    return $bottom
}

# selector device: drain side to the left, source side to the right, gate up, guard ring down
set bus [dict create thr 38 lp 40 lpb 42 tfast 22 tlp 20 vss 18 vdd 16]
set selector_y 30
proc selector {name device x width drain gate ring} {
    global bus selector_y
    set y $selector_y
    if {$device eq "nfet"} {
        set ring_out 0.87
        set gate_pad 0.16
    } else {
        set ring_out 0.915
        set gate_pad 0.205
    }
    place ${device}_01v8 $name $x $y [list w $width l 0.15]
    set half [expr {$width / 2.0}]

    foreach side {-1 1} net [list $drain thr] {
        set stub [expr {$x + $side * 1.6}]
        area m1 [expr {$x + $side * 0.105}] [expr {$y - 0.4}] [expr {$x + $side * 2.0}] [expr {$y + 0.4}]
        via 1 $stub $y 0.3 0.1
        set level [dict get $bus $net]
        area m2 [expr {$stub - 0.2}] [expr {min($y, $level) - 0.3}] [expr {$stub + 0.2}] [expr {max($y, $level) + 0.3}]
        via 2 $stub $level 0.4 0.1
    }

    set top [expr {$y + $half + $ring_out}]
    area m1 [expr {$x - 0.145}] [expr {$y + $half + $gate_pad}] [expr {$x + 0.145}] [expr {$top + 1.25}]
    via 1 $x [expr {$top + 1.0}] 0.3 0.1
    area m2 [expr {$x - 0.2}] [expr {$top + 0.8}] [expr {$x + 0.2}] [expr {[dict get $bus $gate] + 0.3}]
    via 2 $x [dict get $bus $gate] 0.4 0.1

    # the unused lower gate pad is too small alone
    area m1 [expr {$x - 0.3}] [expr {$y - $half - $gate_pad - 0.23}] [expr {$x + 0.3}] [expr {$y - $half - $gate_pad}]

    set low [expr {$y - $half - $ring_out}]
    area locali [expr {$x - 0.2}] [expr {$low - 0.6}] [expr {$x + 0.2}] $low
    area mcon [expr {$x - 0.085}] [expr {$low - 0.5}] [expr {$x + 0.085}] [expr {$low - 0.33}]
    area m1 [expr {$x - 0.25}] [expr {$low - 1.6}] [expr {$x + 0.25}] [expr {$low - 0.27}]
    via 1 $x [expr {$low - 1.35}] 0.3 0.1
    area m2 [expr {$x - 0.2}] [expr {[dict get $bus $ring] - 0.3}] [expr {$x + 0.2}] [expr {$low - 1.15}]
    via 2 $x [dict get $bus $ring] 0.4 0.1
}

cellname create threshold
load threshold
units internal

# fast averager above the selector, low-power averager to the right
set fast_bottom [averager fast -29.86 79.78 $fast_unit 2 centre]
set lp_bottom [averager lp 26.78 51.12 $lp_unit 4 foot]

selector xn_sf nfet -51 2 tfast lpb vss
selector xp_sf pfet -45 8 tfast lp vdd
selector xp_sl pfet -39 8 tlp lpb vdd
selector xn_sl nfet -33 2 tlp lp vss

# selector buses on metal 3
foreach {net x1 x2} {thr -49.7 -31.1 lp -45.3 -32.7 lpb -51.3 -38.7 tfast -52.9 -29.56
                     tlp -40.9 -19.7 vss -58.3 -32.7 vdd -45.3 -38.7} {
    set level [dict get $bus $net]
    area m3 $x1 [expr {$level - 0.3}] $x2 [expr {$level + 0.3}]
}

# tfast and tlp down to their buses
area m2 -30.06 21.7 -29.66 [expr {$fast_bottom - 3.5}]
via 2 -29.86 22 0.4 0.1
area m2 -20.2 [expr {$lp_bottom - 4.1}] 47.95 [expr {$lp_bottom - 3.7}]
area m2 -20.2 [expr {$lp_bottom - 4.1}] -19.8 20.3
via 2 -20 20 0.4 0.1

# env and vss trunks on metal 3 at the left edge
area m3 -60.3 [expr {$lp_bottom - 6.3}] -59.7 [expr {$fast_bottom - 5.7}]
area m3 -58.3 [expr {$lp_bottom - 8.3}] -57.7 [expr {$fast_bottom - 7.7}]

# ports, in the order of the schematic
set index 0
foreach {net x y} {env -60 20 thr -40 38 lp -39 40 lpb -45 42 vdd -42 16 vss -58 10} {
    incr index
    terminal $net 3 $x $y $index
}

select top cell
lassign [select bbox] x1 y1 x2 y2
puts "threshold: [expr {($x2 - $x1) / 200.0}] by [expr {($y2 - $y1) / 200.0}] um"
select clear

gds write threshold.gds
quit -noprompt
