set cases [file join $here cases sat_window]

# level-1 nmos at vgs 1 V, vdsat 0.5 V: m1's drain sits at 0.3 V from 0.3 s to 0.7 s and dips to 0.05 V at 1.2 s
foreach {name expected} {forward -200 reverse -200 late -450} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check sat_window_$name {$status == 0 && [dict exists $figures sat_margin_mv] && [near [dict get $figures sat_margin_mv] $expected 0.5]} $figures
}

# a pmos reports vds and vdsat negative; vsd 0.6 V against 0.5 V at 0.5 s is +100 mV, below m2's +300 mV
lassign [spice_run $cases/pmos.sp] status output
set figures [spice_figures $output]
check sat_window_pmos {$status == 0 && [dict exists $figures sat_margin_mv] && [near [dict get $figures sat_margin_mv] 100 0.5]} $figures

foreach name {unsaved missing outside empty} {
    lassign [spice_run $cases/$name.sp] status output
    check sat_window_${name}_fails {$status != 0} $output
}

set cases [file join $here cases sat_swing]

# the output is 1000 times vin and m1's drain sits 0.6 V above it, so -200 mV leaves m1 at -100 mV;
# m2 sees the opposite swing and m3 stays at +300 mV
foreach {name expected} {known -100 lower -300 upper -300} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check sat_swing_$name {$status == 0 && [dict exists $figures sat_swing_margin_mv] && [near [dict get $figures sat_swing_margin_mv] $expected 0.01]} $figures
}

foreach name {unreachable missing empty} {
    lassign [spice_run $cases/$name.sp] status output
    check sat_swing_${name}_fails {$status != 0} $output
}
