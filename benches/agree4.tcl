source [file join [file dirname [info script]] .. scripts model_runs.tcl]

blocks::setup agree4

set shifts {0 32 64 96}
set stepUv 25000
set sourceOhms 500
set startNs 2000

# BLOCK RUNS
set params [file join $blocks::folder model.params]
set parameters [model::parameters $params]
puts [format "memory_c0 = %.4f" [dict get $parameters memory_measured 0]]
puts [format "memory_c15 = %.4f" [dict get $parameters memory_measured 15]]

# The VGA tables with four lanes' load
set four [model::four_lane_tables $parameters]
puts [format "lane_load_c0 = %.4f" [lindex [dict get $four lane_load] 0]]
puts [format "lane_load_c15 = %.4f" [lindex [dict get $four lane_load] 15]]
set params [file join $blocks::folder model4.params]
set comments [list \
    "dawn-trim channel model parameters for four lanes, written by benches/agree4.tcl" \
    "corner $env(SIGNOFF_CORNER), from the block runs in $blocks::folder: those of model.params, with" \
    "every VGA table scaled by the four-lane load that vga_four.sp (the vga_dc4 deck) reads"]
if {[catch {dt::write_model_params $params $comments [dict merge $parameters $four]} message]} {
    blocks::fail $message
}
# MODEL'S TRIM
# Every sensor sends + during the search, the pattern that compresses the VGA most.
set image [model::compile]
set trim [lindex [model::line $image $params trim $sourceOhms $shifts [lrepeat 4 $stepUv] {{trim four}}] 0]
if {![dict get $trim ok]} {
    blocks::fail "the model's trim with four sensors ended with trim_ok low"
}
set code [dict get $trim code]
puts "code = $code"
foreach lane {0 1 2 3} value [dict get $trim out] {
    puts [format "model_trimmed%d_v = %.4f" $lane $value]
}

# TRANSISTORS
# One + + + + frame of dt_ana4 at the model's code after a short power-up.
set stimulus [file join $blocks::folder multi_stimulus.spice]
if {[catch {dt::write_multi_stimulus $stimulus $shifts [list [dt::multi_frame {1 1 1 1} 0.2 -0.2]] $startNs} message]} {
    blocks::fail $message
}
set text [blocks::bench_body multi_frame.sp]
set text [blocks::replace $text {^\.include \S+/multi_frame\.spice$} ".include $stimulus"]
set text [blocks::at_code $text {c0=1 c1=1 c2=0 c3=0} $code]
set text [blocks::replace $text {^\.save .*$} \
    ".save v(inp) v(inn) v(outp0) v(outn0) v(outp1) v(outn1) v(outp2) v(outn2) v(outp3) v(outn3)"]
set text [blocks::replace $text {^\+ v\(.*$} ""]

# The step is read across the first chip edge at which one sensor alone changes, 5 ns before and
# 100 ns after it, as the agree bench reads its own.
set codes [dt::lane_codes $shifts]
for {set edge 2} {$edge < 127} {incr edge} {
    set changed {}
    foreach laneCode $codes {
        lappend changed [expr {[lindex $laneCode $edge] - [lindex $laneCode [expr {$edge - 1}]]}]
    }
    if {[llength [lsearch -all -not $changed 0]] == 1} break
}
set direction [lindex $changed [lsearch -not $changed 0]]
set edgeNs [expr {$startNs + $edge * 200}]
set readNs [expr {$startNs + 128 * 200 + 10}]
set control ".control\nset num_threads=1\n"
# Steps of at most 20 ns, as in the channel deck.
append control "tran 20n [expr {$readNs + 90}]n\nlet vin = v(inp) - v(inn)\n"
foreach lane {0 1 2 3} {
    append control "let vout$lane = v(outp$lane) - v(outn$lane)\nlet out${lane}_v = 10\n"
    append control "meas tran out${lane}_v find vout$lane at=${readNs}n\n"
}
append control "let vin_before = 10\nlet vin_after = 10\n"
append control "meas tran vin_before find vin at=[expr {$edgeNs - 5}]n\n"
append control "meas tran vin_after find vin at=[expr {$edgeNs + 100}]n\n"
append control "print out0_v out1_v out2_v out3_v vin_before vin_after\nrusage time\n.endc"
set output [blocks::run_deck frame [blocks::with_control $text $control]]
set transistor {}
foreach lane {0 1 2 3} {
    lappend transistor [model::measured $output out${lane}_v]
    puts [format "transistor%d_v = %.4f" $lane [lindex $transistor end]]
}
set step [expr {$direction * ([model::measured $output vin_after] - [model::measured $output vin_before])}]
puts [format "step_mv = %.3f" [expr {$step * 1e3}]]
if {$step < 0.01 || $step > 0.04} {
    blocks::fail "the step read at the edge of chip $edge is [format %.4f $step] V, not a sensor of 10 to 40 mV"
}

# MODEL AT THE SAME CODE AND STEP
set stepRead [expr {round($step * 1e6)}]
set frame [lindex [model::line $image $params frame $sourceOhms $shifts [lrepeat 4 $stepRead] \
    [list "fixed $code" "frame plus 1 1 1 1"]] 0]
set worst 0.0
foreach lane {0 1 2 3} modelV [dict get $frame out] transistorV $transistor {
    puts [format "model%d_v = %.4f" $lane $modelV]
    set worst [expr {max($worst, abs($modelV - $transistorV))}]
}
puts [format "abs_mv = %.2f" [expr {$worst * 1e3}]]
