source [file join [file dirname [file normalize [info script]]] .. scripts lanes.tcl]

# LANE FIGURES
set plusFrame [dict create signs {1 1 1 1} outs {0.40 0.38 0.41 0.39} a {1 1 1 1} b {1 1 1 1}]
set mixedFrame [dict create signs {1 -1 1 -1} outs {0.42 -0.36 0.40 -0.44} a {1 0 1 0} b {1 0 1 0}]
set silentFrame [dict create signs {1 1 0 1} outs {0.40 0.41 -0.006 0.39} a {1 1 0 1} b {1 1 1 1}]
expect lanes.plus_min {dict get [dt::lane_figures [list $plusFrame]] sym_min_v} 0.38
expect lanes.minus_counts_negated {dict get [dt::lane_figures [list $mixedFrame]] sym_min_v} 0.36
expect lanes.min_over_frames_both_orders {
    list [dict get [dt::lane_figures [list $plusFrame $mixedFrame]] sym_min_v] \
        [dict get [dt::lane_figures [list $mixedFrame $plusFrame]] sym_min_v]
} {0.36 0.36}
expect lanes.wrong_sign_output {
    dict get [dt::lane_figures [list [dict create signs {1 -1} outs {0.4 0.05} a {1 1} b {1 1}]]] sym_min_v
} -0.05
expect lanes.no_errors {dict get [dt::lane_figures [list $plusFrame $mixedFrame $silentFrame]] sign_errors} 0
expect lanes.plus_missed {
    dict get [dt::lane_figures [list [dict create signs {1 1} outs {0.4 0.1} a {1 0} b {1 1}]]] sign_errors
} 1
expect lanes.minus_read_plus {
    dict get [dt::lane_figures [list [dict create signs {-1 1} outs {0.3 0.4} a {1 1} b {1 1}]]] sign_errors
} 2
expect lanes.silent_output {dict get [dt::lane_figures [list $plusFrame $silentFrame]] silent_abs_v} 0.006
expect lanes.silent_largest_both_orders {
    set first [dict create signs {0 1} outs {0.002 0.4} a {0 1} b {1 1}]
    set second [dict create signs {0 1} outs {-0.009 0.4} a {0 1} b {1 1}]
    list [dict get [dt::lane_figures [list $first $second]] silent_abs_v] \
        [dict get [dt::lane_figures [list $second $first]] silent_abs_v]
} {0.009 0.009}
expect lanes.silent_decided {
    dict get [dt::lane_figures [list [dict create signs {0 1} outs {0.25 0.4} a {1 1} b {1 1}]]] silent_decisions
} 1
expect lanes.no_silent_key {dict exists [dt::lane_figures [list $plusFrame]] silent_abs_v} 0
expect_error lanes.no_frame {dt::lane_figures {}} "*no frame*"
expect_error lanes.missing_key {dt::lane_figures [list [dict create signs {1} outs {0.4} a {1}]]} "*no 'b'*"
expect_error lanes.short_list {dt::lane_figures [list [dict create signs {1 1} outs {0.4} a {1 1} b {1 1}]]} "*1 'outs' for 2 lanes*"
expect_error lanes.garbled_output {dt::lane_figures [list [dict create signs {1} outs {0.4x} a {1} b {1}]]} "*not a number*"
expect_error lanes.bad_decision {dt::lane_figures [list [dict create signs {1} outs {0.4} a {2} b {1}]]} "*not 0 or 1*"
expect_error lanes.bad_sign {dt::lane_figures [list [dict create signs {2} outs {0.4} a {1} b {1}]]} "*not 1, -1 or 0*"
expect_error lanes.all_silent {dt::lane_figures [list [dict create signs {0} outs {0.0} a {0} b {1}]]} "*no lane sends*"

# TRIM SEARCH
expect lanes.sar_first_above {dt::sar_step 8 1 1} 4
expect lanes.sar_first_below {dt::sar_step 8 1 0} 12
expect lanes.sar_path {
    set code 8
    set path {}
    foreach symbol {1 2 3 4} decision {1 1 0 0} {
        set code [dt::sar_step $code $symbol $decision]
        lappend path $code
    }
    set path
} {4 2 3 3}
expect lanes.sar_path_other {
    set code 8
    set path {}
    foreach symbol {1 2 3 4} decision {1 0 1 0} {
        set code [dt::sar_step $code $symbol $decision]
        lappend path $code
    }
    set path
} {4 6 5 5}
expect lanes.sar_last_clears {dt::sar_step 5 4 1} 4
expect lanes.window_keeps {dt::window_step 3 0 1} {3 1}
expect lanes.window_down {dt::window_step 3 1 1} {2 1}
expect lanes.window_up {dt::window_step 3 0 0} {4 1}
expect lanes.window_swapped {dt::window_step 3 1 0} {3 0}
expect lanes.window_floor {dt::window_step 0 1 1} {0 0}
expect lanes.window_ceiling {dt::window_step 15 0 0} {15 0}
expect_error lanes.sar_bad_symbol {dt::sar_step 8 5 1} "*not 1 to 4*"
expect_error lanes.sar_bad_code {dt::sar_step 16 1 1} "*not 0 to 15*"
expect_error lanes.window_bad_decision {dt::window_step 3 2 1} "*not 0 or 1*"
