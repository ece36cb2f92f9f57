# magic tcl: full-rule DRC of the drawn leaves, one line a cell
# LAYOUT_CELLS names the cells and LAYOUT_DIR their folder (build/layout by default). Each cell
# is also checked as two abutted copies, plain and mirrored, whose gds is left beside it for the
# kit's deck

set root [file dirname [file dirname [file normalize [info script]]]]
if {[info exists env(LAYOUT_DIR)]} {
    cd $env(LAYOUT_DIR)
} else {
    cd [file join $root build layout]
}
set failed 0

proc drc_errors {cell} {
    load $cell
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        foreach area $boxes {
            puts "  $cell: $why at [lmap value $area {magic::i2u $value}] um"
            incr count
        }
    }
    select clear
    return $count
}

# two copies side by side at the cell's own pitch
proc drc_pair {cell orient} {
    load $cell
    select top cell
    set width [lindex [box values] 2]
    select clear
    set pair ${cell}_pair_$orient
    load $pair -silent
    box values 0 0 0 0
    getcell $cell child 0 0 parent 0 0
    getcell $cell child 0 0 parent [magic::i2u $width]um 0
    if {$orient eq "mirrored"} {
        sideways
    }
    select clear
    return $pair
}

foreach cell $env(LAYOUT_CELLS) {
    if {![file exists $cell.mag]} {
        puts "drc $cell missing"
        incr failed
        continue
    }
    set count [drc_errors $cell]
    puts "drc $cell $count"
    if {$count} {incr failed}
    foreach orient {plain mirrored} {
        set pair [drc_pair $cell $orient]
        gds write $pair.gds
        set count [drc_errors $pair]
        puts "drc $pair $count"
        if {$count} {incr failed}
    }
}
puts "drc failed $failed"
if {$failed} {
    exit 1
}
quit -noprompt
