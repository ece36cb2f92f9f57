set cases [file join $here cases middlebrook]

# gm 1 mS, half the output fed back, 100k || 20k || 1 nF at 10 kHz: |T| 5.755, phase -46.32 deg
lassign [spice_run $cases/known_loop.sp] status output
set figures [spice_figures $output]
check middlebrook_runs {$status == 0} $output
check middlebrook_magnitude {[dict exists $figures t_mag] && [near [dict get $figures t_mag] 5.755 0.01]} $figures
check middlebrook_phase {[dict exists $figures t_phase] && [near [dict get $figures t_phase] -46.32 0.1]} $figures

lassign [spice_run $cases/missing_tv.sp] status output
check middlebrook_missing_ratio_fails {$status != 0} $output

# the replica is opened at an ideal control input, so its margin is the known answer
lassign [spice_run $cases/replica.sp] status output
set figures [spice_figures $output]
check middlebrook_replica_runs {$status == 0} $output
check middlebrook_matches_replica {[dict exists $figures pm_injection] && [near [dict get $figures pm_injection] [dict get $figures pm_replica] 0.2]} $figures
check middlebrook_not_voltage_only {abs([dict get $figures pm_voltage_only] - [dict get $figures pm_replica]) > 2.0} $figures
