source layout/shapes.tcl
source layout/rows.tcl
cell_begin dt_integ

# GRID
set pitch 0.6           ;# met2 track pitch
set gap 0.45            ;# terminal metal to the first track
set bus_x 185.0         ;# left edge of the met3 bus
set column_pitch 0.8
# Quiet nets separate the two halves' inputs, fold nodes, first-stage outputs and outputs, whose
# coupling the differential loop sees twice.
set bus_order {
    VSS inp vbn xp VDD xn vbnd inn rst rstb vcmo ibias_ota spb spn1 spn2 snd spc vbnc ncb vbpc pcb
    tail foldp stp stage1p sinkp ssp ssn sinkn stage1n stn foldn cms cmsp cmsn zp sop outp etail outn
    son zn
}
set inputs {VDD VSS inp inn rst vcmo ibias_ota}
set outputs {outp outn}
set inner {xp xn cms cmsp cmsn}     ;# labelled for the loop bench

# Left end of a row that ends at the bus, so its tracks stay short
proc flush {elements spacing} {
    set total [expr {-$spacing}]
    foreach element $elements {
        set total [expr {$total + [dict get [shape $element 0.0 0.0] width] + $spacing}]
    }
    expr {$::bus_x - 2.5 - $total}
}

# A stack from met5 down to a met3 column
proc drop {x y} {
    via4 $x $y
    square m4 $x $y 0.7
    via3 $x $y
}

# PMOS
# The 48/6 units as four 12 um fingers: the fold sources MTP, MTN (T, t) and the output loads MOP,
# MON (O, o) interdigitated per pair, then the bias units MPN1, MPN2, MPCN (1, 2, C) between the two
# units of the diode MPB (B). Below them the cascodes, the reset switches and the rstb inverter.
set legend {
    D {mdp p 12 6 1 - {VDD VDD}}
    B {mpb p 12 6 4 ibias_ota {spb ibias_ota spb ibias_ota spb}}
    1 {mpn1 p 12 6 4 ibias_ota {spn1 vbn spn1 vbn spn1}}
    2 {mpn2 p 12 6 4 ibias_ota {spn2 vbnd spn2 vbnd spn2}}
    C {mpcn p 12 6 4 ibias_ota {spc vbnc spc vbnc spc}}
    T {mtp p 12 6 4 ibias_ota {stp foldp stp foldp stp}}
    t {mtn p 12 6 4 ibias_ota {stn foldn stn foldn stn}}
    O {mop p 12 6 4 ibias_ota {sop outp sop outp sop}}
    o {mon p 12 6 4 ibias_ota {son outn son outn son}}
}
set top 0.0
block_begin 2.0 $top
set next [row 2.0 $top 0.42 right [pattern "D T t t T T t D" $legend]]
set next [strip $next]
set next [row 2.0 $next 0.42 right [pattern "D O o o O O o D" $legend]]
set next [strip $next]
set next [row 2.0 $next 0.42 right [pattern "D B 1 2 C B D" $legend]]
set next [strip $next]
set elements {
    {p mcp 8 1 1 vbpc {foldp stage1p}}
    {p mcn 8 1 1 vbpc {foldn stage1n}}
    {p mpcb 10 1 1 vbpc {pcb vbpc}}
    {p minp 1.3 0.15 1 rst {VDD rstb}}
    {pl mrip 4 0.35 1 rstb {xp xn}}
    {pl mrop 20 0.35 1 rstb {outp outn}}
}
set next [row 2.0 $next 0.6 right $elements]
set top [block_end $next p]

# INPUT PAIR
# M1P (A) and M1N (B), 24 fingers of 10/2 each on its own diffusion, in two rows with the
# pattern turned over in the second, so both centroids sit at the centre; dummies at every end.
set legend {
    D {mdi n 10 2 1 - {VSS VSS}}
    A {m1p n 10 2 1 xp {tail foldp}}
    B {m1n n 10 2 1 xn {tail foldn}}
}
set first [pattern "D ABBAABBAABBAABBAABBAABBA D" $legend]
set second [pattern "D BAABBAABBAABBAABBAABBAAB D" $legend]
set x [flush $first 0.42]
block_begin $x $top
set next [row $x $top 0.42 right $first]
set next [strip $next]
set next [row $x $next 0.42 right $second]
set top [block_end $next n]

# NMOS
# The vbn mirror (MNB, the tail MT, MNPC, MET), then the sinks with their reference between
# them, the CMFB pair either side of MEA, the cascodes, the output devices and the switches.
set mirror {
    {n mnb 8 4 2 vbn {VSS vbn VSS}}
    {n mt 15.5 4 4 vbn {VSS tail VSS tail VSS}}
    {n mnpc 8 4 2 vbn {VSS vbpc VSS}}
    {n met 12.8 4 2 vbn {VSS etail VSS}}
}
set elements {
    {n msp 5.6 8 1 vbnd {ssp sinkp}}
    {n mnbd 8 8 1 vbnd {snd vbnd}}
    {n msn 5.6 8 1 vbnd {ssn sinkn}}
    {n mep 4 8 1 vcmo {etail foldp}}
    {n mea 8 8 1 cms {etail VDD}}
    {n men 4 8 1 vcmo {etail foldn}}
    {n mcnp 4 1 1 vbnc {sinkp stage1p}}
    {n mncb 5 1 1 vbnc {ncb vbnc}}
    {n mcnn 4 1 1 vbnc {sinkn stage1n}}
    {n m2p 4 0.5 1 stage1p {VSS outp}}
    {n m2n 4 0.5 1 stage1n {VSS outn}}
    {nl mrin 2 0.15 1 rst {xn xp}}
    {nl mron 10 0.15 1 rst {outn outp}}
    {nl mrs 2 0.15 1 rst {stage1n stage1p}}
    {n minn 0.65 0.15 1 rst {VSS rstb}}
}
set x [flush $elements 0.6]
block_begin $x $top
set next [row [flush $mirror 0.6] $top 0.6 right $mirror]
set next [strip $next]
set next [row $x $next 0.6 right $elements]
set top [block_end $next n]

# RESISTORS
# One row of 1.41 um segments: the PMOS source resistors, 102.98 um, one segment each, the fold and
# load pairs interdigitated; the bias strings RNBD, RNCB, RPCB (E, F, G) in 85.64 um segments, the
# sink pair RSP, RSN (S, s) in 91.86 um and the nulling pair RZP, RZN; then, next to the bus, R_int of
# both sides (P, N) and the four sense halves (A, a outer, B, b inner) in 107.35 um segments,
# interdigitated per pair. Every group lies between dummies.
set elements {{r ru_D1 1.41 102.98 VSS VSS}}
set sources {B spb 1 spn1 2 spn2 C spc T stp t stn O sop o son}
set count 0
foreach letter [split "B12CTttTTtOooOOoB" ""] {
    lappend elements [list r ru_[incr count] 1.41 102.98 VDD [dict get $sources $letter]]
}
lappend elements {r ru_D2 1.41 102.98 VSS VSS}
set strings {
    E {snd VSS top}
    F {ncb VSS top}
    G {VDD pcb top}
}
lappend elements {*}[resistors rb "D EEE FFFFFF GGGGG" 1.41 85.64 $strings]
set strings {
    S {ssp VSS top}
    s {ssn VSS top}
}
lappend elements {*}[resistors rk "SssSSssS" 1.41 91.86 $strings]
lappend elements {r rz_p 1.41 76.95 stage1p zp} {r rz_n 1.41 76.95 stage1n zn} {r rb_D2 1.41 85.64 VSS VSS}
set strings {
    P {inp xp top}
    N {inn xn top}
    A {outp cmsp top}
    a {outn cmsn top}
    B {cmsp cms top}
    b {cmsn cms top}
}
lappend elements {*}[resistors rs "D PNNPPNNPPNNPPNNP AaaAAa BbbBBb D" 1.41 107.35 $strings]
set x [flush $elements 0.48]
block_begin $x $top
set next [row $x $top 0.48 right $elements]
block_end $next r
set edge [expr {[lindex $::block_box 1] - 0.4}]

# MIM ARRAY
# C_int of both sides (A = CIP, B = CIN) and C_c (P = CCP, N = CCN) in 18.52 um units inside a
# ring of dummies (D), A and B on one centroid. Bottom plates reach one met3 rail in each gap, outn
# and outp in turn, so the two outputs never run side by side; top plates reach met5 rails over the
# row. A dummy's plates are joined on met4 and tied to VSS.
set array {
    "D D D D D D"
    "D A B P N D"
    "D N P B A D"
    "D P N A B D"
    "D B A D D D"
    "D D D D D D"
}
set plates {A {xp outn} B {xn outp} P {zp outp} N {zn outn} D {VSS VSS}}
set rails {xp -6.4 zn -3.2 VSS 0.0 zp 3.2 xn 6.4}    ;# each input beside the Miller node of the other half
set cap_pitch_x 23.5
set cap_pitch_y 23.0     ;# rails 1.34 um from every capm (capm.11)
set cap_x0 [expr {[column outn] + 6.0}]
set cap_top 0.0
set unit_cell [unit c 18.52]
set rail_left [expr {$cap_x0 - 2.0}]
foreach line $array r {0 1 2 3 4 5} {
    set cy [expr {$cap_top - 9.46 - $r * $cap_pitch_y}]
    set reach {}
    foreach letter $line c {0 1 2 3 4 5} {
        set cx [expr {$cap_x0 + 10.19 + $c * $cap_pitch_x}]
        place $unit_cell c_$r$c $cx $cy
        lassign [dict get $plates $letter] top_net bottom_net
        set plate_x [expr {$cx - 0.73}]
        set rail_y [expr {$cy + [dict get $rails $top_net]}]
        via4 $plate_x $rail_y
        dict lappend reach $top_net $plate_x
        if {$letter eq "D"} {
            rect m4 [expr {$cx + 8.0}] [expr {$cy - 1.0}] [expr {$cx + 10.0}] [expr {$cy + 1.0}]
            continue
        }
        if {($bottom_net eq "outn") == ($r % 2 == 1)} {
            set rail_y [expr {$cy + $cap_pitch_y / 2.0}]
            rect m3 [expr {$cx - 1.0}] [expr {$cy + 9.3}] [expr {$cx + 1.0}] [expr {$rail_y + 0.5}]
        } else {
            set rail_y [expr {$cy - $cap_pitch_y / 2.0}]
            rect m3 [expr {$cx - 1.0}] [expr {$rail_y - 0.5}] [expr {$cx + 1.0}] [expr {$cy - 9.3}]
        }
        dict lappend bottoms [list $bottom_net $rail_y] $cx
    }
    dict for {net xs} $reach {
        set rail_y [expr {$cy + [dict get $rails $net]}]
        set x [column $net]
        rect m5 [expr {$x - 0.8}] [expr {$rail_y - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$rail_y + 0.8}]
        drop $x $rail_y
        lappend taps($net) $rail_y
    }
}
dict for {run xs} $bottoms {
    lassign $run net y
    rect m3 $rail_left [expr {$y - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 1.0}] [expr {$y + 0.5}]
    via3 [expr {$rail_left + 0.4}] $y
    set x [column $net]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$rail_left + 0.7}] [expr {$y + 0.3}]
    via3 $x $y
    lappend taps($net) $y
}
set cap_bottom [expr {$cap_top - 6 * $cap_pitch_y}]

# BUS AND PORTS
# Each input runs down its column to the cell's bottom edge and each output up to its top edge,
# where they are labelled. The nets that the loop bench reaches are labelled on their columns.
set top_edge [expr {$cap_top + 2.0}]
set edge [expr {min($edge, $cap_bottom - 2.0)}]
foreach net $bus_order {
    set x [column $net]
    set low [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.2}]
    if {$net in $inputs} { set low $edge }
    if {$net in $outputs} { set high $top_edge }
    set high [expr {max($high, $low + 1.0)}]     ;# met3 area (m3.6)
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    if {$net in $inputs} {
        box [um [expr {$x - 0.2}]]um [um $low]um [um [expr {$x + 0.2}]]um [um [expr {$low + 0.4}]]um
        label $net s m3
    }
    if {$net in $outputs} {
        box [um [expr {$x - 0.2}]]um [um [expr {$high - 0.4}]]um [um [expr {$x + 0.2}]]um [um $high]um
        label $net n m3
    }
    if {$net in $inner} {
        set middle [expr {($low + $high) / 2.0}]
        box [um [expr {$x - 0.2}]]um [um [expr {$middle - 0.2}]]um [um [expr {$x + 0.2}]]um [um [expr {$middle + 0.2}]]um
        label $net c m3
    }
}

cell_end dt_integ
