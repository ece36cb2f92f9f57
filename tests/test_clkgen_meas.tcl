set cases [file join $here cases clkgen]

# unequal gaps in both orders
foreach {deck expected} {short_first.sp 150 short_second.sp 150 late_complement.sp 180 early_complement.sp 230} {
    lassign [spice_run $cases/$deck] status output
    set figures [spice_figures $output]
    check nonoverlap_[file rootname $deck] {$status == 0 && [dict exists $figures nonoverlap_ns] && [near [dict get $figures nonoverlap_ns] $expected 2]} $figures
}

lassign [spice_run $cases/overlap.sp] status output
check nonoverlap_overlap_fails {$status != 0 && [string match *overlap* $output]} $output

lassign [spice_run $cases/missing.sp] status output
set figures [spice_figures $output]
check nonoverlap_missing_fails {$status != 0 && ![dict exists $figures nonoverlap_ns]} $output
