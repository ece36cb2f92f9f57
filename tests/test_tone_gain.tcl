set cases [file join $here cases tone]

lassign [spice_run $cases/divider.sp] status output
set figures [spice_figures $output]
check tone_divider {$status == 0 && [dict exists $figures gain_db] && [near [dict get $figures gain_db] -6.0206 0.01]} $figures

# the pole sits at the tone: -3.01 dB, settled after ten time constants
lassign [spice_run $cases/lowpass.sp] status output
set figures [spice_figures $output]
check tone_lowpass {$status == 0 && [dict exists $figures gain_db] && [near [dict get $figures gain_db] -3.0103 0.01]} $figures

# 100 mV and 3 mV out for 1 mV in: 40 dB, and 20 log10(100/3) = 30.458 dB between the tones
foreach {deck gain rejection} {two_tones.sp 40.0 30.458 two_tones_shifted.sp 40.0 30.458 two_tones_swapped.sp 9.542 -30.458} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    set name tone_[file rootname $deck]
    check ${name}_runs {$status == 0} $output
    check ${name}_gain {[dict exists $figures gain_db] && [near [dict get $figures gain_db] $gain 0.05]} $figures
    check ${name}_rejection {[dict exists $figures rejection_db] && [near [dict get $figures rejection_db] $rejection 0.05]} $figures
}

# the same tones on a 5 mV high-pass decay; swapped, the small tone sits two bins from the
# decay and takes about 0.1 dB of it
foreach {deck gain rejection tolerance} {two_tones_baseline.sp 40.0 50.458 0.1 two_tones_baseline_swapped.sp -10.458 -50.458 0.15} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    set name tone_[file rootname $deck]
    check ${name}_runs {$status == 0} $output
    check ${name}_gain {[dict exists $figures gain_db] && [near [dict get $figures gain_db] $gain $tolerance]} $figures
    check ${name}_rejection {[dict exists $figures rejection_db] && [near [dict get $figures rejection_db] $rejection $tolerance]} $figures
}

# 70 mV against 100 mV: 20 log10(0.7) = -3.098 dB
lassign [spice_run $cases/band_edge.sp] status output
set figures [spice_figures $output]
check tone_band_edge {$status == 0 && [dict exists $figures edge_db] && [near [dict get $figures edge_db] -3.098 0.05]} $figures

foreach deck {missing.sp absent_input.sp} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    check tone_[file rootname $deck]_fails {$status != 0 && ![dict exists $figures gain_db] && ![dict exists $figures rejection_db]} $output
}
