# abstract of one drawn cell from its gds, every label a pin and the rest obstruction
set cell $::env(CELL)
gds read $cell.gds
load $cell
select top cell
port makeall

# directions and uses that the cell's layout script gave its pins, since the gds has none
if {[file exists $cell.ports]} {
    set in [open $cell.ports r]
    set lines [split [string trim [read $in]] \n]
    close $in
    foreach line $lines {
        if {[catch {lassign $line name class use}] || [llength $line] != 3} {
            puts stderr "write_lef: $cell.ports: '$line' is not a pin, a class and a use"
            exit 1
        }
        if {[catch {port $name index} index] || $index eq "" || $index < 0} {
            puts stderr "write_lef: $cell has no pin $name"
            exit 1
        }
        port $name class $class
        port $name use $use
        if {[port $name class] ne $class || [port $name use] ne $use} {
            puts stderr "write_lef: $cell: pin $name kept [port $name class] [port $name use], not $class $use"
            exit 1
        }
    }
}

lef write $cell.lef -hide
quit -noprompt
