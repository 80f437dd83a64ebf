source layout/shapes.tcl
cell_begin dt_sa

# TRACKS
# A stub is met1 from a terminal to its net's met2 track, with a via at the track. Every track is
# drawn once its channel is done, from its leftmost to its rightmost point.
proc stub {net x from level} {
    set level [format %.3f $level]
    vwire m1 $x [expr {min($from, $level - 0.2)}] [expr {max($from, $level + 0.2)}]
    via1 $x $level
    lappend ::tracks([list $net $level]) $x
}

proc reach {net level args} {
    set level [format %.3f $level]
    foreach x $args { lappend ::tracks([list $net $level]) $x }
}

proc draw_tracks {} {
    foreach key [array names ::tracks] {
        lassign $key net level
        set xs $::tracks($key)
        hwire m2 $level [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    }
    array unset ::tracks
}

# A met3 riser through the tracks of its net at the given levels
proc riser {net x from to levels} {
    vwire m3 $x [expr {$from - 0.2}] [expr {$to + 0.2}] 0.2
    foreach level $levels {
        via2 $x $level
        reach $net $level $x
    }
}

# Two nets of a pair that change sides at the axis: a holds level ya left of it and yb right of it,
# b the other way round. a crosses on met1, b on met2.
proc twist {a b ya yb} {
    via1 -0.5 $ya
    vwire m1 -0.5 [expr {min($ya, $yb) - 0.2}] [expr {max($ya, $yb) + 0.2}]
    hwire m1 $yb -0.63 0.63 0.16
    via1 0.5 $yb
    reach $a $ya -0.5
    reach $a $yb 0.5
    vwire m2 0.0 [expr {min($ya, $yb)}] [expr {max($ya, $yb)}] 0.15
    reach $b $ya 0.05
    reach $b $yb -0.05
}

# DEVICES
# {NAME W L X GATE LEFT RIGHT} right of the axis; its partner left of it is drawn mirrored, with its
# nets exchanged for their partners where the row swaps. A row lies on its diffusion's bottom edge
# ybot, with its gate contacts up (flip "") or down (flip v). Gates go to the gate levels, stripes
# to the stripe levels, and a gate "-" is a dummy tied to the tap at the row's end.
set partner {
    gp gn gn gp dip din din dip lp ln ln lp set reset reset set set_n reset_n reset_n set_n
    q qb qb q qs qbs qbs qs
}
set mirrored {
    MTB MTA MIN2 MIN1 MIP2 MIP1 MDB MDA MLN MLP MRA MSA MRC MSC MQBC MQC MQBD MQD
    MCDN MCDP MCN MCP MKN MKP MRB MSB MRD MSD MQBA MQA MQBB MQB
}
proc swap {net} { expr {[dict exists $::partner $net] ? [dict get $::partner $net] : $net} }

proc row {kind ybot flip swapped devices gate_levels stripe_levels} {
    set lift [expr {$kind eq "n" ? 0.155 : 0.18}]
    set contact_far [expr {$kind eq "n" ? 0.39 : 0.435}]
    foreach device $devices {
        lassign $device name w l x gate left right
        foreach side {1 -1} {
            set cx [expr {$side * $x}]
            if {$side == 1} {
                set instance $name
                set nets [list $gate $left $right]
            } elseif {$swapped} {
                set instance [dict get $::mirrored $name]
                set nets [list [swap $gate] [swap $right] [swap $left]]
            } else {
                set instance [dict get $::mirrored $name]
                set nets [list $gate $right $left]
            }
            lassign $nets g s1 s2
            if {$flip eq ""} {
                place_turned [unit $kind $w $l 1] $instance $cx [expr {$ybot + $w / 2.0 + $lift}] ""
                set gate_from [expr {$ybot + $w + $contact_far}]
                set stripe_from $ybot
            } else {
                place_turned [unit $kind $w $l 1] $instance $cx [expr {$ybot + $w / 2.0 - $lift}] v
                set gate_from [expr {$ybot - $contact_far}]
                set stripe_from [expr {$ybot + $w}]
            }
            set offset [expr {$l / 2.0 + 0.145}]
            if {$g eq "-"} {
                rect m1 [expr {$cx - $offset - 0.115}] $ybot [expr {$cx + $offset + 0.115}] [expr {$ybot + $w + $contact_far}]
                set edge [expr {$side * ($::core_tap - 0.3)}]
                rect m1 [expr {min($cx, $edge)}] [expr {$ybot + $w / 2.0 - 0.3}] [expr {max($cx, $edge)}] [expr {$ybot + $w / 2.0 + 0.3}]
                continue
            }
            stub $g $cx $gate_from [dict get $gate_levels $g]
            foreach net [list $s1 $s2] stripe_x [list [expr {$cx - $offset}] [expr {$cx + $offset}]] {
                stub $net $stripe_x $stripe_from [dict get $stripe_levels $net]
            }
        }
    }
}

# RESISTOR ARRAY
# RSP (P), RSN (N), RSQ (Q) and RSR (R), 12 segments of 0.35/44.11 each, in one row of 48 between
# two dummies. Each block of eight is PNQRNPRQ, so P and N, and Q and R, share their centroid in
# every block, and the row is its own mirror image with P and Q, N and R exchanged. Every string
# starts at its gate node and ends at its input, both on the bottom side.
set segment_pitch 0.83
set segment_length 44.11
set body [expr {($segment_length - 0.16) / 2.0}]
set array_y 29.0
set strings {
    P {RSP rp gp inp {1 6 9 14 17 22 25 30 33 38 41 46}}
    N {RSN rn gp refn {2 5 10 13 18 21 26 29 34 37 42 45}}
    Q {RSQ rq gn inn {48 43 40 35 32 27 24 19 16 11 8 3}}
    R {RSR rr gn refp {47 44 39 36 31 28 23 20 15 12 7 4}}
}
set top_level {P 53.585 N 54.185 Q 54.785 R 55.385}
set bottom_level {P 4.415 N 3.815 Q 3.215 R 2.615}
set gate_level 2.015
proc segment_x {position} { expr {($position - 24.5) * $::segment_pitch} }

set head_top [expr {$array_y + $body + 1.5}]
set head_bottom [expr {$array_y - $body - 1.5}]
foreach {letter string} $strings {
    lassign $string name inner gate input positions
    set k 0
    foreach position $positions {
        incr k
        set x [segment_x $position]
        place [unit r 0.35 $segment_length] $name$k $x $array_y
        if {$k == 1} {
            stub $gate $x $head_bottom $gate_level
        } elseif {$k % 2 == 0} {
            stub $inner[expr {$k - 1}] $x $head_top [dict get $top_level $letter]
        } else {
            stub $inner[expr {$k - 1}] $x $head_bottom [dict get $bottom_level $letter]
        }
        if {$k == 12} {
            vwire m1 $x 0.0 $head_bottom
            port $input m1 $x 0.2
        } elseif {$k % 2 == 1} {
            stub $inner$k $x $head_top [dict get $top_level $letter]
        } else {
            stub $inner$k $x $head_bottom [dict get $bottom_level $letter]
        }
    }
}

# dummies tied to the side taps at both heads
foreach position {0 49} name {RDA RDB} side {-1 1} {
    set x [segment_x $position]
    place [unit r 0.35 $segment_length] $name $x $array_y
    foreach y [list $head_top $head_bottom] {
        rect m1 [expr {min($x, $side * 21.35)}] [expr {$y - 0.15}] [expr {max($x, $side * 21.35)}] [expr {$y + 0.15}]
    }
}

# gp and gn leave at the ends of the row for their risers
reach gp $gate_level -22.5
reach gn $gate_level 22.5
draw_tracks

# The bottom tap carries li only, because the inputs leave across it on met1.
bar psd psc -21.65 0.6 21.65 1.2 0
bar psd psc -21.65 56.0 21.65 56.6
bar psd psc -21.65 0.6 -21.05 56.6
bar psd psc 21.05 0.6 21.65 56.6
vwire m1 -21.35 0.0 1.0 0.165
port VSS m1 -21.35 0.2

# HOLD CAPACITORS
# CGP and CGN side by side, CGN mirrored so that both bottom-plate contacts face the axis. The
# bottom plates drop to the VSS lines at x = +-10.6 that join the array's taps to the core's.
set cap_y 65.55
place_turned [unit c 15.5] CGP -9.5 $cap_y ""
place_turned [unit c 15.5] CGN 9.5 $cap_y h
foreach side {-1 1} {
    set x [expr {$side * 10.6}]
    vwire m1 $x 56.3 75.3 0.165
    rect m3 [expr {$x - 0.3}] 56.8 [expr {$x + 0.3}] 58.0
    rect m2 [expr {$x - 0.3}] 56.8 [expr {$x + 0.3}] 57.4
    via2 $x 57.1
    via1 $x 57.1
    rect m4 [expr {min($side * 17.5, $side * 22.75)}] [expr {$cap_y - 0.5}] [expr {max($side * 17.5, $side * 22.75)}] [expr {$cap_y + 0.5}]
    via3 [expr {$side * 22.5}] $cap_y
}

# CORE
# Four rows mirrored about x = 0: the tail switch (N1, gates down), the input pair (N2), the NMOS
# latch with the set and reset logic (N3, gates down) and the PMOS of both (P1). Channels C0 to C4
# lie below, between and above them.
set core_tap 10.9
set c0 {clk 76.2}
set c1 {VSS 78.49 dip 79.09 tail 79.69 din 80.29}
set c2 {gn 94.18 gp 94.78 q 95.38 qb 95.98 set_n 96.58 reset_n 96.58 set 97.18 reset 97.18 lp 98.38 ln 98.38}
set c3 {
    VSS 105.67 qs 106.27 qbs 106.27 dip 106.87 din 106.87 set 107.47 reset 107.47
    set_n 108.07 reset_n 108.07 lp 108.67 ln 108.67 q 109.27 qb 109.27 VDD 109.87
}
set c4 {clk 113.2 lp 114.4 ln 114.4 set 115.6 reset 115.6 set_n 116.2 reset_n 116.2 qb 116.8 q 117.4}

row n 77.04 v 0 {
    {MTB 1 0.15 0.675 clk tail VSS}
} $c0 $c1

# ABBA, dummies outside
row n 81.34 "" 0 {
    {MIN2 12 2 1.6 gn tail din}
    {MIP2 12 2 4.8 gp dip tail}
    {MDB 12 2 8.0 - VSS VSS}
} $c2 $c1

# The din stubs reach down to the dip track, the outer tail stubs down past it and the gn stubs up
# to the gp track, so that each net of a pair carries the same metal and the same crossings.
foreach x {-2.745 2.745 -5.945 5.945} { vwire m1 $x 78.89 81.34 }
foreach x {-1.6 1.6} { vwire m1 $x 93.6 94.98 }
reach gn 94.18 -4.8
reach dip 79.09 6.4
reach din 80.29 -6.4

# lp and ln change sides at the axis: the latch gates take the lower twisted level, the inverters
# the upper one.
row n 99.22 v 1 {
    {MLN 6 1 1.5 lp din ln}
} [dict replace $c2 lp 97.78 ln 97.78] $c3
row n 99.22 v 1 {
    {MRA 0.5 0.15 3.1 ln VSS reset}
    {MRC 0.5 0.15 4.4 reset VSS reset_n}
    {MQBC 1 0.15 5.7 reset_n qbs qb}
    {MQBD 1 0.15 7.0 q VSS qbs}
} $c2 $c3
twist lp ln 98.38 97.78

row p 110.32 "" 1 {
    {MCDN 0.42 0.15 1.0 clk din VDD}
    {MCN 1 0.15 2.2 clk ln VDD}
    {MRB 1 0.15 5.0 ln VDD reset}
    {MRD 1 0.15 6.3 reset VDD reset_n}
    {MQBA 1 0.15 7.6 reset_n qb VDD}
    {MQBB 1 0.15 8.9 q qb VDD}
} $c4 $c3
row p 110.32 "" 1 {
    {MKN 2 0.5 3.6 lp ln VDD}
} [dict replace $c4 lp 115.0 ln 115.0] $c3
twist ln lp 115.0 114.4

# RISERS
# Left of the axis, each mirrored on the right for the partner net with its own levels
foreach {net x from to levels partner_levels} {
    dip -6.4 79.09 106.87 {79.09 106.87} {80.29 106.87}
    lp -2.6 98.38 114.4 {98.38 108.67 114.4} {98.38 108.67 114.4}
    set -4.0 97.18 115.6 {97.18 107.47 115.6} {97.18 107.47 115.6}
    set_n -5.6 96.58 116.2 {96.58 108.07 116.2} {96.58 108.07 116.2}
    q -8.2 95.38 119.0 {95.38 109.27 117.4} {95.98 109.27 116.8}
} {
    riser $net $x $from $to $levels
    riser [swap $net] [expr {-$x}] $from $to $partner_levels
}
riser gp -22.5 2.015 94.78 {2.015 94.78}
riser gn 22.5 2.015 94.18 {2.015 94.18}
reach gp 94.78 -22.5
reach gn 94.18 22.5

# CLOCK
# clk runs down the axis on met4 over a met3 VSS shield, which opens only around the via stacks and
# ties to the VSS tracks. In C4 a VSS track lies between the clk track and lp and ln.
vwire m4 0.0 75.9 119.2 0.2
reach clk 76.2 0.0
reach clk 113.2 0.0
vwire m3 0.0 77.0 118.6 1.0
box [um -0.6]um [um 112.5]um [um 0.6]um [um 113.9]um
erase m3
foreach x {-0.8 0.8} { via2 $x 113.8 }
foreach level {76.2 113.2} {
    via2 0.0 $level
    rect m3 -0.3 [expr {$level - 0.3}] 0.3 [expr {$level + 0.3}]
    via3 0.0 $level
}
reach VSS 113.8 -2.6 2.6
foreach level {78.49 80.89 105.67} { via2 0.0 $level }

# TAPS AND WELL
bar psd psc -10.9 75.0 10.9 75.6
bar psd psc -10.9 75.0 -10.3 106.6
bar psd psc 10.3 75.0 10.9 106.6
rect nwell -11.3 107.6 11.3 119.0
bar nsd nsc -10.9 118.0 10.9 118.6
bar nsd nsc -10.9 108.2 -10.3 118.6
bar nsd nsc 10.3 108.2 10.9 118.6
foreach {net level} {VSS 78.49 VSS 80.89 VSS 105.67 VDD 109.87} {
    reach $net $level -10.6 10.6
    via1 -10.6 $level
    via1 10.6 $level
}
draw_tracks

# PORTS AND INNER NETS
port q m3 -8.2 119.0
port qb m3 8.2 119.0
port clk m4 0.0 119.0
rect m1 -3.7 118.3 -3.3 119.2
port VDD m1 -3.5 119.0
foreach {net layer x y} {
    gp m2 -12.0 94.78 gn m2 12.0 94.18 dip m2 -5.0 79.09 din m2 5.0 80.29
    lp m2 -2.9 108.67 ln m2 2.9 108.67 tail m2 -3.0 79.69 set m2 -4.6 107.47 reset m2 4.6 107.47
} {
    name_net $net $layer $x $y
}

cell_end dt_sa
