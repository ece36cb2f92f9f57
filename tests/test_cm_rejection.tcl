set cases [file join $here cases cm_rejection]

# 100 times the differential tone against 1e-3 times the common mode: 100 dB; swapped, -100 dB;
# a tenfold smaller leak, 120 dB
foreach {deck expected} {known.sp 100.0 swapped.sp -100.0 smaller_leak.sp 120.0} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    check cm_rejection_[file rootname $deck] {$status == 0 && [dict exists $figures cmrr_db] && [near [dict get $figures cmrr_db] $expected 0.05]} $figures
}

lassign [spice_run $cases/missing.sp] status output
set figures [spice_figures $output]
check cm_rejection_missing_fails {$status != 0 && ![dict exists $figures cmrr_db]} $output
