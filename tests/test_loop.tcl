set cases [file join $here cases loop]

# the replica is opened at an ideal control input, so its margin is the known answer
lassign [spice_run $cases/tian.sp] status output
set figures [spice_figures $output]
check tian_runs {$status == 0} $output
check tian_matches_replica {[dict exists $figures pm_tian] && [near [dict get $figures pm_tian] [dict get $figures pm_replica] 0.2]} $figures
check tian_not_voltage_only {abs([dict get $figures pm_voltage_only] - [dict get $figures pm_replica]) > 2.0} $figures

lassign [spice_run $cases/cmloop.sp] status output
set figures [spice_figures $output]
check cmloop_two_pole {$status == 0 && [dict exists $figures pm_deg] && [near [dict get $figures pm_deg] 18.15 0.5]} $figures

foreach order {30_60 60_30} {
    lassign [spice_run $cases/worst_$order.sp] status output
    set figures [spice_figures $output]
    check worst_$order {$status == 0 && [dict exists $figures worst] && [dict get $figures worst] == 30} $figures
}
lassign [spice_run $cases/worst_missing.sp] status output
check worst_missing_fails {$status != 0} $output

# a triode device must set the margin whichever place it has in the list
foreach order {msat_mlin mlin_msat} {
    lassign [spice_run $cases/saturation_$order.sp] status output
    set figures [spice_figures $output]
    check saturation_$order {$status == 0 && [dict exists $figures sat_margin_mv]
        && [near [dict get $figures sat_margin_mv] [dict get $figures lin_margin_mv] 0.01]
        && [dict get $figures sat_margin_mv] < 0} $figures
}
lassign [spice_run $cases/saturation_unknown.sp] status output
check saturation_unknown_device_fails {$status != 0} $output
