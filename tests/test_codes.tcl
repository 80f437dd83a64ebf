# CODES
set mainCode [dt::code main]
set partnerCode [dt::code partner]
expect codes.length {llength $mainCode} 128
expect codes.main_ones {tcl::mathop::+ {*}$mainCode} 64
expect codes.partner_ones {tcl::mathop::+ {*}$partnerCode} 64
expect codes.last_chip_zero {list [lindex $mainCode end] [lindex $partnerCode end]} {0 0}
expect codes.autocorrelation {dt::correlate $mainCode $mainCode} 128
expect codes.cross_aligned {dt::correlate $mainCode $partnerCode} 16
expect codes.cross_symmetric {dt::correlate $partnerCode $mainCode} 16
expect codes.msequence_offpeak {
    set sequence [dt::msequence {7 3}]
    set values {}
    foreach shift {1 5 63 126} { lappend values [dt::correlate $sequence $sequence $shift] }
    set values
} {-1 -1 -1 -1}
expect codes.first_chips {join [lrange $mainCode 0 9] ""} 1111111000
expect_error codes.unknown_name {dt::code nokit} "*unknown code*"
expect_error codes.bad_exponent {dt::msequence {7 9}} "*not a stage*"
expect_error codes.no_top_stage {dt::msequence {6 1}} "*needs the exponent 7*"
expect_error codes.unequal_lengths {dt::correlate {1 0} {1 0 1}} "*unequal*"
expect_error codes.not_binary {dt::correlate {1 2} {1 0}} "*not 0 or 1*"

# SHIFTED CODES
expect codes.shift_zero_is_main {expr {[dt::shifted_code 0] eq $mainCode}} 1
expect codes.shift_last_chip_zero {lindex [dt::shifted_code 32] end} 0
expect codes.shift_ones {tcl::mathop::+ {*}[dt::shifted_code 96]} 64
expect codes.shift_pairs_orthogonal {
    set values {}
    foreach {a b} {0 32 0 64 32 96 1 126 64 96} {
        lappend values [dt::correlate [dt::shifted_code $a] [dt::shifted_code $b]]
    }
    set values
} {0 0 0 0 0}
expect codes.one_chip_late {dt::correlate $mainCode [dt::delayed [dt::shifted_code 1]]} 124
expect codes.delayed_first_chip {dt::delayed {1 1 0 1}} {0 1 1 0}
expect codes.product_pair {dt::product_shift 0 64} 112
expect codes.product_symmetric {dt::product_shift 64 0} 112
expect codes.lane_set_keeps_rules {dt::shift_set_faults {0 32 64 96}} {}
expect codes.multiples_of_16_break_pair_rule {
    string match "*0 and 64 give 112, a shift of the set*" [dt::shift_set_faults {0 16 32 48 64 80 96 112}]
} 1
expect codes.neighbour_breaks_first_rule {dt::shift_set_faults {0 1 64 96}} {{shifts 0 and 1 lie within 2 chips}}
expect codes.neighbour_across_wrap {dt::shift_set_faults {125 32 64 0}} {{shifts 125 and 0 lie within 2 chips}}
expect codes.shared_product_breaks_triple_rule {lindex [dt::shift_set_faults {0 3 6 96}] 0} \
    {shifts 3 and 6 give 126, as 0 and 96 do}
expect codes.lane_codes_count {llength [dt::lane_codes {0 32 64 96}]} 4
expect_error codes.lane_codes_refused {dt::lane_codes {0 16 32 48 64 80 96 112}} "*breaks the code rules*"
expect_error codes.shift_out_of_range {dt::shifted_code 127} "*from 0 to 126*"
expect_error codes.shift_not_number {dt::shifted_code 3x} "*from 0 to 126*"
expect_error codes.repeated_shift {dt::shift_set_faults {0 32 32}} "*repeat*"
expect_error codes.empty_set {dt::shift_set_faults {}} "*empty*"
