source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] codes.tcl]

namespace eval capacity {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable lanesMax 32
    variable lineUv 100000           ;# the line's 100 mV, shared by its sensors
    variable seeds {1 2 3 4}
    variable sourceOhms 500
    variable threshold 0.2
    variable ratioSteps {10000 13000 16000 19000 22000 25000}
    variable ratioShifts {0 32 64 96}
}

# CODE SETS
# The register state of a shift: its first seven chips. The product of two shifts is the XOR of their
# states, so the product and shared-product rules ask that no three and no four states of a set XOR
# to zero.
proc capacity::state {shift} {
    set chips [dt::shifted_code $shift]
    set value 0
    for {set chip 0} {$chip < 7} {incr chip} {
        set value [expr {($value << 1) | [lindex $chips $chip]}]
    }
    return $value
}

# The largest set of states that keeps the product and shared-product rules. Any such set of seven
# independent states maps linearly onto the seven unit states, so the search starts from those and adds
# states of weight 4 or more (a lighter one would XOR to zero with at most three unit states).
proc capacity::largest_rule_set {} {
    set units {1 2 4 8 16 32 64}
    set candidates {}
    for {set value 1} {$value < 128} {incr value} {
        set weight 0
        for {set bit 0} {$bit < 7} {incr bit} { incr weight [expr {($value >> $bit) & 1}] }
        if {$weight >= 4} { lappend candidates $value }
    }
    return [llength [capacity::extend_states $units $candidates 0]]
}

proc capacity::state_fits {states value} {
    set count [llength $states]
    for {set i 0} {$i < $count} {incr i} {
        set a [lindex $states $i]
        if {$a == $value} { return 0 }
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set ab [expr {$a ^ [lindex $states $j]}]
            if {$ab == $value} { return 0 }
            for {set k [expr {$j + 1}]} {$k < $count} {incr k} {
                if {($ab ^ [lindex $states $k]) == $value} { return 0 }
            }
        }
    }
    return 1
}

proc capacity::extend_states {states candidates start} {
    set best $states
    for {set index $start} {$index < [llength $candidates]} {incr index} {
        set value [lindex $candidates $index]
        if {![capacity::state_fits $states $value]} continue
        set found [capacity::extend_states [concat $states $value] $candidates [expr {$index + 1}]]
        if {[llength $found] > [llength $best]} { set best $found }
    }
    return $best
}

# The product of two shifts, from a table of products with shift 0 (a product moves with both shifts).
proc capacity::product {first second} {
    variable products
    if {![info exists products]} {
        set products {-1}
        for {set distance 1} {$distance < 127} {incr distance} {
            lappend products [dt::product_shift 0 $distance]
        }
    }
    if {$first == $second} {
        error "shift $first with itself has no product"
    }
    return [expr {($first + [lindex $products [expr {($second - $first) % 127}]]) % 127}]
}

# The faults of dt::shift_set_faults counted by rule, from the table: the search calls it for every
# candidate, which dt::shift_set_faults itself would take minutes over.
proc capacity::fault_counts {shifts} {
    set counts [dict create spacing 0 product 0 shared 0]
    set seen [dict create]
    set count [llength $shifts]
    for {set i 0} {$i < $count} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            set a [lindex $shifts $i]
            set b [lindex $shifts $j]
            set distance [expr {abs($a - $b)}]
            if {min($distance, 127 - $distance) <= 2} { dict incr counts spacing }
            set product [capacity::product $a $b]
            if {$product in $shifts} { dict incr counts product }
            if {[dict exists $seen $product]} {
                dict incr counts shared
            } else {
                dict set seen $product 1
            }
        }
    }
    return $counts
}

proc capacity::fault_total {counts} {
    return [expr {[dict get $counts spacing] + [dict get $counts product] + [dict get $counts shared]}]
}

# A set of shifts from 0 that keeps the three rules, by a depth-first search in rising order.
proc capacity::rule_keeping_set {size {chosen {0}} {start 1}} {
    if {[llength $chosen] == $size} { return $chosen }
    for {set shift $start} {$shift < 127} {incr shift} {
        set next [concat $chosen $shift]
        if {[capacity::fault_total [capacity::fault_counts $next]]} continue
        set found [capacity::rule_keeping_set $size $next [expr {$shift + 1}]]
        if {$found ne ""} { return $found }
    }
    return ""
}

# Beyond the largest set, one shift at a time: the one that keeps the spacing rule and adds the fewest
# faults, the lowest shift on a tie.
proc capacity::extended_set {chosen} {
    set bestShift -1
    set bestFaults 0
    for {set shift 0} {$shift < 127} {incr shift} {
        if {$shift in $chosen} continue
        set faults [capacity::fault_counts [concat $chosen $shift]]
        if {[dict get $faults spacing]} continue
        set total [capacity::fault_total $faults]
        if {$bestShift < 0 || $total < $bestFaults} {
            set bestShift $shift
            set bestFaults $total
        }
    }
    if {$bestShift < 0} {
        error "no shift keeps the spacing rule beside {$chosen}"
    }
    return [concat $chosen $bestShift]
}

# The faults of dt::shift_set_faults counted by rule.
proc capacity::rule_counts {faults} {
    set counts [dict create spacing 0 product 0 shared 0]
    foreach fault $faults {
        if {[string match "*lie within 2 chips" $fault]} {
            dict incr counts spacing
        } elseif {[string match "*, a shift of the set" $fault]} {
            dict incr counts product
        } elseif {[string match "*, as * do" $fault]} {
            dict incr counts shared
        } else {
            error "unknown code-set fault '$fault'"
        }
    }
    return $counts
}

# SIGNS
# A fixed generator (the minimal standard one), so the signs are the same on every machine.
proc capacity::random_signs {seed count {silent -1}} {
    if {![string is integer -strict $seed] || $seed < 1} {
        error "seed '$seed' is not a positive whole number"
    }
    set state [expr {$seed % 2147483647}]
    set signs {}
    for {set index 0} {$index < $count} {incr index} {
        set state [expr {($state * 16807) % 2147483647}]
        lappend signs [expr {$index == $silent ? 0 : ($state > 1073741823 ? 1 : -1)}]
    }
    return $signs
}

# FIGURES
# From the rows of one line: the least margin of a sending lane over its threshold (sign times output
# less the threshold), the lanes that decided wrong, the largest silent-lane output and its part that the
# lane's no-signal output (row "none") does not explain.
proc capacity::line_figures {rows threshold} {
    set none {}
    foreach row $rows {
        if {[dict get $row label] eq "none"} { set none [dict get $row out] }
    }
    if {![llength $none]} {
        error "no row 'none' with every sensor silent"
    }
    set margin ""
    set errors 0
    set silent ""
    set crosstalk ""
    foreach row $rows {
        if {[dict get $row label] eq "none"} continue
        set outputs [dict get $row out]
        set signs [expr {[dict exists $row signs] ? [dict get $row signs] : [lrepeat [llength $outputs] 1]}]
        set lane -1
        foreach sign $signs out $outputs a [dict get $row cmp_a] b [dict get $row cmp_b] quiet $none {
            incr lane
            if {$sign == 0} {
                if {$silent eq "" || abs($out) > $silent} { set silent [expr {abs($out)}] }
                if {$crosstalk eq "" || abs($out - $quiet) > $crosstalk} { set crosstalk [expr {abs($out - $quiet)}] }
                continue
            }
            set lead [expr {$sign * $out - $threshold}]
            if {$margin eq "" || $lead < $margin} {
                set margin $lead
                set where "[dict get $row label] lane $lane"
            }
            set wanted [expr {$sign > 0 ? 1 : 0}]
            if {$a != $wanted || $b != $wanted} { incr errors }
        }
    }
    if {$margin eq ""} {
        error "no sending lane in the rows"
    }
    return [dict create margin_v $margin margin_at $where errors $errors silent_v $silent crosstalk_v $crosstalk]
}

# The smallest ratio from which every larger one in the sweep decides right; rows of {ratio right}.
proc capacity::smallest_ratio {results} {
    if {![llength $results]} {
        error "no ratio was run"
    }
    foreach result $results {
        lassign $result ratio right
        if {[llength $result] != 2 || ![dt::is_number $ratio] || $right ni {0 1}} {
            error "ratio result '$result' is not a ratio and 0 or 1"
        }
    }
    set smallest ""
    foreach result [lsort -real -decreasing -index 0 $results] {
        lassign $result ratio right
        if {!$right} break
        set smallest $ratio
    }
    if {$smallest eq ""} {
        error "the largest ratio run, [lindex [lsort -real -decreasing -index 0 $results] 0 0], already decides wrong"
    }
    return $smallest
}

# Whether lanes 1 and up decided their sensors' signs right in every row (lane 0 is the trimmed one).
proc capacity::lanes_right {rows} {
    foreach row $rows {
        set count [llength [dict get $row out]]
        set signs [expr {[dict exists $row signs] ? [dict get $row signs] : [lrepeat $count 1]}]
        foreach sign [lrange $signs 1 end] a [lrange [dict get $row cmp_a] 1 end] b [lrange [dict get $row cmp_b] 1 end] {
            set wanted [expr {$sign > 0 ? 1 : 0}]
            if {$sign != 0 && ($a != $wanted || $b != $wanted)} { return 0 }
        }
    }
    return 1
}

# MODEL RUNS
proc capacity::ratio_rows {image params folder corner stepUv ratio} {
    variable sourceOhms
    variable ratioShifts
    set other [expr {round($ratio * $stepUv)}]
    return [capacity::run_line $image $params $folder ratio_${corner}_$stepUv $sourceOhms $ratioShifts \
        [list $stepUv $other $other $other] \
        {{trim trim} {frame plus 1 1 1 1} {frame mixed 1 -1 1 -1} {frame minus 1 -1 -1 -1}}]
}

proc capacity::corner_of {params} {
    if {![regexp -line {^# corner (\S+), } [dt::read_text $params "parameter file"] -> corner]} {
        error "$params names no corner in its comments"
    }
    return $corner
}

proc capacity::run_line {image params folder name sourceOhms shifts stepsUv runs} {
    set commands [file join $folder $name.line]
    set out [file join $folder $name.dat]
    set handle [open $commands w]
    puts -nonewline $handle [dt::line_commands $sourceOhms $shifts $stepsUv $runs]
    close $handle
    file delete $out
    if {[catch {exec vvp -n $image +params=$params +out=$out +from_uv=25000 +line=$commands 2>@1} message]
            || [regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $message]} {
        error "model run $name: $message"
    }
    return [dt::read_line_rows $out [llength $shifts]]
}

# N sensors of 100/N mV: the trim with every sensor sending +, then each seed's random signs, the same
# with one sensor silent, and every sensor silent.
proc capacity::line_runs {count} {
    variable seeds
    set runs {{trim trim}}
    foreach seed $seeds {
        lappend runs "frame signs$seed [capacity::random_signs [expr {1000 * $seed + $count}] $count]"
        set silent [expr {($seed * 7) % $count}]
        lappend runs "frame silent$seed [capacity::random_signs [expr {2000 * $seed + $count}] $count $silent]"
    }
    lappend runs "frame none [lrepeat $count 0]"
    return $runs
}

# MAIN
proc capacity::main {folder png paramsList} {
    variable lanesMax
    variable lineUv
    variable sourceOhms
    variable threshold
    variable ratioSteps
    file mkdir $folder
    set image [file join $folder dt_model_tb.vvp]
    dt::compile_model_bench $capacity::root $image

    # Code sets
    set largest [capacity::largest_rule_set]
    set keeping [capacity::rule_keeping_set $largest]
    if {[llength $keeping] != $largest} {
        error "the search found no set of $largest shifts that keeps the rules"
    }
    puts "rule_keeping_max = $largest"
    puts "rule_keeping_set = $keeping"
    set sets [dict create]
    for {set count 1} {$count <= $largest} {incr count} {
        dict set sets $count [lrange $keeping 0 [expr {$count - 1}]]
    }
    set shifts $keeping
    for {set count [expr {$largest + 1}]} {$count <= $lanesMax} {incr count} {
        set shifts [capacity::extended_set $shifts]
        dict set sets $count $shifts
    }
    set rules [dict create]
    for {set count 1} {$count <= $lanesMax} {incr count} {
        dict set rules $count [capacity::rule_counts [dt::shift_set_faults [dict get $sets $count]]]
    }
    puts "shifts_$lanesMax = [dict get $sets $lanesMax]"

    # Lines of 1 to 32 sensors
    set data [open [file join $folder capacity.dat] w]
    puts $data "# written by scripts/capacity.tcl"
    puts $data "# corner sensors step_uv code trim_ok margin_v errors silent_v crosstalk_v spacing product shared"
    set corners {}
    foreach params $paramsList {
        set corner [capacity::corner_of $params]
        lappend corners $corner
        for {set count 1} {$count <= $lanesMax} {incr count} {
            set shifts [dict get $sets $count]
            set stepUv [expr {$lineUv / $count}]
            set rows [capacity::run_line $image $params $folder ${corner}_$count $sourceOhms $shifts \
                [lrepeat $count $stepUv] [capacity::line_runs $count]]
            set trim [lindex $rows 0]
            set figures [capacity::line_figures $rows $threshold]
            set faults [dict get $rules $count]
            set line [format "%-8s %2d %6d %2d %d %8.4f %3d %7.4f %7.4f %3d %3d %3d" $corner $count $stepUv \
                [dict get $trim code] [dict get $trim ok] [dict get $figures margin_v] [dict get $figures errors] \
                [dict get $figures silent_v] [dict get $figures crosstalk_v] \
                [dict get $faults spacing] [dict get $faults product] [dict get $faults shared]]
            puts $data $line
            puts $line
            flush stdout
            dict set results $corner $count $figures
        }
    }
    close $data

    # Worst over the corners
    set worst [open [file join $folder capacity_worst.dat] w]
    puts $worst "# written by scripts/capacity.tcl"
    puts $worst "# sensors margin_v margin_corner errors silent_v crosstalk_v"
    for {set count 1} {$count <= $lanesMax} {incr count} {
        set margin ""
        set errors 0
        set silent 0
        set crosstalk 0
        foreach corner $corners {
            set figures [dict get $results $corner $count]
            if {$margin eq "" || [dict get $figures margin_v] < $margin} {
                set margin [dict get $figures margin_v]
                set marginCorner $corner
            }
            incr errors [dict get $figures errors]
            set silent [expr {max($silent, [dict get $figures silent_v])}]
            set crosstalk [expr {max($crosstalk, [dict get $figures crosstalk_v])}]
        }
        puts $worst [format "%2d %8.4f %-8s %3d %7.4f %7.4f" $count $margin $marginCorner $errors $silent $crosstalk]
    }
    close $worst

    # Smallest step ratio to lane 0
    # Four sensors as in dt_ana4, lane 0 at each step of the mode and the others at a ratio of it, run
    # down from 1 in hundredths to the first ratio that decides wrong. Lane 0's own code moves with the
    # ratio, so the start cannot be taken from its output.
    set ratioData [open [file join $folder ratio.dat] w]
    puts $ratioData "# written by scripts/capacity.tcl"
    puts $ratioData "# corner lane0_step_mv lane0_v (at the smallest ratio) smallest_ratio"
    foreach params $paramsList {
        set corner [capacity::corner_of $params]
        foreach stepUv $ratioSteps {
            set results {}
            for {set percent 100} {$percent >= 40} {incr percent -1} {
                set ratio [expr {$percent / 100.0}]
                set rows [capacity::ratio_rows $image $params $folder $corner $stepUv $ratio]
                set right [capacity::lanes_right $rows]
                lappend results [list $ratio $right]
                if {!$right} break
                set lane0 [lindex [dict get [lindex $rows 0] out] 0]
            }
            if {[catch {capacity::smallest_ratio $results} smallest]} {
                error "$corner, lane 0 at [expr {$stepUv / 1000.0}] mV: $smallest"
            }
            if {$right} {
                error "$corner, lane 0 at [expr {$stepUv / 1000.0}] mV: every ratio down to 0.4 decides right"
            }
            set line [format "%-8s %4.1f %.4f %.2f" $corner [expr {$stepUv / 1000.0}] $lane0 $smallest]
            puts $ratioData $line
            puts "ratio $line"
            flush stdout
        }
    }
    close $ratioData

    capacity::plot $folder $png $corners
}

proc capacity::plot {folder png corners} {
    set data [file join $folder capacity_worst.dat]
    file delete $png
    set script "set terminal pngcairo noenhanced size 720,420 font \"DejaVu Sans,9\"
set output '$png'
set multiplot layout 1,2
set bmargin 4.5
set grid
set xlabel 'sensors on the line (each 100/N mV)'
set xrange \[0:33\]
set arrow 1 from 11.5, graph 0 to 11.5, graph 1 nohead dt 3 lc rgb '#888888'
set label 1 'rules kept' at 11, graph 0.95 right font ',8'
set label 2 'rules broken' at 12, graph 0.95 left font ',8'
set label 3 'model at [join $corners {, }], worst over the corners, scripts/capacity.tcl' at screen 0.01, screen 0.025 font ',7'
set ylabel 'worst lane margin over 0.2 V (V)'
set key off
plot '$data' using 1:2 with linespoints pt 7 ps 0.6 lc rgb '#1f5fa8', 0 with lines lc rgb '#888888' dt 2
set ylabel 'worst silent-lane output (V)'
set key right center
plot '$data' using 1:5 with linespoints pt 7 ps 0.6 lc rgb '#c0392b' title 'silent lane', \\
     '$data' using 1:6 with linespoints pt 6 ps 0.6 lc rgb '#2e8b57' title 'less its no-signal output'
unset multiplot
set output
"
    if {[catch {exec gnuplot << $script 2>@1} message]} {
        file delete $png
        error "gnuplot failed on $png: $message"
    }
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot wrote no $png"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/capacity.tcl FOLDER PNG PARAMS..."
        exit 2
    }
    set paramsList [lrange $argv 2 end]
    foreach params $paramsList {
        if {![file exists $params]} {
            puts stderr "capacity: no parameter file $params; run make model first"
            exit 1
        }
    }
    if {[catch {capacity::main [lindex $argv 0] [lindex $argv 1] $paramsList} message]} {
        puts stderr "capacity: $message"
        exit 1
    }
}
