#!/usr/bin/env tclsh
# top-level wire loads of the macro from extracted netlists: each net between the blocks carries
# the macro's capacitance on it less what the blocks' own extractions put on their ports.
# prints the loads, the coupling between the output nets and the envelope nets, and every
# coupling into the slicer's inputs, and with -write FILE writes the deck include

proc fail {message} {
    puts stderr "wire_caps: $message"
    exit 1
}

proc add {name key value} {
    upvar $name table
    dict set table $key [expr {([dict exists $table $key] ? [dict get $table $key] : 0.0) + $value}]
}

# capacitance on each net of a flat extracted subcircuit, and between each pair of nets
proc read_caps {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set text [read $in]
    close $in
    set totals [dict create]
    set pairs [dict create]
    set ports ""
    set line_number 0
    foreach line [split [string map {"\n+" " "} $text] \n] {
        incr line_number
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            if {$ports ne ""} { fail "$path holds more than one subcircuit" }
            set ports [lrange $words 2 end]
            continue
        }
        if {![string match c* $first]} continue
        if {[llength $words] != 4} { fail "$path:$line_number: a capacitor needs two nets and a value" }
        lassign $words - a b value
        if {![string is double -strict $value] || $value < 0} { fail "$path:$line_number: '$value' is no capacitance" }
        foreach net [list $a $b] { add totals $net $value }
        add pairs [join [lsort [list $a $b]] " "] $value
    }
    if {$ports eq ""} { fail "$path holds no subcircuit" }
    return [list $ports $totals $pairs]
}

# instances of the top level: {name ports cell}
proc read_top {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set in [open $path r]
    set instances {}
    set top_ports ""
    while {[gets $in line] >= 0} {
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[string tolower [lindex $words 0]] eq ".subckt"} { set top_ports [lrange $words 2 end]; continue }
        if {[string match x* [string tolower [lindex $words 0]]]} {
            lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
        }
    }
    close $in
    if {![llength $instances]} { fail "$path has no instances" }
    return [list $top_ports $instances]
}

proc femtofarads {value} { return [format %.2f [expr {$value * 1e15}]] }

array set opt {-top cells/haste_slicer.spice -extracted build/extracted -write "" -ground vss -victims "env thr" -least 0.01}
foreach {key value} $argv {
    if {![info exists opt($key)]} { fail "unknown option $key" }
    set opt($key) $value
}

lassign [read_top $opt(-top)] top_ports instances
lassign [read_caps [file join $opt(-extracted) haste_slicer.spice]] macro_ports macro_totals macro_pairs

# what each block puts on the nets it is wired to
set block_caps [dict create]
set block_pairs [dict create]
set nets {}
foreach instance $instances {
    lassign $instance name wired cell
    lassign [read_caps [file join $opt(-extracted) $cell.spice]] ports totals pairs
    dict set block_pairs $name $pairs
    if {[llength $ports] != [llength $wired]} { fail "$name has [llength $wired] nets but $cell has [llength $ports] ports" }
    foreach port $ports net $wired {
        if {$net ni $nets} { lappend nets $net }
        set value [expr {[dict exists $totals $port] ? [dict get $totals $port] : 0.0}]
        add block_caps $net $value
    }
}

# nets between blocks, not the supplies
set loads {}
foreach net $nets {
    if {$net in {vdd vss}} continue
    if {![dict exists $macro_totals $net]} { fail "the macro's extraction has no net $net" }
    set wire [expr {[dict get $macro_totals $net] - [dict get $block_caps $net]}]
    if {$wire < -1e-18} { fail "net $net carries less in the macro ([femtofarads [dict get $macro_totals $net]] fF) than in its blocks" }
    lappend loads $net [expr {max($wire, 0.0)}]
    puts "wire_$net = [femtofarads [expr {max($wire, 0.0)}]] fF"
}

# coupling between the output nets and the envelope nets
foreach victim {env thr} {
    foreach aggressor {sout dout} {
        set key [join [lsort [list $victim $aggressor]] " "]
        set value [expr {[dict exists $macro_pairs $key] ? [dict get $macro_pairs $key] : 0.0}]
            puts "coupling_${aggressor}_$victim = [format %.3f [expr {$value * 1e15}]] fF"
    }
}

# every coupling into each victim, with the part that lies inside the blocks: between two of a
# block's ports, or between a port and one of its inner nets, which the macro's extraction names
# after the instance (xslc_o1). nets that Magic left unnamed cannot be traced to a block
proc pair_value {pairs a b} {
    set key [join [lsort [list $a $b]] " "]
    return [expr {[dict exists $pairs $key] ? [dict get $pairs $key] : 0.0}]
}

proc inside_blocks {victim aggressor} {
    set sum 0.0
    foreach instance $::instances {
        lassign $instance name wired cell
        set pairs [dict get $::block_pairs $name]
        set ports [lindex [read_caps [file join $::opt(-extracted) $cell.spice]] 0]
        set inner ""
        if {[string match -nocase "${name}_*" $aggressor]} { set inner [string range $aggressor [string length $name]+1 end] }
        foreach port $ports net $wired {
            if {$net ne $victim} continue
            if {$inner ne ""} {
                set sum [expr {$sum + [pair_value $pairs $port $inner]}]
            } else {
                foreach other $ports other_net $wired {
                    if {$other_net eq $aggressor} { set sum [expr {$sum + [pair_value $pairs $port $other]}] }
                }
            }
        }
    }
    return $sum
}

puts "couplings into [join $opt(-victims) { and }] (fF): victim aggressor macro blocks top_level"
foreach victim $opt(-victims) {
    if {![dict exists $macro_totals $victim]} { fail "the macro's extraction has no net $victim" }
    set couplings {}
    dict for {key value} $macro_pairs {
        lassign $key a b
        if {$a eq $b} continue
        if {$a eq $victim} { lappend couplings [list $b $value] } elseif {$b eq $victim} { lappend couplings [list $a $value] }
    }
    set rest 0.0
    set rest_count 0
    foreach coupling [lsort -real -decreasing -index 1 $couplings] {
        lassign $coupling aggressor value
        if {$value * 1e15 < $opt(-least)} {
            set rest [expr {$rest + $value}]
            incr rest_count
            continue
        }
        if {[string match "net_*" $aggressor]} {
            puts [format "%s %s %.3f - -" $victim $aggressor [expr {$value * 1e15}]]
            continue
        }
        set blocks [inside_blocks $victim $aggressor]
        puts [format "%s %s %.3f %.3f %.3f" $victim $aggressor [expr {$value * 1e15}] [expr {$blocks * 1e15}] [expr {($value - $blocks) * 1e15}]]
    }
    puts [format "%s rest_of_%d %.3f - -" $victim $rest_count [expr {$rest * 1e15}]]
}

if {$opt(-write) ne ""} {
    set out [open $opt(-write) w]
    puts $out "* top-level wire loads of the macro, on the nets between its blocks; the blocks' own"
    puts $out "* wiring comes with their extracted layouts"
    puts $out "* generated by tools/wire_caps.tcl from signoff's extraction of the assembled macro"
    puts $out "* (make wire-caps), as the macro's capacitance on each net less its blocks' own"
    puts $out ""
    foreach {net value} $loads {
        set node [expr {$net in $top_ports ? $net : "xdut.$net"}]
        puts $out "cw_$net $node 0 [femtofarads $value]f"
    }
    close $out
}
