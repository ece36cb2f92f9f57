set cases [file join $here cases recovery]

# a half gain up to 0.35 s leaves the window 0.2 to 0.4 s outside 1 dB
# a gain of 1.5 is as far outside on the other side, and 1.1 stays within
foreach {name expected} {dip 0.4 rise 0.4 within 0 deep_first 0.6 deep_last 0.6} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check recovery_$name {$status == 0 && [dict exists $figures recovery_s] && [near [dict get $figures recovery_s] $expected 1e-9]} $figures
}

foreach name {never beyond missing} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check recovery_${name}_fails {$status != 0 && ![dict exists $figures recovery_s]} $output
}
