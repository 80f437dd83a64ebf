source [file join [file dirname [info script]] .. scripts blocks.tcl]

blocks::setup drift

# The channel symbols below run only with DRIFT_SYMBOLS=1, checked before the first run.
set symbols 0
if {[info exists env(DRIFT_SYMBOLS)]} {
    if {$env(DRIFT_SYMBOLS) ni {0 1}} {
        blocks::fail "DRIFT_SYMBOLS is '$env(DRIFT_SYMBOLS)', not 0 or 1"
    }
    set symbols $env(DRIFT_SYMBOLS)
}

# The figures "prefix -20", "prefix 27" and "prefix 85" of a log, and their drift relative to 27 C.
proc over_temperature {output prefix} {
    foreach temperature {-20 27 85} {
        dict set values $temperature [blocks::figure $output "$prefix $temperature"]
    }
    return [dict merge $values [dt::drift_percent [dict get $values -20] [dict get $values 27] [dict get $values 85]]]
}

# TRIM AT 27 C
set trimText [blocks::bench_body channel.sp]
set trimText [blocks::with_control $trimText {.control
set num_threads=1
set temp = 27
tran 20n 140.2u
let codev = 8 * (v(code3) gt 0.9) + 4 * (v(code2) gt 0.9) + 2 * (v(code1) gt 0.9) + (v(code0) gt 0.9)
meas tran trimmed_code find codev at=139.9u
.endc}]
set code [expr {round([blocks::figure [blocks::run_deck trim $trimText] trimmed_code])}]
puts "trimmed_code = $code"

# VGA GAIN AT THREE TEMPERATURES
set gainText [blocks::at_code [blocks::bench_body vga_dc.sp] {c0=0 c1=0 c2=0 c3=0} $code]
set gainText [blocks::with_control $gainText {.control
set num_threads=1
foreach corner_temp -20 27 85
  set temp = $corner_temp
  dc vd -0.002 0.002 0.002
  let vout = v(vgap) - v(vgan)
  let gain = (vout[2] - vout[0]) / 0.004
  echo "gain_at $corner_temp = $&gain"
end
.endc}]
set gain [over_temperature [blocks::run_deck gain $gainText] gain_at]
puts [format "gain_cold = %.4f" [dict get $gain -20]]
puts [format "gain_room = %.4f" [dict get $gain 27]]
puts [format "gain_hot = %.4f" [dict get $gain 85]]
puts [format "cold_pct = %.3f" [dict get $gain cold]]
puts [format "hot_pct = %.3f" [dict get $gain hot]]

# CHANNEL OUTPUT AT THREE TEMPERATURES
# One positive symbol at the trimmed code. The integrator's R_int C_int drifts too, so this figure is
# printed beside the gain drift and no row holds it. Its three symbols would add a third to the bench's
# time, so they run only with DRIFT_SYMBOLS=1 (make drift-symbols), not in a whole run.
if {!$symbols} {
    exit 0
}
set symbolText [blocks::at_code [blocks::bench_body power.sp] {c0=1 c1=1 c2=1 c3=1} $code]
set symbolText [blocks::with_control $symbolText {.control
set num_threads=1
foreach corner_temp -20 27 85
  set temp = $corner_temp
  tran 20n 27.7u
  let vdiff = v(outp) - v(outn)
  meas tran symbol find vdiff at=27.61u
  echo "symbol_at $corner_temp = $&symbol"
end
.endc}]
set symbol [over_temperature [blocks::run_deck symbol $symbolText] symbol_at]
puts [format "channel_symbol_v = %.4f" [dict get $symbol 27]]
puts [format "channel_cold_pct = %.3f" [dict get $symbol cold]]
puts [format "channel_hot_pct = %.3f" [dict get $symbol hot]]
