# SWEEP FILES
# Each sweep is written as wrdata does: a header line, then x and y on each line.
proc sweep_text {functions} {
    set text ""
    foreach function $functions {
        append text " v-sweep vout\n"
        for {set step -30} {$step <= 30} {incr step} {
            set x [expr {$step * 0.005}]
            append text [format "%.6e %.9e\n" $x [apply [list x $function] $x]]
        }
    }
    return $text
}

# Gain g(k) = 0.3 + 0.15 k with a cubic term, so the slope at +-0.1 V is g - 3 c 0.01 - c h^2 with h = 5 mV.
proc cubic_sweeps {c {quadratic 0} {worstCode -1}} {
    set functions {}
    for {set code 0} {$code < 16} {incr code} {
        set g [expr {0.3 + 0.15 * $code}]
        set d [expr {$code == $worstCode ? $quadratic : 0}]
        lappend functions "expr {$g * \$x - $c * \$x * \$x * \$x + $d * \$x * \$x}"
    }
    return $functions
}

expect measure.slope_line {
    dt::slope_at [lindex [dt::read_blocks [write_file line.dat [sweep_text {{expr {2.0 * $x + 1}}}]]] 0] 0.0 0.005
} 2.0 1e-9
expect measure.slope_sign {
    dt::slope_at [lindex [dt::read_blocks [write_file neg.dat [sweep_text {{expr {-3.0 * $x}}}]]] 0] 0.1 0.005
} -3.0 1e-9
expect measure.value_interpolated {
    dt::value_at {{0 0} {1 10}} 0.25
} 2.5
expect measure.gain_c0 {
    dict get [dt::vga_figures [dt::read_blocks [write_file cubic.dat [sweep_text [cubic_sweeps 2.0]]]]] gain_c0
} [expr {0.3 - 2.0 * 0.005 * 0.005}] 1e-9
expect measure.gain_c15 {
    dict get [dt::vga_figures [dt::read_blocks [write_file cubic.dat [sweep_text [cubic_sweeps 2.0]]]]] gain_c15
} [expr {2.55 - 2.0 * 0.005 * 0.005}] 1e-9
expect measure.step_min {
    dict get [dt::vga_figures [dt::read_blocks [write_file cubic.dat [sweep_text [cubic_sweeps 2.0]]]]] step_min
} 0.15 1e-9
expect measure.ratio_max {
    dict get [dt::vga_figures [dt::read_blocks [write_file cubic.dat [sweep_text [cubic_sweeps 0.0]]]]] ratio_max
} [expr {0.45 / 0.3}] 1e-9
# With a cubic alone the lowest code is the least linear: lin = g0/(g0 - 0.06 c) there.
expect measure.lin_max_cubic {
    dict get [dt::vga_figures [dt::read_blocks [write_file cubic.dat [sweep_text [cubic_sweeps 2.0]]]]] lin_max
} [expr {(0.3 - 2.0 * 2.5e-5) / (0.3 - 2.0 * 0.03 - 2.0 * 2.5e-5)}] 1e-9
# A quadratic term on one code makes the two signs differ: +0.1 V has slope g + 0.2 d, -0.1 V has g - 0.2 d.
foreach worst {3 12} {
    expect measure.lin_min_code$worst {
        dict get [dt::vga_figures [dt::read_blocks [write_file quad.dat [sweep_text [cubic_sweeps 0.0 1.0 $worst]]]]] lin_min
    } [expr {(0.3 + 0.15 * $worst) / (0.3 + 0.15 * $worst + 0.2)}] 1e-9
    expect measure.lin_max_code$worst {
        dict get [dt::vga_figures [dt::read_blocks [write_file quad.dat [sweep_text [cubic_sweeps 0.0 1.0 $worst]]]]] lin_max
    } [expr {(0.3 + 0.15 * $worst) / (0.3 + 0.15 * $worst - 0.2)}] 1e-9
}
expect measure.lin_sign_reversed {
    dict get [dt::vga_figures [dt::read_blocks [write_file quadneg.dat [sweep_text [cubic_sweeps 0.0 -1.0 7]]]]] lin_max
} [expr {1.35 / (1.35 - 0.2)}] 1e-9
expect measure.non_monotonic {
    set functions [cubic_sweeps 0.0]
    lset functions 9 {expr {1.5 * $x}}
    dict get [dt::vga_figures [dt::read_blocks [write_file dip.dat [sweep_text $functions]]]] step_min
} [expr {1.5 - 1.5}] 1e-9
expect measure.non_monotonic_negative {
    set functions [cubic_sweeps 0.0]
    lset functions 9 {expr {1.4 * $x}}
    expr {[dict get [dt::vga_figures [dt::read_blocks [write_file dip.dat [sweep_text $functions]]]] step_min] < 0}
} 1

expect_error measure.missing_file {dt::read_blocks /nonexistent/vga_dc.dat} "*no data file*"
expect_error measure.garbled_number {dt::read_blocks [write_file garbled.dat " v-sweep vout\n0.0 1.0\n0.005 1.x5\n"]} "*not a number*"
expect_error measure.three_columns {dt::read_blocks [write_file wide.dat " v-sweep vout\n0.0 1.0 2.0\n"]} "*two numbers*"
expect_error measure.empty_file {dt::read_blocks [write_file empty.dat ""]} "*no data*"
expect_error measure.too_few_codes {dt::vga_figures [dt::read_blocks [write_file few.dat [sweep_text [lrange [cubic_sweeps 0.0] 0 14]]]]} "*16 sweeps*"
expect_error measure.outside_sweep {dt::slope_at [lindex [dt::read_blocks [write_file line.dat [sweep_text {{expr {$x}}}]]] 0] 0.2 0.005} "*outside the sweep*"
expect_error measure.inverted_gain {dt::vga_figures [dt::read_blocks [write_file inverted.dat [sweep_text [lrepeat 16 {expr {-$x}}]]]]} "*not positive*"

# LOG FIGURES AND DRIFT
expect measure.log_value {dt::log_value "x\ncode = 3.0000e+00\ntrimmed_code = 7\n" trimmed_code} 7
expect measure.log_value_prefix {dt::log_value "trimmed_code = 7\ncode = 3\n" code} 3
expect measure.log_value_spaced_name {dt::log_value "gain_at -20 = 0.8\ngain_at 27 = 0.9\n" "gain_at 27"} 0.9
expect_error measure.log_value_missing {dt::log_value "code = 3\n" trimmed_code} "*no value*"
expect_error measure.log_value_garbled {dt::log_value "trimmed_code = 7x\n" trimmed_code} "*not a number*"
expect measure.drift_cold_low {dict get [dt::drift_percent 0.95 1.0 1.10] cold} -5.0 1e-9
expect measure.drift_hot_high {dict get [dt::drift_percent 0.95 1.0 1.10] hot} 10.0 1e-9
expect measure.drift_cold_high {dict get [dt::drift_percent 1.10 1.0 0.95] cold} 10.0 1e-9
expect measure.drift_hot_low {dict get [dt::drift_percent 1.10 1.0 0.95] hot} -5.0 1e-9
expect_error measure.drift_negative_gain {dt::drift_percent -1 1 1} "*not a positive*"
expect_error measure.drift_garbled {dt::drift_percent 1 1.0x 1} "*not a positive*"

# NOT A NUMBER
expect_error measure.log_value_nan {dt::log_value "sym_v = nan\n" sym_v} "*not a number*"
expect_error measure.log_value_inf {dt::log_value "sym_v = -inf\n" sym_v} "*not a number*"
expect_error measure.blocks_nan {dt::read_blocks [write_file nan.dat " v-sweep vout\n0.0 nan\n"]} "*not a number*"
expect measure.number_exponent {dt::is_number 1.5e-3} 1
