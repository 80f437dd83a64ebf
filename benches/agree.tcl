source [file join [file dirname [info script]] .. scripts model_runs.tcl]

blocks::setup agree

# The step is 25 mV unless AGREE_STEP_MV names another from 10 to 40 mV (make agree-ends).
set stepMv 25
if {[info exists env(AGREE_STEP_MV)]} {
    set stepMv $env(AGREE_STEP_MV)
}
if {![string is integer -strict $stepMv] || $stepMv < 10 || $stepMv > 40} {
    blocks::fail "step '$stepMv' mV is not a whole number from 10 to 40"
}

# MODEL TRIM
set params [file join $blocks::folder model.params]
model::parameters $params
set image [model::compile]
set trim [dt::read_sweep [model::sweep $image $params [file join $blocks::folder trim.dat] \
    [expr {$stepMv * 1000}] [expr {$stepMv * 1000}] 1000]]
lassign [lindex $trim 0] - code modelTrimmed - trimOk
if {!$trimOk} {
    blocks::fail "the model's trim at $stepMv mV ended with trim_ok low"
}
puts "code = $code"
puts [format "model_trimmed_v = %.4f" $modelTrimmed]

# TRANSISTORS
# One positive symbol at the model's code. The sensor parasitic sets the step, 25 mV with 141 units, so
# other steps take it in proportion; the step is then read across a chip edge as the channel deck does.
set units [expr {round(144.0 * 25 / $stepMv) - 3}]
set fixture [file join $blocks::folder sensor_fixture.spice]
set handle [open $fixture w]
puts $handle [blocks::replace [dt::read_text [file join $blocks::root benches channel_fixture.spice] fixture] \
    {MF=141 m=141} "MF=$units m=$units"]
close $handle
set text [blocks::at_code [blocks::bench_body power.sp] {c0=1 c1=1 c2=1 c3=1} $code]
set text [blocks::replace $text {^\.include \S+/channel_fixture\.spice$} ".include $fixture"]
set text [blocks::replace $text {^\.save .*$} ".save v(outp) v(outn) v(inp) v(inn)"]
# Steps of at most 20 ns, as in the channel deck.
set text [blocks::with_control $text {.control
set num_threads=1
tran 20n 27.7u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let symbol_v = 10
let vin_before = 10
let vin_after = 10
meas tran symbol_v find vout at=27.61u
meas tran vin_before find vin at=3.395u
meas tran vin_after find vin at=3.5u
print symbol_v vin_before vin_after
.endc}]
set output [blocks::run_deck symbol $text]
set transistorV [model::measured $output symbol_v]
set step [expr {[model::measured $output vin_before] - [model::measured $output vin_after]}]
puts [format "transistor_v = %.4f" $transistorV]
puts [format "step_mv = %.3f" [expr {$step * 1e3}]]

# MODEL AT THE SAME CODE AND STEP
set symbol [model::sweep $image $params [file join $blocks::folder symbol.dat] \
    [expr {round($step * 1e6)}] [expr {round($step * 1e6)}] 1000 [list +fixed_code=$code +sign=1]]
set rows {}
foreach line [split [dt::read_text $symbol "model symbol"] \n] {
    if {[regexp {^\s*([-\d.eE+]+)\s+(\d+)\s+([-\d.eE+]+)\s+1\s*$} $line -> - rowCode out]} {
        lappend rows [list $rowCode $out]
    }
}
if {[llength $rows] != 1 || [lindex $rows 0 0] != $code} {
    blocks::fail "the model's symbol file holds no row at code $code"
}
set modelV [lindex $rows 0 1]
puts [format "model_v = %.4f" $modelV]
puts [format "abs_mv = %.2f" [expr {abs($modelV - $transistorV) * 1e3}]]
