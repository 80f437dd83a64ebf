namespace eval dt {}

# Figures of the multi-channel frames. Each frame is a dict of the sensors' signs (1, -1, or 0 for a
# silent sensor), each lane's output in volts and each lane's two decisions, a against +0.2 V and b
# against -0.2 V. A right-signed symbol is sign times output; a + symbol must set both decisions, a -
# symbol clear both, and a silent lane must fall between the thresholds (a low, b high).
proc dt::lane_figures {frames} {
    if {![llength $frames]} {
        error "no frame to read"
    }
    set symbols {}
    set signErrors 0
    set silentOutputs {}
    set silentErrors 0
    foreach frame $frames {
        foreach key {signs outs a b} {
            if {![dict exists $frame $key]} {
                error "frame has no '$key'"
            }
        }
        set lanes [llength [dict get $frame signs]]
        foreach key {outs a b} {
            if {[llength [dict get $frame $key]] != $lanes} {
                error "frame has [llength [dict get $frame $key]] '$key' for $lanes lanes"
            }
        }
        foreach sign [dict get $frame signs] out [dict get $frame outs] \
                a [dict get $frame a] b [dict get $frame b] {
            if {![string is double -strict $out]} {
                error "lane output '$out' is not a number"
            }
            if {$a ni {0 1} || $b ni {0 1}} {
                error "decisions '$a' and '$b' are not 0 or 1"
            }
            switch -- $sign {
                1 {
                    lappend symbols $out
                    incr signErrors [expr {(1 - $a) + (1 - $b)}]
                }
                -1 {
                    lappend symbols [expr {-$out}]
                    incr signErrors [expr {$a + $b}]
                }
                0 {
                    lappend silentOutputs [expr {abs($out)}]
                    incr silentErrors [expr {$a + (1 - $b)}]
                }
                default {
                    error "sign '$sign' is not 1, -1 or 0"
                }
            }
        }
    }
    if {![llength $symbols]} {
        error "no lane sends a symbol"
    }
    set figures [dict create sym_min_v [tcl::mathfunc::min {*}$symbols] sign_errors $signErrors]
    if {[llength $silentOutputs]} {
        dict set figures silent_abs_v [tcl::mathfunc::max {*}$silentOutputs]
        dict set figures silent_decisions $silentErrors
    }
    return $figures
}

# TRIM SEARCH
# dt_trim's rule, one symbol at a time: SAR symbol 1 to 4 decides bit 4 - symbol of the code from cmp_a
# against 0.4 V and sets the next bit; the window symbol moves the code one step from cmp_a against
# 0.5 V and cmp_b against 0.3 V. Returns the new code, and for the window also whether it holds.
proc dt::sar_step {code symbol cmpA} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "code '$code' is not 0 to 15"
    }
    if {$symbol ni {1 2 3 4}} {
        error "SAR symbol '$symbol' is not 1 to 4"
    }
    if {$cmpA ni {0 1}} {
        error "decision '$cmpA' is not 0 or 1"
    }
    set bit [expr {4 - $symbol}]
    if {$cmpA} {
        set code [expr {$code & ~(1 << $bit)}]
    }
    if {$bit > 0} {
        set code [expr {$code | (1 << ($bit - 1))}]
    }
    return $code
}

proc dt::window_step {code cmpA cmpB} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} {
        error "code '$code' is not 0 to 15"
    }
    if {$cmpA ni {0 1} || $cmpB ni {0 1}} {
        error "decisions '$cmpA' and '$cmpB' are not 0 or 1"
    }
    switch -- "$cmpA$cmpB" {
        11 { return [expr {$code == 0 ? [list 0 0] : [list [expr {$code - 1}] 1]}] }
        00 { return [expr {$code == 15 ? [list 15 0] : [list [expr {$code + 1}] 1]}] }
        10 { return [list $code 0] }
        01 { return [list $code 1] }
    }
}
