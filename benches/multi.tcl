source [file join [file dirname [info script]] .. scripts blocks.tcl]
source [file join [file dirname [info script]] .. scripts stimulus.tcl]
source [file join [file dirname [info script]] .. scripts lanes.tcl]

blocks::setup multi
set shifts {0 32 64 96}

# One frame of dt_ana4 from a short power-up, at a fixed code or forced to 15, with its own stimulus.
proc frame_text {name frame code units} {
    global shifts
    set stimulus [file join $blocks::folder $name.spice]
    dt::write_multi_stimulus $stimulus $shifts [list $frame] 2000
    set text [blocks::bench_body multi_frame.sp]
    set text [blocks::replace $text {^\.include \S+/build/stim/multi_frame\.spice$} ".include $stimulus"]
    set text [blocks::replace $text {line_units=138} "line_units=$units"]
    return [blocks::at_code $text {c0=1 c1=1 c2=0 c3=0} $code]
}

proc frame_figures {output frame} {
    set figures [dict create signs [dict get $frame signs]]
    foreach key {out a b} field {outs a b} {
        set values {}
        foreach lane {0 1 2 3} {
            set value [blocks::figure $output $key$lane]
            lappend values [expr {$key eq "out" ? $value : round($value)}]
        }
        dict set figures $field $values
    }
    return $figures
}

# Frames given as name, frame and code run side by side; returns each one's figures by name.
proc run_frames {frames units} {
    set runs {}
    foreach {name frame code} $frames {
        lappend runs $name [frame_text $name $frame $code $units]
    }
    set logs [blocks::run_decks $runs]
    set figures {}
    foreach {name frame code} $frames {
        set figure [frame_figures [dict get $logs $name] $frame]
        dict set figure log [dict get $logs $name]
        dict set figures $name $figure
    }
    return $figures
}

set plus [dt::multi_frame {1 1 1 1} 0.2 -0.2]
set mixed [dt::multi_frame {1 -1 1 -1} 0.2 -0.2]
set silent [dt::multi_frame {1 1 0 1} 0.2 -0.2]
set sar [dt::multi_frame {1 1 1 1} 0.4 0.4]
set window [dt::multi_frame {1 1 1 1} 0.5 0.3]
set power [dt::multi_frame {1 1 1 1} 0.2 -0.2 1]

# RUNS
# Every frame starts from reset, so each symbol of the trim is a frame of its own at the code the search
# has reached, and dt_trim's rule (dt::sar_step, dt::window_step) takes lane 0's decisions. At tt the
# trim runs with every sensor sending +, the pattern that compresses most. The symbols run side by side
# a step ahead of the search: the first with both codes the second can take, the third with both codes
# the fourth can take, and the window symbol with the frames that follow the trim at its code, which
# are run again only if the window moves the code. At ss_cold, where the gain is least, two frames run
# at code 15 with sensors of 10 mV: the same sense units on a line of 2.5 times the capacitance
# (144 x 25/10 units less the six of the sensors and the VGA's input).
switch -- $env(SIGNOFF_CORNER) {
    tt {
        set units 138
        set ran [run_frames [list sar8 $sar 8 sar4 $sar 4 sar12 $sar 12] $units]
        set code 8
        set symbolNames {}
        foreach symbol {1 2} {
            set name sar$code
            lappend symbolNames $name
            set code [dt::sar_step $code $symbol [lindex [dict get $ran $name a] 0]]
        }
        set third $code
        set candidates [list [dt::sar_step $third 3 0] [dt::sar_step $third 3 1]]
        set round [list sar3_$third $sar $third]
        foreach candidate $candidates {
            lappend round sar4_$candidate $sar $candidate
        }
        set ran [dict merge $ran [run_frames $round $units]]
        lappend symbolNames sar3_$third
        set code [dt::sar_step $third 3 [lindex [dict get $ran sar3_$third a] 0]]
        lappend symbolNames sar4_$code
        set sarCode [dt::sar_step $code 4 [lindex [dict get $ran sar4_$code a] 0]]

        set ran [dict merge $ran [run_frames [list window $window $sarCode plus $plus $sarCode \
            mixed $mixed $sarCode silent $silent $sarCode power $power $sarCode] $units]]
        lappend symbolNames window
        set windowFigures [dict get $ran window]
        lassign [dt::window_step $sarCode [lindex [dict get $windowFigures a] 0] \
            [lindex [dict get $windowFigures b] 0]] code trimOk
        if {$code != $sarCode} {
            set ran [dict merge $ran [run_frames [list plus $plus $code mixed $mixed $code \
                silent $silent $code] $units]]
        }

        set codes {}
        set previous 8
        foreach name [lrange $symbolNames 0 3] symbol {1 2 3 4} {
            set previous [dt::sar_step $previous $symbol [lindex [dict get $ran $name a] 0]]
            lappend codes $previous
        }
        lappend codes $code
        foreach name $symbolNames index {1 2 3 4 5} {
            puts [format "code_f%d = %d" $index [lindex $codes [expr {$index - 1}]]]
            puts [format "out_f%d = %.4f" $index [lindex [dict get $ran $name outs] 0]]
        }
        puts "trim_ok = $trimOk"
        puts "code = $code"
        puts "window_moved = [expr {$code != $sarCode}]"
        set signNames {plus mixed silent}
        set powerName power
    }
    ss_cold {
        set units 354
        set ran [run_frames [list plus [dt::multi_frame {1 1 1 1} 0.2 -0.2 1] 15 \
            mixed [dt::multi_frame {1 -1 1 -1} 0.2 -0.2 1] 15] $units]
        set signNames {plus mixed}
        set powerName plus
    }
    default {
        blocks::fail "the multi bench has no run at corner '$env(SIGNOFF_CORNER)' (tt and ss_cold)"
    }
}

# FIGURES
set frames {}
foreach name $signNames {
    set figures [dict get $ran $name]
    lappend frames $figures
    foreach lane {0 1 2 3} {
        puts [format "%s_out%d_v = %.4f" $name $lane [lindex [dict get $figures outs] $lane]]
    }
}
if {[catch {dt::lane_figures $frames} lanes]} {
    blocks::fail $lanes
}
dict for {name value} $lanes {
    puts "$name = $value"
}
set powerLog [dict get $ran $powerName log]
puts "power_code = [expr {round([blocks::figure $powerLog frame_code])}]"
puts "channel_mw = [blocks::figure $powerLog channel_mw]"
set currents {}
foreach lane {0 1 2 3} {
    set current [blocks::figure $powerLog ibias${lane}_ua]
    lappend currents $current
    puts "ibias_ota${lane}_ua = $current"
}
set mean [expr {[tcl::mathop::+ {*}$currents] / 4.0}]
puts [format "ibias_spread_pct = %.2f" [expr {100 * ([tcl::mathfunc::max {*}$currents] - [tcl::mathfunc::min {*}$currents]) / $mean}]]
