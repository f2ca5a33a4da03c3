#!/usr/bin/env tclsh
# the datasheet's pin tables against the macro's LEF: every pin in both, with the same direction,
# use and metal, and on its edge (along the whole edge where the datasheet says so)

proc fail {message} {
    puts stderr "lef_pins: $message"
    exit 1
}

proc read_text {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# rows of the first simple table under a heading, each a dict keyed by the first word of its
# column's header in lower case
proc section_table {path text heading} {
    set lines [split $text \n]
    set start -1
    for {set i 0} {$i < [llength $lines] - 1} {incr i} {
        if {[string trim [lindex $lines $i]] eq $heading && [regexp {^-{3,}\s*$} [lindex $lines [expr {$i + 1}]]]} {
            set start [expr {$i + 2}]
            break
        }
    }
    if {$start < 0} { fail "$path has no section $heading" }

    set borders {}
    for {set i $start} {$i < [llength $lines] && [llength $borders] < 3} {incr i} {
        set line [lindex $lines $i]
        if {$i + 1 < [llength $lines] && [regexp {^-{3,}\s*$} [lindex $lines [expr {$i + 1}]]] && [string trim $line] ne ""} {
            break
        }
        if {[regexp {^=+( +=+)+\s*$} $line]} { lappend borders $i }
    }
    if {[llength $borders] < 3} { fail "$path: section $heading holds no whole table" }
    lassign $borders top below_header bottom
    if {$below_header != $top + 2} { fail "$path: section $heading: the table's header is not one line" }

    set starts {}
    foreach range [regexp -all -indices -inline {=+} [lindex $lines $top]] { lappend starts [lindex $range 0] }
    set keys {}
    foreach cell [table_cells [lindex $lines [expr {$top + 1}]] $starts] {
        lappend keys [string tolower [lindex [split $cell] 0]]
    }
    set rows {}
    for {set i [expr {$below_header + 1}]} {$i < $bottom} {incr i} {
        set line [lindex $lines $i]
        if {[string trim $line] eq ""} continue
        set row {}
        foreach key $keys cell [table_cells $line $starts] { dict set row $key $cell }
        lappend rows $row
    }
    return [list $keys $rows]
}

proc table_cells {line starts} {
    set cells {}
    foreach first $starts next [lrange $starts 1 end] {
        set last [expr {$next eq "" ? [string length $line] : $next - 1}]
        lappend cells [string trim [string range $line $first $last]]
    }
    return $cells
}

# pins of one macro: {width height pins}, pins a dict of name to {direction use rects}, each rect
# {layer x1 y1 x2 y2}
proc read_lef {path} {
    set words [regexp -all -inline {[^\s;]+|;} [regsub -all {#[^\n]*} [read_text $path] ""]]
    set macros 0
    set width ""
    set height ""
    set pins [dict create]
    set pin ""
    set layer ""
    set count [llength $words]
    for {set i 0} {$i < $count} {incr i} {
        set word [lindex $words $i]
        switch -- [string toupper $word] {
            MACRO {
                incr macros
                if {$macros > 1} { fail "$path holds more than one macro" }
            }
            SIZE {
                lassign [lrange $words [expr {$i + 1}] [expr {$i + 3}]] width by height
                if {![string is double -strict $width] || [string toupper $by] ne "BY" || ![string is double -strict $height]} {
                    fail "$path: SIZE is not a width BY a height"
                }
                incr i 3
            }
            PIN {
                if {$pin ne ""} { fail "$path: pin [lindex $words [expr {$i + 1}]] begins inside pin $pin" }
                set pin [lindex $words [incr i]]
                if {[dict exists $pins $pin]} { fail "$path: pin $pin appears twice" }
                dict set pins $pin {direction "" use "" rects {}}
            }
            DIRECTION - USE {
                if {$pin ne ""} {
                    set value [string tolower [lindex $words [incr i]]]
                    dict set pins $pin [string tolower $word] $value
                }
            }
            LAYER {
                set layer [string tolower [lindex $words [incr i]]]
            }
            RECT {
                set corners [lrange $words [expr {$i + 1}] [expr {$i + 4}]]
                foreach value $corners {
                    if {![string is double -strict $value]} { fail "$path: RECT '$corners' is not four numbers" }
                }
                if {$pin ne ""} {
                    dict with pins $pin { lappend rects [list $layer {*}$corners] }
                }
                incr i 4
            }
            END {
                set name [lindex $words [expr {$i + 1}]]
                if {$pin ne "" && $name eq $pin} {
                    set pin ""
                    incr i
                }
            }
        }
    }
    if {$macros == 0} { fail "$path holds no macro" }
    if {$pin ne ""} { fail "$path ends inside pin $pin" }
    if {$width eq ""} { fail "$path gives no SIZE" }
    return [list $width $height $pins]
}

# a pin on its edge; along the whole edge, a rectangle covers it from end to end
proc on_edge {rects side whole width height} {
    set tolerance 0.0005
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        switch $side {
            left { set touches [expr {abs($x1) < $tolerance}]; set spans [expr {abs($y1) < $tolerance && abs($y2 - $height) < $tolerance}] }
            right { set touches [expr {abs($x2 - $width) < $tolerance}]; set spans [expr {abs($y1) < $tolerance && abs($y2 - $height) < $tolerance}] }
            bottom { set touches [expr {abs($y1) < $tolerance}]; set spans [expr {abs($x1) < $tolerance && abs($x2 - $width) < $tolerance}] }
            top { set touches [expr {abs($y2 - $height) < $tolerance}]; set spans [expr {abs($x1) < $tolerance && abs($x2 - $width) < $tolerance}] }
            default { return 0 }
        }
        if {$touches && (!$whole || $spans)} { return 1 }
    }
    return 0
}

array set opt {-datasheet doc/datasheet.rst -lef build/layout/haste_slicer.lef}
foreach {key value} $argv {
    if {![info exists opt($key)]} { fail "unknown option $key" }
    set opt($key) $value
}

set text [read_text $opt(-datasheet)]
lassign [section_table $opt(-datasheet) $text Pins] keys functions
foreach key {pin direction use} {
    if {$key ni $keys} { fail "$opt(-datasheet): the pin table has no column [string totitle $key]" }
}
lassign [section_table $opt(-datasheet) $text Physical] keys places
foreach key {pin edge metal} {
    if {$key ni $keys} { fail "$opt(-datasheet): the physical pin table has no column [string totitle $key]" }
}
lassign [read_lef $opt(-lef)] width height lef_pins

set sheet [dict create]
foreach row $functions {
    set name [dict get $row pin]
    if {$name eq "" || [dict get $row direction] eq "" || [dict get $row use] eq ""} {
        fail "$opt(-datasheet): pin table row '[dict values $row]' lacks a name, a direction or a use"
    }
    dict set sheet $name [list direction [string tolower [dict get $row direction]] use [string tolower [dict get $row use]]]
}
foreach row $places {
    set name [dict get $row pin]
    if {![dict exists $sheet $name]} { fail "$opt(-datasheet): $name has a place but no row in the pin table" }
    set edge [split [string map {" " ""} [string tolower [dict get $row edge]]] ,]
    if {![regexp {^[0-9]+$} [dict get $row metal]]} { fail "$opt(-datasheet): $name's metal '[dict get $row metal]' is no level" }
    dict set sheet $name side [lindex $edge 0]
    dict set sheet $name whole [expr {"whole" in [lrange $edge 1 end]}]
    dict set sheet $name layer met[dict get $row metal]
}

set misses {}
dict for {name wanted} $sheet {
    if {![dict exists $lef_pins $name]} {
        lappend misses "$name is in the datasheet but not in the LEF"
        continue
    }
    set pin [dict get $lef_pins $name]
    foreach key {direction use} {
        if {[dict get $pin $key] ne [dict get $wanted $key]} {
            lappend misses "$name $key is '[dict get $pin $key]' in the LEF and [dict get $wanted $key] in the datasheet"
        }
    }
    if {![dict exists $wanted side]} {
        lappend misses "$name has no place in the datasheet"
        continue
    }
    set rects [dict get $pin rects]
    set layers [lsort -unique [lmap rect $rects {lindex $rect 0}]]
    if {$layers ne [list [dict get $wanted layer]]} {
        lappend misses "$name is on '$layers' in the LEF and on [dict get $wanted layer] in the datasheet"
    }
    if {![on_edge $rects [dict get $wanted side] [dict get $wanted whole] $width $height]} {
        set along [expr {[dict get $wanted whole] ? "along the whole [dict get $wanted side] edge" : "on the [dict get $wanted side] edge"}]
        lappend misses "$name in the LEF is not $along"
    }
    puts "pin $name: [dict get $pin direction] [dict get $pin use] on [dict get $wanted layer], [dict get $wanted side] edge"
}
foreach name [dict keys $lef_pins] {
    if {![dict exists $sheet $name]} { lappend misses "$name is in the LEF but not in the datasheet" }
}

if {[llength $misses]} { fail "[join $misses "\n"]" }
puts "pins_agree = [dict size $sheet]"
