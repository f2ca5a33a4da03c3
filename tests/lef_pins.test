# the datasheet's pin tables against a LEF: a made-up macro written for these tests, each
# failing case a copy of its LEF or datasheet with one thing spoiled, then the built macro

set pin_cases [file join $root tests cases lef_pins]
set pin_work [file join $root build tests lef_pins]
file delete -force $pin_work
file mkdir $pin_work

proc lef_pins {datasheet lef} {
    set command [list [info nameofexecutable] [file join $::root tools lef_pins.tcl] -datasheet $datasheet -lef $lef]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# a copy of a case file with its edits, pairs of exact strings with \n for a line end
proc spoiled {file name edits} {
    set channel [open [file join $::pin_cases $file]]
    set text [read $channel]
    close $channel
    foreach {from to} [subst -nocommands -novariables $edits] {
        if {[string first $from $text] < 0} { error "$file has no '$from'" }
        set text [string map [list $from $to] $text]
    }
    set path [file join $::pin_work $name[file extension $file]]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set datasheet [file join $pin_cases datasheet.rst]
set lef [file join $pin_cases alpha.lef]

lassign [lef_pins $datasheet $lef] code output
report lef_pins_known_answer [expr {!$code && [string match "*pins_agree = 6*" $output]
    && [string match "*pin vss: inout ground on met5, bottom edge*" $output]}] $output

# each spoiled case must fail and name what disagrees
foreach {name file edits wanted} {
    direction_swapped alpha.lef {"DIRECTION OUTPUT" "DIRECTION INPUT"} "*dout direction is 'input'*"
    uses_swapped alpha.lef {"USE POWER" "USE X" "USE GROUND" "USE POWER" "USE X" "USE GROUND"} "*vdd use is 'ground'*vss use is 'power'*"
    no_use alpha.lef {"    USE ANALOG ;\n    PORT\n      LAYER met3" "    PORT\n      LAYER met3"} "*rfin use is ''*"
    pin_missing alpha.lef {"  PIN lp\n" "  PIN lq\n" "  END lp\n" "  END lq\n"} "*lp is in the datasheet but not in the LEF*"
    strap_short alpha.lef {"RECT 0.000 0.000 20.000 1.000" "RECT 8.000 0.000 20.000 1.000"} "*vss in the LEF is not along the whole bottom edge*"
    off_edge alpha.lef {"RECT 0.000 7.850 4.000 8.150" "RECT 0.500 7.850 4.000 8.150"} "*dout in the LEF is not on the left edge*"
    wrong_metal alpha.lef {"LAYER met4 ;\n        RECT 0.000 5.850" "LAYER met3 ;\n        RECT 0.000 5.850"} "*iref is on 'met3' in the LEF*"
    garbled_lef alpha.lef {"  END dout\n" ""} "*ends inside pin dout*"
    garbled_rect alpha.lef {"RECT 0.000 3.700 2.000 4.300" "RECT 0.000 3.700 2.000"} "*not four numbers*"
    sheet_direction datasheet.rst {"dout    output" "dout    input "} "*dout direction is 'output' in the LEF and input*"
    sheet_no_use datasheet.rst {"Use   " "Kind  "} "*no column Use*"
    sheet_no_place datasheet.rst {"lp      bottom            3      x = 12.0\n" ""} "*lp has no place*"
    sheet_garbled datasheet.rst {"======  =========  ======  ====================================\n\n" "\n"} "*no whole table*"
} {
    set path [spoiled $file $name $edits]
    if {$file eq "alpha.lef"} {
        lassign [lef_pins $datasheet $path] code output
    } else {
        lassign [lef_pins $path $lef] code output
    }
    report lef_pins_${name}_fails [expr {$code != 0 && ![string match "*pins_agree*" $output] && [string match $wanted $output]}] $output
}

lassign [lef_pins $datasheet [file join $pin_work no_such.lef]] code output
report lef_pins_missing_lef_fails [expr {$code != 0 && [string match "*cannot read*" $output]}] $output
lassign [lef_pins [file join $pin_work no_such.rst] $lef] code output
report lef_pins_missing_datasheet_fails [expr {$code != 0 && [string match "*cannot read*" $output]}] $output

# the datasheet against the macro's LEF, built afresh from today's layout scripts
if {[catch {exec make -C $root -s layout 2>@1} output]} {
    report lef_pins_macro 0 "make layout failed: [string range $output end-2000 end]"
} else {
    lassign [lef_pins [file join $root doc datasheet.rst] [file join $root build layout haste_slicer.lef]] code output
    report lef_pins_macro [expr {!$code && [string match "*pins_agree = 6*" $output]}] $output
}
