source [file join [file dirname [info script]] .. scripts model_runs.tcl]

blocks::setup trim

# BLOCK RUNS
set params [file join $blocks::folder model.params]
set parameters [model::parameters $params]
puts [format "a_gain = %.3f" [expr {128 * [dict get $parameters gain_per_chip]}]]
puts [format "leak_per_symbol = %.5f" [expr {1 - pow(1 - [dict get $parameters leak_per_chip], 128)}]]
puts [format "swing_high_v = %.4f" [dict get $parameters swing_high]]
puts [format "swing_low_v = %.4f" [dict get $parameters swing_low]]
puts [format "vos_mv = %.4f" [expr {1e3 * [dict get $parameters vos]}]]
puts [format "residue_v = %.5f" [dict get $parameters residue]]
dict for {code value} [dict get $parameters eta_measured] {
    puts [format "eta_c%d = %.4f" $code $value]
}

# TRIM OVER THE STEP RANGE
set image [model::compile]
set sweep [model::sweep $image $params [file join $blocks::folder trim_sweep.dat] 10000 40000 1000]
if {[catch {dt::sweep_figures [dt::read_sweep $sweep]} figures]} {
    blocks::fail $figures
}
foreach name {out_min_v out_max_v} {
    puts [format "%s = %.4f" $name [dict get $figures $name]]
}
foreach name {symbols_max failed_trims} {
    puts "$name = [dict get $figures $name]"
}
foreach name {step_out_min_mv step_out_max_mv step_symbols_max_mv} {
    puts [format "%s = %.1f" $name [dict get $figures $name]]
}
