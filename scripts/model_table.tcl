source [file join [file dirname [info script]] model.tcl]

# The model's parameters of each corner as one table, from the trim bench's parameter files.
if {![llength $argv]} {
    puts stderr "usage: tclsh scripts/model_table.tcl PARAMETER_FILE..."
    exit 2
}
set rows {
    {a_gain {expr {128 * [dict get $p gain_per_chip]}} %.2f}
    {leak_per_symbol_pct {expr {100 * (1 - pow(1 - [dict get $p leak_per_chip], 128))}} %.3f}
    {swing_high_v {dict get $p swing_high} %.3f}
    {swing_low_v {dict get $p swing_low} %.3f}
    {vos_mv {expr {1e3 * [dict get $p vos]}} %.4f}
    {residue_mv {expr {1e3 * [dict get $p residue]}} %.4f}
    {eta_c0 {lindex [dict get $p eta] 0} %.4f}
    {eta_c15 {lindex [dict get $p eta] 15} %.4f}
    {vga_c0_25mv {vga_step $p 0} %.4f}
    {vga_c15_25mv {vga_step $p 15} %.4f}
    {cmp_a_0p4_mv {expr {1e3 * [lindex [dict get $p offset_a] 3]}} %.3f}
    {cmp_b_0p3_mv {expr {1e3 * [lindex [dict get $p offset_b] 2]}} %.3f}
}

# VGA output change for a 25 mV input step from zero.
proc vga_step {p code} {
    set block [lmap x [dict get $p grid] y [dict get $p tables $code] { list $x $y }]
    return [expr {[dt::value_at $block 0.025] - [dt::value_at $block 0.0]}]
}

set corners {}
set columns {}
foreach path $argv {
    if {[catch {dt::read_model_params $path} p]} {
        puts stderr "model_table: $p"
        exit 1
    }
    lappend corners [file tail [file dirname $path]]
    set column {}
    foreach row $rows {
        lassign $row name script format
        lappend column [format $format [eval $script]]
    }
    lappend columns $column
}
puts [format "%-22s[string repeat %12s [llength $corners]]" parameter {*}$corners]
for {set index 0} {$index < [llength $rows]} {incr index} {
    puts [format "%-22s[string repeat %12s [llength $corners]]" [lindex $rows $index 0] \
        {*}[lmap column $columns { lindex $column $index }]]
}
puts "from [join $argv {, }]"
