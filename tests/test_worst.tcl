set cases [file join $here cases worst]

# gains 40.9 and 39.8 against 40.2: the largest shift is 0.7 in either order
foreach {name expected} {shift_first 0.7 shift_second 0.7 shift_below 1.1} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check worst_$name {$status == 0 && [dict exists $figures shift_db] && [near [dict get $figures shift_db] $expected 1e-6]} $figures
}
foreach name {shift_missing shift_dropped} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check worst_${name}_fails {$status != 0 && ![dict exists $figures shift_db]} $output
}

foreach name {smallest_first smallest_second} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check worst_$name {$status == 0 && [dict exists $figures iref_ua] && [near [dict get $figures iref_ua] 0.21 1e-9]} $figures
}
foreach name {smallest_missing smallest_dropped} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check worst_${name}_fails {$status != 0 && ![dict exists $figures iref_ua]} $output
}
