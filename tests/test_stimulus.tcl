# STIMULUS
array set trimLevels [dt::channel_levels [dt::channel_plan] 10000]

# Level of a signal at a time, from its list of {time level} steps.
proc level_at {steps time} {
    set level {}
    foreach step $steps {
        if {[lindex $step 0] <= $time} { set level [lindex $step 1] }
    }
    return $level
}

expect stimulus.frames {llength [dt::channel_plan]} 9
expect stimulus.pn_first_chip {level_at $trimLevels(pn) 10100} 1
expect stimulus.pnb_first_chip {level_at $trimLevels(pnb) 10100} 0
expect stimulus.pn_chip7 {level_at $trimLevels(pn) [expr {10000 + 7 * 200 + 100}]} 0
expect stimulus.switches_open_chip128 {list [level_at $trimLevels(pn) 35700] [level_at $trimLevels(pnb) 35700]} {0 0}
expect stimulus.reset_chip129_only {list [level_at $trimLevels(rst) 35700] [level_at $trimLevels(rst) 35900] [level_at $trimLevels(rst) 36100]} {0 1 0}
expect stimulus.clk_cmp_window {list [level_at $trimLevels(clk_cmp) 35615] [level_at $trimLevels(clk_cmp) 35625] [level_at $trimLevels(clk_cmp) 35715] [level_at $trimLevels(clk_cmp) 35725]} {0 1 1 0}
expect stimulus.sym_end_spans_sample_edge {list [level_at $trimLevels(sym_end) 35640] [level_at $trimLevels(sym_end) 35800] [level_at $trimLevels(sym_end) 35860]} {0 1 0}
expect stimulus.sym_end_power_up {list [level_at $trimLevels(sym_end) 9640] [level_at $trimLevels(sym_end) 9700] [level_at $trimLevels(sym_end) 9800] [level_at $trimLevels(sym_end) 9860] [level_at $trimLevels(sym_end) 20000]} {0 1 1 0 0}
expect stimulus.negative_symbol_inverts {
    expr {[level_at $trimLevels(drive_p) [expr {10000 + 6 * 26000 + 100}]] != [level_at $trimLevels(drive_p) [expr {10000 + 5 * 26000 + 100}]]}
} 1
expect stimulus.drive_holds_through_reset {level_at $trimLevels(drive_p) 35900} [level_at $trimLevels(drive_p) 35500]
expect stimulus.no_signal_holds {
    set start [expr {10000 + 8 * 26000}]
    lsort -unique [lmap t {100 5000 20000 25900} { level_at $trimLevels(drive_p) [expr {$start + $t}] }]
} [level_at $trimLevels(drive_p) [expr {10000 + 8 * 26000 - 300}]]
expect stimulus.references {list [level_at $trimLevels(ref_a) 20000] [level_at $trimLevels(ref_a) 130000] [level_at $trimLevels(ref_b) 130000] [level_at $trimLevels(ref_a) 150000] [level_at $trimLevels(ref_b) 150000]} {0.4 0.5 0.3 0.2 -0.2}
expect stimulus.pwl_edge {dt::pwl {{0 0} {100 1}} {{vdd}}} "pwl(0 0 100.000n 0 101.000n {vdd})"
expect stimulus.pwl_analog {dt::pwl {{0 0.4} {100 -0.2}} 1} "pwl(0 0.4 100.000n 0.4 101.000n -0.2)"
expect_error stimulus.bad_code {dt::frame nokit 1 main 0.2 -0.2} "*unknown code*"
expect_error stimulus.bad_sign {dt::frame main 2 main 0.2 -0.2} "*sign*"
expect_error stimulus.bad_reference {dt::frame main 1 main 0.2x -0.2} "*reference*"
expect_error stimulus.reference_out_of_range {dt::frame main 1 main 1.5 -0.2} "*reference*"
expect_error stimulus.bad_start {dt::channel_levels [dt::channel_plan] 10050} "*whole number of chips*"
expect_error stimulus.bad_logic_level {dt::pwl {{0 0} {100 2}} {{vdd}}} "*not 0 or 1*"

# NO-SIGNAL FRAME
array set nosigLevels [dt::channel_levels [dt::nosig_plan] 1000]
expect stimulus.nosig_one_frame {lmap frame [dt::nosig_plan] { dict get $frame sensor }} none
expect stimulus.nosig_drivers_static {
    list [lsort -unique [lmap step $nosigLevels(drive_p) { lindex $step 1 }]] [lsort -unique [lmap step $nosigLevels(drive_n) { lindex $step 1 }]]
} {0 1}
expect stimulus.nosig_mixer_runs {list [level_at $nosigLevels(pn) 1100] [level_at $nosigLevels(pn) [expr {1000 + 7 * 200 + 100}]] [level_at $nosigLevels(pnb) [expr {1000 + 7 * 200 + 100}]]} {1 0 1}
expect stimulus.nosig_reset {list [level_at $nosigLevels(rst) 500] [level_at $nosigLevels(rst) 1100] [level_at $nosigLevels(rst) 26700] [level_at $nosigLevels(rst) 26900]} {1 0 0 1}
expect stimulus.nosig_switches_open_chip128 {list [level_at $nosigLevels(pn) 26700] [level_at $nosigLevels(pnb) 26700]} {0 0}
expect stimulus.nosig_file_drivers {
    set path [write_file nosig.spice ""]
    dt::write_channel_stimulus $path [dt::nosig_plan] 1000
    set handle [open $path]
    set text [read $handle]
    close $handle
    regexp -all -inline -line {^vdrive_\S+ .*$} $text
} {{vdrive_p_s drive_p_s 0 pwl(0 0)} {vdrive_n_s drive_n_s 0 pwl(0 {vdrv})}}

# PATTERN STIMULUS
expect stimulus.pattern_pn {
    set path [write_file pattern.spice ""]
    dt::write_pattern_stimulus $path 1000 2 {1 1 0 0}
    regexp -line {^vpn_s pn_s 0 (.*)$} [dt::read_text $path] -> source
    set source
} "pwl(0 0 1000.000n 0 1001.000n {vdd} 1800.000n {vdd} 1801.000n 0)"
expect stimulus.pattern_pnb_opens {
    set path [write_file pattern.spice ""]
    dt::write_pattern_stimulus $path 1000 2 {1 1 0 0}
    regexp -line {^vpnb_s pnb_s 0 (.*)$} [dt::read_text $path] -> source
    set source
} "pwl(0 0 1800.000n 0 1801.000n {vdd} 2200.000n {vdd} 2201.000n 0)"
expect stimulus.pattern_sensor_follows {
    set path [write_file pattern.spice ""]
    dt::write_pattern_stimulus $path 1000 2 {1 1 0 0}
    set text [dt::read_text $path]
    regexp -line {^vdrive_p_s drive_p_s 0 (.*)$} $text -> driveP
    regexp -line {^vrst_s rst_s 0 pwl\(0 \{vdd\} ([0-9.]+)n} $text -> release
    list $driveP $release
} {{pwl(0 0 1400.000n 0 1401.000n {vdrv} 1800.000n {vdrv} 1801.000n 0)} 1000.000}
expect_error stimulus.pattern_out_of_frame {dt::write_pattern_stimulus [write_file pattern.spice ""] 1000 126 {1 1 0 0}} "*does not fit*"
expect_error stimulus.pattern_short_power_up {dt::write_pattern_stimulus [write_file pattern.spice ""] 600 2 {1 0}} "*at least four*"
expect_error stimulus.pattern_garbled {dt::write_pattern_stimulus [write_file pattern.spice ""] 1000 2 {1 x}} "*not 0 or 1*"
