source [file join [file dirname [info script]] .. scripts logic_cases.tcl]

# LOGIC CASES
proc table_value {text code index} {
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "table" && [lindex $line 1] == $code} {
            return [lindex $line [expr {$index + 2}]]
        }
    }
    error "no table of code $code"
}

set logicText [dt::logic_params known {about "known answers" shape linear first 0.3 ratios 1.3}]
set logicStep {1.12 1.12 1.12 1.12 1.12 1.12 1.12 1.90 1.12 1.12 1.12 1.12 1.12 1.12 1.12}

expect logic_cases.gain_count {llength [dt::logic_gains 0.30 1.30]} 16
expect logic_cases.gain_code3 {lindex [dt::logic_gains 0.30 1.30] 3} 0.6591 1e-12
expect logic_cases.gain_code15 {lindex [dt::logic_gains 0.30 1.30] 15} 15.3557679 1e-6
expect logic_cases.single_step {
    set gains [dt::logic_gains 0.35 $logicStep]
    list [format %.6f [expr {[lindex $gains 8] / [lindex $gains 7]}]] [format %.6f [expr {[lindex $gains 9] / [lindex $gains 8]}]]
} {1.900000 1.120000}
expect logic_cases.vga_linear {dt::logic_vga linear 2.0 0.4 0.02} 0.04 1e-15
expect logic_cases.vga_tanh {dt::logic_vga tanh 2.0 0.4 0.02} 0.0398671978 1e-9
expect logic_cases.vga_tanh_odd {dt::logic_vga tanh 2.0 0.4 -0.02} -0.0398671978 1e-9
expect logic_cases.vga_tanh_limits {dt::logic_vga tanh 100 0.4 0.05} 0.4 1e-9
expect logic_cases.grid {
    set grid [dt::logic_grid]
    list [llength $grid] [lindex $grid 0] [lindex $grid 5] [lindex $grid end]
} {11 -0.05 0.0 0.05}
expect logic_cases.first_line {lindex [split $logicText \n] 0} "# Written by scripts/logic_cases.tcl from its set known."
expect logic_cases.table_code8 {table_value $logicText 8 7} 0.04894384326 1e-11
expect logic_cases.table_code0_negative {table_value $logicText 0 0} -0.015 1e-12
expect logic_cases.tables {llength [lsearch -all [split $logicText \n] "table *"]} 16
expect logic_cases.thresholds {lsearch -inline [split $logicText \n] "thresholds *"} "thresholds -0.2 0.2 0.3 0.4 0.5"
expect logic_cases.default_eta {lsearch -inline [split $logicText \n] "eta *"} "eta [lrepeat 16 0.98]"
expect logic_cases.case_line {
    dt::logic_case_line {sr1 sr1_ff_cold swap_refs 10000 40000 1000 0 0 {crossed seen}} $dt::logicSets
} "sr1 sr1_ff_cold.params swap_refs 10000 40000 1000 0 0 crossed,seen"
expect_error logic_cases.ratio_count {dt::logic_gains 0.3 [lrepeat 14 1.3]} "*14 values*"
expect_error logic_cases.ratio_negative {dt::logic_gains 0.3 -1.3} "*not a positive number*"
expect_error logic_cases.ratio_garbled {dt::logic_gains 0.3 1.3x} "*not a positive number*"
expect_error logic_cases.shape {dt::logic_vga cubic 1.0 0.4 0.01} "*not linear or tanh*"
expect_error logic_cases.unknown_key {dt::logic_params bad {about "x" gain 2}} "*unknown key 'gain'*"
expect_error logic_cases.no_about {dt::logic_params bad {ratios 1.2}} "*no about line*"
expect_error logic_cases.eta_count {dt::logic_params bad {about "x" eta {0.98 0.97}}} "*eta: 2 values*"
expect_error logic_cases.offset_garbled {dt::logic_params bad {about "x" offset_a {0 0 x 0 0}}} "*'x' is not a number*"
expect logic_cases.start_chips {lsearch -inline [split $logicText \n] "start_chips *"} "start_chips 0"
expect_error logic_cases.start_chips_range {dt::logic_params bad {about "x" start_chips 1.5}} "*start_chips*"
expect_error logic_cases.swing_sign {dt::logic_params bad {about "x" swing_low 0.9}} "*swing_low*"
expect_error logic_cases.unknown_mode {dt::logic_case_line {a ends sweep 10000 40000 1000 0 0 keep} $dt::logicSets} "*mode 'sweep'*"
expect_error logic_cases.unknown_event {dt::logic_case_line {a ends search 10000 40000 1000 0 0 kept} $dt::logicSets} "*unknown event 'kept'*"
expect_error logic_cases.unknown_set {dt::logic_case_line {a nothing search 10000 40000 1000 0 0 keep} $dt::logicSets} "*no parameter set*"
expect_error logic_cases.step_range {dt::logic_case_line {a ends search 5000 40000 1000 0 0 keep} $dt::logicSets} "*outside 10 to 40 mV*"
expect logic_cases.case_line_restart_done {
    dt::logic_case_line {again ratio_1p30 restart_done 12000 38000 13000 0 127 {repeat}} $dt::logicSets
} "again ratio_1p30.params restart_done 12000 38000 13000 0 127 repeat"
expect_error logic_cases.restart_done_frame {dt::logic_case_line {a ends restart_done 10000 40000 1000 2 120 repeat} $dt::logicSets} "*frame 0*"
expect_error logic_cases.restart_done_chip {dt::logic_case_line {a ends restart_done 10000 40000 1000 0 130 repeat} $dt::logicSets} "*chip 0 to 129*"
expect_error logic_cases.restart_frame {dt::logic_case_line {a ends restart 10000 40000 1000 6 40 restart} $dt::logicSets} "*frame 1 to 5*"
expect_error logic_cases.short_line {dt::logic_case_line {a ends search 10000 40000} $dt::logicSets} "*5 fields*"
