source [file join [file dirname [file normalize [info script]]] figures.tcl]

# CORNER
foreach library $::env(TRIM_LIBERTY) {
    read_liberty $library
}
read_db $::env(TRIM_ODB)

# CONSTRAINTS AND PARASITICS
set ::clock_tree_built 1
read_sdc $::env(TRIM_SDC)
read_spef $::env(TRIM_SPEF)
set_propagated_clock [all_clocks]

# Outputs that drive nothing (unused adder sums, the tree's dummy load) have no parasitics and are
# listed only. A loaded net without them stops the run.
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
set drivers [flow::unannotated_drivers $annotation]
foreach name [concat [dict get $drivers unannotated] [dict get $drivers partial]] {
    if {[string first / $name] < 0} {
        set net [get_nets -quiet $name]
    } else {
        set net [get_nets -quiet -of_objects [get_pins $name]]
    }
    if {$net in {"" NULL}} continue
    set loads [expr {[llength [get_pins -quiet -of_objects $net]] - 1 + [llength [get_ports -quiet -of_objects $net]]}]
    if {$loads > 0} { error "$name drives [get_full_name $net] with $loads loads and no parasitics" }
}

# DERATE
set derate [expr {$::env(TRIM_DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late [expr {1.0 + $derate}]
write_sdc -no_timestamp $::env(TRIM_APPLIED_SDC)

# CHECKS
with_output_to_variable unchecked { check_setup -verbose }
if {[string trim $unchecked] ne ""} { error "check_setup found:\n$unchecked" }

# REPORTS
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
