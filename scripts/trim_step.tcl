source [file join [file dirname [info script]] model.tcl]

# make trim STEP=25m: the model with dt_trim at one step, on the parameters of a trim bench run. With
# the step alone, the step is only checked.
if {[llength $argv] < 1 || [llength $argv] > 2} {
    puts stderr "usage: tclsh scripts/trim_step.tcl STEP \[PARAMETER_FILE\]"
    exit 2
}
lassign $argv step params
if {[catch {dt::parse_step $step} microvolts]} {
    puts stderr "trim: $microvolts (STEP=25m, from 10m to 40m)"
    exit 1
}
if {$params eq ""} {
    exit 0
}
if {[catch {dt::read_model_params $params} message]} {
    puts stderr "trim: $message"
    exit 1
}
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build trim_step]
file mkdir $folder
set image [file join $folder dt_model_tb.vvp]
set out [file join $folder trim.dat]
if {[catch {
    dt::compile_model_bench $root $image
    exec vvp -n $image +params=$params +out=$out +from_uv=$microvolts +to_uv=$microvolts 2>@1
} message]} {
    puts stderr "trim: $message"
    exit 1
}
if {[catch {dt::read_sweep $out} rows] || [llength $rows] != 1} {
    puts stderr "trim: no result in $out"
    exit 1
}
lassign [lindex $rows 0] stepMv code out symbols ok
puts "model at tt, parameters from $params"
puts [format "step = %.3f mV" $stepMv]
puts "code = $code"
puts [format "out = %.4f V" $out]
puts "symbols = $symbols"
puts "trim_ok = $ok"
exit [expr {$ok ? 0 : 1}]
