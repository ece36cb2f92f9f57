source [file join [file dirname $here] tcl couplings.tcl]
set cases [file join $here cases couplings]

set found [read_couplings $cases/known.spice]
check couplings_pair {[near [coupling $found a b] 5e-15 1e-20]} [coupling $found a b]
check couplings_pair_reversed {[near [coupling $found b a] 5e-15 1e-20]} [coupling $found b a]
check couplings_units {[unit_count $found a b] == 2 && [unit_count $found b a] == 2} [unit_count $found a b]
check couplings_absent {[coupling $found b c] == 0.0}
check couplings_to_many {[near [coupling_to $found a {vss c}] 2.6e-15 1e-20]} [coupling_to $found a {vss c}]

foreach name {garbled empty missing} {
    check couplings_${name}_fails {[catch {read_couplings $cases/$name.spice}]}
}
check couplings_fringe_without_units_fails {[catch {stage_fringe $found summer}]}
check couplings_suffix {[near [spice_number 2.5f] 2.5e-15 1e-24] && [near [spice_number 3meg] 3e6 1e-6] && [near [spice_number -1.5e-3] -1.5e-3 1e-12]}

# the notch table: the band-pass fringe is 8 fF over 3 units, so cin's 3 fF on one unit is 1/3 fF
# beyond it; the floating node has 10 fF to ground
set notch [read_couplings $cases/notch.spice]
check couplings_stage_fringe {[near [stage_fringe $notch bandpass] [expr {8e-15 / 3}] 1e-21]} [stage_fringe $notch bandpass]
set rows [notch_table $notch]
set cin [lsearch -inline -index 0 $rows {across cin, p}]
check couplings_table_cin {[near [lindex $cin 3] [expr {1.0 / 3}] 1e-9] && [near [lindex $cin 5] 0.1 1e-9] && [lindex $cin 2] == 1} $cin
set c1 [lsearch -inline -index 0 $rows {vgp to outp, same side}]
check couplings_table_no_units {[lindex $c1 1] == 0.0 && [lindex $c1 3] == 0.0} $c1
set ground [lsearch -inline -index 0 $rows {floating node to ground, p}]
check couplings_table_ground {[near [lindex $ground 1] 10.0 1e-9] && [near [lindex $ground 5] 0.08 1e-9]} $ground
set cross [lsearch -inline -index 0 $rows {across cin, cross p to n}]
check couplings_table_cross_empty {[lindex $cross 1] == 0.0} $cross
