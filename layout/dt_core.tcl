source layout/shapes.tcl
source layout/rows.tcl
cell_begin dt_core

# GRID
set pitch 0.6           ;# met2 track pitch
set gap 0.45            ;# terminal metal to the first track
set bus_x 85.5          ;# left edge of the met3 bus
set column_pitch 0.8
set bus_order {
    VSS inp inn rst rstb tail_a tail_b tail_c d g outp outn code0 code1 code2 code3
    sum pd d1 d2 d3 d4 st pgate kc xg nbias rs ibias_ota0 ibias_ota1 ibias_ota2 ibias_ota3 vcmi vx vcmo vo VDD
}
set ports {
    VDD VSS inp inn outp outn rst code3 code2 code1 code0 vcmi ibias_ota0 ibias_ota1 ibias_ota2 ibias_ota3 vcmo
}

# PMOS MIRRORS
# The sink's unity mirror MPA, MPB (A, B) and the bias mirror MP1 to MP4 (1 to 4) with the
# start-up pull-up MS1 (S), below the VDD rail. The four fingers of MP3 sit in pairs either side
# of the diode MP2. Dummies are single 8/4 fingers.
set legend {
    D {pd p 8 4 1 - {VDD VDD}}
    A {mpa p 8 4 8 pd {VDD pd VDD pd VDD pd VDD pd VDD}}
    B {mpb p 8 4 8 pd {VDD g VDD g VDD g VDD g VDD}}
    1 {mp1 p 8 4 1 pgate {VDD xg}}
    2 {mp2 p 8 4 1 pgate {VDD pgate}}
    3 {mp3 p 8 4 1 pgate {VDD vcmi}}
    4 {mp4 p 8 4 1 pgate {VDD vcmo}}
    S {ms1 p 0.42 20 1 VSS {VDD st}}
}
set top 0.0
block_begin 2.0 $top
set next [row 2.0 $top 0.42 right [pattern "D A B D" $legend]]
set next [row 2.0 $next 0.42 right [pattern "D 3 3 1 2 4 3 3 D S" $legend]]
set top [block_end $next p]
set mirror_box $::block_box

# NMOS 2/4 ARRAY
# Reference MN1 (R), its copies MN2 (K), the OTA bias sinks MO0 to MO3 of the four lanes (a to d),
# the sink's base MU0 (U) and the binary units MU1 to MU4 (1 to 4). The lower four active rows are
# the upper four turned by 180 degrees and the middle row is symmetric about its centre, so every
# group has its centroid at the centre.
set legend {
    D {md n 2 4 1 - {VSS VSS}}
    R {mn1 n 2 4 1 nbias {VSS nbias}}
    K {mn2 n 2 4 1 nbias {rs kc}}
    a {mo0 n 2 4 1 nbias {VSS ibias_ota0}}
    b {mo1 n 2 4 1 nbias {VSS ibias_ota1}}
    c {mo2 n 2 4 1 nbias {VSS ibias_ota2}}
    d {mo3 n 2 4 1 nbias {VSS ibias_ota3}}
    U {mu0 n 2 4 1 nbias {VSS sum}}
    1 {mu1 n 2 4 1 nbias {VSS d1}}
    2 {mu2 n 2 4 1 nbias {VSS d2}}
    3 {mu3 n 2 4 1 nbias {VSS d3}}
    4 {mu4 n 2 4 1 nbias {VSS d4}}
}
set array {
    "D D D D D D D D D D D D D D D D"
    "D a 4 K b U 3 c 4 d K 2 a c b D"
    "D c K d 4 a 3 U b K c 4 d U 3 D"
    "D d b 4 K c a 2 R d b U K 4 c D"
    "D b U a 4 d K c R a U b 4 a d D"
    "D c 3 a 1 d K b b K d 1 a 3 c D"
    "D d a 4 b U a R c K d 4 a U b D"
    "D c 4 K U b d R 2 a c K 4 b d D"
    "D 3 U d 4 c K b U 3 a 4 d K c D"
    "D b c a 2 K d 4 c 3 U b K 4 a D"
    "D D D D D D D D D D D D D D D D"
}
block_begin 2.0 $top
set next $top
foreach line $array {
    if {$next != $top} { set next [strip $next] }
    set next [row 2.0 $next 0.42 right [pattern $line $legend]]
}
set top [block_end $next n]
set array_box $::block_box

# SWITCHES, CASCODES, START-UP AND DIODES
# The sink's drain switches and its cascode MCS, the start-up kick MS2 and sense MS3, the substrate
# PNP Q1, the Vgs diode MD2, and the reference's cascode MC2 beside its bias diode MD3.
set elements {
    {n msw0 1 0.15 1 code0 {d1 sum}}
    {n msw1 1 0.15 1 code1 {d2 sum}}
    {n msw2 2 0.15 1 code2 {d3 sum}}
    {n msw3 4 0.15 1 code3 {d4 sum}}
    {n mcs 4 0.5 2 vcmi {sum pd sum}}
    {n ms2 1 1 1 st {VSS pgate}}
    {n ms3_1 4 2 1 nbias {VSS st}}
    {n ms3_2 4 2 1 nbias {VSS st}}
    {q q1 vx VSS}
    {n md2 1 2 1 vo {VSS vo}}
    {nl md3 2 1 2 xg {nbias xg nbias}}
    {nl mc2 2 1 2 xg {kc pgate kc}}
}
block_begin 2.0 $top
set next [row 2.0 $top 0.6 right $elements]
set top [block_end $next n]

# RESISTOR ARRAY
# R_L of both sides (P, N), R_CS (C) and R_b (B) in 1.41/6.9 segments, mirror-symmetric about the
# centre with P and N interleaved. R_L runs from VDD on top, R_CS and R_b end at the bottom.
set strings {
    P {VDD outp top}
    N {VDD outn top}
    C {g d bottom}
    B {rs VSS bottom}
}
block_begin 2.0 $top
set next [row 2.0 $top 0.48 right [resistors ra "D BCBPBNBCBBCBNBPBC CBPBNBCBBCBNBPBCB D" 1.41 6.9 $strings]]
set top [block_end $next r]

# BOOST DIODE AND TAILS
# MB1 (K) and the tails MTA, MTB, MTC (A, B, C) in 1/1.4 fingers, A and C mirrored.
set legend {
    D {mtd n 1 1.4 1 - {VSS VSS}}
    K {mbd n 1 1.4 1 d {VSS d}}
    A {mta n 1 1.4 1 g {VSS tail_a}}
    B {mtb n 1 1.4 1 g {VSS tail_b}}
    C {mtc n 1 1.4 1 g {VSS tail_c}}
}
block_begin 2.0 $top
set next [row 2.0 $top 0.42 right [pattern "D K A C K K B K K K C A K K K B K K A C K D" $legend]]
set top [block_end $next n]

# VGA PAIRS
# Fingers of 1.8/0.5. Pair a is 16 fingers of MA1 (a) around MA2 (s), pair b is MB1 and MB2
# (b, B) interdigitated, pair c is 16 fingers of MC2 (c) around MC1 (t).
set legend {
    D {mvd n 1.8 0.5 1 - {VSS VSS}}
    a {ma1 n 1.8 0.5 1 inp {tail_a outn}}
    s {ma2 n 1.8 0.5 1 inn {tail_a outp}}
    b {mb1 n 1.8 0.5 1 inp {tail_b outn}}
    B {mb2 n 1.8 0.5 1 inn {tail_b outp}}
    t {mc1 n 1.8 0.5 1 inp {tail_c outn}}
    c {mc2 n 1.8 0.5 1 inn {tail_c outp}}
}
block_begin 2.0 $top
set next [row 2.0 $top 0.42 right [pattern "D aaaaaaaasaaaaaaaa D bBBbbBBb D cccccccctcccccccc D" $legend]]
set top [block_end $next n]

# INPUT RESET
set elements {
    {n mrn1 1 0.15 1 rst {vcmi inp}}
    {n mrn2 1 0.15 1 rst {vcmi inn}}
    {n mi1 0.65 0.15 1 rst {VSS rstb}}
}
block_begin 2.0 $top
set next [row 2.0 $top 0.6 right $elements]
set top [block_end $next n]

set elements {
    {p mrp1 2 0.15 1 rstb {vcmi inp}}
    {p mrp2 2 0.15 1 rstb {vcmi inn}}
    {p mi2 1.3 0.15 1 rst {VDD rstb}}
}
block_begin 2.0 $top
set next [row 2.0 $top 0.6 right $elements]
set top [block_end $next p]
set edge [expr {[lindex $::block_box 1] - 0.4}]

# VCMI AND VCMO RESISTORS
# RX (8 segments of 1.41/40.0) and RO (6 of 1.41/70.66) side by side in one row right of the bus,
# and RY (20 of 0.69/66.0) in a row below them. Each string lies between its own dummies.
set pitch 0.8             ;# room for the met3 pads of the met4 hops
set side_x [expr {[column VDD] + 3.5}]
set elements [concat [resistors rx "D XXXXXXXX D" 1.41 40.0 {X {vcmi vx top}}] \
                  [resistors ro "D OOOOOO D" 1.41 70.66 {O {vcmo vo top}}]]
block_begin $side_x 0.0
set next [row $side_x 0.0 0.48 left $elements]
set next [block_end $next r]
block_begin $side_x $next
set next [row $side_x $next 0.48 left [resistors ry "D YYYYYYYYYYYYYYYYYYYY D" 0.69 66.0 {Y {vcmi VSS top}}]]
block_end $next r

# VCMI CAPACITOR
# CX over the bias array. The top plate and the bottom plate's met4 strip run right on met4 to
# the vcmi and VSS columns.
lassign $array_box x1 y1 x2 y2
set cx [expr {($x1 + $x2) / 2.0}]
set cy [expr {($y1 + $y2) / 2.0}]
place [unit c 20] cx $cx $cy
rect m4 [expr {$cx - 3.0}] [expr {$cy + 9.0}] [expr {$cx + 3.0}] [expr {$cy + 13.0}]
rect m4 [expr {$cx - 3.0}] [expr {$cy + 12.4}] [expr {[column vcmi] + 0.3}] [expr {$cy + 13.0}]
via3 [column vcmi] [expr {$cy + 12.7}]
lappend taps(vcmi) [expr {$cy + 12.7}]
# The bottom plate's strip runs 3 um above the centre, clear of the met4 hops of the RY row.
set strip [expr {$cy + 3.0}]
rect m4 [expr {$cx + 10.43}] [expr {$strip - 0.3}] [expr {[column VSS] + 0.3}] [expr {$strip + 0.3}]
via3 [column VSS] $strip
lappend taps(VSS) $strip

# VDD RAIL
# The top side of the PMOS ring widened into a met1 rail that runs to the VDD column.
lassign $mirror_box x1 y1 x2 y2
set rail_bottom [expr {$y2 - 0.465}]
set rail_top [expr {$y2 + 1.0}]
rect m1 $x1 $rail_bottom [expr {[column VDD] + 0.3}] $rail_top
foreach level [list [expr {$rail_bottom + 0.4}] [expr {$rail_top - 0.4}]] {
    via1 [column VDD] $level
    rect m2 [expr {[column VDD] - 0.2}] [expr {$level - 0.2}] [expr {[column VDD] + 0.2}] [expr {$level + 0.2}]
    via2 [column VDD] $level
    lappend taps(VDD) $level
}

# BUS AND PORTS
# Each port runs down its column to the cell's bottom edge, where it is labelled.
foreach net $bus_order {
    set x [column $net]
    set low [expr {[tcl::mathfunc::min {*}$taps($net)] - 0.2}]
    set high [expr {[tcl::mathfunc::max {*}$taps($net)] + 0.2}]
    if {$net in $ports} { set low $edge }
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    if {$net in $ports} {
        box [um [expr {$x - 0.2}]]um [um $low]um [um [expr {$x + 0.2}]]um [um [expr {$low + 0.4}]]um
        label $net s m3
    }
}

cell_end dt_core
