set cases [file join $here cases gate_noise]
set kt4 [expr {4 * 1.380649e-23 * 300.15}]

# 4kTG on each of two inputs, through 20 pF, integrated over 0.5 to 150 Hz
proc gate_expected {conductance} {
    expr {1e6 * sqrt(2 * $::kt4 * $conductance / pow(2 * acos(-1) * 20e-12, 2) * (1 / 0.5 - 1 / 150.0))}
}

foreach {name conductance} {known 1e-12 quadruple 4e-12} {
    set expected [gate_expected $conductance]
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check gate_noise_$name {$status == 0 && [dict exists $figures gate_uvrms] && [near [dict get $figures gate_uvrms] $expected [expr {0.01 * $expected}]]} "$figures expected $expected"
}

foreach name {negative missing} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check gate_noise_${name}_fails {$status != 0 && ![dict exists $figures gate_uvrms]} $output
}
