source [file join [file dirname $here] plots plot.tcl]
set cases [file join $here cases plots]
set output [file join [file dirname $here] build tests plots]
file mkdir $output

# the closed form that tests/cases/plots/response.dat and notch.dat hold
proc test_gain_db {frequency} {
    set x [expr {$frequency/0.5}]
    set u [expr {$frequency/50.0}]
    set highpass [expr {$x/sqrt(1.0 + $x*$x)}]
    set notch [expr {hypot(1.0 - $u*$u, $u/175.0)/hypot(1.0 - $u*$u, $u/1.75)}]
    expr {20.0*log10(100.0*$highpass*$notch)}
}

# response format
set response [plot::read_response $cases/response.dat]
set points [dict get $response points]
check plots_response_run {[string match "closed form, 40 dB*" [dict get $response run]]} [dict get $response run]
check plots_response_count {[llength $points] == 22} [llength $points]
set worst 0.0
foreach point $points {
    lassign $point frequency gain
    set worst [expr {max($worst, abs($gain - [test_gain_db $frequency]))}]
}
check plots_response_closed_form {$worst < 1e-3} $worst
set deepest [lindex [lsort -real -index 1 $points] 0]
check plots_response_notch_at_50hz {[near [lindex $deepest 0] 50.0 1e-9] && [near [lindex $deepest 1] 0.0 0.01]} $deepest
set at_10hz [lsearch -inline -exact -real -index 0 $points 10.0]
check plots_response_10hz {[near [lindex $at_10hz 1] 39.928 0.002]} $at_10hz

set detail [dict get [plot::read_response $cases/notch.dat] points]
check plots_notch_span {[lindex $detail 0 0] == 45.0 && [lindex $detail end 0] == 55.0 && [llength $detail] == 21} [llength $detail]

foreach name {no_run three_columns text falling one_point nan missing} {
    check plots_response_${name}_fails {[catch {plot::read_response $cases/$name.dat}]}
}

# wrdata columns
set rows [plot::read_columns $cases/noise.dat {frequency noise_only with_paths}]
check plots_columns_known {[llength $rows] == 3 && [near [lindex $rows 1 1] 4.0e-6 1e-12] && [near [lindex $rows 1 2] 4.2e-6 1e-12]} $rows
check plots_columns_swapped_fails {[catch {plot::read_columns $cases/noise_swapped.dat {frequency noise_only with_paths}}]}
check plots_columns_short_row_fails {[catch {plot::read_columns $cases/twotone_short_row.dat {time tone_in tone_out}}]}
check plots_columns_missing_fails {[catch {plot::read_columns $cases/missing.dat {time tone_in tone_out}}]}

# pictures, which need gnuplot
foreach kind {response notch} {
    set png $output/$kind.png
    file delete $png
    set status [catch {plot::$kind $cases/$kind.dat $png} message]
    check plots_${kind}_png {!$status && [file exists $png] && [plot::png_size $png] eq {800 500}} $message
}
check plots_response_garbled_png_fails {[catch {plot::response $cases/text.dat $output/garbled.png}] && ![file exists $output/garbled.png]}

# ecg record picture
set png $output/ecg.png
file delete $png
set status [catch {plot::ecg $cases/ecg.dat $png "test case"} message]
check plots_ecg_png {!$status && [file exists $png] && [plot::png_size $png] eq {800 600}} $message
check plots_ecg_swapped_fails {[catch {plot::ecg $cases/ecg_swapped.dat $output/ecg_swapped.png "test case"}] && ![file exists $output/ecg_swapped.png]}
