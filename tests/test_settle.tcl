set cases [file join $here cases settle]

# the decay is timed from the 10 % point of the edge, 0.2 us before each kick, and against the end
# value, which still holds 0.2 % of a 40 us kick, so that kick reads exp(-250.01/40.08) = 0.195 %
# and a 25 us one exp(-250.01/25.2) = 0.0049 %
# a level held through phi1 leaves the 25 us figure as it is
foreach {deck expected tolerance} {slow_first.sp 0.195 0.003 slow_second.sp 0.195 0.003 fast.sp 0.0049 0.0002 shifted.sp 0.0049 0.0002} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    check settle_[file rootname $deck] {$status == 0 && [dict exists $figures settle_pct] && [near [dict get $figures settle_pct] $expected $tolerance]} $figures
}

lassign [spice_run $cases/missing.sp] status output
set figures [spice_figures $output]
check settle_missing_fails {$status != 0 && ![dict exists $figures settle_pct]} $output
