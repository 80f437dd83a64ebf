source [file join [file dirname [file normalize [info script]]] .. scripts model.tcl]

# INTEGRATOR RATES
# Readings of v <- v (1 - leak) + gain u, started late by start chips, after n, 2n and 4n chips.
proc ramp_readings {gain leak start input {n 16}} {
    set keep [expr {1.0 - $leak}]
    return [lmap k [list $n [expr {2 * $n}] [expr {4 * $n}]] {
        expr {$gain * $input * (1 - pow($keep, $k - $start)) / $leak}
    }]
}

expect model.rates_gain {
    dict get [dt::integrator_rates 5e-3 16 {*}[ramp_readings 0.36 2e-4 0.25 5e-3]] gain
} 0.36 1e-6
expect model.rates_leak {
    dict get [dt::integrator_rates 5e-3 16 {*}[ramp_readings 0.36 2e-4 0.25 5e-3]] leak
} 2e-4 1e-8
expect model.rates_start {
    dict get [dt::integrator_rates 5e-3 16 {*}[ramp_readings 0.36 2e-4 0.25 5e-3]] start
} 0.25 1e-4
expect model.rates_other_base {
    dict get [dt::integrator_rates 5e-3 32 {*}[ramp_readings 0.36 2e-4 0.25 5e-3 32]] leak
} 2e-4 1e-8
expect model.rates_start_early {
    dict get [dt::integrator_rates 5e-3 16 {*}[ramp_readings 0.36 1e-4 -0.5 5e-3]] start
} -0.5 1e-4
expect model.rates_negative_input {
    dict get [dt::integrator_rates -5e-3 16 {*}[ramp_readings 0.5 1e-4 0.1 -5e-3]] gain
} 0.5 1e-6
expect model.rates_negative_leak {
    dict get [dt::integrator_rates 5e-3 16 {*}[ramp_readings 0.36 -6e-5 0.2 5e-3]] leak
} -6e-5 1e-9
expect model.rates_negative_leak_gain {
    dict get [dt::integrator_rates 5e-3 16 {*}[ramp_readings 0.36 -6e-5 0.2 5e-3]] gain
} 0.36 1e-6
expect model.rates_no_leak {
    dict get [dt::integrator_rates 1e-3 16 0.0056 0.0112 0.0224] leak
} 0.0
expect_error model.rates_no_ramp {
    dt::integrator_rates 5e-3 16 0.05 0.09 0.2
} "*not a ramp with a leak*"
expect_error model.rates_swapped_readings {
    lassign [ramp_readings 0.36 2e-4 0.25 5e-3] v1 v2 v4
    dt::integrator_rates 5e-3 16 $v1 $v4 $v2
} "*do not follow*"
expect_error model.rates_wrong_sign {
    dt::integrator_rates 5e-3 16 -0.05 -0.1 -0.2
} "*do not follow*"
expect_error model.rates_garbled {
    dt::integrator_rates 5e-3 16 0.05 0.1 nan0.2
} "*not a number*"
expect_error model.rates_bad_base {
    dt::integrator_rates 5e-3 2.5 0.05 0.1 0.2
} "*base of at least 4*"

# ETA
expect model.eta_between {
    lindex [dt::eta_per_code {0 0.96 8 0.98 15 0.99}] 4
} 0.97 1e-12
expect model.eta_upper_part {
    lindex [dt::eta_per_code {15 0.99 0 0.96 8 0.98}] 12
} [expr {0.98 + 4.0 / 7 * 0.01}] 1e-12
expect model.eta_count {
    llength [dt::eta_per_code {0 0.9 15 1.0}]
} 16
expect_error model.eta_no_top_code {
    dt::eta_per_code {0 0.96 8 0.98}
} "*codes 0 and 15*"
expect_error model.eta_not_a_factor {
    dt::eta_per_code {0 0.96 8 1.96 15 0.99}
} "*not a settling factor*"

# VGA TABLES
proc table_blocks {count {odd -1}} {
    set blocks {}
    for {set code 0} {$code < $count} {incr code} {
        set block {}
        foreach x {-0.01 0.0 0.01} {
            set input [expr {$code == $odd ? $x * 2 : $x}]
            lappend block [list $input [expr {$x * (0.3 + 0.1 * $code)}]]
        }
        lappend blocks $block
    }
    return $blocks
}
expect model.tables_grid {
    dict get [dt::model_tables [table_blocks 16]] grid
} {-0.01 0.0 0.01}
expect model.tables_code_15 {
    lindex [dict get [dt::model_tables [table_blocks 16]] tables 15] 2
} [expr {0.01 * 1.8}] 1e-12
expect model.tables_one_code {
    lindex [dict get [dt::model_tables [lrange [table_blocks 16] 15 15] 15] tables 15] 0
} [expr {-0.01 * 1.8}] 1e-12
expect_error model.tables_count {
    dt::model_tables [table_blocks 15]
} "*found 15*"
expect_error model.tables_other_grid {
    dt::model_tables [table_blocks 16 7]
} "*code 7 has another grid*"

# PARAMETER FILE
proc model_parameters {} {
    return [dict create gain_per_chip 0.35 leak_per_chip 1e-4 start_chips 0.25 swing_high 0.9 swing_low -0.9 vos 1e-4 \
        residue 0.002 eta [lrepeat 16 0.98] grid {-0.01 0.0 0.01} tables {0 {-0.01 0 0.01} 15 {-0.02 0 0.02}} \
        thresholds {-0.2 0.2 0.3 0.4 0.5} offset_a {0 0 0 0 0} offset_b {0 0 0 0 0}]
}
expect model.params_written {
    set path [write_file params.txt ""]
    dt::write_model_params $path {test} [model_parameters]
    set text [dt::read_text $path]
    list [regexp -line {^gain_per_chip\s+3\.5} $text] [regexp -line {^table 15 } $text] [regexp -line {^# test$} $text]
} {1 1 1}
expect_error model.params_missing {
    dt::write_model_params [write_file params.txt ""] {} [dict remove [model_parameters] residue]
} "*residue is missing*"
expect_error model.params_garbled {
    dt::write_model_params [write_file params.txt ""] {} [dict replace [model_parameters] vos 1e-4x]
} "*vos holds*"
expect_error model.params_short_table {
    dt::write_model_params [write_file params.txt ""] {} [dict replace [model_parameters] tables {0 {0 1}}]
} "*code 0 has 2 points*"
expect_error model.params_table_code {
    dt::write_model_params [write_file params.txt ""] {} [dict replace [model_parameters] tables {16 {0 1 2}}]
} "*code '16'*"

# SWEEP FIGURES
# The least output first in one file and last in the other, so either order is read.
set sweepHeader "# step_mv code out_v symbols trim_ok\n"
expect model.sweep_min_first {
    dict get [dt::sweep_figures [dt::read_sweep [write_file sweep_a.dat "${sweepHeader}10 12 0.31 5 1\n11 12 0.45 5 1\n12 11 0.38 6 1\n"]]] out_min_v
} 0.31
expect model.sweep_min_last {
    dict get [dt::sweep_figures [dt::read_sweep [write_file sweep_b.dat "${sweepHeader}10 12 0.45 5 1\n11 12 0.38 5 1\n12 11 0.31 5 0\n"]]] step_out_min_mv
} 12
expect model.sweep_max {
    dict get [dt::sweep_figures [dt::read_sweep [write_file sweep_a.dat "${sweepHeader}10 12 0.31 5 1\n11 12 0.45 5 1\n12 11 0.38 6 1\n"]]] step_out_max_mv
} 11
expect model.sweep_symbols {
    dict get [dt::sweep_figures [dt::read_sweep [write_file sweep_a.dat "${sweepHeader}10 12 0.31 5 1\n11 12 0.45 5 1\n12 11 0.38 6 1\n"]]] symbols_max
} 6
expect model.sweep_failed {
    dict get [dt::sweep_figures [dt::read_sweep [write_file sweep_b.dat "${sweepHeader}10 12 0.45 5 1\n11 12 0.38 5 1\n12 11 0.31 5 0\n"]]] failed_trims
} 1
expect_error model.sweep_garbled {
    dt::read_sweep [write_file sweep_c.dat "${sweepHeader}10 12 0.31x 5 1\n"]
} "*is not a number*"
expect_error model.sweep_short_row {
    dt::read_sweep [write_file sweep_c.dat "${sweepHeader}10 12 0.31 5\n"]
} "*five fields*"
expect_error model.sweep_empty {
    dt::read_sweep [write_file sweep_d.dat $sweepHeader]
} "*no steps*"
expect_error model.sweep_missing {
    dt::read_sweep /nonexistent/trim_sweep.dat
} "*no sweep file*"

# PARAMETER FILE READ BACK
expect model.params_read_back {
    set path [write_file params_read.txt ""]
    dt::write_model_params $path {test} [model_parameters]
    set back [dt::read_model_params $path]
    expr {[dict get $back gain_per_chip] + [lindex [dict get $back tables 15] 2] + [llength [dict get $back eta]]}
} [expr {0.35 + 0.02 + 16}] 1e-9
expect_error model.params_read_unknown {
    dt::read_model_params [write_file params_bad.txt "gain_per_chip 0.3\nwarp 1\n"]
} "*unknown key 'warp'*"
expect_error model.params_read_garbled {
    dt::read_model_params [write_file params_bad.txt "gain_per_chip 0.3x\n"]
} "*is not a number*"
expect_error model.params_read_incomplete {
    dt::read_model_params [write_file params_bad.txt "gain_per_chip 0.3\n"]
} "*lacks leak_per_chip*"

# STEP ARGUMENT
expect model.step_millivolts {dt::parse_step 25m} 25000
expect model.step_unit {dt::parse_step 12.5mV} 12500
expect model.step_volts {dt::parse_step 0.04} 40000
expect model.step_lower_edge {dt::parse_step 10m} 10000
expect_error model.step_too_small {dt::parse_step 9.999m} "*outside 10 to 40 mV*"
expect_error model.step_too_large {dt::parse_step 41m} "*outside 10 to 40 mV*"
expect_error model.step_volts_too_large {dt::parse_step 25} "*outside 10 to 40 mV*"
expect_error model.step_malformed {dt::parse_step 25mm} "*not a voltage*"
expect_error model.step_empty {dt::parse_step ""} "*not a voltage*"
expect_error model.step_negative {dt::parse_step -25m} "*not a voltage*"
