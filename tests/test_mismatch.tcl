source [file join $scripts mismatch.tcl]

# SPREAD
expect mismatch.rms_two {dict get [dt::spread {1 -7}] rms} 5.0
expect mismatch.rms_not_sigma {dict get [dt::spread {3 3 3 3}] rms} 3.0
expect mismatch.worst_rising {dt::spread {1 2}} {rms 1.5811388300841898 worst 2 worst_index 1}
expect mismatch.worst_falling {dt::spread {2 1}} {rms 1.5811388300841898 worst 2 worst_index 0}
expect mismatch.worst_negative_last {dict get [dt::spread {1.5 -2}] worst} -2
expect mismatch.worst_negative_first {dict get [dt::spread {-2 1.5}] worst} -2
expect mismatch.worst_negative_index {dict get [dt::spread {0.5 -2 1.5}] worst_index} 1
expect mismatch.worst_tie_first {dict get [dt::spread {2 -2}] worst} 2
expect_error mismatch.spread_empty {dt::spread {}} "*no values*"
expect_error mismatch.spread_garbled {dt::spread {1 2x}} "*not a number*"

# SAMPLE FOLDERS
# A folder as signoff sim leaves it: FOLDER/spec/BENCH/tt_sample_N with run.sp and run.log.
proc sample_folder {name logs {decks {}}} {
    set folder [file dirname [write_file $name/.keep ""]]
    file delete -force [file join $folder spec]
    set sample 0
    foreach log $logs {
        incr sample
        set run [file join spec $name tt_sample_$sample]
        set deck [expr {[llength $decks] ? [lindex $decks [expr {$sample - 1}]] : "* run\n.option seed=$sample \n"}]
        write_file [file join $name $run run.sp] $deck
        write_file [file join $name $run run.log] $log
    }
    return $folder
}

# Ten seeds, so that seed 10 sorts after seed 9; the worst is negative and at seed 10.
set demoLogs {}
foreach value {0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 -2} {
    lappend demoLogs "out_held            =  1.0e-02\nvos_mv = $value\na_gain = 45\n"
}
set demo [sample_folder mc_demo $demoLogs]
expect mismatch.runs_ordered {lmap run [dt::sample_runs $demo mc_demo] { file tail $run }} \
    {tt_sample_1 tt_sample_2 tt_sample_3 tt_sample_4 tt_sample_5 tt_sample_6 tt_sample_7 tt_sample_8 tt_sample_9 tt_sample_10}
expect mismatch.run_seed {dt::run_seed [lindex [dt::sample_runs $demo mc_demo] 9]} 10
expect mismatch.run_figures {dt::run_figures [lindex [dt::sample_runs $demo mc_demo] 2] {a_gain vos_mv}} {45 0.3}
set demoLines [split [dt::seed_table $demo 10 {vos_mv a_gain}] \n]
expect mismatch.table_rms {lindex [lindex $demoLines end-2] 1} [expr {sqrt((2.85 + 4.0) / 10)}] 1e-5
expect mismatch.table_worst {lrange [lindex $demoLines end-1] 1 end} {-2 45}
expect mismatch.table_worst_seed {lindex [lindex $demoLines end] end-1} 10
expect mismatch.table_first_seed {lindex $demoLines 2} {1                0.1          45}

# MISSING OR GARBLED INPUT
expect_error mismatch.no_runs {dt::sample_runs [sample_folder mc_empty {}] mc_empty} "*no sample runs*"
set gap [sample_folder mc_gap {"vos_mv = 1\n" "vos_mv = 2\n" "vos_mv = 3\n"}]
file delete -force [file join $gap spec mc_gap tt_sample_2]
expect_error mismatch.missing_sample {dt::sample_runs $gap mc_gap} "*sample 2 of mc_gap is missing*"
expect_error mismatch.wrong_count {dt::seed_table $demo 20 vos_mv} "*found 10 sample runs*expected 20*"
expect_error mismatch.no_figures {dt::seed_table $demo 10 {}} "*no figures*"
expect_error mismatch.missing_figure {dt::seed_table [sample_folder mc_short {"vos_mv = 1\n" "a_gain = 45\n"}] 2 vos_mv} "*tt_sample_2*no value of vos_mv*"
expect_error mismatch.garbled_figure {dt::seed_table [sample_folder mc_garbled {"vos_mv = 1\n" "vos_mv = 0.3x\n"}] 2 vos_mv} "*not a number*"
expect_error mismatch.no_seed {dt::seed_table [sample_folder mc_noseed {"vos_mv = 1\n"} {"* run\n"}] 1 vos_mv} "*no seed*"
file delete [file join $demo spec mc_demo tt_sample_4 run.log]
expect_error mismatch.missing_log {dt::seed_table $demo 10 vos_mv} "*no file*tt_sample_4*command.log*"

# A command bench leaves header.spice and command.log in place of run.sp and run.log.
set commandRun [file dirname [write_file mc_command/spec/mc_command/tt_sample_1/header.spice "* header\n.option seed=7 \n"]]
write_file mc_command/spec/mc_command/tt_sample_1/command.log "vos_mv = -0.25\nnosig_abs_v = 0.03\n"
expect mismatch.command_seed {dt::run_seed $commandRun} 7
expect mismatch.command_figures {dt::run_figures $commandRun {nosig_abs_v vos_mv}} {0.03 -0.25}
expect mismatch.script_fails {
    set status [catch {exec [info nameofexecutable] [file join $scripts mc_figures.tcl] $demo 10 vos_mv} message]
    list $status [string match "*mc_figures:*no file*" $message]
} {1 1}
