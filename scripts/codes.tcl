namespace eval dt {}

# Fibonacci register of seven stages, seeded with all ones, output taken from stage 7. The feedback is
# the XOR of the stages named by the polynomial's exponents (x^7 + x^3 + 1 gives {7 3}).
proc dt::msequence {exponents {length 127}} {
    foreach exponent $exponents {
        if {![string is integer -strict $exponent] || $exponent < 1 || $exponent > 7} {
            error "exponent '$exponent' is not a stage from 1 to 7"
        }
    }
    if {![llength $exponents] || [lindex [lsort -integer -decreasing $exponents] 0] != 7} {
        error "a 7-stage register needs the exponent 7, got '$exponents'"
    }
    set stages {1 1 1 1 1 1 1}
    set chips {}
    for {set chip 0} {$chip < $length} {incr chip} {
        lappend chips [lindex $stages 6]
        set feedback 0
        foreach exponent $exponents {
            set feedback [expr {$feedback ^ [lindex $stages [expr {$exponent - 1}]]}]
        }
        set stages [linsert [lrange $stages 0 5] 0 $feedback]
    }
    return $chips
}

# The channel's two codes: the M-sequence and chip 127 as logic 0.
proc dt::code {name} {
    switch -- $name {
        main    { set exponents {7 3} }
        partner { set exponents {7 3 2 1} }
        default { error "unknown code '$name' (main or partner)" }
    }
    return [concat [dt::msequence $exponents] 0]
}

# Correlation of two chip lists in the +-1 sense, aligned and shifted cyclically by shift.
proc dt::correlate {first second {shift 0}} {
    set length [llength $first]
    if {$length != [llength $second] || !$length} {
        error "codes of unequal or zero length: $length and [llength $second]"
    }
    set sum 0
    for {set chip 0} {$chip < $length} {incr chip} {
        set a [lindex $first $chip]
        set b [lindex $second [expr {($chip + $shift) % $length}]]
        if {$a ni {0 1} || $b ni {0 1}} {
            error "chip $chip is not 0 or 1"
        }
        incr sum [expr {$a == $b ? 1 : -1}]
    }
    return $sum
}
