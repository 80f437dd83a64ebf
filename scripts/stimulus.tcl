source [file join [file dirname [info script]] codes.tcl]

namespace eval dt {
    variable chipNs 200.0
    variable edgeNs 1.0
    variable chipsPerFrame 130
}

# One frame a dict: the sensor's code and sign (sensor none for no signal), the mixer's code, and the
# two differential references in volts.
proc dt::frame {sensor sign mixer refA refB} {
    if {$sensor ni {main partner none} || $mixer ni {main partner}} {
        error "frame: unknown code '$sensor' or '$mixer'"
    }
    if {$sign ni {1 -1}} {
        error "frame: sign '$sign' is not 1 or -1"
    }
    foreach ref [list $refA $refB] {
        if {![string is double -strict $ref] || abs($ref) > 0.7} {
            error "frame: reference '$ref' is not a voltage within +-0.7 V"
        }
    }
    return [dict create sensor $sensor sign $sign mixer $mixer refA $refA refB $refB]
}

# The channel run: five trim symbols, then a positive, a negative, the partner code and no signal.
proc dt::channel_plan {} {
    set plan {}
    for {set symbol 1} {$symbol <= 4} {incr symbol} {
        lappend plan [dt::frame main 1 main 0.4 0.4]
    }
    lappend plan [dt::frame main 1 main 0.5 0.3]
    lappend plan [dt::frame main 1 main 0.2 -0.2]
    lappend plan [dt::frame main -1 main 0.2 -0.2]
    lappend plan [dt::frame partner 1 main 0.2 -0.2]
    lappend plan [dt::frame none 1 main 0.2 -0.2]
    return $plan
}

# One frame with the sensor drivers static, for the no-signal and offset benches.
proc dt::nosig_plan {} {
    return [list [dt::frame none 1 main 0.2 -0.2]]
}

# PWL BUILDING
# A level list is a list of {time_ns level}; pwl turns it into PWL pairs with the given edge.
proc dt::pwl {levels high} {
    variable edgeNs
    set pairs {}
    set last {}
    foreach step $levels {
        lassign $step time level
        if {$last eq ""} {
            lappend pairs "0 [dt::scaled $level $high]"
        } elseif {$level != $last} {
            lappend pairs [format "%.3fn %s" $time [dt::scaled $last $high]]
            lappend pairs [format "%.3fn %s" [expr {$time + $edgeNs}] [dt::scaled $level $high]]
        }
        set last $level
    }
    set lines {}
    for {set index 0} {$index < [llength $pairs]} {incr index 8} {
        lappend lines [join [lrange $pairs $index [expr {$index + 7}]] { }]
    }
    return "pwl([join $lines "\n+ "])"
}

# A logic level scales a parameter such as {vdd}; an analog level scales a number.
proc dt::scaled {level high} {
    if {[string is double -strict $high]} {
        return [expr {$level * $high}]
    }
    switch -- $level {
        0 { return 0 }
        1 { return $high }
        default { error "logic level '$level' is not 0 or 1" }
    }
}

# Per-chip levels of every bench signal. Chip times start at startNs; the power-up before it holds the
# channel in reset with all switches open.
proc dt::channel_levels {plan startNs} {
    variable chipNs
    variable chipsPerFrame
    if {$startNs < 4 * $chipNs || fmod($startNs, $chipNs) != 0} {
        error "power-up of $startNs ns is not a whole number of chips of at least four"
    }
    set main [dt::code main]
    set names {pn pnb rst clk_cmp sym_end drive_p drive_n ref_a ref_b}
    foreach name $names { set levels($name) {} }
    lappend levels(pn) {0 0}
    lappend levels(pnb) {0 0}
    lappend levels(rst) {0 1}
    lappend levels(clk_cmp) {0 0}
    lappend levels(sym_end) {0 0}
    # The power-up's last two chips stand in for chips 128 and 129, so that a search asked for
    # before them begins on the end of the first and the first frame is its first symbol.
    lappend levels(sym_end) [list [expr {$startNs - 2 * $chipNs + 50}] 1]
    lappend levels(sym_end) [list [expr {$startNs - $chipNs + 50}] 0]
    lappend levels(drive_p) {0 0}
    lappend levels(drive_n) {0 1}
    set first [lindex $plan 0]
    lappend levels(ref_a) [list 0 [dict get $first refA]]
    lappend levels(ref_b) [list 0 [dict get $first refB]]
    set driveP 0
    set frameIndex 0
    foreach frame $plan {
        set frameStart [expr {$startNs + $frameIndex * $chipsPerFrame * $chipNs}]
        set mixerCode [dt::code [dict get $frame mixer]]
        set sensor [dict get $frame sensor]
        set sensorCode [expr {$sensor eq "none" ? {} : [dt::code $sensor]}]
        for {set chip 0} {$chip < 128} {incr chip} {
            set time [expr {$frameStart + $chip * $chipNs}]
            set bit [lindex $mixerCode $chip]
            lappend levels(pn) [list $time $bit]
            lappend levels(pnb) [list $time [expr {1 - $bit}]]
            if {$chip == 0} { lappend levels(rst) [list $time 0] }
            if {$sensor ne "none"} {
                set driveP [lindex $sensorCode $chip]
                if {[dict get $frame sign] < 0} { set driveP [expr {1 - $driveP}] }
            }
            lappend levels(drive_p) [list $time $driveP]
            lappend levels(drive_n) [list $time [expr {1 - $driveP}]]
        }
        set hold [expr {$frameStart + 128 * $chipNs}]
        lappend levels(pn) [list $hold 0]
        lappend levels(pnb) [list $hold 0]
        lappend levels(clk_cmp) [list [expr {$hold + 20}] 1]
        lappend levels(clk_cmp) [list [expr {$hold + 120}] 0]
        lappend levels(sym_end) [list [expr {$hold + 50}] 1]
        set reset [expr {$hold + $chipNs}]
        lappend levels(sym_end) [list [expr {$reset + 50}] 0]
        lappend levels(rst) [list $reset 1]
        set next [lindex $plan [expr {$frameIndex + 1}]]
        if {$next ne ""} {
            lappend levels(ref_a) [list [expr {$reset + 20}] [dict get $next refA]]
            lappend levels(ref_b) [list [expr {$reset + 20}] [dict get $next refB]]
        }
        incr frameIndex
    }
    return [array get levels]
}

# Writes the SPICE sources. Digital levels swing to {vdd}, the sensor drive to {vdrv}; the references are
# differential volts, added around vcmo in the deck.
proc dt::write_channel_stimulus {path plan startNs} {
    dt::write_sources $path "Channel stimulus" [dt::channel_levels $plan $startNs]
}

# The bench's sources from a level list of each signal.
proc dt::write_sources {path title levelList} {
    array set levels $levelList
    set handle [open $path w]
    puts $handle "* $title, written by scripts/stimulus.tcl; do not edit"
    foreach name {pn pnb rst clk_cmp sym_end} {
        puts $handle "v${name}_s ${name}_s 0 [dt::pwl $levels($name) {{vdd}}]"
    }
    foreach name {drive_p drive_n} {
        puts $handle "v${name}_s ${name}_s 0 [dt::pwl $levels($name) {{vdrv}}]"
    }
    foreach name {ref_a ref_b} {
        puts $handle "v${name} ${name}_d 0 [dt::pwl $levels($name) 1]"
    }
    close $handle
}

# A short stretch of the main code's pattern, for the settling of the VGA into the mixer: the channel
# leaves reset at startNs with the mixer passing and the sensor still, and from the given chip on the
# sensor and the mixer follow the pattern together, as they do for the matched code, after which the
# mixer opens as in chip 128. The mixer never stands open before the pattern, because the integrator's
# inputs would then float.
proc dt::write_pattern_stimulus {path startNs firstChip pattern} {
    variable chipNs
    if {$startNs < 4 * $chipNs || fmod($startNs, $chipNs) != 0} {
        error "power-up of $startNs ns is not a whole number of chips of at least four"
    }
    if {![string is integer -strict $firstChip] || $firstChip < 0
            || $firstChip + [llength $pattern] > 128 || ![llength $pattern]} {
        error "pattern of [llength $pattern] chips from chip '$firstChip' does not fit a frame"
    }
    set pn [list {0 0} [list $startNs 1]]
    set pnb {{0 0}}
    set driveP {{0 0}}
    set driveN {{0 1}}
    set chip $firstChip
    foreach bit $pattern {
        if {$bit ni {0 1}} {
            error "pattern chip '$bit' is not 0 or 1"
        }
        set time [expr {$startNs + $chip * $chipNs}]
        lappend pn [list $time $bit]
        lappend pnb [list $time [expr {1 - $bit}]]
        lappend driveP [list $time $bit]
        lappend driveN [list $time [expr {1 - $bit}]]
        incr chip
    }
    set end [expr {$startNs + $chip * $chipNs}]
    lappend pn [list $end 0]
    lappend pnb [list $end 0]
    dt::write_sources $path "Pattern stimulus" [list pn $pn pnb $pnb rst [list {0 1} [list $startNs 0]] \
        clk_cmp {{0 0}} sym_end {{0 0}} drive_p $driveP drive_n $driveN ref_a {{0 0.2}} ref_b {{0 -0.2}}]
}
