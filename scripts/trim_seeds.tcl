source [file join [file dirname [info script]] model.tcl]
source [file join [file dirname [info script]] mismatch.tcl]

# The trim on the model over 10 to 40 mV in 0.1 mV steps at every corner, with each seed's comparator
# offsets: the corner's own threshold errors plus the seed's departure from tt's (DR12).
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh scripts/trim_seeds.tcl MODEL_FOLDER MC_FOLDER SAMPLES"
    exit 2
}
lassign $argv modelFolder mcFolder samples
set root [file normalize [file join [file dirname [info script]] ..]]
set folder [file join $root build trim_seeds]
file mkdir $folder
set names {}
foreach reference {minus_0p2 plus_0p2 0p3 0p4 0p5} {
    lappend names offset_a_${reference}_mv
}
foreach reference {minus_0p2 plus_0p2 0p3 0p4 0p5} {
    lappend names offset_b_${reference}_mv
}

proc fail {message} {
    puts stderr "trim-seeds: $message"
    exit 1
}

if {[catch {
    set typical [dt::read_model_params [file join $modelFolder spec trim tt model.params]]
    set runs [dt::sample_runs $mcFolder mc]
    if {[llength $runs] != $samples} {
        error "found [llength $runs] seeds in $mcFolder, expected $samples"
    }
    set seeds {}
    foreach run $runs {
        set values [dt::run_figures $run $names]
        dict set seeds [dt::run_seed $run] [list [lrange $values 0 4] [lrange $values 5 9]]
    }
} message]} {
    fail $message
}

set image [file join $folder dt_model_tb.vvp]
if {[catch {dt::compile_model_bench $root $image} message]} {
    fail "iverilog: $message"
}

set misses 0
puts [format "%-9s %5s %9s %7s %9s %7s %8s %7s" corner seed out_min step_mv out_max step_mv symbols failed]
foreach corner {tt ss_hot ss_cold ff_cold} {
    if {[catch {dt::read_model_params [file join $modelFolder spec trim $corner model.params]} corner_p]} {
        fail $corner_p
    }
    set worstLow {}
    set worstHigh {}
    dict for {seed offsets} $seeds {
        set p $corner_p
        foreach side {offset_a offset_b} seedOffsets $offsets {
            dict set p $side [lmap own [dict get $corner_p $side] typ [dict get $typical $side] mv $seedOffsets {
                expr {$own + $mv * 1e-3 - $typ}
            }]
        }
        set params [file join $folder ${corner}_$seed.params]
        set out [file join $folder ${corner}_$seed.dat]
        if {[catch {
            dt::write_model_params $params [list "$corner with the comparator offsets of seed $seed, written by scripts/trim_seeds.tcl"] $p
            exec vvp -n $image +params=$params +out=$out +from_uv=10000 +to_uv=40000 +by_uv=100 2>@1
            set figures [dt::sweep_figures [dt::read_sweep $out]]
        } message]} {
            fail "$corner seed $seed: $message"
        }
        set low [dict get $figures out_min_v]
        set high [dict get $figures out_max_v]
        if {$low < 0.3 || $high > 0.5 || [dict get $figures failed_trims]} { incr misses }
        if {$worstLow eq "" || $low < [lindex $worstLow 0]} { set worstLow [list $low $seed [dict get $figures step_out_min_mv]] }
        if {$worstHigh eq "" || $high > [lindex $worstHigh 0]} { set worstHigh [list $high $seed [dict get $figures step_out_max_mv]] }
        puts [format "%-9s %5s %9.4f %7.1f %9.4f %7.1f %8d %7d" $corner $seed $low \
            [dict get $figures step_out_min_mv] $high [dict get $figures step_out_max_mv] \
            [dict get $figures symbols_max] [dict get $figures failed_trims]]
    }
    puts [format "%-9s worst low %.4f V (seed %s, %.1f mV), worst high %.4f V (seed %s, %.1f mV)" $corner \
        {*}$worstLow {*}$worstHigh]
}
puts "$misses corner and seed pairs with a step outside 0.3 to 0.5 V or a failed trim"
exit [expr {$misses > 0}]
