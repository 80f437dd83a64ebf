source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] datasheet.tcl]

namespace eval plots {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable names {gain transfer channel trim}
    variable files {gain vga_gain.png transfer vga_transfer.png channel channel_trim.png trim trim_sweep.png}
    variable size "640,400"
    variable sweepHeader "# step_mv code out_v symbols trim_ok"
}

# READERS
# The data file of one bench at one corner of a run.
proc plots::run_file {run bench corner name} {
    set path [file join $run spec $bench $corner $name]
    if {![file readable $path]} {
        error "no $name in [file dirname $path]: the $bench bench has not written it in this run"
    }
    return $path
}

# channel_out.dat as wrdata writes it without a single scale: time, vout, time, code.
proc plots::read_channel {path} {
    set rows {}
    set lineNumber 0
    foreach line [split [dt::read_text $path "channel waveform"] \n] {
        incr lineNumber
        set words [regexp -all -inline {\S+} $line]
        if {![llength $words]} continue
        if {[llength $words] != 4} {
            error "$path:$lineNumber: expected time, vout, time and code, got '$line'"
        }
        foreach word $words {
            if {![datasheet::finite $word]} {
                error "$path:$lineNumber: '$word' is not a number"
            }
        }
        lassign $words time vout timeAgain code
        if {$time != $timeAgain} {
            error "$path:$lineNumber: the two time columns differ"
        }
        lappend rows [list $time $vout $code]
    }
    if {[llength $rows] < 2} {
        error "$path holds no waveform"
    }
    return $rows
}

# trim_sweep.dat of the trim bench: its header, then step_mv code out_v symbols trim_ok a line, read by
# the model's own reader, and the whole step range.
proc plots::read_sweep {path} {
    variable sweepHeader
    set lines [split [string trim [dt::read_text $path "trim sweep"]] \n]
    if {[string trim [lindex $lines 0]] ne $sweepHeader} {
        error "$path: the first line is not '$sweepHeader'"
    }
    set rows [dt::read_sweep $path]
    foreach row $rows {
        if {[lindex $row 4] ni {0 1}} {
            error "$path: trim_ok is '[lindex $row 4]' at [lindex $row 0] mV, not 0 or 1"
        }
    }
    set steps [lsort -real [lmap row $rows {lindex $row 0}]]
    if {[lindex $steps 0] > 10 || [lindex $steps end] < 40} {
        error "$path: the steps run from [lindex $steps 0] to [lindex $steps end] mV, not 10 to 40 mV"
    }
    return $rows
}

# DRAWING
proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    return "${text}EOD\n"
}

# gnuplot writes the PNG; a failed script leaves none behind.
proc plots::draw {path script} {
    variable size
    file delete $path
    set header "set terminal pngcairo noenhanced size $size font \"DejaVu Sans,9\"\nset output '$path'\n"
    foreach type {1 2 3 4} colour {#1f5fa8 #c0392b #2e8b57 #7d3c98} {
        append header "set linetype $type lc rgb '$colour' lw 1.5\n"
    }
    if {[catch {exec gnuplot << "$header$script\nset output\n" 2>@1} message]} {
        file delete $path
        error "gnuplot failed on $path: $message"
    }
    if {![file exists $path] || [file size $path] == 0} {
        error "gnuplot wrote no $path"
    }
}

proc plots::quote {text} {
    return [string map {\" \\\" \\ \\\\} $text]
}

# Two small lines at the foot: the run, then the data file and what was simulated.
proc plots::footer {identity source} {
    set text "set bmargin 5.5\n"
    append text "set label 100 \"[plots::quote $identity]\" at screen 0.01, screen 0.05 font \",7\"\n"
    append text "set label 101 \"[plots::quote $source]\" at screen 0.01, screen 0.02 font \",7\"\n"
    return $text
}

# PLOTS
proc plots::gain {run identity path} {
    variable corners
    set script ""
    foreach corner $corners {
        set figures [dt::vga_figures [dt::read_blocks [plots::run_file $run vga_dc $corner vga_dc.dat]]]
        set rows {}
        set code 0
        foreach gain [dict get $figures gains] {
            lappend rows [list $code $gain]
            incr code
        }
        append script [plots::datablock $corner $rows]
    }
    append script {
set title "VGA gain against code, small-signal at zero input"
set xlabel "code"
set ylabel "gain"
set xrange [-0.5:15.5]
set xtics 1
set yrange [0:*]
set grid
set key top left
set arrow 1 from -0.5, 0.40 to 15.5, 0.40 nohead dashtype 2 lc "gray40"
set arrow 2 from -0.5, 1.9 to 15.5, 1.9 nohead dashtype 2 lc "gray40"
set label 1 "code 0 at most 0.40" at 15.3, 0.32 right font ",8"
set label 2 "code 15 at least 1.9" at 15.3, 1.82 right font ",8"
}
    append script [plots::footer $identity "vga_dc.dat of each corner; [datasheet::source vga_dc]"]
    append script "plot [join [lmap corner $corners {string cat "\$$corner with linespoints title '$corner'"}] {, }]\n"
    plots::draw $path $script
}

proc plots::transfer {run identity path} {
    set blocks [dt::read_blocks [plots::run_file $run vga_dc tt vga_dc.dat]]
    if {[llength $blocks] != 16} {
        error "vga_dc.dat at tt holds [llength $blocks] sweeps, not 16"
    }
    set script ""
    foreach code {0 8 15} {
        set rows [lmap point [lindex $blocks $code] {
            lassign $point input output
            list [expr {$input * 1e3}] [expr {$output * 1e3}]
        }]
        append script [plots::datablock code$code $rows]
    }
    append script {
set title "VGA transfer at tt, codes 0, 8 and 15"
set xlabel "differential input (mV)"
set ylabel "differential output (mV)"
set xrange [-150:150]
set grid
set key top left
}
    append script [plots::footer $identity "vga_dc.dat at tt; [datasheet::source vga_dc]"]
    append script "plot \$code0 with lines lw 2 title 'code 0', \$code8 with lines lw 2 title 'code 8', \$code15 with lines lw 2 title 'code 15'\n"
    plots::draw $path $script
}

# Frame f of the channel bench starts at 10 us + (f - 1) 26 us.
proc plots::channel {run identity path} {
    set rows [plots::read_channel [plots::run_file $run channel tt channel_out.dat]]
    set points [lmap row $rows {
        lassign $row time vout code
        list [expr {$time * 1e6}] $vout $code
    }]
    set script [plots::datablock wave $points]
    append script {
set title "Channel at tt: integrator output and code through the trim and the symbols"
set xlabel "time (us)"
set ylabel "outp - outn (V)"
set y2label "code"
set xrange [0:245]
set yrange [-0.8:0.8]
set y2range [-16:16]
set y2tics 0, 4, 15
set ytics nomirror
set grid
set key bottom left
}
    set frame 1
    foreach name {SAR1 SAR2 SAR3 SAR4 window + - wrong none} {
        set centre [expr {10 + ($frame - 1) * 26 + 13}]
        append script "set label $frame \"$name\" at $centre, 0.72 center font \",8\"\n"
        incr frame
    }
    append script [plots::footer $identity "channel_out.dat at tt; [datasheet::source channel]"]
    append script "plot \$wave using 1:2 with lines lw 1 title 'outp - outn', \$wave using 1:3 axes x1y2 with steps lw 1 title 'code'\n"
    plots::draw $path $script
}

proc plots::trim {run identity path} {
    variable corners
    set script ""
    foreach corner $corners {
        set rows [plots::read_sweep [plots::run_file $run trim $corner trim_sweep.dat]]
        append script [plots::datablock $corner [lmap row $rows {lassign $row step code out symbols ok; list $step $out $ok}]]
    }
    append script {
set title "Model: trimmed end-of-symbol output against the step"
set xlabel "step (mV)"
set ylabel "output after the trim (V)"
set xrange [9:41]
set yrange [0.2:0.6]
set grid
set key top right
set arrow 1 from 9, 0.3 to 41, 0.3 nohead dashtype 2 lc "gray40"
set arrow 2 from 9, 0.5 to 41, 0.5 nohead dashtype 2 lc "gray40"
set label 1 "0.4 V +-25%" at 9.5, 0.515 left font ",8"
}
    append script [plots::footer $identity "trim_sweep.dat of each corner; [datasheet::source trim], with parameters from block runs; a cross marks trim_ok low"]
    set parts {}
    set type 0
    foreach corner $corners {
        incr type
        lappend parts "\$$corner using 1:2 with lines lt $type title '$corner'"
        lappend parts "\$$corner using 1:(\$3 == 0 ? \$2 : 1/0) with points pt 2 ps 1.5 lc 'black' notitle"
    }
    append script "plot [join $parts {, }]\n"
    plots::draw $path $script
}

# MAIN
# Draws every named plot that its data allows, then fails if any could not be drawn.
proc plots::main {run outFolder requested} {
    variable names
    variable files
    set identity [datasheet::run_label $run]
    set failures {}
    foreach name $requested {
        if {$name ni $names} {
            error "unknown plot '$name' (one of $names)"
        }
        set path [file join $outFolder [dict get $files $name]]
        if {[catch {plots::$name $run $identity $path} message]} {
            file delete $path
            lappend failures "$name: $message"
            continue
        }
        puts "wrote $path ([file size $path] bytes)"
    }
    return $failures
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh scripts/plots.tcl RUN_FOLDER OUT_FOLDER ?gain transfer channel trim?"
        exit 2
    }
    set names [lrange $argv 2 end]
    if {![llength $names]} { set names $plots::names }
    if {[catch {plots::main [lindex $argv 0] [lindex $argv 1] $names} failures]} {
        puts stderr "plots: $failures"
        exit 1
    }
    foreach failure $failures {
        puts stderr "plots: not drawn, $failure"
    }
    exit [expr {[llength $failures] > 0}]
}
