source [file join [file dirname [info script]] measure.tcl]

# MODEL PARAMETERS FROM BLOCK RUNS

# The VGA tables of the given codes: one wrdata block a code, all on the same rising input grid.
proc dt::model_tables {blocks {codes {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15}}} {
    if {[llength $blocks] != [llength $codes]} {
        error "expected [llength $codes] VGA sweeps, one per code, found [llength $blocks]"
    }
    set grid {}
    foreach point [lindex $blocks 0] { lappend grid [lindex $point 0] }
    for {set index 1} {$index < [llength $grid]} {incr index} {
        if {[lindex $grid $index] <= [lindex $grid [expr {$index - 1}]]} {
            error "VGA grid does not rise at point $index"
        }
    }
    set tables [dict create]
    foreach block $blocks code $codes {
        set inputs {}
        set outputs {}
        foreach point $block {
            lappend inputs [lindex $point 0]
            lappend outputs [lindex $point 1]
        }
        if {$inputs ne $grid} {
            error "VGA sweep of code $code has another grid"
        }
        dict set tables $code $outputs
    }
    return [dict create grid $grid tables $tables]
}

# Integration per chip, leak per chip and the start-up delay in chips, from a constant input read after n,
# 2n and 4n chips with the offset removed. Per chip v <- v (1 - leak) + gain u, started d chips late, so
# v(k) = (gain u / leak) (1 - q^(k - d)) with q = 1 - leak, and the later difference over the earlier one
# is q^n (1 + q^n). A ramp that steepens as it grows reads as a negative leak.
proc dt::integrator_rates {input n v1 v2 v4} {
    foreach value [list $input $n $v1 $v2 $v4] {
        if {![dt::is_number $value]} {
            error "integrator reading '$value' is not a number"
        }
    }
    if {![string is integer -strict $n] || $n < 4} {
        error "integrator readings need a base of at least 4 chips, not '$n'"
    }
    if {$input == 0 || $v1 / $input <= 0 || $v2 / $input <= 1.5 * $v1 / $input
            || $v4 / $input <= 1.5 * $v2 / $input} {
        error "integrator readings $v1, $v2 and $v4 do not follow the input $input"
    }
    set early [expr {double($v2) - $v1}]
    set late [expr {double($v4) - $v2}]
    set ratio [expr {$late / $early}]
    if {$ratio < 1.9 || $ratio > 2.1} {
        error "integrator readings give a ratio $ratio of the later to the earlier half, not a ramp with a leak"
    }
    if {$ratio == 2.0} {
        set gain [expr {$late / (2.0 * $n * $input)}]
        return [dict create gain $gain leak 0.0 start [expr {4 * $n - $v4 / ($gain * $input)}]]
    }
    set qn [expr {(sqrt(1 + 4 * $ratio) - 1) / 2}]
    set q [expr {pow($qn, 1.0 / $n)}]
    set leak [expr {1 - $q}]
    set q2n [expr {$qn * $qn}]
    set late_share [expr {$q2n * (1 - $q2n)}]
    set delay_factor [expr {$late / ($q2n * ($v4 * (1 - $q2n) + $late * $q2n))}]
    set start [expr {-log($delay_factor) / log($q)}]
    set gain [expr {$leak * $late / ($delay_factor * $late_share * $input)}]
    return [dict create gain $gain leak $leak start $start]
}

# eta of every code, linear in the code between the codes measured.
proc dt::eta_per_code {measured} {
    set codes [lsort -integer [dict keys $measured]]
    if {[llength $codes] < 2 || [lindex $codes 0] != 0 || [lindex $codes end] != 15} {
        error "eta needs codes 0 and 15 at least, got '$codes'"
    }
    dict for {code value} $measured {
        if {![dt::is_number $value] || $value <= 0.5 || $value > 1.05} {
            error "eta '$value' at code $code is not a settling factor"
        }
    }
    set values {}
    for {set code 0} {$code < 16} {incr code} {
        for {set index 0} {[lindex $codes [expr {$index + 1}]] < $code} {incr index} {}
        set low [lindex $codes $index]
        set high [lindex $codes [expr {$index + 1}]]
        set fraction [expr {double($code - $low) / ($high - $low)}]
        lappend values [expr {[dict get $measured $low] + $fraction * ([dict get $measured $high] - [dict get $measured $low])}]
    }
    return $values
}

# The model's parameter file. Numbers are checked here so that the model never reads a garbled file.
proc dt::write_model_params {path comments parameters} {
    set scalars {gain_per_chip leak_per_chip start_chips swing_high swing_low vos residue}
    foreach name [concat $scalars eta grid tables thresholds offset_a offset_b] {
        if {![dict exists $parameters $name]} {
            error "model parameter $name is missing"
        }
        foreach value [join [dict get $parameters $name]] {
            if {![dt::is_number $value]} {
                error "model parameter $name holds '$value'"
            }
        }
    }
    set handle [open $path w]
    foreach line $comments { puts $handle "# $line" }
    foreach name $scalars { puts $handle [format "%-14s %.6e" $name [dict get $parameters $name]] }
    puts $handle "eta [join [lmap value [dict get $parameters eta] {format %.5f $value}]]"
    foreach name {thresholds offset_a offset_b} {
        puts $handle "$name [join [lmap value [dict get $parameters $name] {format %.6f $value}]]"
    }
    set grid [dict get $parameters grid]
    puts $handle "grid [llength $grid] [join [lmap value $grid {format %.5f $value}]]"
    dict for {code table} [dict get $parameters tables] {
        if {![string is integer -strict $code] || $code < 0 || $code > 15} {
            error "VGA table of code '$code'"
        }
        if {[llength $table] != [llength $grid]} {
            error "VGA table of code $code has [llength $table] points for a grid of [llength $grid]"
        }
        puts $handle "table $code [join [lmap value $table {format %.6e $value}]]"
    }
    close $handle
}

# SWEEP RESULTS
# Rows of "step_mv code out_v symbols trim_ok" under one header line.
proc dt::read_sweep {path} {
    set rows {}
    set lineNumber 0
    foreach line [split [dt::read_text $path "sweep file"] \n] {
        incr lineNumber
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5} {
            error "$path:$lineNumber: expected five fields, got '$line'"
        }
        foreach word $words {
            if {![dt::is_number $word]} {
                error "$path:$lineNumber: '$word' is not a number"
            }
        }
        lappend rows $words
    }
    if {![llength $rows]} {
        error "$path holds no steps"
    }
    return $rows
}

# Least and largest settled output, most symbols, and the step at which each occurs.
proc dt::sweep_figures {rows} {
    set first [lindex $rows 0]
    set low $first
    set high $first
    set slow $first
    set failed 0
    foreach row $rows {
        lassign $row step code out symbols ok
        if {$out < [lindex $low 2]} { set low $row }
        if {$out > [lindex $high 2]} { set high $row }
        if {$symbols > [lindex $slow 3]} { set slow $row }
        if {!$ok} { incr failed }
    }
    return [dict create out_min_v [lindex $low 2] step_out_min_mv [lindex $low 0] \
        out_max_v [lindex $high 2] step_out_max_mv [lindex $high 0] \
        symbols_max [lindex $slow 3] step_symbols_max_mv [lindex $slow 0] failed_trims $failed]
}

# FRAME BENCH
# The model, dt_trim and the frame bench in one Icarus image. A failed compile is an error.
proc dt::compile_model_bench {root image} {
    exec iverilog -g2012 -Wall -I [file join $root tb] -s dt_model_tb -o $image \
        [file join $root model dt_ana_model.sv] [file join $root rtl dt_trim.sv] \
        [file join $root tb dt_model_tb.sv] 2>@1
}

# READING A PARAMETER FILE
# Scalars as values, lists as lists, tables under "table CODE".
proc dt::read_model_params {path} {
    set parameters [dict create]
    set lineNumber 0
    foreach line [split [dt::read_text $path "parameter file"] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        set values [lassign [regexp -all -inline {\S+} $line] key]
        foreach value $values {
            if {![dt::is_number $value]} {
                error "$path:$lineNumber: '$value' is not a number"
            }
        }
        switch -- $key {
            gain_per_chip - leak_per_chip - start_chips - swing_high - swing_low - vos - residue {
                if {[llength $values] != 1} {
                    error "$path:$lineNumber: $key takes one value"
                }
                dict set parameters $key [lindex $values 0]
            }
            eta - thresholds - offset_a - offset_b {
                dict set parameters $key $values
            }
            grid {
                set values [lassign $values count]
                if {$count != [llength $values]} {
                    error "$path:$lineNumber: grid of $count points holds [llength $values]"
                }
                dict set parameters grid $values
            }
            table {
                dict set parameters tables [lindex $values 0] [lrange $values 1 end]
            }
            default {
                error "$path:$lineNumber: unknown key '$key'"
            }
        }
    }
    foreach key {gain_per_chip leak_per_chip start_chips swing_high swing_low vos residue eta grid tables} {
        if {![dict exists $parameters $key]} {
            error "$path lacks $key"
        }
    }
    return $parameters
}

# STEP ARGUMENT
# A sensor step as make trim takes it (25m, 25mV, 25.5m or 0.025), in whole microvolts from 10 to 40 mV.
proc dt::parse_step {text} {
    if {![regexp {^\s*([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\s*(m|mV|u|uV|V)?\s*$} $text -> number unit]} {
        error "step '$text' is not a voltage such as 25m"
    }
    switch -- $unit {
        m - mV { set volts [expr {$number * 1e-3}] }
        u - uV { set volts [expr {$number * 1e-6}] }
        default { set volts [expr {double($number)}] }
    }
    set microvolts [expr {round($volts * 1e6)}]
    if {$microvolts < 10000 || $microvolts > 40000} {
        error "step '$text' lies outside 10 to 40 mV"
    }
    return $microvolts
}
