namespace eval dt {
    variable logicGenerator "scripts/logic_cases.tcl"
    variable logicRefs {-0.2 0.2 0.3 0.4 0.5}
    variable logicModes {search swap_refs swap_wires restart restart_done reset}
    variable logicEvents {
        keep up down code0 code15 crossed outside clip seen restart late_start repeat positive negative
    }
}

# PARAMETER SETS
# Every set starts from these values, close to the model at tt with an ideal comparator. A VGA is
# linear or a tanh that limits at its limit (V, differential), with gain G(0) = first and the
# adjacent ratios G(k+1)/G(k) given once for every step or as a list of fifteen.
set dt::logicDefaults {
    gain_per_chip 0.3516 leak_per_chip 1e-4 start_chips 0 swing_high 0.9 swing_low -0.9
    vos 0 residue 0 eta 0.98 shape tanh limit 0.4 first 0.30 ratios 1.30
    offset_a {0 0 0 0 0} offset_b {0 0 0 0 0}
}

set dt::logicSets {
    ratio_1p13 {
        about "every adjacent ratio 1.135, an even spread of G(15)/G(0) = 6.7"
        shape linear first 0.33 ratios 1.135
    }
    ratio_1p30 {
        about "every adjacent ratio 1.30, the budget, so the SAR alone ends at 0.308 V or more"
    }
    ratio_1p50 {
        about "every adjacent ratio 1.50, so the window moves up where the SAR ends below 0.3 V"
        ratios 1.50
    }
    ratio_1p66 {
        about "every adjacent ratio 1.66, just below 5/3, so a move up still lands below 0.5 V"
        shape linear leak_per_chip 0 ratios 1.66
    }
    ratio_1p70 {
        about "every adjacent ratio 1.70, just beyond 5/3"
        shape linear leak_per_chip 0 ratios 1.70
    }
    ratio_1p80 {
        about "every adjacent ratio 1.80, so a move up can land above 0.5 V with trim_ok high"
        shape linear leak_per_chip 0 ratios 1.80
    }
    ratio_2p00 {
        about "every adjacent ratio 2.0, a VGA limiting at 0.5 V"
        limit 0.5 ratios 2.0
    }
    ratio_step {
        about "adjacent ratios 1.12 with one step of 1.90 from code 7 to code 8"
        shape linear first 0.35
        ratios {1.12 1.12 1.12 1.12 1.12 1.12 1.12 1.90 1.12 1.12 1.12 1.12 1.12 1.12 1.12}
    }
    ends {
        about "a narrow gain range: too much gain at code 0 above 38 mV, too little at code 15 below 12 mV"
        shape linear first 0.60 ratios 1.045
    }
    clip_0p45 {
        about "integrator swing of +-0.45 V, so the trial codes above the result clip"
        swing_high 0.45 swing_low -0.45
    }
    clip_0p35 {
        about "integrator swing of +-0.35 V, below the SAR threshold, so the search ends at code 15"
        swing_high 0.35 swing_low -0.35
    }
    offsets {
        about "comparator offsets of a few mV, OTA offset, residue, leak, a slow start and eta per code"
        leak_per_chip 2e-4 start_chips 0.3 vos 0.8e-3 residue 4e-3
        eta {
            0.975 0.976 0.977 0.978 0.979 0.980 0.981 0.982
            0.983 0.984 0.985 0.984 0.983 0.982 0.981 0.980
        }
        offset_a {1.2e-3 -2.1e-3 0.8e-3 2.5e-3 -1.9e-3}
        offset_b {-1.5e-3 2.2e-3 -3.05e-3 1.1e-3 0.6e-3}
    }
    window_down {
        about "comparator a reads 0.4 V as 0.55 V, so the SAR can end above 0.5 V and the window moves down"
        shape linear offset_a {0 0 0 0.15 0}
    }
    sr1_ff_cold {
        about "integrator gain of ff_cold (1.31 of typical): at 37 mV the SAR ends at code 0 near 0.37 V"
        gain_per_chip 0.4606 shape linear first 0.35 ratios 1.125
    }
}

# CASE LIST
# Name, parameter set, mode, steps from, to and by in uV, restart frame and chip, and the events
# that the case must show. The reset case comes first, while dt_trim is still unknown from power-up.
set dt::logicCases {
    {reset ratio_1p30 reset 25000 25000 1000 0 0 {keep}}
    {ratio_1p13 ratio_1p13 search 10000 40000 1000 0 0 {keep positive negative}}
    {ratio_1p30 ratio_1p30 search 10000 40000 1000 0 0 {keep positive negative}}
    {ratio_1p50 ratio_1p50 search 10000 40000 1000 0 0 {keep up}}
    {ratio_1p66 ratio_1p66 search 10000 40000 500 0 0 {keep up}}
    {ratio_1p70 ratio_1p70 search 10000 40000 500 0 0 {keep up}}
    {ratio_1p80 ratio_1p80 search 10000 40000 500 0 0 {keep up outside}}
    {ratio_2p00 ratio_2p00 search 10000 40000 500 0 0 {keep up outside clip}}
    {ratio_step ratio_step search 10000 40000 500 0 0 {keep up outside}}
    {ends ends search 10000 40000 500 0 0 {keep code0 code15}}
    {clip_0p45 clip_0p45 search 10000 40000 1000 0 0 {keep clip}}
    {clip_0p35 clip_0p35 search 10000 40000 1000 0 0 {keep clip}}
    {offsets offsets search 10000 40000 1000 0 0 {keep positive negative}}
    {window_down window_down search 10000 40000 1000 0 0 {keep down}}
    {sr1_ff_cold sr1_ff_cold search 10000 40000 1000 0 0 {keep}}
    {sr1_swap_refs sr1_ff_cold swap_refs 10000 40000 1000 0 0 {crossed seen}}
    {sr1_swap_wires sr1_ff_cold swap_wires 10000 40000 1000 0 0 {crossed seen}}
    {ratio_1p50_swap_refs ratio_1p50 swap_refs 10000 40000 1000 0 0 {up crossed seen}}
    {ratio_1p50_swap_wires ratio_1p50 swap_wires 10000 40000 1000 0 0 {up crossed seen}}
    {restart_between ratio_1p50 restart 12000 38000 13000 2 129 {restart}}
    {restart_first ratio_1p50 restart 12000 38000 13000 1 64 {restart}}
    {restart_third ratio_1p50 restart 12000 38000 13000 3 40 {restart}}
    {restart_window ratio_1p50 restart 12000 38000 13000 5 40 {restart}}
    {restart_late ratio_1p50 restart 12000 38000 13000 3 128 {late_start}}
    {again_120 ratio_1p30 restart_done 12000 38000 13000 0 120 {repeat}}
    {again_127 ratio_1p30 restart_done 12000 38000 13000 0 127 {repeat}}
    {again_ff_cold_120 sr1_ff_cold restart_done 12000 38000 13000 0 120 {repeat}}
    {again_ff_cold_127 sr1_ff_cold restart_done 12000 38000 13000 0 127 {repeat}}
}

# COMPUTING PROCEDURES
proc dt::logic_positive {what value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$what '$value' is not a positive number"
    }
    return $value
}

proc dt::logic_gains {first ratios} {
    dt::logic_positive "first gain" $first
    if {[llength $ratios] == 1} {
        set ratios [lrepeat 15 $ratios]
    } elseif {[llength $ratios] != 15} {
        error "ratios: [llength $ratios] values, expected 1 or 15"
    }
    set gains [list $first]
    foreach ratio $ratios {
        dt::logic_positive ratio $ratio
        lappend gains [expr {[lindex $gains end] * $ratio}]
    }
    return $gains
}

# VGA input grid, -50 to 50 mV in 10 mV. It covers every step, and the model's table search
# runs about twice as fast as on the block runs' +-150 mV.
proc dt::logic_grid {} {
    set points {}
    for {set index -5} {$index <= 5} {incr index} {
        lappend points [expr {$index * 0.01}]
    }
    return $points
}

proc dt::logic_vga {shape gain limit input} {
    switch -- $shape {
        linear { return [expr {$gain * $input}] }
        tanh {
            dt::logic_positive limit $limit
            return [expr {$limit * tanh($gain * $input / $limit)}]
        }
        default { error "VGA shape '$shape' is not linear or tanh" }
    }
}

proc dt::logic_number {value} {
    set text [format %.10g $value]
    if {$text eq "-0"} { set text 0 }
    return $text
}

proc dt::logic_numbers {what values count} {
    if {[llength $values] != $count} {
        error "$what: [llength $values] values, expected $count"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "$what: '$value' is not a number"
        }
    }
    return [lmap value $values { dt::logic_number $value }]
}

# The text of one model parameter file.
proc dt::logic_params {name spec} {
    variable logicDefaults
    variable logicRefs
    variable logicGenerator
    foreach key [dict keys $spec] {
        if {$key ni [concat about [dict keys $logicDefaults]]} {
            error "set $name: unknown key '$key'"
        }
    }
    if {![dict exists $spec about]} {
        error "set $name: no about line"
    }
    set p [dict merge $logicDefaults $spec]
    foreach key {gain_per_chip swing_high} {
        dt::logic_positive "set $name: $key" [dict get $p $key]
    }
    foreach key {leak_per_chip start_chips vos residue swing_low} {
        if {![string is double -strict [dict get $p $key]]} {
            error "set $name: $key '[dict get $p $key]' is not a number"
        }
    }
    if {[dict get $p swing_low] >= 0 || [dict get $p leak_per_chip] < 0} {
        error "set $name: swing_low must be negative and leak_per_chip not negative"
    }
    if {[dict get $p start_chips] < 0 || [dict get $p start_chips] >= 1} {
        error "set $name: start_chips '[dict get $p start_chips]' is not from 0 to 1"
    }
    set eta [dict get $p eta]
    if {[llength $eta] == 1} { set eta [lrepeat 16 $eta] }
    set gains [dt::logic_gains [dict get $p first] [dict get $p ratios]]
    set grid [dt::logic_grid]

    set lines [list "# Written by $logicGenerator from its set $name."]
    lappend lines "# [dict get $p about]"
    foreach key {gain_per_chip leak_per_chip start_chips swing_high swing_low vos residue} {
        lappend lines "$key [dt::logic_number [dict get $p $key]]"
    }
    lappend lines "eta [join [dt::logic_numbers "set $name: eta" $eta 16]]"
    lappend lines "grid [llength $grid] [join [lmap value $grid { dt::logic_number $value }]]"
    for {set code 0} {$code < 16} {incr code} {
        set gain [lindex $gains $code]
        set row [lmap input $grid {
            dt::logic_number [dt::logic_vga [dict get $p shape] $gain [dict get $p limit] $input]
        }]
        lappend lines "table $code [join $row]"
    }
    lappend lines "thresholds [join $logicRefs]"
    foreach key {offset_a offset_b} {
        lappend lines "$key [join [dt::logic_numbers "set $name: $key" [dict get $p $key] 5]]"
    }
    return "[join $lines \n]\n"
}

# One line of the case list, checked against the modes and events the testbench knows.
proc dt::logic_case_line {case sets} {
    variable logicModes
    variable logicEvents
    if {[llength $case] != 9} {
        error "case '$case': [llength $case] fields, expected 9"
    }
    lassign $case name set mode from to by frame chip events
    if {![dict exists $sets $set]} {
        error "case $name: no parameter set '$set'"
    }
    if {$mode ni $logicModes} {
        error "case $name: mode '$mode' is not one of $logicModes"
    }
    foreach value [list $from $to $by $frame $chip] {
        if {![string is integer -strict $value] || $value < 0} {
            error "case $name: '$value' is not a whole number"
        }
    }
    if {$from < 10000 || $to > 40000 || $to < $from || $by < 1} {
        error "case $name: steps $from to $to uV by $by are outside 10 to 40 mV"
    }
    if {$mode eq "restart" && ($frame < 1 || $frame > 5 || $chip > 129)} {
        error "case $name: a restart needs a frame 1 to 5 and a chip 0 to 129"
    }
    if {$mode eq "restart_done" && ($frame != 0 || $chip > 129)} {
        error "case $name: a restart after a finished search needs frame 0 and a chip 0 to 129"
    }
    if {![llength $events]} {
        error "case $name: no events to show"
    }
    foreach event $events {
        if {$event ni $logicEvents} {
            error "case $name: unknown event '$event'"
        }
    }
    return "$name $set.params $mode $from $to $by $frame $chip [join $events ,]"
}

# Every parameter file and the case list, after the old ones are removed.
proc dt::logic_write {folder} {
    variable logicSets
    variable logicCases
    variable logicGenerator
    set lines [list "# Written by $logicGenerator from its case list." \
                   "# name params mode from_uv to_uv by_uv restart_frame restart_chip events"]
    foreach case $logicCases {
        if {[lindex $case 2] eq "reset" && $case ne [lindex $logicCases 0]} {
            error "case [lindex $case 0]: the reset case must come first"
        }
        lappend lines [dt::logic_case_line $case $logicSets]
    }
    set files [dict create cases.txt "[join $lines \n]\n"]
    dict for {name spec} $logicSets {
        dict set files $name.params [dt::logic_params $name $spec]
    }

    file mkdir $folder
    foreach old [glob -nocomplain -directory $folder *.params cases.txt] {
        file delete $old
    }
    dict for {name text} $files {
        set handle [open [file join $folder $name] w]
        puts -nonewline $handle $text
        close $handle
    }
    return [dict keys $files]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh scripts/logic_cases.tcl FOLDER"
        exit 2
    }
    if {[catch {dt::logic_write [lindex $argv 0]} written]} {
        puts stderr "logic_cases: $written"
        exit 1
    }
    puts "logic_cases: [llength $written] files in [lindex $argv 0]"
}
