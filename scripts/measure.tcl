namespace eval dt {}

# READING
# A finite number; Tcl's own test also takes nan, inf and an overflow such as 1e999.
proc dt::is_number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

proc dt::read_text {path {what file}} {
    if {![file readable $path]} {
        error "no $what $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# wrdata writes one block per analysis, each starting with a header line of vector names.
proc dt::read_blocks {path} {
    set text [dt::read_text $path "data file"]
    set blocks {}
    set block {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq ""} continue
        set words [regexp -all -inline {\S+} $line]
        if {![string is double -strict [lindex $words 0]]} {
            if {[llength $block]} { lappend blocks $block }
            set block {}
            continue
        }
        if {[llength $words] != 2} {
            error "$path:$lineNumber: expected two numbers, got '$line'"
        }
        foreach word $words {
            if {![dt::is_number $word]} {
                error "$path:$lineNumber: '$word' is not a number"
            }
        }
        lappend block $words
    }
    if {[llength $block]} { lappend blocks $block }
    if {![llength $blocks]} {
        error "$path holds no data"
    }
    return $blocks
}

# INTERPOLATION
proc dt::value_at {block x} {
    set previous {}
    foreach point $block {
        lassign $point xNow yNow
        if {$previous ne "" && (($xPrev <= $x && $x <= $xNow) || ($xNow <= $x && $x <= $xPrev))} {
            if {$xNow == $xPrev} { return $yNow }
            return [expr {$yPrev + ($yNow - $yPrev) * ($x - $xPrev) / ($xNow - $xPrev)}]
        }
        set previous $point
        lassign $point xPrev yPrev
    }
    error "x = $x lies outside the sweep"
}

# Incremental gain by a centred difference over +-halfWidth.
proc dt::slope_at {block x halfWidth} {
    set above [dt::value_at $block [expr {$x + $halfWidth}]]
    set below [dt::value_at $block [expr {$x - $halfWidth}]]
    return [expr {($above - $below) / (2.0 * $halfWidth)}]
}

# VGA FIGURES
# Linearity is the gain at zero over the incremental gain at +-edge, for every code and both signs.
proc dt::vga_figures {blocks {edge 0.1} {halfWidth 0.005}} {
    if {[llength $blocks] != 16} {
        error "expected 16 sweeps, one per code, found [llength $blocks]"
    }
    set gains {}
    set linMin Inf
    set linMax -Inf
    foreach block $blocks {
        set gain [dt::slope_at $block 0.0 $halfWidth]
        if {$gain <= 0} {
            error "gain at zero is $gain, not positive"
        }
        lappend gains $gain
        foreach x [list $edge [expr {-$edge}]] {
            set lin [expr {$gain / [dt::slope_at $block $x $halfWidth]}]
            set linMin [expr {min($linMin, $lin)}]
            set linMax [expr {max($linMax, $lin)}]
        }
    }
    set stepMin Inf
    set ratioMax -Inf
    for {set code 0} {$code < 15} {incr code} {
        set low [lindex $gains $code]
        set high [lindex $gains [expr {$code + 1}]]
        set stepMin [expr {min($stepMin, $high - $low)}]
        set ratioMax [expr {max($ratioMax, $high / $low)}]
    }
    return [dict create gains $gains gain_c0 [lindex $gains 0] gain_c15 [lindex $gains 15] \
        step_min $stepMin ratio_max $ratioMax lin_min $linMin lin_max $linMax]
}

# LOG FIGURES
# The value printed as "name = number" in an ngspice log; a missing or garbled value is an error.
proc dt::log_value {text name} {
    if {![regexp -line "^\\s*[string map {. \\.} $name]\\s*=\\s*(\\S+)" $text -> value]} {
        error "no value of $name in the log"
    }
    if {![dt::is_number $value]} {
        error "$name = '$value' is not a number"
    }
    return $value
}

# DRIFT
# Gain change at the cold and hot ends relative to 27 C, in percent.
proc dt::drift_percent {cold room hot} {
    foreach gain [list $cold $room $hot] {
        if {![string is double -strict $gain] || $gain <= 0} {
            error "gain '$gain' is not a positive number"
        }
    }
    return [dict create cold [expr {100.0 * ($cold / $room - 1)}] hot [expr {100.0 * ($hot / $room - 1)}]]
}
