set cases [file join $here cases quadrature]

lassign [spice_run $cases/known.sp] status output
set figures [spice_figures $output]
check quadrature_runs {$status == 0} $output
check quadrature_10hz {[dict exists $figures amplitude_10] && [near [dict get $figures amplitude_10] 0.2 2e-4]} $figures
check quadrature_50hz {[dict exists $figures amplitude_50] && [near [dict get $figures amplitude_50] 0.05 5e-5]} $figures
check quadrature_absent_tone {[dict exists $figures amplitude_30] && [dict get $figures amplitude_30] < 1e-4} $figures

# a 5 mV decay of tau 0.32 s leaks 0.7 dB into a 50 dB-down 50 Hz tone without the weighting
lassign [spice_run $cases/baseline.sp] status output
set figures [spice_figures $output]
check quadrature_baseline_runs {$status == 0} $output
check quadrature_baseline_10hz {[dict exists $figures amplitude_10] && abs(20*log10([dict get $figures amplitude_10]/0.1)) < 0.1} $figures
check quadrature_baseline_50hz {[dict exists $figures amplitude_50] && abs(20*log10([dict get $figures amplitude_50]/0.3e-3)) < 0.1} $figures

# one period puts the tone one bin from DC, inside the weighting's main lobe
lassign [spice_run $cases/one_period.sp] status output
check quadrature_one_period_fails {$status != 0} $output

# a window of no whole period, or one past the end of the transient, must fail
lassign [spice_run $cases/partial_window.sp] status output
check quadrature_partial_window_fails {$status != 0} $output
lassign [spice_run $cases/beyond_end.sp] status output
check quadrature_beyond_end_fails {$status != 0} $output

# an even weighting over one whole period takes the offset out exactly
lassign [spice_run $cases/flat_known.sp] status output
set figures [spice_figures $output]
check quadrature_flat_runs {$status == 0} $output
check quadrature_flat_10hz {[dict exists $figures amplitude_10] && [near [dict get $figures amplitude_10] 0.2 2e-4]} $figures
check quadrature_flat_50hz {[dict exists $figures amplitude_50] && [near [dict get $figures amplitude_50] 0.05 5e-5]} $figures
check quadrature_flat_absent_tone {[dict exists $figures amplitude_30] && [dict get $figures amplitude_30] < 1e-4} $figures
lassign [spice_run $cases/flat_half_period.sp] status output
check quadrature_flat_half_period_fails {$status != 0} $output
