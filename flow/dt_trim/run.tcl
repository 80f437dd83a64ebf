set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here figures.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

proc log_tail {path {lines 25}} {
    if {![file isfile $path]} { return "" }
    set handle [open $path]
    set text [split [string trimright [read $handle]] \n]
    close $handle
    return [join [lrange $text end-[expr {$lines - 1}] end] \n]
}

# Runs a command with its output in a log, and stops the run with the log's end if it fails.
proc run_logged {what log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        lassign [dict get $options -errorcode] kind pid detail
        puts stderr [log_tail $log]
        switch -- $kind {
            CHILDSTATUS { fail "$what failed with exit code $detail, see $log" }
            CHILDKILLED { fail "$what was killed ($detail), see $log" }
            default { fail "$what did not run: $message" }
        }
    }
}

# SETTINGS
set deratePct 5
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} { fail "$name is not set" }
}
set cores [expr {[info exists ::env(NUM_CORES)] ? $::env(NUM_CORES) : 2}]
if {![string is digit -strict $cores] || $cores < 1} { fail "NUM_CORES must be a positive integer, not '$cores'" }
if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $::env(SIGNOFF_DIR)]
} else {
    set out [file join $root build flow]
}
set work [file join $out orfs]
set results [file join $work results sky130hd dt_trim base]
set logs [file join $work logs sky130hd dt_trim base]
set reports [file join $work reports sky130hd dt_trim base]

# FLOW
# A calling make would hand its flags and overrides to the flow's make, so they are dropped.
foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
    unset -nocomplain ::env($name)
}

# The run starts empty so that make cannot take results of an earlier run as up to date.
file delete -force $work
file mkdir $work
cd $work
set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work NUM_CORES=$cores]
run_logged "the flow" [file join $out flow.log] {*}$make finish

# Timing reads the flow's own corners and Liberty.
run_logged "make print" [file join $out corners.log] {*}$make print-CORNERS print-SLOW_LIB_FILES print-FAST_LIB_FILES
if {[catch {
    set printed [flow::read_report [file join $out corners.log]]
    set corners [flow::printed_value $printed CORNERS]
    if {$corners ne "slow fast"} { error "the flow's CORNERS are '$corners', not 'slow fast'" }
    set libraries {}
    foreach corner $corners {
        dict set libraries $corner [flow::printed_value $printed [string toupper $corner]_LIB_FILES]
    }
} message]} {
    fail $message
}

# The platform's DRC deck asks for four threads, so a copy with one runs instead.
set deck [file join $::env(FLOW_HOME) platforms sky130hd drc sky130hd.lydrc]
set handle [open $deck]
set text [read $handle]
close $handle
if {[regsub -line {^threads\(\d+\)$} $text {threads(1)} text] != 1} { fail "no threads() line in $deck" }
set handle [open [file join $work sky130hd_one_thread.lydrc] w]
puts -nonewline $handle $text
close $handle
run_logged "KLayout DRC" [file join $out drc.log] {*}$make KLAYOUT_DRC_FILE=[file join $work sky130hd_one_thread.lydrc] drc

# TIMING
# One openroad session for each corner, so that no corner's latency mixes with the other's.
dict for {corner library} $libraries {
    set ::env(TRIM_LIBERTY) $library
    set ::env(TRIM_ODB) [file join $results 6_final.odb]
    set ::env(TRIM_SPEF) [file join $results 6_final.spef]
    set ::env(TRIM_SDC) [file join $here constraint.sdc]
    set ::env(TRIM_DERATE_PCT) $deratePct
    set ::env(TRIM_APPLIED_SDC) [file join $out applied_$corner.sdc]
    foreach path [concat $library $::env(TRIM_ODB) $::env(TRIM_SPEF)] {
        if {![file isfile $path]} { fail "missing $path" }
    }
    run_logged "timing at $corner" [file join $out sta_$corner.log] \
        openroad -no_init -no_splash -threads 1 -exit [file join $here sta.tcl]
}

# FIGURES
if {[catch {
    set routeLog [flow::read_report [file join $logs 5_2_route.log]]
    set routed [flow::route_report_violations [flow::read_report [file join $reports 5_route_drc.rpt]]]
    set logged [flow::route_log_violations $routeLog]
    if {$routed != $logged} { error "the route DRC report holds $routed violations and the route log $logged" }
    set antennas [flow::antenna_violations $routeLog]
    set klayout [flow::klayout_violations [flow::read_report [file join $reports 6_drc.lyrdb]]]

    set figures [dict create violations [expr {$routed + $antennas + $klayout}]]
    set applied {}
    foreach corner $corners {
        set text [flow::read_report [file join $out sta_$corner.log]]
        dict set figures setup_${corner}_ns [flow::worst_slack $text max]
        dict set figures hold_${corner}_ns [flow::worst_slack $text min]
        lappend applied [flow::applied_derate_pct [flow::read_report [file join $out applied_$corner.sdc]]]
    }
    dict set figures derate_pct [tcl::mathfunc::min {*}$applied]
} message]} {
    fail $message
}

puts "route_violations = $routed"
puts "antenna_violations = $antennas"
puts "drc_violations = $klayout"
dict for {name value} $figures {
    puts [format [expr {$name eq "violations" ? "%s = %d" : "%s = %.4f"}] $name $value]
}
