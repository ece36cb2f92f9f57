set cases [file join $here cases settle]

# a kick decaying with 40 us leaves exp(-250/40) = 0.193 % at the end of a 250 us phi1, one of 25 us 0.0046 %
foreach {deck expected tolerance} {slow_first.sp 0.193 0.005 slow_second.sp 0.193 0.005 fast.sp 0.0046 0.0003} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    check settle_[file rootname $deck] {$status == 0 && [dict exists $figures settle_pct] && [near [dict get $figures settle_pct] $expected $tolerance]} $figures
}

lassign [spice_run $cases/missing.sp] status output
set figures [spice_figures $output]
check settle_missing_fails {$status != 0 && ![dict exists $figures settle_pct]} $output
