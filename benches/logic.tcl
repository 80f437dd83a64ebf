set root [file normalize [file join [file dirname [info script]] ..]]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder [file normalize $env(SIGNOFF_DIR)]
} else {
    set folder [file join $root build logic]
}
file mkdir $folder
set cases [file join $root tests cases logic]

proc stop {message {log ""}} {
    puts stderr "logic: $message"
    if {$log ne "" && [file exists $log]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] \n]
        close $handle
        puts stderr [join [lrange $lines end-19 end] \n]
    }
    exit 1
}

proc contents {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# CASES
# The committed cases must be what the generator writes now, or the bench would judge stale sets.
set fresh [file join $folder cases]
file delete -force $fresh
if {[catch {exec [info nameofexecutable] [file join $root scripts logic_cases.tcl] $fresh} message]} {
    stop "scripts/logic_cases.tcl failed: $message"
}
set written [lsort [lmap path [glob -nocomplain -directory $fresh *] { file tail $path }]]
set committed [lsort [lmap path [glob -nocomplain -directory $cases *] { file tail $path }]]
if {![llength $written] || $written ne $committed} {
    stop "tests/cases/logic holds {$committed}, the generator writes {$written}"
}
foreach name $written {
    if {[contents [file join $fresh $name]] ne [contents [file join $cases $name]]} {
        stop "tests/cases/logic/$name differs from what scripts/logic_cases.tcl writes; rerun it"
    }
}

# COMPILE
set image [file join $folder dt_logic_tb.vvp]
set log [file join $folder compile.log]
file delete $image
set sources [lmap path {model/dt_ana_model.sv rtl/dt_trim.sv tb/dt_logic_tb.sv} { file join $root $path }]
if {[catch {exec iverilog -g2012 -Wall -I [file join $root tb] -s dt_logic_tb -o $image {*}$sources >& $log} message]} {
    stop "iverilog failed: $message" $log
}
if {![file exists $image]} {
    stop "iverilog wrote no $image" $log
}

# RUN
# Failed checks are counted by the testbench, so a non-zero exit is a crash or a fatal error.
set log [file join $folder dt_logic_tb.log]
if {[catch {exec vvp -n $image +cases=[file join $cases cases.txt] >& $log} message]} {
    stop "vvp failed: $message" $log
}
set output [contents $log]
foreach name {failures unknown_outputs} {
    set found [regexp -all -line -inline "^$name = (\\d+)$" $output]
    if {[llength $found] != 2} {
        stop "the testbench printed [expr {[llength $found] / 2}] lines '$name = N', expected one" $log
    }
    set figure($name) [lindex $found 1]
}
foreach line [lrange [regexp -all -line -inline {^  FAIL .*$} $output] 0 19] {
    puts stderr $line
}
puts "failures = $figure(failures)"
puts "unknown_outputs = $figure(unknown_outputs)"
