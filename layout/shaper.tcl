units internal
snap internal
drc off

source [file join [file dirname [info script]] primitives.tcl]

load shaper_build -silent

# floorplan, in um: nfets in a substrate ring at the bottom with their diffusions on one
# lower edge, pfets in an n-well ring above with theirs on one upper edge; gate heads
# face the gap between the rings, where the second-metal links cross
set n_ring 2.08
set well_bottom 2.57
set well_top 5.69
set n_edge 0.355
set p_edge 5.335

# inverter stage: source strips to the rings, a via on each drain strip and one on each
# gate head, the heads widened towards the via where needed
proc stage {name x l wn wp gate_x} {
    global n_ring well_bottom well_top n_edge p_edge
    set n_y [expr {$n_edge + $wn / 2.0}]
    set p_y [expr {$p_edge - $wp / 2.0}]
    place nfet_01v8 xn_$name $x [expr {$n_y + 0.155}] [list w $wn l $l guard 0 botc 0]
    place pfet_01v8 xp_$name $x [expr {$p_y - 0.095}] [list w $wp l $l guard 0 topc 0]

    set strip [expr {$l / 2.0 + 0.145}]
    set source_x [expr {$x - $strip}]
    set drain_x [expr {$x + $strip}]
    area m1 [expr {$source_x - 0.115}] 0 [expr {$source_x + 0.115}] $n_y
    area m1 [expr {$source_x - 0.115}] $p_y [expr {$source_x + 0.115}] $well_top
    via 1 $drain_x $n_y
    via 1 $drain_x $p_y
    vline m2 $drain_x $n_y $p_y

    set n_head [expr {$n_edge + $wn + 0.275}]
    set p_head [expr {$p_edge - $wp - 0.32}]
    foreach y [list $n_head $p_head] {
        area m1 [expr {$gate_x - 0.18}] [expr {$y - 0.115}] $x [expr {$y + 0.115}]
        via 1 $gate_x $y
    }
    vline m2 $gate_x $n_head $p_head
    return $drain_x
}

# first stage 1 um long, input via on its own head; each later stage takes its gate from
# a via just past the previous drain strip, clear of the previous head
set n1 [stage 1 1.145 1 0.42 0.42 0.845]
set n2 [stage 2 2.745 0.5 0.42 0.84 [expr {$n1 + 0.16}]]
set dout [stage 3 3.92 0.15 1 2 [expr {$n2 + 0.16}]]

# tap rings
set width [expr {$dout + 0.5}]
substrate_ring 0 0 $width $n_ring
well_ring 0 $well_bottom $width $well_top

# ports, in the order of the schematic
set middle [expr {($n_ring + $well_bottom) / 2.0}]
terminal in 2 0.845 $middle 1
terminal dout 2 $dout $middle 2
terminal vdd 1 [expr {$width / 2.0}] $well_top 3
terminal vss 1 [expr {$width / 2.0}] 0 4

lassign [cell_size] cell_width cell_height
puts "shaper: $cell_width by $cell_height um"

# flat cell for the gds
select top cell
flatten shaper
load shaper
gds write shaper.gds
quit -noprompt
