source [file join $scripts plots.tcl]

set cases [file join $here cases datasheet]

# SIGNOFF'S TABLES
set table [datasheet::read_table $cases/run/spec/table.md]
expect datasheet.table_line {lmap key {about limit worst unit where status} {dict get [lindex $table 0] $key}} {{VGA gain at code 0} {at most 0.4} 0.35 {} ss_hot met}
expect datasheet.table_escaped_bar {dict get [lindex $table 1] about} "trim: least output | any step"
expect datasheet.table_not_measured {dict get [lindex $table 1] worst} ""
expect_error datasheet.table_missing {datasheet::read_table $cases/run/spec/nothing.md} "*no results table*nothing.md*"
expect_error datasheet.table_garbled {datasheet::read_table $cases/table_garbled.md} "*table_garbled.md:6: unparsed line*"
expect_error datasheet.table_garbled_value {datasheet::read_table $cases/table_garbled_value.md} "*table_garbled_value.md:3: worst '0.3x' is not a number*"
expect_error datasheet.table_header {datasheet::read_table $cases/run/spec/values.csv} "*values.csv:1: not signoff's results table header*"

expect datasheet.values_line {lrange [datasheet::read_values $cases/run/spec/values.csv] 0 1} {gain_low {{tt 0.3 {} layout} {ss_hot 0.35 {} layout}}}
expect datasheet.values_quoted {lindex [datasheet::read_values $cases/run/spec/values.csv] 5} {{{tt, sigma of 20 samples} 1.5 mV schematic}}
expect_error datasheet.values_missing {datasheet::read_values /nonexistent/values.csv} "*no values file /nonexistent/values.csv*"
expect_error datasheet.values_garbled {datasheet::read_values $cases/values_garbled.csv} "*values_garbled.csv:3: value '0.3x' of gain_low is not a number*"
expect_error datasheet.values_short {datasheet::read_values [write_file short.csv "row,where,value,unit,netlist\ngain_low,tt,0.3\n"]} "*short.csv:2: expected five fields*"

# ONE RUN
set demo [datasheet::read_run $cases/run $cases]
expect datasheet.run_names {lmap row [dict get $demo rows] {dict get $row name}} {gain_low {} window offset nosig}
expect datasheet.run_corners {dict get $demo corners} {tt ss_hot}
expect datasheet.run_source {dict get $demo byName gain_low source} "vga_dc (dt_core extracted, dt_mixer and dt_integ schematic)"
expect datasheet.run_source_schematic {dict get $demo byName offset source} "mc (dt_sa schematic)"
expect datasheet.run_value {datasheet::value $demo gain_low ss_hot} 0.35
expect datasheet.run_worst {datasheet::value $demo nosig} {0.03 {tt sample 2}}
expect datasheet.cells_sigma {dict get $demo byName offset cells} {tt {1.5 (sigma of 20 seeds)}}
expect datasheet.cells_worst_seed {dict get $demo byName nosig cells} {tt {0.03 (worst of 3 seeds)}}
expect datasheet.rows_not_run {regexp {trim: least output \| any step\n     - at least 0.3 V\n     - not run\n} [datasheet::rows_table [dict get $demo rows] {tt ss_hot}]} 1
expect datasheet.rows_range {regexp {window``\n     - stretch: vcmi\n     - 1.1 to 1.2 V\n} [datasheet::rows_table [dict get $demo rows] {tt ss_hot}]} 1
expect_error datasheet.run_value_missing {datasheet::value $demo trim_low} "*holds no value of row trim_low*"
expect_error datasheet.run_no_folder {datasheet::read_run /nonexistent/dt_ana4 $cases} "*no run folder /nonexistent/dt_ana4*"
proc copied_run {} {
    global cases
    set folder [file dirname [write_file copy/.keep ""]]
    file delete -force $folder/run
    file copy $cases/run $folder/run
    return $folder/run
}
expect_error datasheet.run_no_table {
    set copy [copied_run]
    file delete $copy/spec/table.md
    datasheet::read_run $copy $cases
} "*no results table*table.md*"
expect_error datasheet.run_values_row_missing {
    set copy [copied_run]
    file copy -force $cases/values_row_missing.csv $copy/spec/values.csv
    datasheet::read_run $copy $cases
} "*table.md:7: no row of*values.csv is left for 'nosig'*"
expect_error datasheet.run_no_report {
    set copy [copied_run]
    file delete $copy/report.json
    datasheet::read_run $copy $cases
} "no report */copy/run/report.json"
expect_error datasheet.config_no_figure {datasheet::row_benches bad.toml [file dirname [write_file bad.toml "\[\[spec\]\]\nname = \"gain_low\"\nmax = 0.4\n"]]} "*without a name or a BENCH.FIGURE*"

# MULTI-CHANNEL MODE
set multiRun [datasheet::read_run $cases/multi $cases]
set docFolder [file dirname [write_file doc/capacity.png ""]]
expect datasheet.step_ratio {datasheet::step_ratio $cases/model.rst} 0.71
expect datasheet.step_ratio_after_target {datasheet::step_ratio [write_file model.rst "the smallest step ratio to lane 0 that a lane decides right\n\nEvery lane decided right down to a smallest step\nratio of 0.64 at every corner.\n"]} 0.64
expect_error datasheet.step_ratio_lane {datasheet::step_ratio [write_file model.rst "the smallest step ratio to lane 0 that a lane decides right\n"]} "*records no smallest step ratio*"
expect_error datasheet.step_ratio_missing {datasheet::step_ratio $cases/model_no_ratio.rst} "*model_no_ratio.rst records no smallest step ratio*"
expect datasheet.multi_power_per_channel {regexp {power per channel is 0\.155 mW at tt} [datasheet::multi_section $multiRun $docFolder $cases/model.rst]} 1
expect datasheet.multi_ratio {regexp {smallest step ratio of 0\.71 to lane 0} [datasheet::multi_section $multiRun $docFolder $cases/model.rst]} 1
expect datasheet.multi_cold_cell {regexp {multi_symbols``\n[^*]*- 0\.341\n     - 0\.322\n} [datasheet::multi_section $multiRun $docFolder $cases/model.rst]} 1
expect_error datasheet.multi_absent {datasheet::multi_section $demo $docFolder $cases/model.rst} "*no value of multi_symbols at tt, multi_symbols at ss_cold,*"
expect_error datasheet.multi_cold_missing {
    set partial $multiRun
    dict unset partial byName multi_symbols cells ss_cold
    datasheet::multi_section $partial $docFolder $cases/model.rst
} "*holds no value of multi_symbols at ss_cold"
expect_error datasheet.multi_no_plot {datasheet::multi_section $multiRun /nonexistent $cases/model.rst} "*no capacity plot /nonexistent/capacity.png*"
expect_error datasheet.multi_no_ratio {datasheet::multi_section $multiRun $docFolder $cases/model_no_ratio.rst} "*records no smallest step ratio*"

# KNOWN LIMITS
set ciText "CI time\n-------\n\n.. list-table::\n   :header-rows: 1\n\n   * - run\n     - wall\n   * - a clean clone of commit 1111111\n     - 20 min\n   * - a clean clone of commit 9304d9a, 8 cores,\n       nothing else running\n     - 69 min 35 s\n\nAfter the table.\n\n.. list-table::\n\n   * - all but dt_mixer\n     - 334 s\n"
expect datasheet.ci_time {datasheet::ci_time [write_file corners.rst "Corners\n=======\n\n$ciText"]} {9304d9a {69 min 35 s}}
expect_error datasheet.ci_time_missing {datasheet::ci_time [write_file corners.rst "Corners\n=======\n"]} "*no table in its section CI time*"
expect_error datasheet.limits_row_missing {datasheet::limits_section $demo "" "" {} $datasheet::root} "*holds no value of row no_signal*"
expect datasheet.pending_read {datasheet::read_pending [write_file pending "# open items\n\ndemo:spec:trim_*     the model is not built yet\n"]} {demo:spec:trim_* {the model is not built yet}}
expect_error datasheet.pending_no_reason {datasheet::read_pending [write_file pending "demo:spec:trim_low\n"]} "*no reason*"

# DECKS, LOGS AND SOURCES
set deckText "* run at ss, 1.62 V, -20 C, res high, cap high\n.include /pdk/combined/rescap/res_high__cap_high.spice\n.param vdrv=1.8\n"
expect datasheet.deck_conditions {datasheet::deck_conditions [write_file run.sp $deckText]} {process ss vdd 1.62 temp -20 res high cap high vdrv 1.8}
expect_error datasheet.deck_garbled {datasheet::deck_conditions [write_file run.sp [string map {-20 cold} $deckText]]} "*run.sp: no '\\* run at*"
expect_error datasheet.log_garbled {datasheet::log_figures [write_file run.log "out_noise_rms_uv = nan\n"] {out_noise_rms_uv}} "*run.log: out_noise_rms_uv = 'nan' is not a number*"
expect datasheet.source_model {datasheet::source trim} "model"
expect datasheet.source_by_figure {datasheet::source mc offset_a_0p4_mv} "dt_sa extracted"
expect datasheet.source_by_figure_model {datasheet::source mc nosig_abs_v} "model, with the offsets of the same seed's block runs"
expect_error datasheet.source_unknown {datasheet::source newbench} "*no entry*"

# PLOT INPUTS
set sweepText "# step_mv code out_v symbols trim_ok\n10 15 0.35 5 1\n25 3 0.41 5 1\n40 1 0.47 5 0\n"
expect plots.sweep_rows {plots::read_sweep [write_file trim_sweep.dat $sweepText]} {{10 15 0.35 5 1} {25 3 0.41 5 1} {40 1 0.47 5 0}}
expect_error plots.sweep_missing {plots::read_sweep /nonexistent/trim_sweep.dat} "*no trim sweep*"
expect_error plots.sweep_header {plots::read_sweep [write_file trim_sweep.dat "step code out\n10 15 0.35 5 1\n"]} "*first line*"
expect_error plots.sweep_garbled {plots::read_sweep [write_file trim_sweep.dat "# step_mv code out_v symbols trim_ok\n10 15 0.3x 5 1\n"]} "*not a number*"
expect_error plots.sweep_nan {plots::read_sweep [write_file trim_sweep.dat "# step_mv code out_v symbols trim_ok\n10 15 nan 5 1\n"]} "*not a number*"
expect_error plots.sweep_flag {plots::read_sweep [write_file trim_sweep.dat "# step_mv code out_v symbols trim_ok\n10 15 0.35 5 2\n"]} "*not 0 or 1*"
expect_error plots.sweep_short_range {plots::read_sweep [write_file trim_sweep.dat "# step_mv code out_v symbols trim_ok\n10 15 0.35 5 1\n30 3 0.41 5 1\n"]} "*not 10 to 40 mV*"
expect_error plots.sweep_empty {plots::read_sweep [write_file trim_sweep.dat "# step_mv code out_v symbols trim_ok\n"]} "*no steps*"
expect_error plots.sweep_not_run {plots::run_file /nonexistent trim tt trim_sweep.dat} "*trim bench has not written it*"

set waveText " 0.0e+00 -1.0e-04  0.0e+00  8.0e+00 \n 4.0e-09  2.0e-01  4.0e-09  4.0e+00 \n"
expect plots.channel_rows {plots::read_channel [write_file channel_out.dat $waveText]} {{0.0e+00 -1.0e-04 8.0e+00} {4.0e-09 2.0e-01 4.0e+00}}
expect_error plots.channel_times_differ {plots::read_channel [write_file channel_out.dat " 0.0 1.0 0.0 8\n 4e-9 1.0 5e-9 8\n"]} "*time columns differ*"
expect_error plots.channel_garbled {plots::read_channel [write_file channel_out.dat " 0.0 1.0 0.0 8\n 4e-9 x 4e-9 8\n"]} "*not a number*"
expect_error plots.channel_columns {plots::read_channel [write_file channel_out.dat " 0.0 1.0\n 4e-9 1.0\n"]} "*expected time, vout*"

