package require csv
package require json
package require sha256

source [file join [file dirname [info script]] measure.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable drawn {dt_core dt_mixer dt_integ dt_sa}

    # Blocks that each bench simulates; model and logic benches name what they run instead, and a
    # bench whose figures come from different runs gives them by figure, first match first.
    variable benches {
        vga_dc     {blocks {dt_core dt_mixer dt_integ}}
        vga_dc4    {blocks {dt_core dt_mixer dt_integ}}
        vga_ac     {blocks {dt_core dt_mixer dt_integ}}
        channel    {blocks {dt_core dt_mixer dt_integ dt_sa}}
        power      {blocks {dt_core dt_mixer dt_integ dt_sa}}
        loop       {blocks {dt_core dt_mixer dt_integ}}
        startup    {blocks {dt_core dt_integ}}
        sa         {blocks {dt_sa}}
        drift      {blocks {dt_core dt_mixer dt_integ dt_sa}}
        bias_temp  {blocks {dt_core}}
        sa_offset  {blocks {dt_sa}}
        offset     {blocks {dt_core dt_mixer dt_integ dt_sa}}
        nosig      {blocks {dt_core dt_mixer dt_integ dt_sa}}
        noise      {blocks {dt_core dt_mixer dt_integ dt_sa}}
        core       {blocks {dt_core}}
        trim       {model "model"}
        agree      {model "model, and dt_core, dt_mixer, dt_integ and dt_sa extracted"}
        mc         {figures {
                        offset_* {blocks {dt_sa}}
                        vos_mv   {blocks {dt_core dt_mixer dt_integ dt_sa}}
                        *        {model "model, with the offsets of the same seed's block runs"}
                    }}
        logic      {own "dt_trim RTL in Icarus"}
        flow       {own "dt_trim through the OpenROAD flow"}
    }

    # Ports of dt_ana: direction, level and use
    variable ports {
        VDD     {supply "1.62 to 1.98 V" "channel supply"}
        VSS     {supply "0 V" "ground, the one substrate tap"}
        inp     {input "vcmi, 1.1 to 1.2 V" "sensor electrode, reset to vcmi in chip 129"}
        inn     {input "vcmi, 1.1 to 1.2 V" "sensor electrode, reset to vcmi in chip 129"}
        code3   {input "CMOS" "VGA gain code, most significant bit"}
        code2   {input "CMOS" "VGA gain code"}
        code1   {input "CMOS" "VGA gain code"}
        code0   {input "CMOS" "VGA gain code, least significant bit"}
        pn      {input "CMOS" "mixer code in chips 0 to 127, low in chips 128 and 129"}
        pnb     {input "CMOS" "complement of pn in chips 0 to 127, low in chips 128 and 129"}
        rst     {input "CMOS" "integrator and VGA input reset, high in chip 129"}
        clk_cmp {input "CMOS" "comparator clock, high from 20 to 120 ns into chip 128"}
        refa_p  {input "around vcmo" "reference of comparator a, upper threshold"}
        refa_n  {input "around vcmo" "reference of comparator a, upper threshold"}
        refb_p  {input "around vcmo" "reference of comparator b, lower threshold"}
        refb_n  {input "around vcmo" "reference of comparator b, lower threshold"}
        outp    {output "vcmo +-0.35 V" "integrator output"}
        outn    {output "vcmo +-0.35 V" "integrator output"}
        cmp_a   {output "CMOS" "latch of comparator a, high when outp - outn > refa_p - refa_n"}
        cmp_b   {output "CMOS" "latch of comparator b, high when outp - outn > refb_p - refb_n"}
        vcmo    {output "about 0.9 V" "integrator output common mode, for the references"}
    }
}

# Tcl takes nan and inf for numbers, which no figure may be.
proc datasheet::finite {value} {
    return [dt::is_number $value]
}

# REPORT
proc datasheet::read_report {path} {
    if {![file readable $path]} {
        error "no report $path: run the whole signoff run first"
    }
    if {[catch {json::json2dict [dt::read_text $path report]} report]} {
        error "report $path is not JSON: $report"
    }
    if {[catch {dict get $report checks spec items} items]} {
        error "report $path has no spec section"
    }
    foreach key {name verdict} {
        if {![dict exists $report $key]} {
            error "report $path has no $key"
        }
    }
    foreach item $items {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                error "report $path: a spec item has no $key"
            }
        }
    }
    return $report
}

proc datasheet::file_time {path} {
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M UTC" -timezone :UTC]
}

# The report carries no date, so a run is named by its configuration and the report's file time.
proc datasheet::run_label {folder} {
    set path [file join $folder report.json]
    if {![file exists $path]} {
        return "design run in $folder, [datasheet::file_time $folder]"
    }
    set report [datasheet::read_report $path]
    return "whole run of [dict get $report name], report of [datasheet::file_time $path]"
}

# Inputs of the run that changed after it started. signoff hashes them when it writes the report,
# so a file edited during the run keeps its hash and is caught by its time instead.
proc datasheet::changed_inputs {report root start} {
    set changed {}
    if {![dict exists $report inputs]} {
        return $changed
    }
    dict for {path hash} [dict get $report inputs] {
        set file [file join $root $path]
        if {![file exists $file] || [file mtime $file] > $start || [sha2::sha256 -hex -filename $file] ne $hash} {
            lappend changed [file normalize $file]
        }
    }
    set prefix [string length [file normalize $root]/]
    return [lsort -unique [lmap file $changed {string range $file $prefix end}]]
}

# VALUES
# spec/values.csv of the same run: row, where, value, unit, netlist.
proc datasheet::read_values {path} {
    set lines [split [string trim [dt::read_text $path "values file"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values {}
    set lineNumber 1
    foreach line [lrange $lines 1 end] {
        incr lineNumber
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path:$lineNumber: expected five fields, got '$line'"
        }
        lassign $fields row where value unit netlist
        if {![datasheet::finite $value]} {
            error "$path:$lineNumber: value '$value' of $row is not a number"
        }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# Margin of a value to a limit as the report words it; negative when the limit is missed.
proc datasheet::margin {value limit} {
    if {![datasheet::finite $value]} {
        error "value '$value' is not a number"
    }
    set low -Inf
    set high Inf
    if {![regexp {^at least (\S+), at most (\S+)$} $limit -> low high]
            && ![regexp {^at least (\S+)$} $limit -> low]
            && ![regexp {^at most (\S+)$} $limit -> high]} {
        error "limit '$limit' is neither 'at least', 'at most' nor both"
    }
    if {![string is double -strict $low] || ![string is double -strict $high]} {
        error "limit '$limit' is not a number"
    }
    return [expr {min($value - $low, $high - $value)}]
}

# The worst of a row's values, the one with the least margin; the first of equals.
proc datasheet::worst {values limit} {
    if {![llength $values]} {
        error "no values to pick a worst from"
    }
    set worst [lindex $values 0]
    set least [datasheet::margin $worst $limit]
    foreach value [lrange $values 1 end] {
        set margin [datasheet::margin $value $limit]
        if {$margin < $least} {
            set worst $value
            set least $margin
        }
    }
    return $worst
}

# PENDING
proc datasheet::read_pending {path} {
    set rows {}
    set lineNumber 0
    foreach line [split [dt::read_text $path "pending list"] \n] {
        incr lineNumber
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(.+)$} $line -> key reason]} {
            error "$path:$lineNumber: no reason after '$line'"
        }
        lappend rows $key $reason
    }
    return $rows
}

# The reason that pending gives a row of a configuration, or "" when it has none.
proc datasheet::pending_reason {pending config row} {
    foreach {key reason} $pending {
        if {[string match $key "$config:spec:$row"]} {
            return $reason
        }
    }
    return ""
}

# NETLISTS AND DECKS
proc datasheet::subckt_ports {path cell} {
    set text [string map {"\n+" " "} [dt::read_text $path netlist]]
    if {![regexp -line "^\\.subckt\\s+$cell\\s+(.*)$" $text -> ports]} {
        error "$path defines no subcircuit $cell"
    }
    return [regexp -all -inline {\S+} $ports]
}

# Transistor corner, supply, temperature, resistor and capacitor corner, and the sensor drivers'
# supply where the configuration sets one, of a run deck.
proc datasheet::deck_conditions {path} {
    set text [dt::read_text $path "run deck"]
    if {![regexp -line {^\* run at (\w+), (\S+) V, (\S+) C} $text -> process vdd temp]} {
        error "$path: no '* run at PROCESS, VDD V, TEMP C' line"
    }
    if {![regexp -line {combined/rescap/res_(\w+)__cap_(\w+)\.spice} $text -> res cap]} {
        error "$path: no resistor and capacitor corner"
    }
    set vdrv ""
    regexp -line {^\.param vdrv=(\S+)} $text -> vdrv
    foreach value [list $vdd $temp {*}$vdrv] {
        if {![string is double -strict $value]} {
            error "$path: '$value' is not a number"
        }
    }
    return [dict create process $process vdd $vdd temp $temp res $res cap $cap vdrv $vdrv]
}

# SOURCES
proc datasheet::source {bench {figure ""}} {
    variable benches
    variable drawn
    if {![dict exists $benches $bench]} {
        error "bench $bench has no entry in the datasheet's source table"
    }
    lassign [dict get $benches $bench] kind what
    if {$kind eq "figures"} {
        if {$figure eq ""} {
            error "bench $bench gives its source by figure, and no figure was named"
        }
        foreach {pattern entry} $what {
            if {[string match $pattern $figure]} {
                lassign $entry kind what
                break
            }
        }
    }
    if {$kind ne "blocks"} {
        return $what
    }
    set extracted {}
    set schematic {}
    foreach block $what {
        if {$block in $drawn} {
            lappend extracted $block
        } else {
            lappend schematic $block
        }
    }
    set parts {}
    if {[llength $extracted]} { lappend parts "[datasheet::words $extracted] extracted" }
    if {[llength $schematic]} { lappend parts "[datasheet::words $schematic] schematic" }
    return [join $parts ", "]
}

proc datasheet::words {names} {
    if {[llength $names] < 2} {
        return [lindex $names 0]
    }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# BENCH LOGS
# The figures that a bench printed as "name = value" in one run's log.
proc datasheet::log_figures {path names} {
    set text [dt::read_text $path "bench log"]
    set figures {}
    foreach name $names {
        if {[catch {dt::log_value $text $name} value]} {
            error "$path: $value"
        }
        if {![datasheet::finite $value]} {
            error "$path: $name = '$value' is not a number"
        }
        dict set figures $name $value
    }
    return $figures
}

# CONFIGURATION ROWS
# The configuration's text as the run read it: the work tree's copy when it is older than the run's
# start, else the copy of the last commit before the run started. A copy edited since the run
# started is never used.
proc datasheet::config_text {path runStart root} {
    set file [file join $root $path]
    if {![file readable $file]} {
        error "no configuration $path"
    }
    if {[file mtime $file] <= $runStart} {
        return [list [dt::read_text $file configuration] "work tree"]
    }
    if {[catch {exec git -C $root log -1 --before=@$runStart --format=%H -- $path} commit] || $commit eq ""} {
        error "$path changed after the run started and has no commit from before it: rerun the whole signoff run"
    }
    return [list [exec git -C $root show $commit:$path] "commit [string range $commit 0 6], the last before the run"]
}

# Every [[spec]] row of a configuration and its includes (bench, figure, limits, unit, samples,
# statistic, stretch flag), its corners in order, and where each file was read.
proc datasheet::config_rows {path runStart root} {
    lassign [datasheet::config_text $path $runStart $root] text from
    set rows {}
    set corners {}
    set read {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        lassign [datasheet::config_rows $included $runStart $root] rows read corners
    }
    lappend read $path $from
    foreach block [lrange [split [string map {"[[" \x01} $text] \x01] 1 end] {
        if {[string match {corner]]*} $block]} {
            if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> corner]} {
                error "$path: a \[\[corner\]\] without a name"
            }
            lappend corners $corner
            continue
        }
        if {![string match {spec]]*} $block]} continue
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
                || ![regexp -line {^figure\s*=\s*"([^".]+)\.([^"]+)"} $block -> bench figure]} {
            error "$path: a \[\[spec\]\] row without a name or a BENCH.FIGURE"
        }
        set row [dict create bench $bench figure $figure unit "" statistic "" samples 0 min "" max ""]
        foreach key {unit statistic} {
            if {[regexp -line "^$key\\s*=\\s*\"(\[^\"\]*)\"" $block -> value]} {
                dict set row $key $value
            }
        }
        foreach key {samples min max} {
            if {[regexp -line "^$key\\s*=\\s*(\\S+)" $block -> value]} {
                if {![string is double -strict $value]} {
                    error "$path: row $name has $key = '$value', not a number"
                }
                dict set row $key $value
            }
        }
        dict set row stretch [regexp -line {^stretch\s*=\s*true} $block]
        dict set rows $name $row
    }
    return [list $rows $read $corners]
}

# RST
proc datasheet::list_table {header rows {widths {}}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {[llength $widths]} {
        append text "   :widths: [join $widths { }]\n"
    }
    append text \n
    foreach row [linsert $rows 0 $header] {
        set first 1
        foreach cell $row {
            append text [expr {$first ? "   * - " : "     - "}] $cell \n
            set first 0
        }
    }
    return "$text\n"
}

proc datasheet::heading {title {mark -}} {
    return "$title\n[string repeat $mark [string length $title]]\n\n"
}

proc datasheet::number {value} {
    if {![datasheet::finite $value]} {
        error "'$value' is not a number"
    }
    if {$value == 0} {
        return 0
    }
    return [format %.4g $value]
}

proc datasheet::figure {path caption {width 80%}} {
    return ".. figure:: [file tail $path]\n   :width: $width\n\n   $caption\n\n"
}

# The bounds of a limit as numbers, so that 0.40 and 0.4 compare equal.
proc datasheet::limit_numbers {limit} {
    set numbers {}
    foreach word [split [string map {, ""} $limit]] {
        if {[string is double -strict $word]} {
            lappend numbers [expr {double($word)}]
        } elseif {$word ni {at least most}} {
            error "limit '$limit' holds '$word'"
        }
    }
    return $numbers
}

# The limit as the table shows it, with its unit.
proc datasheet::limit_text {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
    if {$low ne "" && $high ne ""} {
        return "$low to $high$unit"
    }
    return "[datasheet::row_limit $row]$unit"
}

# The limit of a configuration row in the report's words.
proc datasheet::row_limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} {
        return "at least $low, at most $high"
    } elseif {$low ne ""} {
        return "at least $low"
    } elseif {$high ne ""} {
        return "at most $high"
    }
    error "a row with neither min nor max"
}

# ONE RUN
# The report's word on each row: its items for binding rows, its notes for stretch rows. The corners
# item of a block's report is the tool's own check, not a row.
proc datasheet::report_rows {report} {
    set rows {}
    foreach item [dict get $report checks spec items] {
        if {[dict get $item name] eq "corners"} continue
        dict set rows [dict get $item name] [dict create status [dict get $item status] text [dict get $item text]]
    }
    set notes [expr {[dict exists $report checks spec notes] ? [dict get $report checks spec notes] : {}}]
    foreach note $notes {
        if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> name status text]} {
            regsub { on the \w+$} $status "" status
            dict set rows $name [dict create status $status text $text]
        }
    }
    return $rows
}

# The conditions of a row's "at" as words: " temp=85 vdd=1.98" gives "85 C, 1.98 V".
proc datasheet::condition_words {conditions} {
    set words {}
    foreach condition $conditions {
        lassign [split $condition =] name value
        set units {temp C vdd V}
        if {![dict exists $units $name]} {
            error "unexpected condition '$condition' in the values file"
        }
        if {![datasheet::finite $value]} {
            error "condition '$condition' has no number"
        }
        lappend words "[datasheet::number $value] [dict get $units $name]"
    }
    return [join $words ", "]
}

# The cells of a row from its values: by corner, a sigma over seeds, or the worst over seeds. The
# worst over every corner or seed is returned too, to hold against the report's figure.
proc datasheet::row_cells {entries limit} {
    set corners {}
    set seeds {}
    set cells {}
    set values {}
    foreach entry $entries {
        lassign $entry where value
        if {[regexp {^(\w+), (\w+) of (\d+) samples$} $where -> corner statistic count]} {
            dict set cells $corner "[datasheet::number $value] ($statistic of $count seeds)"
            lappend values $value
        } elseif {[regexp {^(\w+) sample (\d+)$} $where -> corner sample]} {
            dict lappend seeds $corner $value
        } elseif {[regexp {^\w+$} $where]} {
            dict lappend corners $where [datasheet::number $value]
            lappend values $value
        } elseif {[regexp {^(\w+)((?: \w+=\S+)+)$} $where -> corner conditions]} {
            dict lappend corners $corner "[datasheet::number $value] ([datasheet::condition_words $conditions])"
            lappend values $value
        } else {
            error "unexpected place '$where' in the values file"
        }
    }
    dict for {corner list} $seeds {
        set worst [datasheet::worst $list $limit]
        dict set cells $corner "[datasheet::number $worst] (worst of [llength $list] seeds)"
        lappend values $worst
    }
    dict for {corner list} $corners {
        dict set cells $corner [join $list ", "]
    }
    set worst [expr {[llength $values] ? [datasheet::worst $values $limit] : ""}]
    return [list $cells $worst]
}

# Everything the datasheet takes from one whole run of a configuration.
proc datasheet::read_run {folder pending root} {
    set report [datasheet::read_report [file join $folder report.json]]
    set name [dict get $report name]
    set marker [file join $folder .signoff]
    if {![file exists $marker]} {
        error "$folder has no .signoff marker, so the run's start is unknown"
    }
    set start [file mtime $marker]
    lassign [datasheet::config_rows signoff/$name.toml $start $root] rows read corners
    if {![llength $corners]} {
        error "signoff/$name.toml and its includes name no corner"
    }
    set values [datasheet::read_values [file join $folder spec values.csv]]
    set reported [datasheet::report_rows $report]

    # every bench that ran and every row needs a source
    variable benches
    foreach bench [glob -nocomplain -tails -type d -directory [file join $folder spec] *] {
        if {![dict exists $benches $bench]} {
            error "bench $bench has no entry in the datasheet's source table"
        }
    }

    set table {}
    dict for {row definition} $rows {
        if {![dict exists $reported $row]} {
            error "row $row of signoff/$name.toml is not in [file join $folder report.json]"
        }
        set status [dict get $reported $row status]
        set text [dict get $reported $row text]
        set limit [datasheet::row_limit $definition]
        if {[regexp {\(([^)]+)\)} $text -> words] && [datasheet::limit_numbers $words] ne [datasheet::limit_numbers $limit]} {
            error "row $row: the report gives the limit '$words', the configuration '$limit'"
        }
        set figure [expr {[dict exists $report figures spec.$row] ? [dict get $report figures spec.$row] : ""}]
        set entries [expr {[dict exists $values $row] ? [dict get $values $row] : {}}]
        lassign [datasheet::row_cells $entries $limit] cells worst
        if {$worst ne "" && ($figure eq "" || abs($worst - $figure) > 1e-6 * max(1.0, abs($figure)))} {
            error "row $row: the worst of spec/values.csv is $worst, the report's figure '$figure', so the values file is not this run's"
        }
        if {$worst eq "" && $figure ne ""} {
            error "row $row: the report has a figure, but spec/values.csv has no value"
        }
        dict set table $row [dict create definition $definition limit $limit cells $cells figure $figure \
            status $status text $text reason [datasheet::pending_reason $pending $name $row] \
            source [datasheet::source [dict get $definition bench] [dict get $definition figure]]]
    }
    dict for {row word} $reported {
        if {![dict exists $rows $row]} {
            error "row $row of [file join $folder report.json] is not in signoff/$name.toml as the run read it"
        }
    }

    # the conditions of each corner, as the decks of the run set them
    set conditions {}
    foreach corner $corners {
        set decks [lsort [glob -nocomplain -directory [file join $folder spec] */$corner/run.sp]]
        if {![llength $decks]} {
            error "no run deck at corner $corner in $folder"
        }
        dict set conditions $corner [datasheet::deck_conditions [lindex $decks 0]]
    }

    return [dict create folder $folder name $name report $report corners $corners table $table \
        conditions $conditions read $read start $start \
        time [datasheet::file_time [file join $folder report.json]] \
        changed [datasheet::changed_inputs $report $root $start]]
}

# The status of a row as the datasheet prints it.
proc datasheet::row_status {entry} {
    set status [dict get $entry status]
    set reason [dict get $entry reason]
    if {[dict get $entry definition stretch]} {
        return "stretch, $status"
    }
    if {$status eq "pass"} {
        return pass
    }
    if {$reason ne ""} {
        return "pending: $reason"
    }
    return "$status: [dict get $entry text]"
}

# The cell of a row at a corner: blank where the row is not held, "not run" when it has no value.
proc datasheet::row_cell {entry corner} {
    set cells [dict get $entry cells]
    if {![dict size $cells]} {
        return [expr {$corner eq "tt" ? "not run" : ""}]
    }
    if {![dict exists $cells $corner]} {
        return ""
    }
    return [dict get $cells $corner]
}

# NOISE
variable datasheet::noiseFigures {out_noise_rms_uv out_noise_vga_uv out_noise_after_uv out_noise_static_uv
    vga_noise_nv_rthz vga_in_noise_nv_rthz vga_noise_10k_nv_rthz resistor_noise_ratio}

# The noise bench's figures at every corner of the run, or "" when the run had no noise bench.
proc datasheet::noise {run} {
    variable noiseFigures
    set folder [file join [dict get $run folder] spec noise]
    if {![file isdirectory $folder]} {
        return ""
    }
    set figures {}
    foreach corner [dict get $run corners] {
        dict set figures $corner [datasheet::log_figures [file join $folder $corner run.log] $noiseFigures]
    }
    return $figures
}

# SECTIONS
proc datasheet::runs_section {runs root} {
    set text [datasheet::heading Runs]
    append text "Every figure below comes from the last whole ``signoff run`` of each configuration, "
    append text "read from its report and its run folders by ``make datasheet``. "
    append text "The report carries no date, so a run is named by its configuration and the time of its report.\n\n"
    set rows {}
    foreach run $runs {
        set version [expr {[dict exists $run report version] ? [dict get $run report version] : "unknown"}]
        lappend rows [list [dict get $run name] "``signoff/[dict get $run name].toml``" \
            "``[dict get $run folder]/report.json``" [dict get $run time] \
            "SIGNOFF [dict get $run report verdict]" $version]
    }
    append text [datasheet::list_table {Run Configuration Report {Report written} Verdict signoff} $rows]
    foreach run $runs {
        set read {}
        foreach {path from} [dict get $run read] {
            lappend read "``$path`` ($from)"
        }
        append text "The rows of run [dict get $run name] are read from [join $read { and }]. "
        set changed [dict get $run changed]
        if {[llength $changed]} {
            append text "These inputs changed after the run started, so their copies in the work tree may "
            append text "differ from what the run used: [join [lmap path $changed {string cat ``$path``}] {, }].\n\n"
        } else {
            append text "No input of the run has changed since it started.\n\n"
        }
    }
    return $text
}

proc datasheet::pins_section {root} {
    variable ports
    set text [datasheet::heading Pins]
    append text "The pins are the ports of dt_ana, the channel (``spice/dt_ana.spice``). "
    append text "Every digital input is driven by a kit standard cell in the testbenches.\n\n"
    set rows {}
    foreach port [datasheet::subckt_ports [file join $root spice dt_ana.spice] dt_ana] {
        if {![dict exists $ports $port]} {
            error "port $port of dt_ana has no entry in the datasheet's pin table"
        }
        lassign [dict get $ports $port] direction level use
        lappend rows [list $port $direction $level $use]
    }
    append text [datasheet::list_table {Pin Direction Level Description} $rows {12 10 20 58}]
    return $text
}

proc datasheet::conditions_section {run} {
    set text [datasheet::heading "Operating conditions"]
    append text "The rows hold from 1.62 to 1.98 V and from -20 to 85 C. "
    append text "They are judged at the four corners below, as set in the run's decks. "
    append text "The gain at code 0, which is highest at the top supply and the hot end, is also held at 1.98 V and 85 C "
    append text "with the transistors and passives of tt, ss_hot and ff_cold (row ``vga_gain_lowest_hot_top_supply``). "
    append text "The sensor drivers of the testbenches have their own supply (vdrv), so the step is the same at every corner.\n\n"
    set rows {}
    foreach corner [dict get $run corners] {
        set condition [dict get $run conditions $corner]
        lappend rows [list $corner [dict get $condition process] "[dict get $condition vdd] V" \
            "[dict get $condition temp] C" "[dict get $condition res], [dict get $condition cap]" \
            [expr {[dict get $condition vdrv] eq "" ? "" : "[dict get $condition vdrv] V"}]]
    }
    append text [datasheet::list_table {Corner Transistors Supply Temperature {Resistors, capacitors} vdrv} $rows]
    return $text
}

proc datasheet::results_section {runs} {
    set corners [dict get [lindex $runs 0] corners]
    set text [datasheet::heading Results]
    append text "Each row is held at every corner it names, and a blank cell is a corner at which it is not held. "
    append text "Mismatch rows give their statistic over the seeds at tt. "
    append text "The source says what was simulated: every block of a transistor bench is its extracted layout (capacitance only), "
    append text "and so are the benches' kit cells, with estimated wire loads on the nets between the blocks until the macro is drawn, "
    append text "and the model is the real-number model with its parameters from block runs at the same corner. "
    append text "A pending row is not met or not built yet and stands in ``signoff/pending`` with the reason given.\n\n"
    set header [concat Row Limit $corners Status Source Run]
    set rows {}
    foreach run $runs {
        dict for {row entry} [dict get $run table] {
            set cells [list "``$row``" [datasheet::limit_text [dict get $entry definition]]]
            foreach corner $corners {
                lappend cells [datasheet::row_cell $entry $corner]
            }
            lappend cells [datasheet::row_status $entry] [dict get $entry source] [dict get $run name]
            lappend rows $cells
        }
    }
    append text [datasheet::list_table $header $rows]
    return $text
}

proc datasheet::intro_section {} {
    set text "dawn-trim is a capacitive-sensor read channel for a wearable health-patch SoC, a hard macro on "
    append text "SKY130 at 1.8 V. The sensor is excited with a 128-chip code at 5 MHz and its step of 10 to 40 mV "
    append text "(differential) is read by correlation. A multi-tanh VGA, whose gain runs over 16 codes from at "
    append text "most 0.4 to at least 1.9, amplifies the step, a passive double-balanced quad multiplies it by the "
    append text "same code, and a resettable "
    append text "active-RC integrator sums one symbol. Only the matching code survives the integration, so offsets "
    append text "ahead of the mixer and the codes of other channels cancel. Two StrongARM comparators read the "
    append text "integrator output. The trim search sets the VGA code once at production test, so that a symbol "
    append text "ends near 0.4 V whatever the spread of the sensor and its cable.\n\n"
    append text "The VGA is a triplet of differential pairs sized n:1, 1:1 and 1:n with tails m:2:m into resistor "
    append text "loads. A 4-bit binary-weighted current sink on an always-on base sets the tails, and a beta-multiplier "
    append text "with a start-up circuit biases it, so that the gain tracks resistor ratios. The integrator is built "
    append text "on cap_mim_m3_1 with resistive-sense common-mode feedback.\n\n"
    set rows {
        {dt_core "bias, current sink and VGA" "drawn in Magic, extracted (capacitance only)"}
        {dt_mixer "transmission-gate quad" "drawn in Magic, extracted (capacitance only)"}
        {dt_integ "active-RC integrator with CMFB" "drawn in Magic, extracted (capacitance only)"}
        {dt_sa "StrongARM comparator with SR latch (two)" "drawn in Magic, extracted (capacitance only)"}
        {dt_trim "trim search, SystemVerilog" "RTL"}
    }
    append text [datasheet::list_table {Block Function View} $rows {15 45 40}]
    foreach cell {dt_core dt_integ dt_mixer dt_sa} {
        append text [datasheet::figure ${cell}_layout.png "$cell as drawn by ``layout/$cell.tcl``, pictured by ``make layout-png``." 50%]
    }
    return $text
}

proc datasheet::frame_section {} {
    set text [datasheet::heading "Frame timing"]
    append text "A chip is 200 ns and a frame is 130 chips (26.0 us). Every frame signal comes from outside the "
    append text "macro. The code changes only at the start of chip 129, for a new search as for every symbol.\n\n"
    set rows {
        {"0 to 127" "code, complement" low low "integrate, sensor driven by its code"}
        {128 "both low" low "high from 20 to 120 ns" "integrator holds, both comparators decide and their latches hold the result, dt_trim samples the latches at the chip's end"}
        {129 "both low" high low "integrator and VGA inputs reset, a new code settles"}
    }
    append text [datasheet::list_table {Chips {pn, pnb} rst clk_cmp Operation} $rows {12 16 8 16 48}]
    append text "The sensor drive holds its level through chips 128 and 129. After the reset the VGA input is "
    append text "(V_step/2)(c(t) - c_reset), and the balanced code removes the c_reset term, so the correlated "
    append text "amplitude is V_step/2.\n\n"
    append text "The main code is the M-sequence of x^7 + x^3 + 1 and the partner code that of "
    append text "x^7 + x^3 + x^2 + x + 1, both in Fibonacci form seeded with all ones, output from stage 7, with "
    append text "chip 127 appended as logic 0. Each then holds 64 ones and 64 zeros. Their aligned cross-correlation "
    append text "is +16, so the wrong code gives 16/128 = 0.125 of the wanted output.\n\n"
    return $text
}

proc datasheet::trim_section {} {
    set text [datasheet::heading Trim]
    append text "dt_trim runs on the 5 MHz chip clock and reads the two comparator latches once a frame, on the "
    append text "clock edge that ends chip 128. A rising trim_start is held until that edge, where the code is set "
    append text "to 8, so that the search begins at the start of chip 129 and its first symbol is the next whole "
    append text "frame. The search has four SAR symbols against 0.4 V and one window symbol against 0.3 and 0.5 V. "
    append text "The code found becomes a pin and holds until the next search or reset.\n\n"
    set rows {
        {"SAR symbols 1 to 4" "0.4 V" "0.4 V" "out > 0.4 V" "not used"}
        {"window symbol 5" "0.5 V" "0.3 V" "out > 0.5 V" "out > 0.3 V"}
        {"normal operation" "+0.2 V" "-0.2 V" "out > +0.2 V" "out > -0.2 V"}
    }
    append text [datasheet::list_table {Phase {refa (diff)} {refb (diff)} {cmp_a high means} {cmp_b high means}} $rows]
    append text "Symbol i of the SAR tests bit 4 - i, and a high cmp_a clears it. After four symbols the code c is "
    append text "the largest with out(c) <= 0.4 V. The window symbol then keeps c inside 0.3 to 0.5 V, moves to "
    append text "c + 1 below 0.3 V and to c - 1 above 0.5 V, and clears trim_ok when it cannot move. The search "
    append text "settles inside 0.4 V +-25% when every adjacent gain ratio G(k+1)/G(k) is below 1.67, and with "
    append text "the ratio at most 1.30 (row ``vga_step_ratio``) the SAR's result alone stays above 0.3 V. "
    append text "The ports and the full symbol tables are in the dt_trim notes (sections Ports and Symbols).\n\n"
    return $text
}

proc datasheet::noise_section {run noise} {
    set text [datasheet::heading Noise]
    if {$noise eq ""} {
        append text "The noise bench was not part of run [dict get $run name], so this datasheet gives no noise figure.\n\n"
        return $text
    }
    append text "ngspice has no periodic noise analysis and its devices are silent in transient, so the output "
    append text "noise is an estimate from .noise, taken by the noise bench at code 15 (the highest gain) with the "
    append text "integrator running, pn held high and the comparators in precharge. The change of the differential "
    append text "output from reset to the end of one symbol (T = 128 chips = 25.6 us) weights the output density "
    append text "by 4 sin^2(pi f T). The VGA's share is weighted instead by the spectrum of the code that multiplies "
    append text "it, which removes its flicker noise, and the share that arises from the mixer on keeps the static "
    append text "weight. With the mixer held static throughout, the VGA's flicker noise stays in and gives the "
    append text "upper bound in the last column. Slower components than 1 Hz are not counted, and neither are the "
    append text "comparators' own noise nor the sampled noise of the resets. A lone high-resistance poly resistor "
    append text "of the kit is checked to give 4kTR in the same run, and the bench fails when it does not.\n\n"
    set rows {}
    foreach corner [dict get $run corners] {
        set figures [dict get $noise $corner]
        set cells [list $corner]
        foreach name {out_noise_rms_uv out_noise_vga_uv out_noise_after_uv vga_noise_nv_rthz vga_in_noise_nv_rthz resistor_noise_ratio out_noise_static_uv} {
            lappend cells [datasheet::number [dict get $figures $name]]
        }
        lappend rows $cells
    }
    append text [datasheet::list_table {Corner {Estimate (uV rms)} {VGA share, chopped (uV rms)} {Mixer on (uV rms)} {VGA out at 2.5 MHz (nV/rtHz)} {Input-referred (nV/rtHz)} {Poly R noise / 4kTR} {Static-mixer bound (uV rms)}} $rows]
    append text "Source: [datasheet::source noise], run [dict get $run name], bench logs ``spec/noise/CORNER/run.log``.\n\n"
    return $text
}

proc datasheet::limits_section {pending} {
    set text [datasheet::heading "Known limits"]
    append text "The open items of ``signoff/pending`` at the time of writing, each with its reason:\n\n"
    set rows {}
    foreach {key reason} $pending {
        lappend rows [list "``$key``" $reason]
    }
    if {![llength $rows]} {
        append text "``signoff/pending`` lists no open item.\n\n"
        return $text
    }
    append text [datasheet::list_table {Item Reason} $rows {35 65}]
    return $text
}

# PLOTS
# A plot is shown when make plots drew it after the run's report was written. When the run holds no
# data for it, the datasheet says so; when the data is there but the plot is missing or older, the
# plots must be drawn first.
proc datasheet::plot {run docFolder file bench data title caption} {
    set path [file join $docFolder $file]
    set report [file join [dict get $run folder] report.json]
    if {[file exists $path] && [file mtime $path] >= [file mtime $report]} {
        return [datasheet::figure $path "$caption Drawn by ``make plots`` from run [dict get $run name] ([dict get $run time]), source: [datasheet::source $bench]."]
    }
    set files [glob -nocomplain -directory [file join [dict get $run folder] spec $bench] */$data]
    if {[llength $files]} {
        error "$path is missing or older than [file join [dict get $run folder] report.json]: run make plots first"
    }
    return "The plot of $title is not drawn, because run [dict get $run name] holds no $data of the $bench bench.\n\n"
}

# MAIN
proc datasheet::main {mainFolder coreFolder outPath} {
    variable root
    set pending [datasheet::read_pending [file join $root signoff pending]]
    set main [datasheet::read_run $mainFolder $pending $root]
    set core [datasheet::read_run $coreFolder $pending $root]
    if {[dict get $main corners] ne [dict get $core corners]} {
        error "the runs have different corners: [dict get $main corners] and [dict get $core corners]"
    }
    set noise [datasheet::noise $main]
    set docFolder [file dirname $outPath]

    set text ".. Generated by make datasheet (scripts/datasheet.tcl) from the whole signoff runs\n"
    append text ".. $mainFolder (report of [dict get $main time]) and $coreFolder (report of [dict get $core time]).\n"
    append text ".. Edit the generator, not this file.\n\n"
    append text [datasheet::heading "dawn-trim datasheet" =]
    append text [datasheet::intro_section]
    append text [datasheet::runs_section [list $main $core] $root]
    append text [datasheet::pins_section $root]
    append text [datasheet::conditions_section $main]
    append text [datasheet::results_section [list $main $core]]
    append text [datasheet::plot $main $docFolder vga_gain.png vga_dc vga_dc.dat "the VGA gain" \
        "VGA gain against code at the four corners, small-signal at zero input."]
    append text [datasheet::plot $main $docFolder vga_transfer.png vga_dc vga_dc.dat "the VGA transfer" \
        "VGA transfer at tt, differential output against differential input at codes 0, 8 and 15."]
    append text [datasheet::frame_section]
    append text [datasheet::trim_section]
    append text [datasheet::plot $main $docFolder channel_trim.png channel channel_out.dat "the channel through the trim" \
        "Integrator output and code at tt through power-up, the five trim frames at 25 mV, a positive and a negative symbol, the partner code and no signal."]
    append text [datasheet::plot $main $docFolder trim_sweep.png trim trim_sweep.dat "the model's trim" \
        "The model's output after the trim against the step at each corner."]
    append text [datasheet::noise_section $main $noise]
    append text [datasheet::limits_section $pending]

    set handle [open $outPath w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh scripts/datasheet.tcl MAIN_RUN_FOLDER CORE_RUN_FOLDER OUT.rst"
        exit 2
    }
    if {[catch {datasheet::main {*}$argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "wrote [lindex $argv 2]"
}
