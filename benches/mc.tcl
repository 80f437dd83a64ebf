source [file join [file dirname [info script]] .. scripts model_runs.tcl]

blocks::setup mc

# OFFSET DECK
# The read path at this seed: no signal, the VGA held in reset, and the integrator's gain.
set offset [blocks::run_deck offset [blocks::bench_body offset.sp]]
foreach name {nosig_v held_v a_gain vos_mv residue_v} {
    set $name [blocks::figure $offset $name]
    puts "$name = [set $name]"
}

# COMPARATORS
set comparators [model::comparators]
foreach reference $model::references a [dict get $comparators offset_a] b [dict get $comparators offset_b] {
    puts [format "offset_a_%s_mv = %.4f" $reference [expr {$a * 1e3}]]
    puts [format "offset_b_%s_mv = %.4f" $reference [expr {$b * 1e3}]]
}

# MODEL WITH NO SIGNAL
# One frame at code 15 after power-up, as the transistor row runs it. With no signal the VGA's output is a
# constant that the balanced code cancels, so eta is not measured here and is written as 1.
set tables [model::vga_table_at 15]
set vdd [model::environment SIGNOFF_VDD]
set parameters [dict merge $tables $comparators [dict create \
    gain_per_chip [expr {$a_gain / 128.0}] leak_per_chip 0 start_chips 0 swing_high $vdd swing_low [expr {-$vdd}] \
    vos [expr {$vos_mv * 1e-3}] residue $residue_v eta [lrepeat 16 1.0] thresholds $model::thresholds]]
set params [file join $blocks::folder model.params]
set comments [list \
    "dawn-trim channel model parameters for no signal, written by benches/mc.tcl" \
    "corner $env(SIGNOFF_CORNER), seed $env(SIGNOFF_SEED), from the runs in $blocks::folder" \
    "offset.sp (gain, vos, residue), comparators.sp, vga_code.sp (code 15 only)" \
    "not measured here: eta (written as 1), the leak and the start-up delay (0) and the swing (the" \
    "supply), which move a no-signal output of tens of millivolts by well under a millivolt"]
if {[catch {dt::write_model_params $params $comments $parameters} message]} {
    blocks::fail $message
}
set image [model::compile]
set symbol [model::sweep $image $params [file join $blocks::folder nosig.dat] 25000 25000 1000 \
    [list +fixed_code=15 +sign=0]]
set rows {}
foreach line [split [dt::read_text $symbol "model symbol"] \n] {
    if {[regexp {^\s*[-\d.eE+]+\s+15\s+([-\d.eE+]+)\s+0\s*$} $line -> out]} {
        lappend rows $out
    }
}
if {[llength $rows] != 1} {
    blocks::fail "the model's no-signal file holds [llength $rows] rows at code 15"
}
set modelNosig [lindex $rows 0]
puts [format "model_nosig_v = %.5f" $modelNosig]
puts [format "nosig_abs_v = %.5f" [expr {abs($modelNosig)}]]
