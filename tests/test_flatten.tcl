source [file join [file dirname $here] tcl flatten.tcl]
set cases [file join $here cases flatten]

set text [flatten $cases/top.spice top [list $cases/leaf.spice]]
set lines [split [string trim $text] \n]
check flatten_ports {[lsearch -exact $lines ".subckt top in out vss"] >= 0} $text
check flatten_transistor {[lsearch -glob $lines "xm2.xleaf.XM1 mid vss xm2_inner vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad='int((nf+1)/2) * W/nf * 0.29' nf=1"] >= 0} $text
check flatten_capacitor {[lsearch -glob $lines "xm1.xcap xm1_inner mid sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 mult=2 m=2"] >= 0} $text
check flatten_element {[lsearch -glob $lines "ccload out vss 1p"] >= 0} $text
check flatten_count {[llength [lsearch -all -glob $lines x*]] == 4} $text

foreach {name leaves} {ports leaf.spice repeated leaf.spice source {} lost {}} {
    set paths [lmap leaf $leaves {file join $cases $leaf}]
    check flatten_${name}_fails {[catch {flatten $cases/$name.spice top $paths}]}
}
check flatten_missing_cell_fails {[catch {flatten $cases/top.spice nothing [list $cases/leaf.spice]}]}
check flatten_missing_leaf_fails {[catch {flatten $cases/top.spice top {}}] && [catch {flatten $cases/top.spice top [list $cases/none.spice]}]}
