set cases [file join $here cases pulses]

# three pulses of 1 ms in 10 ms either way, the low train counted as high pulses between its dips,
# none, and two of which the second lasts 0.1 ms
foreach {name expected} {high 3 low 3 low_sense_high 4 none 0 two 2} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check pulse_count_$name {$status == 0 && [dict exists $figures pulse_count] && [dict get $figures pulse_count] == $expected} $figures
}

lassign [spice_run $cases/missing.sp] status output
set figures [spice_figures $output]
check pulse_count_missing_fails {$status != 0 && ![dict exists $figures pulse_count]} $output
