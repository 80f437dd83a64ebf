# CELL FILES
# Every drawn cell starts in build/layout with its old views removed, so a script that stops early
# leaves no GDS behind.
proc cell_begin {name} {
    set out [file normalize build/layout]
    file mkdir $out
    foreach stale [glob -nocomplain -directory $out $name.mag $name.gds] { file delete $stale }
    cd $out
    drc off
    box 0 0 0 0
    load $name
    box 0 0 0 0
}

proc cell_end {name} {
    cellname delete (UNNAMED)
    select top cell
    writeall force
    gds write $name.gds
    quit -noprompt
}

# SHAPES
proc um {value} { format %.3f [expr {round($value * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box [um $x1]um [um $y1]um [um $x2]um [um $y2]um
    paint $layer
}

proc square {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} { square v1 $x $y 0.13 }
proc via2 {x y} { square v2 $x $y 0.14 }
proc via3 {x y} { square v3 $x $y 0.16 }
proc via4 {x y} { square v4 $x $y 0.59 }

proc hwire {layer y x1 x2 {half 0.15}} { rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] }
proc vwire {layer x y1 y2 {half 0.13}} { rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2 }

# A port label on a square of its metal
proc port {net layer x y {half 0.2}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box [um [expr {$x - $half}]]um [um [expr {$y - $half}]]um [um [expr {$x + $half}]]um [um [expr {$y + $half}]]um
    label $net c $layer
}

# DEVICE CELLS
# One generated cell for each size, placed by its origin: n, p, nl and pl are the 1.8 V MOS and their
# low-threshold kinds, nn the native 3.3 V NMOS. A MOS has its gate contacts on one side only, top
# unless bottom is named, so that its source and drain stubs leave past the bare poly end. The
# generator alternates the gate contacts of 0.15 um fingers between the sides, so only single
# fingers of that length take a chosen side.
set mos_devices {
    n sky130_fd_pr__nfet_01v8 p sky130_fd_pr__pfet_01v8
    nl sky130_fd_pr__nfet_01v8_lvt pl sky130_fd_pr__pfet_01v8_lvt
    nn sky130_fd_pr__nfet_03v3_nvt
}

proc unit {kind args} {
    set key "$kind $args"
    if {![info exists ::units($key)]} {
        switch $kind {
            n - p - nl - pl - nn {
                lassign $args w l nf side
                set top [expr {$side ne "bottom"}]
                set device [dict get $::mos_devices $kind]
                magic::gencell sky130::$device probe w $w l $l nf $nf guard 0 topc $top botc [expr {!$top}]
            }
            r {
                lassign $args w l
                magic::gencell sky130::sky130_fd_pr__res_high_po_[string map {. p} $w] probe w $w l $l nx 1 guard 0
            }
            q { magic::gencell sky130::sky130_fd_pr__pnp_05v5_W0p68L0p68 probe }
            c { magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 probe w [lindex $args 0] l [lindex $args 0] }
            default { error "no device kind $kind" }
        }
        set ::units($key) [instance list celldef probe]
        select cell probe
        delete
    }
    return $::units($key)
}

proc place {cell name x y} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um $x]um [um $y]um
    identify $name
}

# A placement in an orientation of getcell: "" as generated, v upside down, h mirrored sideways
proc place_turned {cell name x y orient} {
    box 0 0 0 0
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x]um [um $y]um
    } else {
        getcell $cell $orient child 0 0 parent [um $x]um [um $y]um
    }
    identify $name
}

# A label on metal that is already drawn, naming an inner net for the extraction
proc name_net {net layer x y} {
    box [um [expr {$x - 0.05}]]um [um [expr {$y - 0.05}]]um [um [expr {$x + 0.05}]]um [um [expr {$y + 0.05}]]um
    label $net c $layer
}

# TAPS
# p+ to VSS (psd psc) or n+ to VDD (nsd nsc). A tap bar 0.6 um wide with its contacts, li and, unless told otherwise, met1 along it
proc bar {tap contact x1 y1 x2 y2 {metal 1}} {
    rect $tap $x1 $y1 $x2 $y2
    rect li [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}]
    if {$metal} { rect m1 [expr {$x1 + 0.135}] [expr {$y1 + 0.135}] [expr {$x2 - 0.135}] [expr {$y2 - 0.135}] }
    set xm [expr {($x1 + $x2) / 2.0}]
    set ym [expr {($y1 + $y2) / 2.0}]
    if {$x2 - $x1 > $y2 - $y1} {
        rect $contact [expr {$x1 + 0.5}] [expr {$ym - 0.085}] [expr {$x2 - 0.5}] [expr {$ym + 0.085}]
        if {$metal} { rect mcon [expr {$x1 + 0.5}] [expr {$ym - 0.085}] [expr {$x2 - 0.5}] [expr {$ym + 0.085}] }
    } else {
        rect $contact [expr {$xm - 0.085}] [expr {$y1 + 0.5}] [expr {$xm + 0.085}] [expr {$y2 - 0.5}]
        if {$metal} { rect mcon [expr {$xm - 0.085}] [expr {$y1 + 0.5}] [expr {$xm + 0.085}] [expr {$y2 - 0.5}] }
    }
}

# A ring of tap with li and met1 over every side
proc ring {x1 y1 x2 y2 tap contact} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}]  $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2  [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $tap $a $b $c $d
        rect li [expr {$a + 0.135}] [expr {$b + 0.135}] [expr {$c - 0.135}] [expr {$d - 0.135}]
        rect m1 [expr {$a + 0.135}] [expr {$b + 0.135}] [expr {$c - 0.135}] [expr {$d - 0.135}]
    }
    foreach {a b c d} [list [expr {$x1 + 0.5}] [expr {$y1 + 0.215}] [expr {$x2 - 0.5}] [expr {$y1 + 0.385}] \
                            [expr {$x1 + 0.5}] [expr {$y2 - 0.385}] [expr {$x2 - 0.5}] [expr {$y2 - 0.215}] \
                            [expr {$x1 + 0.215}] [expr {$y1 + 0.5}] [expr {$x1 + 0.385}] [expr {$y2 - 0.5}] \
                            [expr {$x2 - 0.385}] [expr {$y1 + 0.5}] [expr {$x2 - 0.215}] [expr {$y2 - 0.5}]] {
        rect $contact $a $b $c $d
        rect mcon $a $b $c $d
    }
}
