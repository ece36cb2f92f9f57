set cases [file join $here cases switch_settle]

# windows of 0.1 s stepping by 1/240 s from the switch at 0.1 s, the last ending 0.2042 s after it
# a residual 33 dB down holds from the first window, and one twice as large (27 dB) never holds,
# so its figure lies one step past the run; a residual that stops 50 ms after the switch leaves
# the Hann-weighted window once it covers less than 40.5 ms of it, first in the window from
# 0.1125 s, which ends 0.1125 s after the switch; one that appears 150 ms after the switch fails
# the last windows after earlier ones held
set past_run [expr {0.2 + 2.0 / 240}]
foreach {name expected} [list held 0.1 doubled $past_run stops 0.1125 late $past_run] {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check switch_settle_$name {$status == 0 && [dict exists $figures switch_settle_s] && [near [dict get $figures switch_settle_s] $expected 1e-4]} $figures
}

foreach name {missing short} {
    lassign [spice_run $cases/$name.sp] status output
    set figures [spice_figures $output]
    check switch_settle_${name}_fails {$status != 0 && ![dict exists $figures switch_settle_s]} $output
}
