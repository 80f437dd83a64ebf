namespace eval flow {}

proc flow::read_report {path} {
    if {![file isfile $path]} { error "missing report $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Value of one variable from the flow's print-NAME target.
proc flow::printed_value {text name} {
    set found [regexp -all -inline -line "^$name: (.*)$" $text]
    if {[llength $found] != 2} { error "expected one '$name:' line from make, found [expr {[llength $found] / 2}]" }
    set value [string trim [lindex $found 1]]
    if {$value eq ""} { error "$name is empty in the flow's configuration" }
    return $value
}

# DETAILED ROUTE
# The router writes its DRC report only with violations in it, so an empty report is taken as
# zero only when the route log's last count agrees.
proc flow::route_report_violations {text} {
    set count 0
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr count
        } elseif {![regexp {^\s+(srcs:|bbox = |comment:|congestion information:)} $line]} {
            error "unparsed line in the route DRC report: $line"
        }
    }
    return $count
}

proc flow::route_log_violations {text} {
    set counts [regexp -all -inline {\[INFO DRT-0199\]\s+Number of violations = (\d+)\.} $text]
    if {![llength $counts]} { error "the route log holds no final violation count (DRT-0199)" }
    return [lindex $counts end]
}

proc flow::antenna_violations {text} {
    set nets [regexp -all -inline {\[INFO ANT-0002\] Found (\d+) net violations\.} $text]
    set pins [regexp -all -inline {\[INFO ANT-0001\] Found (\d+) pin violations\.} $text]
    if {![llength $nets] || ![llength $pins]} { error "the route log holds no antenna check (ANT-0001, ANT-0002)" }
    set netCount [lindex $nets end]
    set pinCount [lindex $pins end]
    if {($netCount == 0) != ($pinCount == 0)} {
        error "antenna check disagrees with itself: $netCount nets and $pinCount pins"
    }
    return $netCount
}

# KLAYOUT DRC
proc flow::klayout_violations {text} {
    if {![regexp {^\s*<\?xml[^>]*>\s*<report-database>} $text] || ![regexp {</report-database>\s*$} $text]} {
        error "the KLayout DRC database is not complete"
    }
    if {[regexp {<items/>} $text]} { return 0 }
    set lists [regexp -all -inline {<items>(.*?)</items>} $text]
    if {[llength $lists] != 2} { error "the KLayout DRC database has no single item list" }
    set items [lindex $lists 1]
    set bodies [regexp -all -inline {<item>(.*?)</item>} $items]
    if {[regexp -all {<item>} $items] != [llength $bodies] / 2} {
        error "the KLayout DRC database has an unclosed item"
    }
    set count 0
    foreach {whole body} $bodies {
        if {[regexp {<multiplicity>([^<]*)</multiplicity>} $body -> multiplicity]} {
            if {![string is digit -strict $multiplicity]} { error "unparsed multiplicity: $multiplicity" }
            incr count $multiplicity
        } else {
            incr count
        }
    }
    return $count
}

# TIMING
proc flow::worst_slack {text side} {
    if {$side ni {max min}} { error "side must be max or min, not $side" }
    set found [regexp -all -inline -line "^worst slack $side (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "expected one 'worst slack $side' line, found [expr {[llength $found] / 2}]"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        error "worst $side slack is not a number: $value"
    }
    return $value
}

# Returns {unannotated PINS partial PINS} from report_parasitic_annotation -report_unannotated.
proc flow::unannotated_drivers {text} {
    set lists {unannotated {} partial {}}
    set counts {}
    set current ""
    foreach line [split $text \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^Found (\d+) unannotated drivers\.$} $line -> count]} {
            set current unannotated
            dict set counts unannotated $count
        } elseif {[regexp {^Found (\d+) partially unannotated drivers\.$} $line -> count]} {
            set current partial
            dict set counts partial $count
        } elseif {$current ne "" && [regexp {^\s+(\S+)$} $line -> pin]} {
            dict lappend lists $current $pin
        } else {
            error "unparsed line in the annotation report: $line"
        }
    }
    foreach kind {unannotated partial} {
        if {![dict exists $counts $kind]} { error "the annotation report has no $kind count" }
        if {[dict get $counts $kind] != [llength [dict get $lists $kind]]} {
            error "the annotation report counts [dict get $counts $kind] $kind drivers and lists [llength [dict get $lists $kind]]"
        }
    }
    return $lists
}

# DERATE
proc flow::present {names flags} {
    set found {}
    foreach name $names {
        if {"-$name" in $flags} { lappend found $name }
    }
    return $found
}

# The least derate, in percent, among the global delay derates in SDC as write_sdc prints it.
# Every early and late, cell and net, clock and data, rise and fall delay must be derated.
proc flow::applied_derate_pct {text} {
    set covered {}
    set least ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp {^set_timing_derate\M} $line]} continue
        if {![regexp {^set_timing_derate((?:\s+-[a-z_]+)+)\s+([0-9.eE+-]+)(.*)$} $line -> flags value objects]} {
            error "unparsed derate line: $line"
        }
        if {![string is double -strict $value]} { error "derate is not a number: $line" }
        set flags [string trim $flags]
        set sides [present {early late} $flags]
        if {[llength $sides] != 1} { error "derate line names neither or both of -early and -late: $line" }
        set side [lindex $sides 0]
        foreach flag $flags {
            if {$flag ni {-early -late -rise -fall -clock -data -cell_delay -net_delay -cell_check}} {
                error "unknown derate option $flag: $line"
            }
        }

        set types [present {cell_delay net_delay} $flags]
        if {"-cell_check" in $flags} {
            if {[llength $types]} { error "derate line mixes checks and delays: $line" }
            continue
        }
        if {![llength $types]} { set types {cell_delay net_delay} }
        set paths [present {clock data} $flags]
        if {![llength $paths]} { set paths {clock data} }
        set edges [present {rise fall} $flags]
        if {![llength $edges]} { set edges {rise fall} }

        set percent [expr {$side eq "early" ? (1.0 - $value) * 100.0 : ($value - 1.0) * 100.0}]
        if {$least eq "" || $percent < $least} { set least $percent }
        if {[string trim $objects] ne ""} continue
        foreach type $types {
            foreach path $paths {
                foreach edge $edges { dict set covered "$side $type $path $edge" 1 }
            }
        }
    }
    foreach side {early late} {
        foreach type {cell_delay net_delay} {
            foreach path {clock data} {
                foreach edge {rise fall} {
                    if {![dict exists $covered "$side $type $path $edge"]} {
                        error "no $side derate on $type of $path paths ($edge)"
                    }
                }
            }
        }
    }
    return $least
}
