source [file join [file dirname $here] tcl couplings.tcl]
set cases [file join $here cases couplings]

set found [read_couplings $cases/known.spice]
check couplings_pair {[near [coupling $found a b] 5e-15 1e-20]} [coupling $found a b]
check couplings_pair_reversed {[near [coupling $found b a] 5e-15 1e-20]} [coupling $found b a]
check couplings_units {[unit_count $found a b] == 2 && [unit_count $found b a] == 2} [unit_count $found a b]
check couplings_absent {[coupling $found b c] == 0.0}
check couplings_to_many {[near [coupling_to $found a {vss c}] 2.6e-15 1e-20]} [coupling_to $found a {vss c}]
check couplings_fringe {[near [unit_fringe $found a b] 2.5e-15 1e-20]} [unit_fringe $found a b]
check couplings_fringe_order {[near [unit_fringe $found c vss] 0.5e-15 1e-20] && [near [unit_fringe $found vss c] 0.5e-15 1e-20]}

foreach name {garbled empty missing} {
    check couplings_${name}_fails {[catch {read_couplings $cases/$name.spice}]}
}
check couplings_fringe_without_units_fails {[catch {unit_fringe $found b c}]}
check couplings_suffix {[near [spice_number 2.5f] 2.5e-15 1e-24] && [near [spice_number 3meg] 3e6 1e-6] && [near [spice_number -1.5e-3] -1.5e-3 1e-12]}

# the notch table: cin has 0.5 fF beyond one unit's 2.5 fF fringe, the floating node 10 fF to ground
set rows [notch_table [read_couplings $cases/notch.spice]]
set cin [lsearch -inline -index 0 $rows {across cin, p}]
check couplings_table_cin {[near [lindex $cin 3] 0.5 1e-9] && [near [lindex $cin 5] 0.15 1e-9] && [lindex $cin 2] == 1} $cin
set ground [lsearch -inline -index 0 $rows {floating node to ground, p}]
check couplings_table_ground {[near [lindex $ground 1] 10.0 1e-9] && [near [lindex $ground 5] 0.08 1e-9]} $ground
set cross [lsearch -inline -index 0 $rows {across cin, cross p to n}]
check couplings_table_cross_empty {[lindex $cross 1] == 0.0} $cross
