source [file join [file dirname [file dirname [file normalize [info script]]]] flow dt_trim figures.tcl]

# ROUTE DRC REPORT
# Six violations as detailed_route wrote them after one iteration on dt_trim.
set routeReport "violation type: Short
\tsrcs: net:_011_ net:net4
\tbbox = (31.4400, 23.2150) - (31.5800, 23.3550) on Layer met1
violation type: Short
\tsrcs: net:_011_ net:net4
\tbbox = (31.3650, 23.2150) - (31.6550, 23.3550) on Layer met1
violation type: Short
\tsrcs: net:_063_ net:net14
\tbbox = (28.2200, 39.2000) - (28.3600, 39.3400) on Layer met1
violation type: Short
\tsrcs: net:_035_ net:net9
\tbbox = (10.7400, 36.8200) - (10.8800, 36.9600) on Layer met1
violation type: Metal Spacing
\tsrcs: net:_011_ net:net4
\tbbox = (31.3500, 23.0800) - (31.6700, 23.2150) on Layer met1
violation type: Metal Spacing
\tsrcs: net:net4
\tbbox = (31.3650, 23.0800) - (31.6550, 23.1750) on Layer met1
"
expect flow.route_report_known {flow::route_report_violations $routeReport} 6
expect flow.route_report_empty {flow::route_report_violations ""} 0
expect_error flow.route_report_garbled {
    flow::route_report_violations "violation type: Short\n\tsrcs: net:a\nviolations: 3\n"
} "*unparsed line*"
expect_error flow.route_report_missing {
    flow::read_report [file join [file dirname [write_file flow_present.txt ""]] flow_absent.rpt]
} "*missing report*"
expect flow.route_report_file {
    flow::route_report_violations [flow::read_report [write_file flow_route_drc.rpt $routeReport]]
} 6

# ROUTE LOG
expect flow.route_log_last_lower {
    flow::route_log_violations "\[INFO DRT-0199\]   Number of violations = 5.\n\[INFO DRT-0199\]   Number of violations = 0.\n"
} 0
expect flow.route_log_last_higher {
    flow::route_log_violations "\[INFO DRT-0199\]   Number of violations = 0.\n\[INFO DRT-0199\]   Number of violations = 12.\n"
} 12
expect_error flow.route_log_missing {
    flow::route_log_violations "\[INFO DRT-0198\] Complete detail routing.\n"
} "*no final violation count*"

# ANTENNA CHECK
set antennaLog "\[INFO ANT-0002\] Found 2 net violations.
\[INFO ANT-0001\] Found 3 pin violations.
\[INFO ANT-0002\] Found 0 net violations.
\[INFO ANT-0001\] Found 0 pin violations.
"
expect flow.antenna_last_clean {flow::antenna_violations $antennaLog} 0
expect flow.antenna_last_failing {
    flow::antenna_violations "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 3 pin violations.\n"
} 2
expect_error flow.antenna_missing {flow::antenna_violations "\[INFO GRT-0012\] Found 0 antenna violations.\n"} "*no antenna check*"
expect_error flow.antenna_disagrees {
    flow::antenna_violations "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n"
} "*disagrees*"

# KLAYOUT DRC
# One m1.1 marker as the platform's deck wrote it for a 0.1 um wide met1 strip.
proc drc_database {items} {
    return "<?xml version=\"1.0\" encoding=\"utf-8\"?>
<report-database>
 <description>SKY130 DRC runset</description>
 <top-cell>bad</top-cell>
 <items>
$items </items>
</report-database>
"
}
proc drc_item {category multiplicity} {
    return "  <item>
   <tags/>
   <category>'$category'</category>
   <cell>bad</cell>
   <visited>false</visited>
   <multiplicity>$multiplicity</multiplicity>
   <comment/>
   <image/>
   <values>
    <value>edge-pair: (0,0;0,2)|(0.1,2;0.1,0)</value>
   </values>
  </item>
"
}
expect flow.klayout_one {flow::klayout_violations [drc_database [drc_item m1.1 1]]} 1
expect flow.klayout_multiplicity {
    flow::klayout_violations [drc_database "[drc_item m1.1 3][drc_item m2.2 1]"]
} 4
expect flow.klayout_clean {flow::klayout_violations [drc_database ""]} 0
expect_error flow.klayout_truncated {
    flow::klayout_violations [string range [drc_database [drc_item m1.1 1]] 0 200]
} "*not complete*"
expect_error flow.klayout_unclosed {
    flow::klayout_violations [drc_database "  <item>\n[drc_item m1.1 1]"]
} "*unclosed item*"
expect_error flow.klayout_no_items {
    flow::klayout_violations "<?xml version=\"1.0\"?>\n<report-database>\n</report-database>\n"
} "*item list*"

# WORST SLACK
set slackLog "Found 4 unannotated drivers.
                                 0.6779   slack (MET)
worst slack max 17.4704
worst slack min 0.6779
"
set slackSwapped "worst slack min -0.1234\nworst slack max 19.1656\n"
expect flow.slack_setup {flow::worst_slack $slackLog max} 17.4704
expect flow.slack_hold {flow::worst_slack $slackLog min} 0.6779
expect flow.slack_setup_swapped {flow::worst_slack $slackSwapped max} 19.1656
expect flow.slack_hold_negative {flow::worst_slack $slackSwapped min} -0.1234
expect_error flow.slack_missing {flow::worst_slack "worst slack max 1.0\n" min} "*found 0*"
expect_error flow.slack_twice {flow::worst_slack "worst slack max 1.0\nworst slack max 2.0\n" max} "*found 2*"
expect_error flow.slack_infinite {flow::worst_slack "worst slack max INF\n" max} "*not a number*"
expect_error flow.slack_garbled {flow::worst_slack "worst slack max 1.0e\n" max} "*not a number*"
expect_error flow.slack_side {flow::worst_slack $slackLog setup} "*max or min*"

# PARASITIC ANNOTATION
set annotationReport "Found 4 unannotated drivers.
 _135_/SUM
 _136_/SUM
 _137_/SUM
 clkload0/Y
Found 1 partially unannotated drivers.
 _072_/Y
"
expect flow.annotation_unannotated {dict get [flow::unannotated_drivers $annotationReport] unannotated} \
    {_135_/SUM _136_/SUM _137_/SUM clkload0/Y}
expect flow.annotation_partial {dict get [flow::unannotated_drivers $annotationReport] partial} _072_/Y
expect flow.annotation_clean {
    flow::unannotated_drivers "Found 0 unannotated drivers.\nFound 0 partially unannotated drivers.\n"
} {unannotated {} partial {}}
expect_error flow.annotation_count {
    flow::unannotated_drivers "Found 2 unannotated drivers.\n clk\nFound 0 partially unannotated drivers.\n"
} "*counts 2*lists 1*"
expect_error flow.annotation_garbled {
    flow::unannotated_drivers "Found 0 unannotated drivers.\nError: no parasitics\n"
} "*unparsed line*"
expect_error flow.annotation_no_partial {flow::unannotated_drivers "Found 0 unannotated drivers.\n"} "*no partial count*"

# DERATE READ BACK
set derateHeader "current_design dt_trim\ncreate_clock -name clk -period 200.0000 \[get_ports {clk}\]\n"
expect flow.derate_written {
    flow::applied_derate_pct "${derateHeader}set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\n"
} 5.0 1e-9
expect flow.derate_early_least {
    flow::applied_derate_pct "set_timing_derate -early 0.9700\nset_timing_derate -late 1.0800\n"
} 3.0 1e-9
expect flow.derate_late_least {
    flow::applied_derate_pct "set_timing_derate -late 1.0400\nset_timing_derate -early 0.9200\n"
} 4.0 1e-9
expect flow.derate_by_type {
    flow::applied_derate_pct "set_timing_derate -cell_delay -early 0.9000
set_timing_derate -net_delay -early 0.9400
set_timing_derate -cell_delay -late 1.1000
set_timing_derate -net_delay -late 1.1000
set_timing_derate -cell_check -early 1.0000
"
} 6.0 1e-9
expect flow.derate_instance_lowers {
    flow::applied_derate_pct "set_timing_derate -early 0.9500\nset_timing_derate -late 1.0500\nset_timing_derate -cell_delay -late 1.0200 \[get_cells {u1}\]\n"
} 2.0 1e-9
expect_error flow.derate_late_missing {flow::applied_derate_pct "set_timing_derate -early 0.9500\n"} "*no late derate*"
expect_error flow.derate_net_missing {
    flow::applied_derate_pct "set_timing_derate -cell_delay -early 0.9500\nset_timing_derate -cell_delay -late 1.0500\n"
} "*no early derate on net_delay*"
expect_error flow.derate_data_only {
    flow::applied_derate_pct "set_timing_derate -data -early 0.9500\nset_timing_derate -late 1.0500\n"
} "*no early derate on cell_delay of clock*"
expect_error flow.derate_none {flow::applied_derate_pct $derateHeader} "*no early derate*"
expect_error flow.derate_garbled {flow::applied_derate_pct "set_timing_derate -early\n"} "*unparsed derate*"
expect_error flow.derate_both_sides {flow::applied_derate_pct "set_timing_derate -early -late 1.0\n"} "*neither or both*"

# FLOW VARIABLES
set printed "SLOW_LIB_FILES: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
CORNERS: slow fast
FAST_LIB_FILES: /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
"
expect flow.printed_corners {flow::printed_value $printed CORNERS} {slow fast}
expect flow.printed_slow {file tail [flow::printed_value $printed SLOW_LIB_FILES]} sky130_fd_sc_hd__ss_n40C_1v60.lib
expect flow.printed_fast {file tail [flow::printed_value $printed FAST_LIB_FILES]} sky130_fd_sc_hd__ff_n40C_1v95.lib
expect_error flow.printed_missing {flow::printed_value $printed TYP_LIB_FILES} "*found 0*"
expect_error flow.printed_empty {flow::printed_value "CORNERS: \n" CORNERS} "*empty*"
