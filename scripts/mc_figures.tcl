source [file join [file dirname [info script]] mismatch.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: tclsh scripts/mc_figures.tcl FOLDER SAMPLES FIGURE..."
    exit 2
}
set figures [lassign $argv folder samples]
if {[catch {dt::seed_table $folder $samples $figures} table]} {
    puts stderr "mc_figures: $table"
    exit 1
}
puts $table
