source [file join [file dirname [info script]] stimulus.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh scripts/make_stimulus.tcl FOLDER"
    exit 2
}
set folder [lindex $argv 0]
file mkdir $folder
dt::write_channel_stimulus [file join $folder channel.spice] [dt::channel_plan] 10000
dt::write_channel_stimulus [file join $folder power.spice] [list [dt::frame main 1 main 0.2 -0.2]] 2000
dt::write_channel_stimulus [file join $folder nosig.spice] [dt::nosig_plan] 1000
