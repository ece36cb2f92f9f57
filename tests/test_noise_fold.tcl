set cases [file join $here cases noise_fold]
set kt4r [expr {4 * 1.380649e-23 * 300.15 * 1e3}]

proc fold_expected {density fclk kmax low high} {
    set sum 0.0
    for {set k 1} {$k <= $kmax} {incr k} {
        set centre [expr {$k * $fclk}]
        set sum [expr {$sum + [$density [expr {$centre - $high}] [expr {$centre - $low}]]}]
        set sum [expr {$sum + [$density [expr {$centre + $low}] [expr {$centre + $high}]]}]
    }
    return $sum
}

proc white_band {f1 f2} { expr {$::kt4r * ($f2 - $f1)} }
set pole [expr {1.0 / (2 * acos(-1) * 1e3 * 53.05e-9)}]
proc pole_band {f1 f2} { expr {$::kt4r * $::pole * (atan($f2 / $::pole) - atan($f1 / $::pole))} }

set white [expr {1e6 * sqrt([fold_expected white_band 2000 20 0.5 150])}]
lassign [spice_run $cases/white.sp] status output
set figures [spice_figures $output]
check fold_white_runs {$status == 0} $output
check fold_white_value {[dict exists $figures fold_uvrms] && [near [dict get $figures fold_uvrms] $white [expr {0.01 * $white}]]} "$figures expected $white"

# gain 2 in the deck halves the input-referred figure
set onepole [expr {1e6 * sqrt([fold_expected pole_band 2000 20 0.5 150]) / 2}]
lassign [spice_run $cases/one_pole.sp] status output
set figures [spice_figures $output]
check fold_one_pole_value {$status == 0 && [dict exists $figures fold_uvrms] && [near [dict get $figures fold_uvrms] $onepole [expr {0.01 * $onepole}]]} "$figures expected $onepole"

lassign [spice_run $cases/zero_gain.sp] status output
check fold_zero_gain_fails {$status != 0} $output

lassign [spice_run $cases/missing_source.sp] status output
check fold_missing_source_fails {$status != 0} $output

set conductance [expr {2 * acos(-1) * 0.5 * 20e-12 / 100}]
set pr [expr {1e6 * sqrt(2 * $kt4r / 1e3 * $conductance / pow(2 * acos(-1) * 20e-12, 2) * (1 / 0.5 - 1 / 150.0))}]
lassign [spice_run $cases/pr_known.sp] status output
set figures [spice_figures $output]
check pr_noise_value {$status == 0 && [dict exists $figures pr_uvrms] && [near [dict get $figures pr_uvrms] $pr [expr {0.01 * $pr}]]} "$figures expected $pr"

lassign [spice_run $cases/pr_negative.sp] status output
check pr_noise_negative_fails {$status != 0} $output
