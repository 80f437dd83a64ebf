package require csv
package require json

source [file join [file dirname [info script]] measure.tcl]

namespace eval datasheet {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable drawn {dt_core dt_mixer dt_integ dt_sa}

    # What each bench simulates: blocks, or words for a model or logic bench; mc gives it by figure,
    # first match first
    variable benches {
        {vga_dc vga_dc4 vga_ac loop}            {blocks {dt_core dt_mixer dt_integ}}
        {channel power drift nosig noise multi} {blocks {dt_core dt_mixer dt_integ dt_sa}}
        startup                                 {blocks {dt_core dt_integ}}
        {sa sa4}                                {blocks {dt_sa}}
        {bias_temp core}                        {blocks {dt_core}}
        trim                                    {model}
        {agree agree4}                          {"model, and dt_core, dt_mixer, dt_integ and dt_sa extracted"}
        logic                                   {"dt_trim RTL in Icarus"}
        flow                                    {"dt_trim through the OpenROAD flow"}
        mc {figures {
            offset_* {blocks {dt_sa}}
            vos_mv   {blocks {dt_core dt_mixer dt_integ dt_sa}}
            *        {"model, with the offsets of the same seed's block runs"}
        }}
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

    variable noiseFigures {out_noise_rms_uv out_noise_vga_uv out_noise_after_uv vga_noise_nv_rthz
        vga_in_noise_nv_rthz resistor_noise_ratio out_noise_static_uv}

    # Multi-channel mode: each row with the corners it must hold
    variable multiRows {
        multi_symbols {tt ss_cold}  multi_sign_errors {tt ss_cold}  multi_silent_lane {tt}
        multi_power {tt}  multi_reference_loading {tt}  multi_model_agreement {tt}
    }
    variable lanes 4

    variable tableHeader "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
}

# Tcl takes nan and inf for numbers, which no figure may be.
proc datasheet::finite {value} {
    return [dt::is_number $value]
}

# RUN FILES
proc datasheet::read_report {path} {
    set text [dt::read_text $path report]
    if {[catch {json::json2dict $text} report]} {
        error "report $path is not JSON: $report"
    }
    if {![dict exists $report name] || ![dict exists $report verdict]} {
        error "report $path has no name or no verdict"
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
    return "whole run of [dict get [datasheet::read_report $path] name], report of [datasheet::file_time $path]"
}

# spec/table.md, a row a line; a bar inside a cell is written \|.
proc datasheet::read_table {path} {
    variable tableHeader
    set lines [split [string trimright [dt::read_text $path "results table"] \n] \n]
    if {[lindex $lines 0] ne $tableHeader} {
        error "$path:1: not signoff's results table header"
    }
    set rows {}
    set lineNumber 2
    foreach line [lrange $lines 2 end] {
        incr lineNumber
        set cells [lmap cell [split [string map {\\| \x01} $line] |] {string trim [string map {\x01 |} $cell]}]
        lassign [lrange $cells 1 8] about limit worst unit where
        if {[llength $cells] != 10 || [lindex $cells 0] ne "" || $about eq ""
                || ![regexp {^(at least \S+(, at most \S+)?|at most \S+|no limit)$} $limit]} {
            error "$path:$lineNumber: unparsed line '$line'"
        }
        if {$worst ne "" && ![datasheet::finite $worst]} {
            error "$path:$lineNumber: worst '$worst' is not a number"
        }
        lappend rows [dict create line $lineNumber about $about limit $limit worst $worst unit $unit \
            where $where status [lindex $cells 8]]
    }
    return $rows
}

# spec/values.csv as row and lines {where value unit netlist}, each row's lines together, in file order.
proc datasheet::read_values {path} {
    set lines [split [string trim [dt::read_text $path "values file"]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path:1: unexpected header '[lindex $lines 0]'"
    }
    set groups {}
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
        if {[lindex $groups end-1] ne $row} {
            lappend groups $row {}
        }
        lset groups end [linsert [lindex $groups end] end [list $where $value $unit $netlist]]
    }
    return $groups
}

proc datasheet::read_pending {path} {
    set rows {}
    foreach line [split [dt::read_text $path "pending list"] \n] {
        if {[regexp {^\s*(#.*)?$} $line]} continue
        if {![regexp {^\s*(\S+)\s+(.*\S)} $line -> key reason]} {
            error "$path: no reason after '$line'"
        }
        lappend rows $key $reason
    }
    return $rows
}

# The bench and figure of every [[spec]] row of a configuration and its include.
proc datasheet::row_benches {path root} {
    set text [dt::read_text [file join $root $path] configuration]
    set benches {}
    if {[regexp -line {^include\s*=\s*"([^"]+)"} $text -> included]} {
        set benches [datasheet::row_benches $included $root]
    }
    foreach block [lrange [split [string map {"[[" \x01} $text] \x01] 1 end] {
        if {![string match {spec]]*} $block]} continue
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block -> name]
                || ![regexp -line {^figure\s*=\s*"([^".]+)\.([^"]+)"} $block -> bench figure]} {
            error "$path: a \[\[spec\]\] row without a name or a BENCH.FIGURE"
        }
        dict set benches $name [list $bench $figure]
    }
    return $benches
}

# Transistor corner, supply, temperature, resistor and capacitor corner and the sensor drivers'
# supply, as a run deck sets them.
proc datasheet::deck_conditions {path} {
    set text [dt::read_text $path "run deck"]
    set number {-?[\d.]+(?:e-?\d+)?}
    if {![regexp -line "^\\* run at (\\w+), ($number) V, ($number) C" $text -> process vdd temp]} {
        error "$path: no '* run at PROCESS, VDD V, TEMP C' line"
    }
    if {![regexp -line {combined/rescap/res_(\w+)__cap_(\w+)\.spice} $text -> res cap]} {
        error "$path: no resistor and capacitor corner"
    }
    set vdrv ""
    if {[regexp -line {^\.param vdrv=(\S*)} $text -> vdrv] && ![datasheet::finite $vdrv]} {
        error "$path: vdrv '$vdrv' is not a number"
    }
    return [dict create process $process vdd $vdd temp $temp res $res cap $cap vdrv $vdrv]
}

# The figures that a bench printed as "name = value" in one run's log.
proc datasheet::log_figures {path names} {
    set text [dt::read_text $path "bench log"]
    if {[catch {concat {*}[lmap name $names {list $name [dt::log_value $text $name]}]} figures]} {
        error "$path: $figures"
    }
    return $figures
}

# SOURCES
# What a bench simulates; a block counts as extracted when it is in the list, by default every drawn block.
proc datasheet::source {bench {figure ""} {extracted *}} {
    variable benches
    variable drawn
    set entry ""
    foreach {names what} $benches {
        if {$bench in $names} { set entry $what }
    }
    if {$entry eq ""} {
        error "bench $bench has no entry in the datasheet's source table"
    }
    if {[lindex $entry 0] eq "figures"} {
        if {$figure eq ""} {
            error "bench $bench gives its source by figure, and no figure was named"
        }
        foreach {pattern what} [lindex $entry 1] {
            if {[string match $pattern $figure]} { set entry $what; break }
        }
    }
    if {[lindex $entry 0] ne "blocks"} {
        return [lindex $entry 0]
    }
    set extracted [expr {$extracted eq "*" ? $drawn : $extracted}]
    set parts {}
    set layout [lmap block [lindex $entry 1] {expr {$block in $extracted ? $block : [continue]}}]
    set schematic [lmap block [lindex $entry 1] {expr {$block in $extracted ? [continue] : $block}}]
    if {[llength $layout]} { lappend parts "[datasheet::words $layout] extracted" }
    if {[llength $schematic]} { lappend parts "[datasheet::words $schematic] schematic" }
    return [join $parts ", "]
}

proc datasheet::words {names} {
    return [regsub {, ([^,]*)$} [join $names ", "] { and \1}]
}

proc datasheet::unique {items} {
    set kept {}
    foreach item $items {
        if {$item ni $kept} { lappend kept $item }
    }
    return $kept
}

# ONE RUN
# signoff writes table.md and values.csv in the same row order, and a row with no figure has no
# lines in values.csv, so each table line with a figure takes the next row of values.csv.
proc datasheet::read_run {folder root} {
    variable drawn
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set report [datasheet::read_report $folder/report.json]
    set name [dict get $report name]
    set tablePath $folder/spec/table.md
    set valuesPath $folder/spec/values.csv
    set groups [datasheet::read_values $valuesPath]
    set benches [datasheet::row_benches signoff/$name.toml $root]
    set extracted [lmap block $drawn {expr {[file exists $folder/cells/$block/flat.spice] ? $block : [continue]}}]

    set rows {}
    set byName {}
    set corners {}
    foreach line [datasheet::read_table $tablePath] {
        set line [dict merge $line [dict create run $name name "" source "" entries {}]]
        if {[dict get $line worst] ne ""} {
            if {![llength $groups]} {
                error "$tablePath:[dict get $line line]: no row of $valuesPath is left for '[dict get $line about]'"
            }
            set groups [lassign $groups row entries]
            if {![dict exists $benches $row]} {
                error "$valuesPath: row $row of run $name is not in signoff/$name.toml"
            }
            lassign [dict get $benches $row] bench figure
            set blocks [expr {"schematic" in [lmap entry $entries {lindex $entry 3}] ? {} : $extracted}]
            set line [dict merge $line [dict create name $row entries $entries \
                source "$bench ([datasheet::source $bench $figure $blocks])"]]
            lappend corners {*}[lmap entry $entries {lindex [split [lindex $entry 0] " ,"] 0}]
        }
        if {[catch {datasheet::row_cells $line} cells]} {
            error "$valuesPath: $cells"
        }
        dict set line cells $cells
        if {[dict get $line name] ne ""} {
            dict set byName [dict get $line name] $line
        }
        lappend rows $line
    }
    if {[llength $groups]} {
        error "$valuesPath: row [lindex $groups 0] has no line in $tablePath"
    }
    return [dict create folder $folder name $name report $report rows $rows byName $byName \
        corners [datasheet::unique $corners] time [datasheet::file_time $folder/report.json]]
}

# The cells of a row by corner: its values there, a statistic over seeds, or over seeds the worst
# that signoff's table names.
proc datasheet::row_cells {row} {
    set cells {}
    set plain {}
    set seeds {}
    foreach entry [dict get $row entries] {
        lassign $entry where value
        if {[regexp {^(\w+), (\w+) of (\d+) samples$} $where -> corner statistic count]} {
            dict set cells $corner "[datasheet::number $value] ($statistic of $count seeds)"
        } elseif {[regexp {^(\w+) sample \d+$} $where -> corner]} {
            dict lappend seeds $corner $value
        } elseif {[regexp {^\w+$} $where]} {
            dict lappend plain $where [datasheet::number $value]
        } else {
            error "unexpected place '$where' of row [dict get $row name]"
        }
    }
    dict for {corner values} $plain {
        dict set cells $corner [join $values ", "]
    }
    dict for {corner values} $seeds {
        set values [lsort -real $values]
        if {[string match "$corner sample *" [dict get $row where]]} {
            dict set cells $corner "[datasheet::number [dict get $row worst]] (worst of [llength $values] seeds)"
        } else {
            dict set cells $corner "[datasheet::number [lindex $values 0]] to [datasheet::number [lindex $values end]] over [llength $values] seeds"
        }
    }
    return $cells
}

# A row's value at one place, or its worst and the place that signoff's table names.
proc datasheet::value {run row {where ""}} {
    if {![dict exists $run byName $row]} {
        error "run [dict get $run name] holds no value of row $row"
    }
    set line [dict get $run byName $row]
    if {$where eq ""} {
        return [list [dict get $line worst] [dict get $line where]]
    }
    foreach entry [dict get $line entries] {
        if {[lindex $entry 0] eq $where} { return [lindex $entry 1] }
    }
    error "run [dict get $run name] holds no value of row $row at $where"
}

# RST
proc datasheet::list_table {header rows {widths {}}} {
    set text ".. list-table::\n   :header-rows: 1\n"
    if {[llength $widths]} {
        append text "   :widths: $widths\n"
    }
    foreach row [linsert $rows 0 $header] {
        append text "\n   * - [join $row "\n     - "]"
    }
    return "$text\n\n"
}

proc datasheet::heading {title {mark -}} {
    return "$title\n[string repeat $mark [string length $title]]\n\n"
}

proc datasheet::number {value} {
    if {![datasheet::finite $value]} {
        error "'$value' is not a number"
    }
    return [expr {$value == 0 ? 0 : [format %.4g $value]}]
}

proc datasheet::figure {path caption {width 80%}} {
    return ".. figure:: [file tail $path]\n   :width: $width\n\n   $caption\n\n"
}

# Rows at the given corners: blank where a row is not held, "not run" with no value.
proc datasheet::rows_table {rows corners} {
    set table {}
    foreach row $rows {
        set name [expr {[dict get $row name] eq "" ? "" : "``[dict get $row name]``"}]
        set limit [regsub {^at least (\S+), at most (\S+)$} [dict get $row limit] {\1 to \2}]
        set cells [list $name [dict get $row about] [string trim "$limit [dict get $row unit]"]]
        set notRun [expr {[dict size [dict get $row cells]] ? "" : "not run"}]
        foreach corner $corners {
            lappend cells [expr {[dict exists $row cells $corner] ? [dict get $row cells $corner] : $notRun}]
            set notRun ""
        }
        lappend table [concat $cells [list [dict get $row status] [dict get $row source] [dict get $row run]]]
    }
    return [datasheet::list_table [concat Row Quantity Limit $corners Status Source Run] $table]
}

# A plot is shown when make plots drew it after the run's report was written. When the run holds no
# data for it, the datasheet says so; when the data is there but the plot is missing or older, the
# plots must be drawn first.
proc datasheet::plot {run docFolder file bench data title caption} {
    set path [file join $docFolder $file]
    set report [file join [dict get $run folder] report.json]
    if {[file exists $path] && [file mtime $path] >= [file mtime $report]} {
        return [datasheet::figure $path "$caption Drawn by ``make plots`` from run [dict get $run name] ([dict get $run time]), source: [datasheet::source $bench]."]
    }
    if {[llength [glob -nocomplain -directory [file join [dict get $run folder] spec $bench] */$data]]} {
        error "$path is missing or older than $report: run make plots first"
    }
    return "The plot of $title is not drawn, because run [dict get $run name] holds no $data of the $bench bench.\n\n"
}

# SECTIONS
proc datasheet::intro_section {} {
    variable drawn
    set text "dawn-trim is a capacitive-sensor read channel for a wearable health-patch SoC, a hard macro on "
    append text "SKY130 at 1.8 V. The sensor is excited with a 128-chip code at 5 MHz and its step of 10 to 40 mV "
    append text "(differential) is read by correlation. A multi-tanh VGA, whose gain runs over 16 codes from at "
    append text "most 0.4 to at least 1.9, amplifies the step, a passive double-balanced quad multiplies it by the "
    append text "same code, and a resettable active-RC integrator sums one symbol. Only the matching code survives "
    append text "the integration, so offsets ahead of the mixer and the codes of other channels cancel. Two "
    append text "StrongARM comparators read the integrator output. The trim search sets the VGA code once at "
    append text "production test, so that a symbol ends near 0.4 V whatever the spread of the sensor and its cable.\n\n"
    append text "The VGA is a triplet of differential pairs sized n:1, 1:1 and 1:n with tails m:2:m into resistor "
    append text "loads. A 4-bit binary-weighted current sink on an always-on base sets the tails, and a beta-multiplier "
    append text "with a start-up circuit biases it, so that the gain tracks resistor ratios. The integrator is built "
    append text "on cap_mim_m3_1 with resistive-sense common-mode feedback.\n\n"
    set drawing "drawn in Magic, extracted (capacitance only)"
    set rows [list [list dt_core "bias, current sink and VGA" $drawing] [list dt_mixer "transmission-gate quad" $drawing] \
        [list dt_integ "active-RC integrator with CMFB" $drawing] [list dt_sa "StrongARM comparator with SR latch (two)" $drawing] \
        {dt_trim "trim search, SystemVerilog" RTL}]
    append text [datasheet::list_table {Block Function View} $rows {15 45 40}]
    foreach cell [lsort $drawn] {
        append text [datasheet::figure ${cell}_layout.png "$cell as drawn by ``layout/$cell.tcl``, pictured by ``make layout-png``." 50%]
    }
    return $text
}

proc datasheet::runs_section {runs} {
    set text [datasheet::heading Runs]
    append text "Every figure below comes from the last whole ``signoff run`` of each configuration. "
    append text "The report carries no date, so a run is named by its configuration and the time of its report. "
    append text "The results tables are signoff's own (``spec/table.md`` of each run), read line by line, with the "
    append text "value at each corner from ``spec/values.csv`` of the same run.\n\n"
    set rows [lmap run $runs {list [dict get $run name] "``signoff/[dict get $run name].toml``" "``[dict get $run folder]``" \
        [dict get $run time] "SIGNOFF [dict get $run report verdict]" \
        [expr {[dict exists $run report version] ? [dict get $run report version] : "unknown"}]}]
    append text [datasheet::list_table {Run Configuration Folder {Report written} Verdict signoff} $rows]
    return $text
}

proc datasheet::pins_section {root} {
    variable ports
    set text [datasheet::heading Pins]
    append text "The pins are the ports of dt_ana, the channel (``spice/dt_ana.spice``). "
    append text "Every digital input is driven by a kit standard cell in the testbenches.\n\n"
    set netlist [string map {"\n+" " "} [dt::read_text $root/spice/dt_ana.spice netlist]]
    if {![regexp -line {^\.subckt\s+dt_ana\s+(.*)$} $netlist -> names]} {
        error "spice/dt_ana.spice defines no subcircuit dt_ana"
    }
    set rows {}
    foreach port $names {
        if {![dict exists $ports $port]} {
            error "port $port of dt_ana has no entry in the datasheet's pin table"
        }
        lappend rows [concat $port [dict get $ports $port]]
    }
    append text [datasheet::list_table {Pin Direction Level Description} $rows {12 10 20 58}]
    return $text
}

proc datasheet::conditions_section {run} {
    set text [datasheet::heading "Operating conditions"]
    append text "The rows hold from 1.62 to 1.98 V and from -20 to 85 C. "
    append text "They are judged at the four corners below, as set in the run's decks. "
    append text "The sensor drivers of the testbenches have their own supply (vdrv), so the step is the same at every corner.\n\n"
    set rows {}
    foreach corner [dict get $run corners] {
        set decks [lsort [glob -nocomplain -directory [dict get $run folder]/spec */$corner/run.sp]]
        if {![llength $decks]} {
            error "no run deck at corner $corner in [dict get $run folder]"
        }
        set deck [datasheet::deck_conditions [lindex $decks 0]]
        dict with deck {
            lappend rows [list $corner $process "$vdd V" "$temp C" "$res, $cap" [expr {$vdrv eq "" ? "" : "$vdrv V"}]]
        }
    }
    append text [datasheet::list_table {Corner Transistors Supply Temperature {Resistors, capacitors} vdrv} $rows]
    return $text
}

proc datasheet::results_section {runs} {
    set text [datasheet::heading Results]
    append text "The quantity, limit and status of each row are as signoff's table gives them. "
    append text "Each row is held at every corner it names, and a blank cell is a corner at which it is not held. "
    append text "Mismatch rows give their statistic over the seeds at tt. "
    append text "The source says what was simulated: every block of a transistor bench is its extracted layout (capacitance only), "
    append text "and so are the benches' kit cells, with estimated wire loads on the nets between the blocks until the macro is drawn, "
    append text "and the model is the real-number model with its parameters from block runs at the same corner.\n\n"
    set corners [datasheet::unique [concat {*}[lmap run $runs {dict get $run corners}]]]
    append text [datasheet::rows_table [concat {*}[lmap run $runs {dict get $run rows}]] $corners]
    return $text
}

proc datasheet::frame_section {} {
    set text [datasheet::heading "Frame timing"]
    append text "A chip is 200 ns and a frame is 130 chips (26.0 us). Every frame signal comes from outside the "
    append text "macro, and the code changes only in chip 129.\n\n"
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
    append text "clock edge that ends chip 128. A rising trim_start sets the code to 8 and starts a search of four "
    append text "SAR symbols against 0.4 V and one window symbol against 0.3 and 0.5 V. The code found becomes a "
    append text "pin and holds until the next search or reset.\n\n"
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

# The noise bench's figures by corner, or "" when the run had no noise bench.
proc datasheet::noise {run} {
    variable noiseFigures
    set folder [file join [dict get $run folder] spec noise]
    if {![file isdirectory $folder]} {
        return ""
    }
    return [concat {*}[lmap corner [dict get $run corners] {
        list $corner [datasheet::log_figures $folder/$corner/run.log $noiseFigures]
    }]]
}

proc datasheet::noise_section {run noise} {
    set text [datasheet::heading Noise]
    if {$noise eq ""} {
        return "${text}The noise bench was not part of run [dict get $run name], so this datasheet gives no noise figure.\n\n"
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
    set rows [lmap {corner figures} $noise {concat $corner [lmap value [dict values $figures] {datasheet::number $value}]}]
    append text [datasheet::list_table {Corner {Estimate (uV rms)} {VGA share, chopped (uV rms)} {Mixer on (uV rms)}
        {VGA out at 2.5 MHz (nV/rtHz)} {Input-referred (nV/rtHz)} {Poly R noise / 4kTR} {Static-mixer bound (uV rms)}} $rows]
    append text "Source: [datasheet::source noise], run [dict get $run name], bench logs ``spec/noise/CORNER/run.log``.\n\n"
    return $text
}

# MULTI-CHANNEL MODE
# The model notes give the capacity study's result as "smallest step ratio" and the number, with at
# most "of", "is" or "=" between them, so that a phrase such as "ratio to lane 0" is not read as one.
proc datasheet::step_ratio {path} {
    set text [regsub -all {\s+} [dt::read_text $path "model notes"] " "]
    if {![regexp -nocase {smallest step ratio (?:(?:of|is|=) )?(\d+(?:\.\d+)?)\M} $text -> ratio]} {
        error "$path records no smallest step ratio"
    }
    return $ratio
}

proc datasheet::multi_section {run docFolder modelNotes} {
    variable multiRows
    variable lanes
    set name [dict get $run name]
    set missing {}
    dict for {row corners} $multiRows {
        foreach corner $corners {
            if {![dict exists $run byName $row cells $corner]} { lappend missing "$row at $corner" }
        }
    }
    if {[llength $missing]} {
        error "run $name in [dict get $run folder] holds no value of [join $missing {, }]"
    }
    set capacity [file join $docFolder capacity.png]
    if {![file exists $capacity]} {
        error "no capacity plot $capacity"
    }
    set ratio [datasheet::step_ratio $modelNotes]
    set power [datasheet::value $run multi_power tt]

    set text [datasheet::heading "Multi-channel mode"]
    append text "Several sensors can share one sense line, each excited by its own code. dt_ana4 reads $lanes of them "
    append text "at once with one dt_core (one VGA on the line) and $lanes lanes, each of dt_mixer, dt_integ and two dt_sa. "
    append text "Lane 0 is the channel above, and lanes 0 to 3 use the main code shifted cyclically by 0, 32, 64 and "
    append text "96 chips. The trim runs once, on lane 0, with every sensor sending the same sign.\n\n"
    append text "Two rules hold the mode:\n\n"
    append text "- The sum of the steps on one line must be at most 100 mV, so four sensors of at most 25 mV (design review, DR21).\n"
    append text "- The references must come from a source of at most 500 Ohm, because every dt_sa draws its "
    append text "subtraction current from them (design review, DR23).\n\n"
    append text "The power per channel is [datasheet::number [expr {$power / $lanes}]] mW at tt, row ``multi_power`` "
    append text "([datasheet::number $power] mW) over $lanes lanes in run $name. In the capacity study on the model every "
    append text "lane decided right down to a smallest step ratio of $ratio to lane 0, as the model notes record.\n\n"
    append text [datasheet::rows_table [lmap row [dict keys $multiRows] {dict get $run byName $row}] {tt ss_cold}]
    append text [datasheet::figure $capacity "Capacity of one sense line on the model against the number of sensors, from the model notes, not part of run $name."]
    return $text
}

# KNOWN LIMITS
# The commit and wall time of the last run in the first table of the corners notes' section CI time.
proc datasheet::ci_time {path} {
    set text [dt::read_text $path "corners notes"]
    set start [string first "\nCI time\n---" $text]
    set table [string range $text [string first ".. list-table::" $text $start] end]
    if {$start < 0 || ![regexp -indices {\n\n\S} $table end]} {
        error "$path has no table in its section CI time"
    }
    set rows [regexp -all -inline {\n   \* - ([^\n]*(?:\n {7}[^\n]*)*)\n     - ([^\n]+)} [string range $table 0 [lindex $end 0]]]
    if {[llength $rows] < 6 || ![regexp {commit (\w+)} [lindex $rows end-1] -> commit]} {
        error "$path: the table of its section CI time holds no run of a commit"
    }
    return [list $commit [lindex $rows end]]
}

proc datasheet::limits_section {main mode noise pending root} {
    set name [dict get $main name]
    set text [datasheet::heading "Known limits"]
    append text "A design that uses the channel must allow for these limits:\n\n"

    set wires [regexp -all -inline -line {^cw\S*\s+(\S+)\s+VSS\s+(\S+)\s*$} [dt::read_text $root/spice/dt_ana.spice netlist]]
    if {![llength $wires]} {
        error "spice/dt_ana.spice holds no wire estimate (cw* NET VSS VALUE)"
    }
    append text "- The macro dt_ana is not drawn. The nets between its extracted blocks carry the wire estimates of "
    append text "``spice/dt_ana.spice`` ([join [lmap {line net value} $wires {string cat "$value on $net"}] {, }]) "
    append text "in every transistor row of run $name.\n"

    if {$noise eq ""} {
        append text "- Run $name has no noise bench, so no noise figure is given.\n"
    } else {
        set estimates [concat {*}[lmap {corner figures} $noise {list $corner [dict get $figures out_noise_rms_uv]}]]
        lassign [lsort -real -decreasing -stride 2 -index 1 $estimates] corner estimate
        append text "- The output noise is an estimate from .noise at code 15 without the comparators' noise, at most "
        append text "[datasheet::number $estimate] uV rms over one symbol ($corner, noise bench of run $name).\n"
    }

    append text "- The extracted channel has a systematic offset whose origin is not known, "
    append text "[datasheet::number [expr {1000 * [datasheet::value $main no_signal tt]}]] mV with no signal at tt "
    append text "(row ``no_signal``, run $name).\n"
    lassign [datasheet::value $main trim_low] trimLow trimWhere
    append text "- The trim over steps of 10 to 40 mV is held on the model only, least output [datasheet::number $trimLow] V "
    append text "at $trimWhere (row ``trim_low``, run $name). On transistors it runs at 25 mV.\n"
    lassign [datasheet::value $main integrator_offset] offset where
    if {![regexp {^(\w+), sigma of (\d+) samples$} $where -> corner count]} {
        error "row integrator_offset of run $name is not a sigma over seeds at one corner, but '$where'"
    }
    append text "- Mismatch is drawn at $corner only, over $count seeds, where the integrator offset is "
    append text "[datasheet::number $offset] mV sigma (row ``integrator_offset``, run $name).\n"

    if {$mode eq ""} {
        append text "- The multi-channel mode needs the sum of the steps on one line to be at most 100 mV and its references "
        append text "to come from at most 500 Ohm. No run of this datasheet holds its rows, so the datasheet covers one "
        append text "channel on its own sense line.\n"
    } else {
        set modeName [dict get $mode name]
        lassign [datasheet::value $mode multi_symbols] symbols symbolsWhere
        append text "- In the multi-channel mode the sum of the steps on one line must be at most 100 mV. With four sensors "
        append text "the least symbol is [datasheet::number $symbols] V at $symbolsWhere (row ``multi_symbols``, run $modeName).\n"
        append text "- In the multi-channel mode the references must come from at most 500 Ohm, through which a threshold "
        append text "moves by [datasheet::number [datasheet::value $mode multi_reference_loading tt]] mV "
        append text "(row ``multi_reference_loading``, run $modeName).\n"
    }

    lassign [datasheet::ci_time $root/doc/corners.rst] commit wall
    append text "- A whole CI run takes longer than the aim of 30 minutes. The last that the corners notes record "
    append text "(section CI time), on commit $commit, took $wall.\n"
    foreach {key reason} $pending {
        append text "- ``$key`` stands in ``signoff/pending``: $reason\n"
    }
    if {![llength $pending]} {
        append text "- ``signoff/pending`` lists no open item.\n"
    }
    return "$text\n"
}

# MAIN
# The first run is the channel's, and the last the multi-channel mode's unless that is left out.
proc datasheet::main {folders outPath {withMode 1}} {
    variable root
    set runs [lmap folder $folders {datasheet::read_run $folder $root}]
    set main [lindex $runs 0]
    set mode [expr {$withMode ? [lindex $runs end] : ""}]
    set noise [datasheet::noise $main]
    set docFolder [file dirname $outPath]
    set figures {}
    foreach {file bench data title caption} {
        vga_gain.png vga_dc vga_dc.dat "the VGA gain" "VGA gain against code at the four corners, small-signal at zero input."
        vga_transfer.png vga_dc vga_dc.dat "the VGA transfer" "VGA transfer at tt, differential output against differential input at codes 0, 8 and 15."
        channel_trim.png channel channel_out.dat "the channel through the trim" "Integrator output and code at tt through power-up, the five trim frames at 25 mV, a positive and a negative symbol, the partner code and no signal."
        trim_sweep.png trim trim_sweep.dat "the model's trim" "The model's output after the trim against the step at each corner."
    } {
        lappend figures [datasheet::plot $main $docFolder $file $bench $data $title $caption]
    }

    set text ".. Generated by make datasheet (scripts/datasheet.tcl) from the whole signoff runs [datasheet::words $folders].\n"
    append text ".. Edit the generator, not this file.\n\n"
    append text [datasheet::heading "dawn-trim datasheet" =]
    append text [datasheet::intro_section]
    append text [datasheet::runs_section $runs]
    append text [datasheet::pins_section $root]
    append text [datasheet::conditions_section $main]
    append text [datasheet::results_section [lrange $runs 0 end-$withMode]]
    append text [lindex $figures 0] [lindex $figures 1]
    append text [datasheet::frame_section]
    append text [datasheet::trim_section]
    append text [lindex $figures 2] [lindex $figures 3]
    append text [datasheet::noise_section $main $noise]
    if {$withMode} {
        append text [datasheet::multi_section $mode $docFolder $root/doc/model.rst]
    }
    append text [datasheet::limits_section $main $mode $noise [datasheet::read_pending $root/signoff/pending] $root]

    set handle [open $outPath w]
    puts -nonewline $handle [string trimright $text \n]\n
    close $handle
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    set withMode [expr {[lindex $argv 0] ne "--without-multi"}]
    set arguments [lrange $argv [expr {!$withMode}] end]
    if {[llength $arguments] < 3 - !$withMode} {
        puts stderr "usage: tclsh scripts/datasheet.tcl ?--without-multi? CHANNEL_RUN ?RUN ...? MULTI_RUN OUT.rst"
        exit 2
    }
    if {[catch {datasheet::main [lrange $arguments 0 end-1] [lindex $arguments end] $withMode} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts "wrote [lindex $arguments end]"
}
