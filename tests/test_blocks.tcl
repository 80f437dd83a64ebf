source [file join [file dirname [file normalize [info script]]] .. scripts blocks.tcl]

# HEADER PARAMETERS
expect blocks.header_names {blocks::header_parameters ".param MC_MM_SWITCH=0\n.include x.spice\n.param vdd=1.62\n.PARAM Vdrv = 1.8"} \
    {mc_mm_switch vdd vdrv}
expect blocks.header_none {blocks::header_parameters ".include x.spice\n.temp 27"} {}
expect blocks.drop_supplied {blocks::without_parameters ".param vdd=1.8 vdrv=1.8 line_units=138 c0=1" {vdd vdrv}} \
    {.param line_units=138 c0=1}
expect blocks.drop_whole_line {blocks::without_parameters ".param vdd=1.8 vdrv=1.8" {vdd vdrv}} {}
expect blocks.keep_expression {blocks::without_parameters ".param cm=0.9 half={vdd/2}" {vdd}} {.param cm=0.9 half={vdd/2}}
expect blocks.case_blind {blocks::without_parameters ".param VDD=1.8 rsrc=2k" {vdd}} {.param rsrc=2k}
expect blocks.prefix_kept {blocks::without_parameters ".param vdd2=1.8 vdd=1.8" {vdd}} {.param vdd2=1.8}
