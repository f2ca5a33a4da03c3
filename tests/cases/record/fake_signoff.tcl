# stands in for "signoff sim" in the tests of runs/: writes the run folders and prints the lines
# of a case file, FAKE_SIGNOFF_CASE, so that the recorded-run scripts can be run in seconds

namespace eval fake {
    variable figures {}
    variable rows {}
    variable lines {}
    variable views {bias extracted rectifier extracted shaper extracted slicer extracted threshold extracted}
}
source $env(FAKE_SIGNOFF_CASE)

lassign $argv command config
if {$command ne "sim"} { puts stderr "fake signoff: only sim"; exit 2 }
set benches {}
set corners typical
set samples 0
set out build/signoff
for {set i 2} {$i < [llength $argv]} {incr i} {
    set word [lindex $argv $i]
    switch -- $word {
        --corner { set corners [split [lindex $argv [incr i]] ,] }
        --samples { set samples [lindex $argv [incr i]] }
        -j { incr i }
        --out { set out [lindex $argv [incr i]] }
        default { lappend benches $word }
    }
}
# signoff sim takes no single sample
if {$samples == 1} { puts "SIGNOFF at ERROR: --at takes NAME=VALUES, and --samples 0, or 2 or more"; exit 2 }
set calls [open [file join [file dirname $env(FAKE_SIGNOFF_CASE)] calls.log] a]
puts $calls [join $argv " "]
close $calls

# netlists as signoff writes them
file mkdir [file join $out netlists]
foreach {cell view} $fake::views {
    set name [expr {$view eq "schematic" ? "$cell.schematic.spice" : "$cell.spice"}]
    set file [open [file join $out netlists $name] w]
    puts $file [expr {$view eq "schematic" ? "* $cell" : "* $cell extracted by Magic"}]
    close $file
}

proc folder_figures {bench corner seed} {
    foreach key [list "$bench $corner $seed" "$bench * $seed" "$bench $corner *" "$bench * *"] {
        if {[dict exists $fake::figures $key]} { return [dict get $fake::figures $key] }
    }
    return ""
}

set missed 0
set judged [dict create]
foreach bench $benches {
    foreach corner $corners {
        # under mismatch the nominal run is made only for a bench with rows of its own
        set folders {}
        if {!$samples || [dict exists $fake::rows $bench] || [dict exists $fake::rows "$bench $corner"]} { set folders [list nominal $corner] }
        for {set seed 1} {$seed <= $samples} {incr seed} { lappend folders $seed ${corner}_sample_$seed }
        foreach {seed name} $folders {
            set values [folder_figures $bench $corner $seed]
            if {$values eq ""} continue
            set folder [file join $out spec $bench $name]
            file mkdir $folder
            set file [open [file join $folder post.log] w]
            dict for {key value} $values { puts $file "$key = $value" }
            close $file
            set file [open [file join $folder run.log] w]
            puts $file "Total analysis time (seconds) = 300.5"
            close $file
            set pairs [lmap {key value} $values { string cat $key = $value }]
            puts "$bench $corner[expr {$seed eq "nominal" ? "" : " sample $seed"}]: [join $pairs {, }]"
        }
        foreach key [list "$bench $corner" $bench] {
            if {![dict exists $fake::rows $key]} continue
            foreach row [dict get $fake::rows $key] {
                lassign $row name status text
                if {[dict exists $judged $name] && ![string match "row $name, met*" [dict get $judged $name]]} continue
                dict set judged $name "row $name, $status: $text at $corner"
                if {![string match met* $status]} { set missed 1 }
            }
            break
        }
    }
}

# one line a row, at its worst corner, as signoff prints it
dict for {name line} $judged { puts $line }
foreach line $fake::lines { puts $line }
puts "Not a sign-off. Configured netlists; runs in [file join $out spec]"
exit $missed
