# Rows of devices whose nets run out on met2 tracks to a met3 bus of columns, in the order of
# ::bus_order, in tap-ringed blocks. dt_core and dt_integ are placed this way.

proc column {net} {
    set index [lsearch -exact $::bus_order $net]
    if {$index < 0} { error "no bus column for $net" }
    expr {$::bus_x + 0.4 + $index * $::column_pitch}
}

proc keys {stubs} {
    set keys {}
    foreach stub $stubs {
        set key [lindex [split [lindex $stub 2] :] 0]
        if {$key ni $keys} { lappend keys $key }
    }
    return $keys
}

proc pattern {pattern legend} {
    set elements {}
    foreach letter [split [string map {" " ""} $pattern] ""] {
        set fields [lassign [dict get $legend $letter] prefix kind]
        dict incr ::counts $prefix
        lappend elements [list $kind ${prefix}_[dict get $::counts $prefix] {*}$fields]
    }
    return $elements
}

# Series strings, each through its letter's segments from left to right, with both ends on the
# side the string names
proc resistors {prefix pattern width length strings} {
    set letters [split [string map {" " ""} $pattern] ""]
    set total [dict create]
    foreach letter $letters { dict incr total $letter }
    set count [dict create]
    set elements {}
    foreach letter $letters {
        dict incr count $letter
        set k [dict get $count $letter]
        set name ${prefix}_$letter$k
        if {$letter eq "D"} {
            lappend elements [list r $name $width $length VSS VSS]
            continue
        }
        lassign [dict get $strings $letter] first last side
        set before [expr {$k == 1 ? $first : "$letter:[expr {$k - 1}]"}]
        set after [expr {$k == [dict get $total $letter] ? $last : "$letter:$k"}]
        if {($k % 2 == 1) == ($side eq "top")} {
            lappend elements [list r $name $width $length $before $after]
        } else {
            lappend elements [list r $name $width $length $after $before]
        }
    }
    return $elements
}

# BLOCKS
# Rows in a tap ring, p+ to VSS or n+ in an n-well to VDD. The ring's supply tracks land on it.
proc block_begin {x top} {
    set ::block_x $x
    set ::block_top $top
    set ::row_right $x
    set ::crossings {}
    set ::strips {}
}

# A tap strip between two rows keeps every n+ diffusion of a wide array within 15 um of a p+ tap
# (LU.2).
proc strip {top} {
    lappend ::strips [expr {$top - 0.6}]
    expr {$top - 1.2}
}

# ELEMENTS
# {n|p|nl|pl|nn NAME W L NF GATE STRIPES} with the stripes' nets from the left, {r NAME W L TOP BOTTOM}
# or {q NAME EMITTER BASE}. A MOS dummy has the gate "-" and is tied on met1 to its first stripe's
# net. The row line y is a MOS's diffusion top, a resistor's body centre or a PNP's top edge;
# stubs are {x from net}.
proc shape {element x y} {
    if {[lindex $element 0] eq "q"} {
        lassign $element kind name emitter base
        set centre [expr {$x + 1.99}]          ;# the kit's fixed 3.98 um cell, emitter in the middle
        set contact [expr {$y - 3.6}]          ;# on the collector ring's bottom side
        return [dict create width 3.98 origin [list $x [expr {$y - 3.98}]] \
                    top $y bottom [expr {$y - 3.98}] contact [list $centre $contact] \
                    up [list [list $centre [expr {$y - 1.99}] $emitter]] \
                    down [list [list $centre [expr {$contact + 0.145}] $base]]]
    }
    if {[lindex $element 0] eq "r"} {
        lassign $element kind name w l top bottom
        set body [expr {($l - 0.16) / 2.0}]   ;# the generator draws the body 0.16 um short
        set centre [expr {$x + $w / 2.0}]      ;# contact heads 2.13 um long
        return [dict create width $w origin [list $centre $y] \
                    top [expr {$y + $body + 2.13}] bottom [expr {$y - $body - 2.13}] \
                    up [list [list $centre [expr {$y + $body + 1.5}] $top]] \
                    down [list [list $centre [expr {$y - $body - 1.5}] $bottom]]]
    }
    lassign $element kind name w l nf gate stripes
    set nmos [string match n* $kind]
    set finger [expr {$l + 0.29}]
    set width [expr {$l < 0.25 ? 0.73 : $nf * $finger + 0.29}]
    set first [expr {$x + $width / 2.0 - $nf * $finger / 2.0}]
    set last [expr {$first + $nf * $finger}]
    set gate_top [expr {$y + ($nmos ? 0.39 : 0.435)}]   ;# gate contact met1, 0.23 um tall
    set stripe [expr {$y - $w + min(0.3, $w / 2.0)}]
    set up {}
    set down {}
    if {$gate eq "-"} {
        lappend down [list $first $stripe [lindex $stripes 0]]
    } else {
        for {set k 0} {$k < $nf} {incr k} {
            lappend up [list [expr {$first + ($k + 0.5) * $finger}] [expr {$gate_top - 0.23}] $gate]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            lappend down [list [expr {$first + $k * $finger}] $stripe [lindex $stripes $k]]
        }
    }
    set lift [expr {$nmos ? 0.155 : 0.18}]   ;# cell origin above the diffusion centre
    dict create width $width origin [list [expr {$x + $width / 2.0}] [expr {$y - $w / 2.0 + $lift}]] \
        top $gate_top bottom [expr {$y - $w}] up $up down $down first $first last $last
}

# ROWS
# Every net of a row gets a met2 track above the row (gates, top ends) or below it (stripes,
# bottom ends). A net LETTER:n stays in the row on the shared track LETTER; the others run out
# to their bus columns.
proc row {x top spacing exit elements} {
    global pitch gap
    set lefts {}
    set up {}
    set down {}
    set high -1e9
    set low 1e9
    set cursor $x
    foreach element $elements {
        set geometry [shape $element $cursor 0.0]
        lappend lefts $cursor
        lappend up {*}[dict get $geometry up]
        lappend down {*}[dict get $geometry down]
        set high [expr {max($high, [dict get $geometry top])}]
        set low [expr {min($low, [dict get $geometry bottom])}]
        set cursor [expr {$cursor + [dict get $geometry width] + $spacing}]
    }
    set above [keys $up]
    set below [keys $down]
    set y [expr {$top - $high - ([llength $above] ? $gap + ([llength $above] - 1) * $pitch + 0.35 : 0.3)}]

    # devices
    foreach element $elements left $lefts {
        set geometry [shape $element $left $y]
        lassign [dict get $geometry origin] origin_x origin_y
        if {[lindex $element 0] eq "r"} {
            place [unit r {*}[lrange $element 2 3]] [lindex $element 1] $origin_x $origin_y
            continue
        }
        if {[lindex $element 0] eq "q"} {
            place [unit q] [lindex $element 1] $origin_x $origin_y
            lassign [dict get $geometry contact] contact_x contact_y
            square mcon $contact_x $contact_y 0.085

            # The cell brings its base and collector rings out on li only. A strip of li ties
            # the base ring to the collector ring, so the base leaves through the collector's contact.
            rect li [expr {$contact_x - 0.25}] $contact_y [expr {$contact_x + 0.25}] [expr {$contact_y + 0.62}]
            continue
        }
        lassign $element kind name w l nf gate
        place [unit $kind $w $l $nf] $name $origin_x $origin_y
        if {$gate eq "-"} {
            rect m1 [expr {[dict get $geometry first] - 0.115}] [expr {$y - min(0.3, $w / 2.0)}] \
                [expr {[dict get $geometry last] + 0.115}] [dict get $geometry top]
        }
    }

    # stubs and vias
    set levels {}
    set index 0
    foreach key $above {
        dict set levels up:$key [expr {$y + $high + $gap + $index * $pitch}]
        incr index
    }
    set index 0
    foreach key $below {
        dict set levels down:$key [expr {$y + $low - $gap - $index * $pitch}]
        incr index
    }
    set runs {}
    foreach side {up down} stubs [list $up $down] {
        foreach stub $stubs {
            lassign $stub stub_x from net
            set from [expr {$from + $y}]
            set level [dict get $levels $side:[lindex [split $net :] 0]]
            if {$side eq "up"} {
                rect m1 [expr {$stub_x - 0.13}] $from [expr {$stub_x + 0.13}] [expr {$level + 0.2}]
            } else {
                rect m1 [expr {$stub_x - 0.13}] [expr {$level - 0.2}] [expr {$stub_x + 0.13}] $from
            }
            via1 $stub_x $level
            dict lappend runs [list $net $level] $stub_x
        }
    }

    # tracks
    dict for {run xs} $runs {
        lassign $run net level
        set left [expr {[tcl::mathfunc::min {*}$xs] - 0.35}]
        set right [expr {[tcl::mathfunc::max {*}$xs] + 0.35}]
        if {[string first : $net] < 0} {
            set bus [column $net]
            if {$exit eq "right"} {
                set right [expr {$bus + 0.35}]
                via2 $bus $level
            } else {
                hop [expr {$::block_x - 2.2}] $bus $level
                set left [expr {$::block_x - 2.55}]
            }
            lappend ::taps($net) $level
            lappend ::crossings [list $net $level]
        }
        rect m2 $left [expr {$level - 0.15}] $right [expr {$level + 0.15}]
    }

    set ::row_right [expr {max($::row_right, $cursor - $spacing)}]
    set ::block_exit $exit
    expr {$y + $low - ([llength $below] ? $gap + ([llength $below] - 1) * $pitch + 0.35 : 0.3)}
}

proc block_end {bottom kind} {
    set x1 [expr {$::block_x - 1.4}]
    set x2 [expr {$::row_right + 1.4}]
    set y1 [expr {$bottom - 1.0}]
    set y2 [expr {$::block_top + 1.0}]
    if {$kind eq "p"} {
        ring $x1 $y1 $x2 $y2 nsd nsc
        rect nwell [expr {$x1 - 0.4}] [expr {$y1 - 0.4}] [expr {$x2 + 0.4}] [expr {$y2 + 0.4}]
        set supply VDD
    } else {
        ring $x1 $y1 $x2 $y2 psd psc
        set supply VSS
    }
    lassign [expr {$kind eq "p" ? {nsd nsc} : {psd psc}}] tap contact
    foreach level $::strips {
        rect $tap $x1 [expr {$level - 0.3}] $x2 [expr {$level + 0.3}]
        rect $contact [expr {$x1 + 0.7}] [expr {$level - 0.085}] [expr {$x2 - 0.7}] [expr {$level + 0.085}]
        rect li [expr {$x1 + 0.135}] [expr {$level - 0.165}] [expr {$x2 - 0.135}] [expr {$level + 0.165}]
    }
    foreach crossing $::crossings {
        lassign $crossing net level
        if {$net eq $supply} { via1 [expr {$::block_exit eq "right" ? $x2 - 0.3 : $x1 + 0.3}] $level }
    }
    if {$x2 > $::bus_x - 1.0 && $::block_exit eq "right"} { error "block reaches into the bus at x = $x2" }
    set ::block_box [list $x1 $y1 $x2 $y2]
    expr {$y1 - ($kind eq "p" ? 3.0 : 2.5)}
}

# Tracks from a block right of the bus cross the other blocks' met2 tracks on met4.
proc hop {x bus level} {
    via2 $x $level
    rect m3 [expr {$x - 0.3}] [expr {$level - 0.25}] [expr {$x + 0.3}] [expr {$level + 0.25}]
    via3 $x $level
    rect m4 [expr {$bus - 0.3}] [expr {$level - 0.2}] [expr {$x + 0.3}] [expr {$level + 0.2}]
    via3 $bus $level
}
