source [file join $scripts plots.tcl]

# REPORT
# Worded as signoff words it: stretch rows stand in the notes, a row without its bench fails.
set reportText {{
  "version": "1.6c", "name": "demo", "verdict": "OPEN", "not_run": [],
  "figures": {"spec.gain_low": 0.35, "spec.gain_high": 2.1, "spec.window": 1.19, "spec.offset": 1.5,
              "spec.nosig": 0.03},
  "checks": {"spec": {"status": "fail", "items": [
    {"name": "gain_low", "status": "pass", "text": "0.35 (at most 0.4) at ss_hot; 2 values from 0.3 to 0.35"},
    {"name": "gain_high", "status": "pass", "text": "2.1 (at least 1.9) at tt; 2 values from 2.1 to 2.2"},
    {"name": "trim_low", "status": "fail", "text": "there is no [[bench]] named trim yet"},
    {"name": "offset", "status": "pass", "text": "1.5 mV (at most 3) at tt, sigma of 20 samples"},
    {"name": "nosig", "status": "pass", "text": "0.03 V (at most 0.1) at tt sample 2; 2 values from 0.01 to 0.03"}],
    "notes": ["stretch row window, met on the schematic: 1.19 V (at least 1.1, at most 1.2) at ss_hot"]}},
  "inputs": {}
}}
expect datasheet.report_name {dict get [datasheet::read_report [write_file report/report.json $reportText]] name} demo
expect datasheet.report_stretch_note {dict get [datasheet::report_rows [datasheet::read_report [write_file report/report.json $reportText]]] window status} "met"
expect_error datasheet.report_missing {datasheet::read_report /nonexistent/report.json} "*no report*"
set garbledJson "\{\"name\": \"demo\", \"checks\": "
expect_error datasheet.report_garbled {datasheet::read_report [write_file garbled.json $garbledJson]} "*not JSON*"
expect_error datasheet.report_no_spec {datasheet::read_report [write_file nospec.json {{"name": "demo", "verdict": "PASS", "checks": {"lock": {"items": []}}}}]} "*no spec section*"
expect_error datasheet.report_item_no_status {datasheet::read_report [write_file nostatus.json {{"name": "demo", "verdict": "PASS", "checks": {"spec": {"items": [{"name": "a", "text": "1"}]}}}}]} "*no status*"

# VALUES AND THEIR WORST
set valuesText "row,where,value,unit,netlist\ngain_low,tt,0.3,,layout\ngain_low,ss_hot,0.35,,layout\noffset,\"tt, sigma of 20 samples\",1.5,mV,schematic\n"
expect datasheet.values_read {dict get [datasheet::read_values [write_file values.csv $valuesText]] gain_low} {{tt 0.3 {} layout} {ss_hot 0.35 {} layout}}
expect datasheet.values_quoted {dict get [datasheet::read_values [write_file values.csv $valuesText]] offset} {{{tt, sigma of 20 samples} 1.5 mV schematic}}
expect_error datasheet.values_garbled {datasheet::read_values [write_file garbled.csv "row,where,value,unit,netlist\ngain_low,tt,0.3x,,layout\n"]} "*not a number*"
expect_error datasheet.values_header {datasheet::read_values [write_file header.csv "row,value\ngain_low,0.3\n"]} "*unexpected header*"
expect_error datasheet.values_missing {datasheet::read_values /nonexistent/values.csv} "*no values file*"

expect datasheet.worst_least_rising {datasheet::worst {0.3 0.5} "at least 0.2"} 0.3
expect datasheet.worst_least_falling {datasheet::worst {0.5 0.3} "at least 0.2"} 0.3
expect datasheet.worst_most_rising {datasheet::worst {0.3 0.5} "at most 0.8"} 0.5
expect datasheet.worst_most_falling {datasheet::worst {0.5 0.3} "at most 0.8"} 0.5
expect datasheet.worst_range_high {datasheet::worst {1.12 1.19} "at least 1.1, at most 1.2"} 1.19
expect datasheet.worst_range_low {datasheet::worst {1.19 1.105} "at least 1.1, at most 1.2"} 1.105
expect datasheet.worst_negative {datasheet::worst {3.0 -5.8} "at least -8, at most 8"} -5.8
expect datasheet.margin_missed {datasheet::margin 0.45 "at most 0.4"} -0.05 1e-12
expect_error datasheet.worst_empty {datasheet::worst {} "at least 1"} "*no values*"
expect_error datasheet.worst_garbled {datasheet::worst {1 2x} "at least 1"} "*not a number*"
expect datasheet.cells_corners {datasheet::row_cells {{tt 0.3} {ss_hot 0.35}} "at most 0.4"} {{tt 0.3 ss_hot 0.35} 0.35}
expect datasheet.cells_sigma {datasheet::row_cells {{{tt, sigma of 20 samples} 1.5}} "at most 3"} {{tt {1.5 (sigma of 20 seeds)}} 1.5}
expect datasheet.cells_seeds_rising {datasheet::row_cells {{{tt sample 1} 0.01} {{tt sample 2} 0.03}} "at most 0.1"} {{tt {0.03 (worst of 2 seeds)}} 0.03}
expect datasheet.cells_seeds_falling {datasheet::row_cells {{{tt sample 1} 0.03} {{tt sample 2} 0.01}} "at most 0.1"} {{tt {0.03 (worst of 2 seeds)}} 0.03}
expect datasheet.cells_at_rising {datasheet::row_cells {{{tt temp=85.0 vdd=1.98} 0.37} {{ff_cold temp=85.0 vdd=1.98} 0.38}} "at most 0.4"} {{tt {0.37 (85 C, 1.98 V)} ff_cold {0.38 (85 C, 1.98 V)}} 0.38}
expect datasheet.cells_at_falling {datasheet::row_cells {{{ff_cold temp=85.0 vdd=1.98} 0.38} {{tt temp=85.0 vdd=1.98} 0.37}} "at most 0.4"} {{ff_cold {0.38 (85 C, 1.98 V)} tt {0.37 (85 C, 1.98 V)}} 0.38}
expect datasheet.condition_words {datasheet::condition_words " temp=-20 vdd=1.62"} "-20 C, 1.62 V"
expect_error datasheet.condition_unknown {datasheet::condition_words " cload=1p"} "*unexpected condition*"
expect_error datasheet.condition_garbled {datasheet::condition_words " temp=hot"} "*no number*"
expect_error datasheet.cells_place {datasheet::row_cells {{{tt/seed 1} 0.01}} "at most 0.1"} "*unexpected place*"
expect datasheet.limit_numbers {datasheet::limit_numbers "at least 1.10, at most 1.2"} {1.1 1.2}
expect_error datasheet.worst_limit {datasheet::worst {1 2} "about 1"} "*neither*"

# PENDING
set pendingText "# open items\n\ndemo:spec:trim_*     the model is not built yet\nmake_trim   needs the model\n"
expect datasheet.pending_read {datasheet::read_pending [write_file pending $pendingText]} {demo:spec:trim_* {the model is not built yet} make_trim {needs the model}}
expect datasheet.pending_reason {datasheet::pending_reason [datasheet::read_pending [write_file pending $pendingText]] demo trim_low} "the model is not built yet"
expect datasheet.pending_none {datasheet::pending_reason [datasheet::read_pending [write_file pending $pendingText]] demo gain_low} ""
expect_error datasheet.pending_no_reason {datasheet::read_pending [write_file pending "demo:spec:trim_low\n"]} "*no reason*"

# NETLISTS, DECKS AND LOGS
expect datasheet.ports_continued {datasheet::subckt_ports [write_file ana.spice ".subckt ana VDD VSS inp\n+ outp outn\nx1 a b c\n.ends\n"] ana} {VDD VSS inp outp outn}
expect_error datasheet.ports_missing {datasheet::subckt_ports [write_file ana.spice ".subckt other a b\n.ends\n"] ana} "*no subcircuit ana*"
set deckText "* run at ss, 1.62 V, -20 C, res high, cap high\n.include /pdk/combined/corners/ss.spice\n.include /pdk/combined/rescap/res_high__cap_high.spice\n.param vdrv=1.8\n"
expect datasheet.deck_conditions {datasheet::deck_conditions [write_file run.sp $deckText]} {process ss vdd 1.62 temp -20 res high cap high vdrv 1.8}
expect datasheet.deck_no_vdrv {dict get [datasheet::deck_conditions [write_file run.sp [string map {vdrv vdd} $deckText]]] vdrv} ""
expect_error datasheet.deck_garbled {datasheet::deck_conditions [write_file run.sp "* run at ss, 1.62 V, cold C\n.include /pdk/combined/rescap/res_high__cap_high.spice\n.param vdrv=1.8\n"]} "*not a number*"
expect_error datasheet.deck_no_header {datasheet::deck_conditions [write_file run.sp ".title x\n"]} "*no '* run at*"
set logText "Doing analysis\nout_noise_rms_uv = 8.5862e+02\nresistor_noise_ratio = 9.9999e-01\n"
expect datasheet.log_figures {datasheet::log_figures [write_file run.log $logText] {out_noise_rms_uv resistor_noise_ratio}} {out_noise_rms_uv 8.5862e+02 resistor_noise_ratio 9.9999e-01}
expect_error datasheet.log_missing_figure {datasheet::log_figures [write_file run.log $logText] {out_noise_vga_uv}} "*no value of out_noise_vga_uv*"
expect_error datasheet.log_garbled {datasheet::log_figures [write_file run.log "out_noise_rms_uv = nan\n"] {out_noise_rms_uv}} "*not a number*"

# SOURCES
expect datasheet.source_channel {datasheet::source channel} "dt_core, dt_mixer, dt_integ and dt_sa extracted"
proc source_with_drawn {drawn bench} {
    set saved $::datasheet::drawn
    set ::datasheet::drawn $drawn
    set source [datasheet::source $bench]
    set ::datasheet::drawn $saved
    return $source
}
expect datasheet.source_mixed {source_with_drawn {dt_core} channel} "dt_core extracted, dt_mixer, dt_integ and dt_sa schematic"
expect datasheet.source_none_drawn {source_with_drawn {} sa} "dt_sa schematic"
expect datasheet.source_loop {datasheet::source loop} "dt_core, dt_mixer and dt_integ extracted"
expect datasheet.source_model {datasheet::source trim} "model"
expect datasheet.source_alone {datasheet::source sa} "dt_sa extracted"
expect datasheet.source_by_figure {datasheet::source mc offset_a_0p4_mv} "dt_sa extracted"
expect datasheet.source_by_figure_model {datasheet::source mc nosig_abs_v} "model, with the offsets of the same seed's block runs"
expect_error datasheet.source_no_figure {datasheet::source mc} "*by figure*"
expect_error datasheet.source_unknown {datasheet::source newbench} "*no entry*"

# CONFIGURATION
set configRoot [file dirname [write_file config/signoff/demo.limits.toml "kind = \"models\"\n\n\[\[corner\]\]\nname = \"tt\"\n\n\[\[corner\]\]\nname = \"ss_hot\"\n\n\[\[spec\]\]\nname = \"gain_low\"\nfigure = \"vga_dc.gain_c0\"\nmax = 0.4\n\n\[\[spec\]\]\nname = \"trim_low\"\nfigure = \"trim.out_min_v\"\nmin = 0.3\nunit = \"V\"\n"]]
set configRoot [file dirname $configRoot]
write_file config/signoff/demo.toml "include = \"signoff/demo.limits.toml\"\n\n\[\[bench\]\]\nname = \"vga_dc\"\n\n\[\[spec\]\]\nname = \"window\"\nfigure = \"vga_dc.vcmi_v\"\nmin = 1.1\nmax = 1.2\nunit = \"V\"\nstretch = true\n"
set later [expr {[clock seconds] + 60}]
expect datasheet.config_rows {dict keys [lindex [datasheet::config_rows signoff/demo.toml $later $configRoot] 0]} {gain_low trim_low window}
expect datasheet.config_corners {lindex [datasheet::config_rows signoff/demo.toml $later $configRoot] 2} {tt ss_hot}
expect datasheet.config_limit_range {datasheet::row_limit [dict get [lindex [datasheet::config_rows signoff/demo.toml $later $configRoot] 0] window]} "at least 1.1, at most 1.2"
expect datasheet.config_limit_text {datasheet::limit_text [dict get [lindex [datasheet::config_rows signoff/demo.toml $later $configRoot] 0] window]} "1.1 to 1.2 V"
expect datasheet.config_limit_least {datasheet::row_limit [dict get [lindex [datasheet::config_rows signoff/demo.toml $later $configRoot] 0] trim_low]} "at least 0.3"
expect datasheet.config_bench {dict get [lindex [datasheet::config_rows signoff/demo.toml $later $configRoot] 0] trim_low bench} trim
expect datasheet.config_stretch {dict get [lindex [datasheet::config_rows signoff/demo.toml $later $configRoot] 0] window stretch} 1
expect_error datasheet.config_edited_after_run {datasheet::config_rows signoff/demo.toml [expr {[clock seconds] - 3600}] $configRoot} "*changed after the run started*"
expect_error datasheet.config_no_figure {
    write_file config/signoff/bad.toml "\[\[spec\]\]\nname = \"gain_low\"\nmax = 0.4\n"
    datasheet::config_rows signoff/bad.toml $later $configRoot
} "*without a name or a BENCH.FIGURE*"

# ONE RUN
# A run folder as signoff leaves it, with the configuration beside it in the same root.
proc demo_run {values} {
    global reportText deckText
    set folder [file dirname [write_file config/build/demo/report.json $reportText]]
    file mtime [write_file config/build/demo/.signoff ""] [expr {[clock seconds] + 10}]
    write_file config/build/demo/spec/values.csv $values
    foreach corner {tt ss_hot} {
        write_file config/build/demo/spec/vga_dc/$corner/run.sp $deckText
    }
    return $folder
}
set demoValues "row,where,value,unit,netlist\ngain_low,tt,0.3,,layout\ngain_low,ss_hot,0.35,,layout\ngain_high,tt,2.1,,layout\ngain_high,ss_hot,2.2,,layout\nwindow,tt,1.12,V,layout\nwindow,ss_hot,1.19,V,layout\noffset,\"tt, sigma of 20 samples\",1.5,mV,schematic\nnosig,tt sample 1,0.01,V,schematic\nnosig,tt sample 2,0.03,V,schematic\n"
set demoLimits "\[\[corner\]\]\nname = \"tt\"\n\n\[\[corner\]\]\nname = \"ss_hot\"\n\n"
append demoLimits "\[\[spec\]\]\nname = \"gain_low\"\nfigure = \"vga_dc.gain_c0\"\nmax = 0.40\n\n\[\[spec\]\]\nname = \"gain_high\"\nfigure = \"vga_dc.gain_c15\"\nmin = 1.9\n\n"
append demoLimits "\[\[spec\]\]\nname = \"trim_low\"\nfigure = \"trim.out_min_v\"\nmin = 0.3\nunit = \"V\"\n\n"
append demoLimits "\[\[spec\]\]\nname = \"offset\"\nfigure = \"sa_offset.offset_mv\"\nstatistic = \"sigma\"\nsamples = 20\nmax = 3\nunit = \"mV\"\n\n"
append demoLimits "\[\[spec\]\]\nname = \"nosig\"\nfigure = \"nosig.nosig_abs_v\"\nsamples = 20\nmax = 0.1\nunit = \"V\"\n"
write_file config/signoff/demo.limits.toml $demoLimits
set demoPending [datasheet::read_pending [write_file pending $pendingText]]

set demoFolder [demo_run $demoValues]
expect datasheet.run_worst_cell {datasheet::row_cell [dict get [datasheet::read_run $demoFolder $demoPending $configRoot] table gain_low] ss_hot} 0.35
expect datasheet.run_pending_status {datasheet::row_status [dict get [datasheet::read_run $demoFolder $demoPending $configRoot] table trim_low]} "pending: the model is not built yet"
expect datasheet.run_pending_not_zero {datasheet::row_cell [dict get [datasheet::read_run $demoFolder $demoPending $configRoot] table trim_low] tt} "not run"
expect datasheet.run_stretch_status {datasheet::row_status [dict get [datasheet::read_run $demoFolder $demoPending $configRoot] table window]} "stretch, met"
expect datasheet.run_sigma_cell {datasheet::row_cell [dict get [datasheet::read_run $demoFolder $demoPending $configRoot] table offset] tt} "1.5 (sigma of 20 seeds)"
expect datasheet.run_seed_cell {datasheet::row_cell [dict get [datasheet::read_run $demoFolder $demoPending $configRoot] table nosig] tt} "0.03 (worst of 2 seeds)"
expect datasheet.run_corners {dict get [datasheet::read_run $demoFolder $demoPending $configRoot] corners} {tt ss_hot}
expect datasheet.run_source {dict get [datasheet::read_run $demoFolder $demoPending $configRoot] table gain_low source} "dt_core, dt_mixer and dt_integ extracted"
expect datasheet.run_conditions {dict get [datasheet::read_run $demoFolder $demoPending $configRoot] conditions ss_hot vdd} 1.62
# A values file rewritten by a later design run no longer matches the report's worst.
expect_error datasheet.run_values_of_another_run {
    datasheet::read_run [demo_run [string map {0.35 0.33} $demoValues]] $demoPending $configRoot
} "*not this run's*"
expect_error datasheet.run_unknown_bench {
    file mkdir [file join $demoFolder spec newbench]
    datasheet::read_run $demoFolder $demoPending $configRoot
} "*newbench has no entry*"
file delete -force [file join $demoFolder spec newbench]
expect_error datasheet.run_no_report {
    file delete [file join $demoFolder report.json]
    datasheet::read_run $demoFolder $demoPending $configRoot
} "*no report*"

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

# NOISE LOGS
set noiseLog ""
foreach name $datasheet::noiseFigures value {858.62 652.06 558.61 4963.2 60.895 26.425 480.73 0.9999997} {
    append noiseLog "$name = $value\n"
}
set noiseFolder [file dirname [write_file noise_run/.keep ""]]
file delete -force [file join $noiseFolder spec]
write_file noise_run/spec/noise/tt/run.log $noiseLog
set noiseRun [dict create folder $noiseFolder corners {tt ss_hot}]
expect_error datasheet.noise_corner_missing {datasheet::noise $noiseRun} "*no bench log*"
write_file noise_run/spec/noise/ss_hot/run.log $noiseLog
expect datasheet.noise_figure {dict get [datasheet::noise $noiseRun] ss_hot out_noise_rms_uv} 858.62
expect datasheet.noise_not_run {datasheet::noise [dict create folder /nonexistent corners {tt}]} ""
