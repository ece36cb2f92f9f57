set cases [file join $here cases tone]

lassign [spice_run $cases/divider.sp] status output
set figures [spice_figures $output]
check tone_divider {$status == 0 && [dict exists $figures gain_db] && [near [dict get $figures gain_db] -6.0206 0.01]} $figures

# the pole sits at the tone: -3.01 dB, settled after ten time constants
lassign [spice_run $cases/lowpass.sp] status output
set figures [spice_figures $output]
check tone_lowpass {$status == 0 && [dict exists $figures gain_db] && [near [dict get $figures gain_db] -3.0103 0.01]} $figures

lassign [spice_run $cases/missing.sp] status output
check tone_missing_node_fails {$status != 0} $output
