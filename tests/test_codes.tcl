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
