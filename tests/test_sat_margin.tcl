set cases [file join $here cases sat]

# level-1 devices, vgs 1 V and vth 0.5 V: vdsat 0.5 V, so 1 V gives +500 mV and 0.2 V gives -300 mV
foreach order {forward reverse} {
    lassign [spice_run $cases/$order.sp] status output
    set figures [spice_figures $output]
    check sat_margin_$order {$status == 0 && [dict exists $figures sat_margin_mv] && [near [dict get $figures sat_margin_mv] -300 0.5]} $figures
}

# a pmos reports vds and vdsat negative; vsd 0.8 V against 0.5 V is +300 mV
lassign [spice_run $cases/pmos.sp] status output
set figures [spice_figures $output]
check sat_margin_pmos {$status == 0 && [dict exists $figures sat_margin_mv] && [near [dict get $figures sat_margin_mv] 300 0.5]} $figures

lassign [spice_run $cases/missing.sp] status output
check sat_margin_missing_device_fails {$status != 0} $output

# a sky130 device in triode sets the margin whichever place it has in the list
foreach order {first second} {
    lassign [spice_run $cases/bsim_triode_$order.sp] status output
    set figures [spice_figures $output]
    check sat_margin_bsim_triode_$order {$status == 0 && [dict exists $figures sat_margin_mv]
        && [near [dict get $figures sat_margin_mv] [dict get $figures lin_margin_mv] 0.01]
        && [dict get $figures sat_margin_mv] < 0} $figures
}
