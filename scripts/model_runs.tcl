source [file join [file dirname [info script]] blocks.tcl]
source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] stimulus.tcl]

# Block runs that give the channel model its parameters at the bench's corner and seed, and the model's
# own runs. Every run writes into the bench's folder; nothing is shared between benches.
namespace eval model {
    variable integratorInput 15e-3  ;# V, takes the ramp to about 0.35 V in 64 chips, as a trimmed symbol
    variable clipInput 0.1          ;# V, drives the output into its limits within 30 chips
    variable etaCodes {0 15}
    variable references {minus_0p2 plus_0p2 0p3 0p4 0p5}
    variable thresholds {-0.2 0.2 0.3 0.4 0.5}
}

proc model::environment {name} {
    global env
    if {![info exists env($name)] || ![string is double -strict $env($name)]} {
        blocks::fail "$name is not set to a number"
    }
    return $env($name)
}

# A figure that a failed measure would leave at its sentinel of 10 is an error.
proc model::measured {output name} {
    set value [blocks::figure $output $name]
    if {abs($value) >= 5} {
        blocks::fail "measure $name found nothing ($value)"
    }
    return $value
}

# VGA TABLES
# The vga_dc deck as it stands: one ramp a code over +-150 mV.
proc model::vga_tables {} {
    file delete [file join $blocks::folder vga_dc.dat]
    blocks::run_deck vga_table [blocks::bench_body vga_dc.sp]
    if {[catch {dt::model_tables [dt::read_blocks [file join $blocks::folder vga_dc.dat]]} tables]} {
        blocks::fail $tables
    }
    return $tables
}

# INTEGRATOR
# The offset deck's read path, with both comparators and their references as loads, the VGA held in
# reset: a small test input of either sign for the ramp, read after 16, 32 and 64 chips, whose half-sum
# is the offset, and large ones for the swing, read after 40 chips. With no mismatch drawn the residue
# is some microvolts (the channel deck's idle row), so it is measured only where a seed is drawn.
# Steps of at most 20 ns here and in the eta run: at tt every parameter was the same as with 4 ns to
# 0.01%, the start-up delay to 0.001 chip, and the trim's figures to the fourth digit.
proc model::integrator {} {
    variable integratorInput
    variable clipInput
    set vdd [model::environment SIGNOFF_VDD]
    set text [blocks::bench_body offset.sp]
    set text [blocks::replace $text {^\.save .*$} ".save v(outp) v(outn) v(intp) v(mixn)"]
    set control ".control\nset num_threads=1\nalter vhold dc = $vdd\n"
    foreach {name input stop reads} [list \
            rise $integratorInput 13.82u {16 4.21u 32 7.41u 64 13.81u} \
            fall -$integratorInput 13.82u {16 4.21u 32 7.41u 64 13.81u} \
            clip_high $clipInput 9.02u {end 9.01u} \
            clip_low -$clipInput 9.02u {end 9.01u}] {
        append control "alter vtest dc = $input\ntran 20n $stop\nlet vout = v(outp) - v(outn)\n"
        append control "let vinput = v(intp) - v(mixn)\nlet ${name}_input = 10\n"
        append control "meas tran ${name}_input avg vinput from=1.2u to=[expr {$stop eq {13.82u} ? {13.8u} : {9u}}]\n"
        foreach {read time} $reads {
            append control "let ${name}_$read = 10\nmeas tran ${name}_$read find vout at=$time\n"
        }
    }
    append control "print rise_input fall_input rise_16 rise_32 rise_64 fall_16 fall_32 fall_64 clip_high_end clip_low_end\n.endc"
    set output [blocks::run_deck integrator [blocks::with_control $text $control]]
    foreach name {rise_input fall_input rise_16 rise_32 rise_64 fall_16 fall_32 fall_64 clip_high_end clip_low_end} {
        set $name [model::measured $output $name]
    }

    # The test source sees the held VGA's output resistance in series, so the ramp is referred to the
    # voltage that reaches the integrator's input pins.
    set input [expr {($rise_input - $fall_input) / 2}]
    if {$input < 0.5 * $integratorInput || $input > $integratorInput} {
        blocks::fail "integrator input $input V for a test source of $integratorInput V"
    }
    if {[catch {dt::integrator_rates $input 16 [expr {($rise_16 - $fall_16) / 2}] \
            [expr {($rise_32 - $fall_32) / 2}] [expr {($rise_64 - $fall_64) / 2}]} rates]} {
        blocks::fail $rates
    }
    set gain [dict get $rates gain]
    set held [expr {($rise_64 + $fall_64) / 2}]
    if {$clip_high_end <= 0.2 || $clip_low_end >= -0.2} {
        blocks::fail "integrator limits $clip_low_end and $clip_high_end V are not a swing"
    }
    return [dict create gain_per_chip $gain leak_per_chip [dict get $rates leak] \
        start_chips [dict get $rates start] swing_high $clip_high_end swing_low $clip_low_end \
        vos [expr {$held / (64.0 * $gain)}] residue 0.0 held_v $held series_share \
        [expr {1 - $input / $integratorInput}]]
}

# ETA
# Eight chips of the sensor through dt_core, the mixer and dt_integ, against the table and the ramp. The
# pattern 11001100 changes level once per high chip, as the main code does on average. It starts on
# chip 5, after the integrator's start-up, which the ramp counts, with the mixer passing and the sensor
# still before it. It ends low, so the charge that the mixer's output node returns to the integrator when
# the mixer opens carries no signal, as after chip 127.
proc model::eta {tables gain} {
    variable etaCodes
    set vdd [model::environment SIGNOFF_VDD]
    set vdrv [model::environment SIGNOFF_VDRV]
    set stimulus [file join $blocks::folder pattern_stimulus.spice]
    if {[catch {dt::write_pattern_stimulus $stimulus 1000 5 {1 1 0 0 1 1 0 0}} message]} {
        blocks::fail $message
    }
    set text [blocks::bench_body offset.sp]
    set text [blocks::replace $text {^\.include \S+/nosig\.spice$} ".include $stimulus"]
    set text [blocks::replace $text {^vcode code_s 0 \{vdd\}$} \
        "vcode3 code3_s 0 0\nvcode2 code2_s 0 0\nvcode1 code1_s 0 0\nvcode0 code0_s 0 0"]
    set text [blocks::replace $text {^xdc(\d) code_s } {xdc\1 code\1_s }]
    set text [blocks::replace $text {^\.save .*$} ".save v(outp) v(outn) v(inp) v(inn)"]
    set control ".control\nset num_threads=1\n"
    foreach code $etaCodes {
        foreach bit {0 1 2 3} {
            append control "alter vcode$bit dc = [expr {(($code >> $bit) & 1) * $vdd}]\n"
        }
        foreach {state level} [list on $vdrv off 0] {
            append control [string map [list @S@ $state @C@ $code @L@ $level] {alter vsen dc = @L@
tran 20n 3.85u
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let out_@S@_@C@ = 10
let in_before_@S@_@C@ = 10
let in_after_@S@_@C@ = 10
meas tran out_@S@_@C@ find vout at=3.8u
meas tran in_before_@S@_@C@ find vin at=1.995u
meas tran in_after_@S@_@C@ find vin at=2.19u
print out_@S@_@C@ in_before_@S@_@C@ in_after_@S@_@C@
}]
        }
    }
    append control ".endc"
    set output [blocks::run_deck eta [blocks::with_control $text $control]]
    set grid [dict get $tables grid]
    set measured {}
    set steps {}
    foreach code $etaCodes {
        set step [expr {[model::measured $output in_after_on_$code] - [model::measured $output in_before_on_$code]}]
        set held [expr {[model::measured $output out_on_$code] - [model::measured $output out_off_$code]}]
        set block {}
        foreach x $grid y [dict get $tables tables $code] { lappend block [list $x $y] }
        set ideal [expr {4 * $gain * ([dt::value_at $block $step] - [dt::value_at $block 0.0])}]
        if {$step < 0.005 || $ideal <= 0} {
            blocks::fail "eta run at code $code: step $step V, ideal output $ideal V"
        }
        dict set measured $code [expr {$held / $ideal}]
        lappend steps $step
    }
    if {[catch {dt::eta_per_code $measured} values]} {
        blocks::fail $values
    }
    return [dict create eta $values eta_measured $measured chip_steps $steps]
}

# COMPARATORS
# The sa_offset deck as it stands: thresholds less their references at the five references.
proc model::comparators {} {
    variable references
    set output [blocks::run_deck comparators [blocks::bench_body sa_offset.sp]]
    set offsetA {}
    set offsetB {}
    foreach reference $references {
        lappend offsetA [expr {[blocks::figure $output offset_a_${reference}_mv] * 1e-3}]
        lappend offsetB [expr {[blocks::figure $output offset_b_${reference}_mv] * 1e-3}]
    }
    return [dict create offset_a $offsetA offset_b $offsetB]
}

# PARAMETER FILE
proc model::parameters {path} {
    variable thresholds
    global env
    set tables [model::vga_tables]
    set integrator [model::integrator]
    set eta [model::eta $tables [dict get $integrator gain_per_chip]]
    set comparators [model::comparators]
    set parameters [dict merge $integrator $eta $comparators $tables [dict create thresholds $thresholds]]
    set seed [expr {[info exists env(SIGNOFF_SEED)] ? $env(SIGNOFF_SEED) : "none"}]
    set comments [list \
        "dawn-trim channel model parameters, written by scripts/model_runs.tcl" \
        "corner $env(SIGNOFF_CORNER), seed $seed, from the block runs in $blocks::folder" \
        "vga_table.sp (the vga_dc deck), integrator.sp (ramp, leak, start-up, swing, offset), eta.sp," \
        "comparators.sp (the sa_offset deck); the residue is not measured with no mismatch drawn (0)"]
    if {[catch {dt::write_model_params $path $comments $parameters} message]} {
        blocks::fail $message
    }
    return $parameters
}

# MODEL RUNS
proc model::compile {} {
    set root $blocks::root
    set image [file join $blocks::folder dt_model_tb.vvp]
    if {[catch {dt::compile_model_bench $root $image} message]} {
        blocks::fail "iverilog: $message"
    }
    return $image
}

# The model and dt_trim over steps from fromUv to toUv microvolts; extra plusargs are passed on.
proc model::sweep {image params out fromUv toUv byUv {extra {}}} {
    if {[catch {exec vvp -n $image +params=$params +out=$out +from_uv=$fromUv +to_uv=$toUv \
            +by_uv=$byUv {*}$extra 2>@1} message]} {
        blocks::fail "model run: $message"
    }
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $message line]} {
        blocks::fail "model run: $line"
    }
    return $out
}

# VGA TABLE OF ONE CODE
proc model::vga_table_at {code} {
    set text [blocks::at_code [blocks::bench_body vga_dc.sp] {c0=0 c1=0 c2=0 c3=0} $code]
    set text [blocks::with_control $text {.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 100n 6u 0 10n
linearize v(vgap) v(vgan) v(sweep)
let vout = v(vgap) - v(vgan)
let vin = v(sweep)
setscale vin
wrdata vga_code.dat vout
.endc}]
    file delete [file join $blocks::folder vga_code.dat]
    blocks::run_deck vga_code $text
    if {[catch {dt::model_tables [dt::read_blocks [file join $blocks::folder vga_code.dat]] [list $code]} tables]} {
        blocks::fail $tables
    }
    return $tables
}
