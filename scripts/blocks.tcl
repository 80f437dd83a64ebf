source [file join [file dirname [info script]] measure.tcl]

# Block runs of a command bench: decks built from the project's benches, with the corner's models,
# the cells and the run folder from sign-off.
namespace eval blocks {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bench command
    variable folder .
    variable cells ""
}

proc blocks::fail {message} {
    variable bench
    puts stderr "$bench: $message"
    exit 1
}

proc blocks::setup {name} {
    variable bench $name
    variable folder
    variable cells
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($variable)] || ![file exists $env($variable)]} {
            blocks::fail "$variable is not set or names no file"
        }
    }
    set folder [file normalize $env(SIGNOFF_DIR)]
    set cells "$env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
}

# The deck's own lines from a bench, without its title, model library and cell includes.
proc blocks::bench_body {path} {
    variable root
    variable folder
    set lines [lrange [split [dt::read_text [file join $root benches $path] bench] \n] 1 end]
    set kept {}
    foreach line $lines {
        if {[regexp {^\.lib\s} $line] || [regexp {^\.include \.\./build/netlist/} $line]} continue
        if {[regexp {^\.include (\S+)} $line -> file]} {
            set line ".include [file normalize [file join $root benches $file]]"
        }
        # ngspice lowers the case of a sim_args path, so the model is linked into the run folder.
        if {[regexp {sim_args=\["\$ROOT/([^"]+)"\]} $line -> model]} {
            set link [file join $folder [file tail $model]]
            file delete $link
            file link -symbolic $link [file join $root $model]
            regsub {sim_args=\["[^"]+"\]} $line "sim_args=\[\"./[file tail $model]\"\]" line
        }
        regsub -all {\$ROOT} $line $root line
        if {$line eq ".end"} continue
        lappend kept $line
    }
    return [join $kept \n]
}

# The bench text with its control block replaced.
proc blocks::with_control {text control} {
    set start [string first ".control" $text]
    set end [string first ".endc" $text]
    if {$start < 0 || $end < $start} {
        blocks::fail "no control block to replace"
    }
    return "[string range $text 0 [expr {$start - 1}]]$control[string range $text [expr {$end + 5}] end]"
}

# One substitution that must match, so that a changed bench cannot pass unnoticed.
proc blocks::replace {text pattern replacement} {
    if {![regsub -all -line $pattern $text $replacement text]} {
        blocks::fail "no '$pattern' in the bench text"
    }
    return $text
}

proc blocks::run_deck {name text} {
    variable folder
    variable cells
    global env
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $name"
    puts $handle ".include $env(SIGNOFF_HEADER)"
    puts $handle ".include $env(SIGNOFF_NETLIST)"
    puts $handle ".include $cells"
    puts $handle $text
    puts $handle ".end"
    close $handle
    set log [file join $folder $name.log]
    set here [pwd]
    cd $folder
    if {[catch {exec ngspice -b $deck >& $log}]} {
        # ngspice returns non-zero on some warnings, so the log decides
    }
    cd $here
    set output [dt::read_text $log log]
    if {[regexp -line {^(Error|ERROR|.*simulation\(s\) aborted|.*Timestep too small).*$} $output message]} {
        blocks::fail "$name failed: $message"
    }
    return $output
}

proc blocks::figure {output name} {
    if {[catch {dt::log_value $output $name} value]} {
        blocks::fail $value
    }
    return $value
}

# A bench set to one code through its c0 to c3 parameters. A deck whose defaults are not found is an error,
# because it would run at its default code.
proc blocks::at_code {text defaults code} {
    set bits "c0=[expr {$code & 1}] c1=[expr {($code >> 1) & 1}] c2=[expr {($code >> 2) & 1}] c3=[expr {($code >> 3) & 1}]"
    if {![regsub $defaults $text $bits text]} {
        blocks::fail "no '$defaults' to set the code in"
    }
    return $text
}
