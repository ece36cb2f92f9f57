# run on copies, because the script leaves the pairs' gds beside the cells
set cases [file join [file dirname $here] build tests layout]
file delete -force $cases
file mkdir $cases
foreach mag [glob -directory [file join $here cases layout] *.mag] {
    file copy $mag $cases
}
set rcfile [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
set script [file join [file dirname $here] layout drc.tcl]

proc layout_drc {folder cells} {
    global rcfile script
    set status [catch {exec env LAYOUT_DIR=$folder LAYOUT_CELLS=$cells \
        magic -dnull -noconsole -rcfile $rcfile $script < /dev/null 2>@1} output]
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {^drc (\S+) (\S+)$} $line -> cell count]} {
            dict set counts $cell $count
        }
    }
    return [list $status $counts]
}

# metal1 squares 0.1 um apart: one violation on each facing edge, so two a copy in each pair
lassign [layout_drc $cases spacing] status counts
check layout_drc_spacing {$status != 0 && [dict get $counts spacing] == 2
    && [dict get $counts spacing_pair_plain] == 4 && [dict get $counts failed] == 3} $counts

# 0.3 um apart, and merged where two copies abut
lassign [layout_drc $cases clean] status counts
check layout_drc_clean {$status == 0 && [dict get $counts clean] == 0
    && [dict get $counts clean_pair_mirrored] == 0 && [dict get $counts failed] == 0} $counts

# a clean cell does not hide a bad one, in either order
foreach order {{clean spacing} {spacing clean}} {
    lassign [layout_drc $cases $order] status counts
    check "layout_drc_[join $order _]" {$status != 0 && [dict get $counts failed] == 3} $counts
}

lassign [layout_drc $cases absent] status counts
check layout_drc_missing_fails {$status != 0 && [dict get $counts absent] eq "missing"} $counts
