source layout/shapes.tcl
cell_begin dt_mixer

# FLOOR PLAN
# NMOS below, PMOS in one n-well above, their source and drain stripes meeting in a channel of
# met2 tracks between them. Gate tracks run below the NMOS and above the PMOS. Columns 1 to 4 hold
# the gates straight, crossed, straight, crossed, and the local inverters stand at the two ends.
set width 26.0
set columns {5.5 10.5 15.5 20.5}
set inverters {1.5 24.5}
set level [dict create \
    pnb 1.3 pn 1.9 \
    inp 8.7 inn 9.3 outp 9.9 outn 10.5 \
    pnl 17.1 pnbl 17.7]
set n_bottom 3.0          ;# NMOS diffusion, 5 um fingers
set n_top 8.0
set p_bottom 11.0         ;# PMOS diffusion, 5 um fingers
set p_top 16.0
set vdd_strip 18.2

proc stub {x from to} {
    rect m1 [expr {$x - 0.13}] [expr {min($from, $to)}] [expr {$x + 0.13}] [expr {max($from, $to)}]
}

# A stripe or gate reaching its track
proc drop {net x from} {
    set y [dict get $::level $net]
    stub $x $from [expr {$y + ($from > $y ? -0.2 : 0.2)}]
    via1 $x $y
    dict lappend ::runs $net $x
}

# SWITCHES
# {gate gate_bar in out}: straight pn (inp to outp, inn to outn), crossed pnb (inp to outn, inn
# to outp). The stripes of both devices alternate in and out, with in at both ends.
set quad {
    {pn pnl inp outp}
    {pnb pnbl inp outn}
    {pn pnl inn outn}
    {pnb pnbl inn outp}
}
set index 0
foreach x $columns switch $quad {
    lassign $switch gate bar in out
    incr index

    place [unit nn 5 0.5 2 bottom] mn$index $x [expr {$n_bottom + 2.345}]
    foreach offset {-0.79 0 0.79} net [list $in $out $in] {
        drop $net [expr {$x + $offset}] $n_top
    }
    set pad [expr {$n_bottom - 0.39}]
    rect m1 [expr {$x - 0.625}] $pad [expr {$x + 0.625}] [expr {$n_bottom - 0.16}]
    drop $gate $x $pad

    place [unit p 5 0.35 6 top] mp$index $x [expr {$p_bottom + 2.68}]
    for {set k 0} {$k < 7} {incr k} {
        drop [expr {$k % 2 ? $out : $in}] [expr {$x + ($k - 3) * 0.64}] $p_bottom
    }
    set pad [expr {$p_top + 0.205}]
    rect m1 [expr {$x - 1.755}] $pad [expr {$x + 1.755}] [expr {$p_top + 0.435}]
    drop $bar $x [expr {$pad + 0.23}]
}

# LOCAL INVERTERS
# Both gate contacts face the channel and are joined across it. The sources run out to the rails
# on met1; the drains meet on a met3 riser that lands on the gate track of the PMOS switches.
# Each inverter is mirrored so that its input riser faces the switches.
foreach x $inverters in {pn pnb} out {pnl pnbl} side {1 -1} {
    set source [expr {$x - $side * 0.22}]
    set drain [expr {$x + $side * 0.22}]
    set riser [expr {$x + $side * 0.9}]

    place [unit n 0.65 0.15 1 top] mi_$in $x [expr {$n_top - 0.17}]
    place [unit p 1.3 0.15 1 bottom] mpi_$in $x [expr {$p_bottom + 0.47}]
    rect m1 [expr {$x - 0.145}] [expr {$n_top + 0.16}] [expr {$x + 0.145}] [expr {$p_bottom - 0.205}]

    # input from its gate track
    drop $in $riser [expr {$n_top + 0.39}]
    rect m1 [expr {min($x, $riser) - 0.13}] [expr {$n_top + 0.16}] [expr {max($x, $riser) + 0.13}] [expr {$n_top + 0.39}]

    # sources
    stub $source [expr {$n_top - 0.65}] 0.3
    stub $source [expr {$p_bottom + 1.3}] [expr {$vdd_strip + 0.3}]

    # drains
    set low [expr {$n_top - 1.1}]
    set high [expr {$p_bottom + 1.75}]
    stub $drain [expr {$n_top - 0.65}] [expr {$low - 0.2}]
    stub $drain [expr {$p_bottom + 1.3}] [expr {$high + 0.2}]
    # Each via2 stands 0.5 um off its via1 on one met2 pad, which keeps the enclosures of both.
    foreach y [list $low $high] step {-0.5 0.5} {
        via1 $drain $y
        rect m2 [expr {$drain - 0.2}] [expr {min($y, $y + $step) - 0.2}] [expr {$drain + 0.2}] [expr {max($y, $y + $step) + 0.2}]
        via2 $drain [expr {$y + $step}]
    }
    set landing [dict get $level $out]
    rect m3 [expr {$drain - 0.2}] [expr {$low - 0.7}] [expr {$drain + 0.2}] [expr {$landing + 0.2}]
    via2 $drain $landing
    dict lappend runs $out $drain

    # control port at the bottom edge
    rect m2 [expr {$riser - 0.15}] 0.0 [expr {$riser + 0.15}] [dict get $level $in]
    box [um [expr {$riser - 0.15}]]um 0um [um [expr {$riser + 0.15}]]um 0.4um
    label $in s m2
}

# TRACKS
# Inputs leave at the left edge, outputs at the right edge.
dict for {net xs} $runs {
    set y [dict get $level $net]
    set left [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
    if {$net in {inp inn}} { set left 0.0 }
    if {$net in {outp outn}} { set right $width }
    rect m2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    if {$net in {inp inn}} {
        box 0um [um [expr {$y - 0.15}]]um 0.4um [um [expr {$y + 0.15}]]um
        label $net w m2
    }
    if {$net in {outp outn}} {
        box [um [expr {$width - 0.4}]]um [um [expr {$y - 0.15}]]um [um $width]um [um [expr {$y + 0.15}]]um
        label $net e m2
    }
}

# TAPS AND WELL
# p+ to VSS along the bottom, n+ to VDD along the top of the PMOS well. The p+ strip stands back
# from the edges by its implant's margin, so the implant ends on the cell's edge.
set top [expr {$vdd_strip + 0.8}]
bar psd psc 0.13 0.13 [expr {$width - 0.13}] [expr {0.13 + 0.6}]
bar nsd nsc 0.2 $vdd_strip [expr {$width - 0.2}] [expr {$vdd_strip + 0.6}]
rect nwell 0.0 10.4 $width $top
rect m1 1.0 0.0 3.0 0.4
box 1um 0um 3um 0.4um
label VSS s m1
rect m1 1.0 [expr {$top - 0.6}] 3.0 $top
box 1um [um [expr {$top - 0.4}]]um 3um [um $top]um
label VDD n m1

cell_end dt_mixer
