set cases [file join $here cases ktc_noise]

# 4kT/C differential a stage, its share of 0.5 to 150 Hz out of 0 to 1 kHz, over the gain
proc ktc_expected {capacitance stages gain} {
    expr {1e6 * sqrt($stages * 4 * 1.380649e-23 * 300.15 / $capacitance * 149.5 / 1000.0) / $gain}
}

foreach {name capacitance stages gain} {known 1e-12 1 1 double_cap 2e-12 1 1 two_stages 1e-12 2 100} {
    set expected [ktc_expected $capacitance $stages $gain]
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check ktc_noise_$name {$status == 0 && [dict exists $figures ktc_uvrms] && [near [dict get $figures ktc_uvrms] $expected [expr {0.005 * $expected}]]} "$figures expected $expected"
}

foreach name {missing negative} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check ktc_noise_${name}_fails {$status != 0 && ![dict exists $figures ktc_uvrms]} $output
}
