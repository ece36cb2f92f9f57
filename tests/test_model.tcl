source [file join [file dirname $here] tcl model_bench.tcl]
source [file join [file dirname $here] tcl notch.tcl]
set cases [file join $here cases model]
set work [file join [file dirname $here] build tests model]
file delete -force $work
file mkdir $work

# lumping: halves averaged, a node to its own image is twice its value to ground, a node to
# another node's image is a cross capacitor
set units [dict create {4.5 4.5} 40e-15 {6.0 6.0} 70e-15]
set lumped [model::lump [model::capacitors [model::core_cards $cases/lump.spice notch_core] $units]]
proc lumped_ff {lumped key} {
    expr {[dict exists $lumped $key] ? 1e15 * [dict get $lumped $key] : -1.0}
}
check model_lump_mim {[near [lumped_ff $lumped cap.fl.vg] 80.0 1e-9]} [lumped_ff $lumped cap.fl.vg]
check model_lump_mim_size {[near [lumped_ff $lumped cap.lt.lb] 70.0 1e-9]} [lumped_ff $lumped cap.lt.lb]
check model_lump_ground {[near [lumped_ff $lumped cap.fl.gnd] 5.0 1e-9]} [lumped_ff $lumped cap.fl.gnd]
check model_lump_cross {[near [lumped_ff $lumped cross.fl.vg] 2.0 1e-9]} [lumped_ff $lumped cross.fl.vg]
check model_lump_either_order {[near [lumped_ff $lumped cap.bx.top] 8.0 1e-9] && ![dict exists $lumped cap.top.bx]} [lumped_ff $lumped cap.bx.top]
check model_lump_input {[near [lumped_ff $lumped cap.x.ib] 0.5 1e-9]} [lumped_ff $lumped cap.x.ib]
check model_lump_other_cell {![dict exists $lumped cap.fl.gnd] || [lumped_ff $lumped cap.fl.gnd] < 6.0}

# a 3 fF bridge from swp to swn is 6 fF from sw to the virtual ground, where 3 fF from each half
# to vss is 3 fF
set capacitors [model::capacitors [model::core_cards $cases/lump.spice notch_core] $units]
set bridged [model::lump [list {*}$capacitors xbandpass_xnetwork_swp xbandpass_xnetwork_swn 3e-15]]
set grounded [model::lump [list {*}$capacitors xbandpass_xnetwork_swp vss 3e-15 vss xbandpass_xnetwork_swn 3e-15]]
check model_lump_bridge {[near [lumped_ff $bridged cap.sw.gnd] 7.0 1e-9]} [lumped_ff $bridged cap.sw.gnd]
check model_lump_bridge_against_ground {[near [lumped_ff $grounded cap.sw.gnd] 4.0 1e-9]} [lumped_ff $grounded cap.sw.gnd]
check model_lump_sizes {[lsort [model::mim_sizes [model::core_cards $cases/lump.spice notch_core]]] eq {{4.5 4.5} {6.0 6.0}}} [model::mim_sizes [model::core_cards $cases/lump.spice notch_core]]
foreach name {missing_net garbled no_core no_size} {
    check model_lump_${name}_fails {[catch {model::lump [model::capacitors [model::core_cards $cases/$name.spice notch_core] $units]}]}
}
check model_lump_no_unit_value_fails {[catch {model::capacitors [model::core_cards $cases/lump.spice notch_core] [dict create {4.5 4.5} 40e-15]}]}

# printed figures
check model_figure {[model::figure "a = 1\nrejection_db = 44.5\n" rejection_db] == 44.5}
check model_figure_missing_fails {[catch {model::figure "rejection = 44.5\n" rejection_db}]}
check model_figure_garbled_fails {[catch {model::figure "rejection_db = 4x4\n" rejection_db}]}
check model_figure_nan_fails {[catch {model::figure "rejection_db = nan\n" rejection_db}]}
check model_agreement_either_order {[near [model::agreement 44.0 41.5] 2.5 1e-12] && [near [model::agreement 41.5 44.0] 2.5 1e-12]}

# quadrature of a stepped record: 2 mV at 50 Hz against a 1 mV tone is 6.02 dB, less the hold's
# sinc droop of 0.002 dB; the absent 10 Hz tone reads far down
proc write_record {path amplitude_v} {
    set channel [open $path w]
    for {set n 1} {$n <= 1281} {incr n} {
        set time [expr {$n * 250e-6}]
        puts $channel [format "%.9e 0 0 %.9e" $time [expr {$amplitude_v * sin(2 * acos(-1) * 50 * ($time - 125e-6))}]]
    }
    close $channel
}
write_record $work/double.record 2e-3
set deck $work/double.sp
model::write_text $deck [model::quadrature_deck $work/double.record {10 1 50 1} {0.12 0.32}]
set text [model::spice $deck]
check model_quadrature_known {[near [model::figure $text gain_50hz_db] 6.018 0.01]} [model::figure $text gain_50hz_db]
check model_quadrature_absent_tone {[model::figure $text gain_10hz_db] < -60.0} [model::figure $text gain_10hz_db]
write_record $work/half.record 0.5e-3
model::write_text $deck [model::quadrature_deck $work/half.record {10 1 50 1} {0.12 0.32}]
set text [model::spice $deck]
check model_quadrature_half {[near [model::figure $text gain_50hz_db] -6.023 0.01]} [model::figure $text gain_50hz_db]
set channel [open $work/garbled.record w]
puts $channel "0.00025 0 0 1e-3\n0.0005 zero 0 2e-3"
close $channel
check model_quadrature_garbled_fails {[catch {model::quadrature_deck $work/garbled.record {10 1 50 1} {0.12 0.32}}]}
check model_quadrature_missing_fails {[catch {model::quadrature_deck $work/none.record {10 1 50 1} {0.12 0.32}}]}

# the model itself against the ideal transfer of the unit counts: op-amps of 1e9, no parasitics,
# a flat front end of 100; then the summer's band-pass capacitor one unit short
proc ideal_params {path counts} {
    set unit 43.2e-15
    set lines {"opamp_gain 1e9" "fe_gain 100" "fe_highpass_hz 0.001" "fe_lowpass_hz 1e5"}
    foreach {name nodes} {c1 {fl vg} c2 {fl bp} cin {ib sw} cdamp {sw gnd} cloop {lt lb}
                          sint {vs out} sx {bx top} sbp {bb top} sdamp {bd top} bpload {bp gnd}} {
        lassign $nodes a b
        lappend lines "cap.$a.$b [expr {[dict get $counts $name] * $unit}]"
    }
    foreach node {x ib sw fl vg lt lb bp bx top vs bb bd out} {
        lappend lines "cap.$node.gnd 1e-21"
    }
    model::write_text $path [join $lines \n]\n
}
set binary [model::build $work]
foreach {case change} {ideal {} short {sbp 7}} {
    set counts [dict merge $notch::counts $change]
    ideal_params $work/$case.params $counts
    set figures [notch::figures $counts]
    set expected_gain [expr {40.0 + [dict get $figures gain_10hz_db]}]
    set omega [expr {2 * acos(-1) / 40.0}]
    set sint [dict get $counts sint]
    set sdamp [dict get $counts sdamp]
    set lowpass_50hz_db [expr {20 * log10($sdamp / hypot($sint + $sdamp - $sint * cos($omega), $sint * sin($omega)))}]
    set expected_rejection [expr {[dict get $figures gain_10hz_db] - [dict get $figures residual_db] - $lowpass_50hz_db}]
    model::simulate $binary $work/$case.params $work/$case.record 0.3201 {10 1 50 1}
    model::write_text $work/$case.sp [model::quadrature_deck $work/$case.record {10 1 50 1} {0.12 0.32}]
    set text [model::spice $work/$case.sp]
    set gain [model::figure $text gain_10hz_db]
    set rejection [expr {$gain - [model::figure $text gain_50hz_db]}]
    check model_${case}_gain {[near $gain $expected_gain 0.02]} "$gain against $expected_gain"
    check model_${case}_rejection {[near $rejection $expected_rejection [expr {$case eq "ideal" ? 0.1 : 0.02}]]} "$rejection against $expected_rejection"
}
# at 2.4 kHz the short case's 60 Hz rejection is its 50 Hz rejection at 2 kHz, since the notch
# follows the clock, and 50 Hz then lies off the notch
foreach tone {60 50} {
    model::simulate $binary $work/short.params $work/short$tone.record 0.3201 [list 10 1 $tone 1] {+fclk_hz=2400}
    model::write_text $work/short$tone.sp [model::quadrature_deck $work/short$tone.record [list 10 1 $tone 1] {0.12 0.32}]
    set text [model::spice $work/short$tone.sp]
    set clocked_rejection($tone) [expr {[model::figure $text gain_10hz_db] - [model::figure $text gain_${tone}hz_db]}]
}
check model_clock_follows {[near $clocked_rejection(60) $rejection 0.05]} "$clocked_rejection(60) against $rejection"
check model_clock_moves_notch {$clocked_rejection(50) < 10.0} $clocked_rejection(50)
check model_three_tones_fail {[catch {model::simulate $binary $work/short.params $work/three.record 0.01 {10 1 50 1 60 1}}]}
check model_missing_params_fails {[catch {model::simulate $binary $work/none.params $work/none.record 0.01 {10 1}}]}
model::write_text $work/partial.params "opamp_gain 1e4\n"
check model_partial_params_fails {[catch {model::simulate $binary $work/partial.params $work/partial.record 0.01 {10 1}}]}
