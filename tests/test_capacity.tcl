source [file join [file dirname [file normalize [info script]]] .. scripts capacity.tcl]

# SIGNS
# The minimal standard generator from seed 1 gives 16807, 282475249, 1622650073 and 984943658.
expect capacity.signs_seed_1 {capacity::random_signs 1 4} {-1 -1 1 -1}
expect capacity.signs_silent {capacity::random_signs 1 4 2} {-1 -1 0 -1}
expect capacity.signs_repeat {expr {[capacity::random_signs 7 32] eq [capacity::random_signs 7 32]}} 1
expect_error capacity.signs_bad_seed {capacity::random_signs 0 4} "*not a positive whole number*"

# CODE SETS
expect capacity.state_zero {capacity::state 0} 127
expect capacity.state_one {capacity::state 1} 126
expect capacity.product_pair {capacity::product 0 64} 112
expect capacity.product_moves {capacity::product 10 74} [expr {(112 + 10) % 127}]
expect capacity.product_is_xor {
    expr {([capacity::state 32] ^ [capacity::state 96]) == [capacity::state [capacity::product 32 96]]}
} 1
expect capacity.faults_multiples_of_16 {
    expr {[capacity::fault_counts {0 16 32 48 64 80 96 112}]
          eq [capacity::rule_counts [dt::shift_set_faults {0 16 32 48 64 80 96 112}]]}
} 1
expect capacity.faults_wrap {capacity::fault_counts {125 32 64 0}} {spacing 1 product 0 shared 0}
expect capacity.faults_shared {
    dict get [capacity::fault_counts {0 96 3 6}] shared
} [dict get [capacity::rule_counts [dt::shift_set_faults {0 96 3 6}]] shared]
expect capacity.four_lanes_keep {capacity::fault_total [capacity::fault_counts {0 32 64 96}]} 0
expect capacity.search_four {dt::shift_set_faults [capacity::rule_keeping_set 4]} {}
expect capacity.largest_rule_set {capacity::largest_rule_set} 11
expect_error capacity.rule_unknown {capacity::rule_counts {"shifts 1 and 2 collide"}} "*unknown code-set fault*"

# LINE FIGURES
# Two lanes: the trim row sends + on both, then + -, then lane 0 silent, then every sensor silent.
proc line_rows {order} {
    set rows [list \
        [dict create kind trim label trim code 3 symbols 5 ok 1 out {0.35 0.30} cmp_a {1 1} cmp_b {1 1}] \
        [dict create kind frame label mixed code 3 signs {1 -1} out {0.33 -0.26} cmp_a {1 0} cmp_b {1 0}] \
        [dict create kind frame label quiet code 3 signs {0 1} out {0.012 0.31} cmp_a {0 1} cmp_b {1 1}] \
        [dict create kind frame label none code 3 signs {0 0} out {0.004 0.002} cmp_a {0 0} cmp_b {1 1}]]
    return [expr {$order ? [lreverse $rows] : $rows}]
}
expect capacity.margin {dict get [capacity::line_figures [line_rows 0] 0.2] margin_v} 0.06 1e-12
expect capacity.margin_reversed {dict get [capacity::line_figures [line_rows 1] 0.2] margin_v} 0.06 1e-12
expect capacity.margin_where {dict get [capacity::line_figures [line_rows 1] 0.2] margin_at} "mixed lane 1"
expect capacity.silent {dict get [capacity::line_figures [line_rows 0] 0.2] silent_v} 0.012 1e-12
expect capacity.crosstalk {dict get [capacity::line_figures [line_rows 0] 0.2] crosstalk_v} 0.008 1e-12
expect capacity.no_errors {dict get [capacity::line_figures [line_rows 0] 0.2] errors} 0
expect capacity.wrong_sign {
    set rows [line_rows 0]
    lset rows 1 [dict replace [lindex $rows 1] out {0.33 0.26} cmp_a {1 1} cmp_b {1 1}]
    list [dict get [capacity::line_figures $rows 0.2] margin_v] [dict get [capacity::line_figures $rows 0.2] errors]
} {-0.46 1}
expect_error capacity.no_quiet_row {capacity::line_figures [lrange [line_rows 0] 0 2] 0.2} "*no row 'none'*"

# SMALLEST RATIO
expect capacity.ratio {capacity::smallest_ratio {{0.6 0} {0.7 1} {0.8 1}}} 0.7
expect capacity.ratio_any_order {capacity::smallest_ratio {{0.8 1} {0.6 0} {0.7 1}}} 0.7
expect capacity.ratio_not_monotonic {capacity::smallest_ratio {{0.6 1} {0.65 0} {0.7 1}}} 0.7
expect_error capacity.ratio_none_right {capacity::smallest_ratio {{0.6 0} {1.0 0}}} "*already decides wrong*"
expect_error capacity.ratio_garbled {capacity::smallest_ratio {{0.6 1} {0.7x 1}}} "*not a ratio*"
expect_error capacity.ratio_empty {capacity::smallest_ratio {}} "*no ratio*"

# PARAMETER FILES
expect capacity.corner {
    capacity::corner_of [write_file corner.params "# model\n# corner ss_hot, seed none, from here\ngain_per_chip 0.3\n"]
} ss_hot
expect_error capacity.corner_missing {capacity::corner_of [write_file nocorner.params "gain_per_chip 0.3\n"]} "*names no corner*"
expect_error capacity.params_missing {capacity::corner_of /nonexistent/model.params} "*"

# LANES RIGHT
expect capacity.lanes_right {capacity::lanes_right [lrange [line_rows 0] 0 1]} 1
expect capacity.lanes_wrong_minus {
    set rows [line_rows 0]
    lset rows 1 [dict replace [lindex $rows 1] cmp_b {1 1}]
    capacity::lanes_right $rows
} 0
expect capacity.lanes_lane0_ignored {
    set rows [line_rows 0]
    lset rows 1 [dict replace [lindex $rows 1] cmp_a {0 0}]
    capacity::lanes_right $rows
} 1
