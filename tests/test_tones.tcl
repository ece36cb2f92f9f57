set cases [file join $here cases tones]

# 100 mV and 3 mV out for 1 mV in: 40 dB, and 20 log10(100/3) = 30.458 dB between the tones
foreach {deck gain rejection} {known.sp 40.0 30.458 shifted.sp 40.0 30.458 swapped.sp 9.542 -30.458} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    set name tones_[file rootname $deck]
    check ${name}_runs {$status == 0} $output
    check ${name}_gain {[dict exists $figures gain_db] && [near [dict get $figures gain_db] $gain 0.05]} $figures
    check ${name}_rejection {[dict exists $figures rejection_db] && [near [dict get $figures rejection_db] $rejection 0.05]} $figures
}

# 70 mV against 100 mV: 20 log10(0.7) = -3.098 dB
lassign [spice_run $cases/edge.sp] status output
set figures [spice_figures $output]
check tones_edge {$status == 0 && [dict exists $figures edge_db] && [near [dict get $figures edge_db] -3.098 0.05]} $figures

lassign [spice_run $cases/missing.sp] status output
set figures [spice_figures $output]
check tones_missing_fails {$status != 0 && ![dict exists $figures gain_db] && ![dict exists $figures rejection_db]} $output
