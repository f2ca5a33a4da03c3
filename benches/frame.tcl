# frame definition shared by the deck generator and the frame measurement

namespace eval frame {
    variable preamble 20
}

# prbs7, x^7 + x^6 + 1, from the all-ones state; the first bit is 0
proc frame::prbs7 {count} {
    set state 0x7f
    set bits {}
    for {set i 0} {$i < $count} {incr i} {
        set bit [expr {(($state >> 6) ^ ($state >> 5)) & 1}]
        set state [expr {(($state << 1) | $bit) & 0x7f}]
        lappend bits $bit
    }
    return $bits
}

# manchester, 1 as 10 and 0 as 01
proc frame::manchester {bits} {
    set chips {}
    foreach bit $bits {
        if {$bit} { lappend chips 1 0 } else { lappend chips 0 1 }
    }
    return $chips
}

# every chip of a frame: preamble, then the counted chips
proc frame::chips {counted} {
    variable preamble
    set chips {}
    for {set i 0} {$i < $preamble} {incr i} {
        lappend chips [expr {$i % 2 == 0}]
    }
    return [concat $chips [frame::manchester [frame::prbs7 [expr {$counted / 2}]]]]
}
