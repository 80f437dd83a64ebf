source [file join [file dirname [info script]] measure.tcl]

# SAMPLE RUNS
# signoff sim leaves one folder a sample, spec/BENCH/CORNER_sample_N, each with its deck and log.
proc dt::sample_runs {folder bench {corner tt}} {
    set runs {}
    foreach path [glob -nocomplain -type d -directory [file join $folder spec $bench] ${corner}_sample_*] {
        if {![regexp {_sample_([0-9]+)$} $path -> sample]} {
            error "run folder $path has no sample number"
        }
        dict set runs [scan $sample %d] $path
    }
    if {![dict size $runs]} {
        error "no sample runs of $bench at $corner in $folder"
    }
    set ordered {}
    for {set sample 1} {$sample <= [dict size $runs]} {incr sample} {
        if {![dict exists $runs $sample]} {
            error "sample $sample of $bench is missing in $folder"
        }
        lappend ordered [dict get $runs $sample]
    }
    return $ordered
}

# The seed that signoff wrote into the run's deck, or into a command bench's header.
proc dt::run_seed {run} {
    set path [file join $run run.sp]
    if {![file exists $path]} {
        set path [file join $run header.spice]
    }
    set deck [dt::read_text $path]
    if {![regexp -line {^\.option\s+seed\s*=\s*([0-9]+)} $deck -> seed]} {
        error "no seed in $path"
    }
    return $seed
}

# Figures of one run, read from its log (a command bench's own log) in the order asked.
proc dt::run_figures {run names} {
    set path [file join $run run.log]
    if {![file exists $path]} {
        set path [file join $run command.log]
    }
    set text [dt::read_text $path]
    set values {}
    foreach name $names {
        if {[catch {dt::log_value $text $name} value]} {
            error "$path: $value"
        }
        lappend values $value
    }
    return $values
}

# SPREAD
# rms about zero and the value of largest magnitude with its index. Of equal magnitudes the first wins.
proc dt::spread {values} {
    if {![llength $values]} {
        error "no values to spread"
    }
    set sum 0.0
    set worst {}
    set index 0
    foreach value $values {
        if {![dt::is_number $value]} {
            error "'$value' is not a number"
        }
        set sum [expr {$sum + $value * $value}]
        if {$worst eq "" || abs($value) > abs($worst)} {
            set worst $value
            set worstIndex $index
        }
        incr index
    }
    return [dict create rms [expr {sqrt($sum / [llength $values])}] worst $worst worst_index $worstIndex]
}

# TABLE
# One line a seed, then the rms, the worst and the seed it came from, for every figure.
proc dt::seed_table {folder samples names {corner tt}} {
    set bench [file tail [file normalize $folder]]
    set runs [dt::sample_runs $folder $bench $corner]
    if {[llength $runs] != $samples} {
        error "found [llength $runs] sample runs of $bench in $folder, expected $samples"
    }
    if {![llength $names]} {
        error "no figures asked of $bench"
    }
    set seeds {}
    set rows {}
    foreach run $runs {
        lappend seeds [dt::run_seed $run]
        lappend rows [dt::run_figures $run $names]
    }
    set width 12
    foreach name $names {
        set width [expr {max($width, [string length $name] + 2)}]
    }
    set lines [list "$bench at $corner, [llength $seeds] seeds, from $folder"]
    set header [format %-8s seed]
    foreach name $names { append header [format "%${width}s" $name] }
    lappend lines $header
    foreach seed $seeds row $rows {
        set line [format %-8s $seed]
        foreach value $row { append line [format "%${width}.5g" $value] }
        lappend lines $line
    }
    set rmsLine [format %-8s rms]
    set worstLine [format %-8s worst]
    set whereLine [format %-8s "at seed"]
    for {set column 0} {$column < [llength $names]} {incr column} {
        set spread [dt::spread [lmap row $rows { lindex $row $column }]]
        append rmsLine [format "%${width}.5g" [dict get $spread rms]]
        append worstLine [format "%${width}.5g" [dict get $spread worst]]
        append whereLine [format "%${width}s" [lindex $seeds [dict get $spread worst_index]]]
    }
    lappend lines $rmsLine $worstLine $whereLine
    return [join $lines \n]
}
