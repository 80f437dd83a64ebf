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

# SHIFTED CODES
# Lane codes of the multi-channel mode: the main M-sequence shifted cyclically by shift chips over its
# 127-chip period, with chip 127 at logic 0 as in the main code.
proc dt::shifted_code {shift} {
    if {![string is integer -strict $shift] || $shift < 0 || $shift > 126} {
        error "shift '$shift' is not a whole number of chips from 0 to 126"
    }
    set sequence [dt::msequence {7 3}]
    set chips {}
    for {set chip 0} {$chip < 127} {incr chip} {
        lappend chips [lindex $sequence [expr {($chip + $shift) % 127}]]
    }
    return [concat $chips 0]
}

# A code as the VGA passes it one chip late: chip 127 of the frame before is logic 0 in every code.
proc dt::delayed {chips} {
    return [concat 0 [lrange $chips 0 end-1]]
}

# The product of two shifts in the +-1 sense is a third shift of the same M-sequence.
proc dt::product_shift {first second} {
    foreach shift [list $first $second] {
        if {![string is integer -strict $shift] || $shift < 0 || $shift > 126} {
            error "shift '$shift' is not a whole number of chips from 0 to 126"
        }
    }
    set sequence [dt::msequence {7 3}]
    set product {}
    for {set chip 0} {$chip < 127} {incr chip} {
        lappend product [expr {[lindex $sequence [expr {($chip + $first) % 127}]]
            ^ [lindex $sequence [expr {($chip + $second) % 127}]]}]
    }
    for {set shift 0} {$shift < 127} {incr shift} {
        if {[concat [lrange $sequence $shift end] [lrange $sequence 0 [expr {$shift - 1}]]] eq $product} {
            return $shift
        }
    }
    error "product of shifts $first and $second is no shift of the sequence"
}

# The three rules a set of shifts must keep on one sense line. Returns the rules it breaks, each as a
# sentence; an empty list keeps them all.
proc dt::shift_set_faults {shifts} {
    if {![llength $shifts]} {
        error "empty set of shifts"
    }
    foreach shift $shifts {
        if {![string is integer -strict $shift] || $shift < 0 || $shift > 126} {
            error "shift '$shift' is not a whole number of chips from 0 to 126"
        }
    }
    if {[llength [lsort -unique -integer $shifts]] != [llength $shifts]} {
        error "shifts '$shifts' repeat a shift"
    }
    set faults {}
    set count [llength $shifts]
    set products {}
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $shifts $i]
            set b [lindex $shifts $j]
            set distance [expr {abs($a - $b)}]
            set distance [expr {min($distance, 127 - $distance)}]
            if {$distance <= 2} {
                lappend faults "shifts $a and $b lie within 2 chips"
            }
            set product [dt::product_shift $a $b]
            if {$product in $shifts} {
                lappend faults "shifts $a and $b give $product, a shift of the set"
            }
            if {[dict exists $products $product]} {
                lappend faults "shifts $a and $b give $product, as [dict get $products $product] do"
            } else {
                dict set products $product "$a and $b"
            }
        }
    }
    return $faults
}

# Lane codes of a set that keeps the rules; any other set is refused.
proc dt::lane_codes {shifts} {
    set faults [dt::shift_set_faults $shifts]
    if {[llength $faults]} {
        error "shift set {$shifts} breaks the code rules: [join $faults {; }]"
    }
    set codes {}
    foreach shift $shifts {
        lappend codes [dt::shifted_code $shift]
    }
    return $codes
}
