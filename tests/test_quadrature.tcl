set cases [file join $here cases quadrature]

lassign [spice_run $cases/known.sp] status output
set figures [spice_figures $output]
check quadrature_runs {$status == 0} $output
check quadrature_10hz {[dict exists $figures amplitude_10] && [near [dict get $figures amplitude_10] 0.2 2e-4]} $figures
check quadrature_50hz {[dict exists $figures amplitude_50] && [near [dict get $figures amplitude_50] 0.05 5e-5]} $figures
check quadrature_absent_tone {[dict exists $figures amplitude_30] && [dict get $figures amplitude_30] < 1e-4} $figures

# a window of no whole period, or one past the end of the transient, must fail
lassign [spice_run $cases/partial_window.sp] status output
check quadrature_partial_window_fails {$status != 0} $output
lassign [spice_run $cases/beyond_end.sp] status output
check quadrature_beyond_end_fails {$status != 0} $output
