set cases [file join $here cases margin]

lassign [spice_run $cases/two_pole.sp] status output
set figures [spice_figures $output]
check margin_two_pole_runs {$status == 0} $output
check margin_two_pole_value {[dict exists $figures pm_deg] && [near [dict get $figures pm_deg] 18.15 0.5]} $figures
check margin_two_pole_ugf {[dict exists $figures ugf_hz] && [near [dict get $figures ugf_hz] 49.1e3 1e3]} $figures

lassign [spice_run $cases/one_pole.sp] status output
set figures [spice_figures $output]
check margin_one_pole_value {$status == 0 && [dict exists $figures pm_deg] && [near [dict get $figures pm_deg] 90.0 1.0]} $figures

# a loop that is negative at low frequency has no margin and must not give one
lassign [spice_run $cases/inverted.sp] status output
set figures [spice_figures $output]
check margin_inverted_fails {$status != 0} $output

lassign [spice_run $cases/below_unity.sp] status output
set figures [spice_figures $output]
check margin_no_crossing_fails {$status != 0 && ![dict exists $figures pm_deg]} $output

# figures of an earlier loop must not stand in for a loop without a crossing
lassign [spice_run $cases/stale.sp] status output
set figures [spice_figures $output]
check margin_stale_fails {$status != 0 && ![dict exists $figures pm_deg]} $output
