# placement map of the p half, row 0 at the top, column 0 at the outer edge
#   A c1   B c2   I cin   D cdamp   L cloop   O cload   (band-pass)
#   S cint   X cx   P cbp   Q cdamp   (summer)   . dummy tied to vss
# every capacitor is point-symmetric about the centre of the half, so all of them share
# its centroid; the n half is the mirror image across the seam, with every net swapped
set mim_map {
    ..BDAA.AAABBO
    ..BDAASAAABBO
    ..BDAASAAABBO
    ..BDAAQAAABBO
    .DBDAAXAAABBO
    .DBDAAPAAABBO
    .DBDAAQAAABBO
    .DBDAAXAAABBO
    .DBDAAPAAABBO
    IDBDAAQAAABDO
    IDBDAAXAAABDO
    IDBDAAPAAABDO
    IDBDAAQAAABD.
    .DBDAAXAAABD.
    LDBDAAPAAABDL
    LDBAAAPAADBDL
    .DBAAAXAADBD.
    .DBAAAQAADBDI
    ODBAAAPAADBDI
    ODBAAAXAADBDI
    ODBAAAQAADBDI
    OBBAAAPAADBD.
    OBBAAAXAADBD.
    OBBAAAQAADBD.
    OBBAAAPAADBD.
    OBBAAAXAADBD.
    OBBAAAQAADB..
    OBBAAASAADB..
    OBBAAASAADB..
    OBBAAA.AADB..
}

# top and bottom plate of each letter on the p side, and its instance in the SPICE levels
set mim_caps {
    A {flp  vgp  bandpass xc1p}
    B {flp  bpp  bandpass xc2p}
    I {swp  ibp  bandpass xcinp}
    D {swp  vcm  bandpass xcdampp}
    L {ltp  lbp  bandpass xcloopp}
    O {bpp  vss  bandpass xcloadp}
    S {svgp outp summer xcintp}
    X {topp bxp  summer xcxp}
    P {topp bbp  summer xcbpp}
    Q {topp bdp  summer xcdampp}
    . {vss  vss  {} {}}
}

# unit geometry from the kit's generator, relative to the unit origin
set mim_pitch_y 6.1
set mim_plate 3.18
set mim_plate_y 2.45
set mim_top_left -2.785
set mim_bottom_track0 1.80
set mim_bottom_pitch 0.58

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# cut size, lower pad and upper pad (width, height) of each via
array set via_sizes {
    via1 {0.26 m1 {0.40 0.40} m2 {0.40 0.46}}
    via2 {0.28 m2 {0.40 0.46} m3 {0.46 0.46}}
    via3 {0.32 m3 {0.50 0.50} m4 {0.50 0.50}}
}

proc via {kind x y} {
    lassign $::via_sizes($kind) cut lower lower_pad upper upper_pad
    foreach {layer pad} [list $lower $lower_pad $upper $upper_pad] {
        lassign $pad w h
        rect $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
    }
    set half [expr {$cut / 2.0}]
    rect $kind [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc net_n {net} {
    if {$net in {vcm vss}} {
        return $net
    }
    return [string range $net 0 end-1]n
}

# each capacitor's units in the map must equal its mult in the SPICE level
proc mim_check_counts {root} {
    set rows [llength $::mim_map]
    set columns [string length [lindex $::mim_map 0]]
    foreach {letter entry} $::mim_caps {
        lassign $entry top bottom file instance
        set units {}
        for {set r 0} {$r < $rows} {incr r} {
            for {set c 0} {$c < $columns} {incr c} {
                if {[string index [lindex $::mim_map $r] $c] eq $letter} {
                    lappend units [list $r $c]
                }
            }
        }
        foreach unit $units {
            lassign $unit r c
            set image [string index [lindex $::mim_map [expr {$rows - 1 - $r}]] [expr {$columns - 1 - $c}]]
            if {$image ne $letter} {
                error "map: $letter at row $r column $c has no point image"
            }
        }
        if {$file eq ""} {
            continue
        }
        set channel [open [file join $root spice $file.spice]]
        set text [read $channel]
        close $channel
        if {![regexp -line "^$instance\\s.*\\smult=(\\d+)" $text -> mult]} {
            error "no $instance with mult in spice/$file.spice"
        }
        if {$mult != [llength $units]} {
            error "map: $instance has [llength $units] units, spice/$file.spice has $mult"
        }
    }
}

# runs of one net down a column, {net first last}; side 0 is the top plate, 1 the bottom plate
proc column_runs {column side} {
    set runs {}
    set rows [llength $::mim_map]
    for {set r 0} {$r < $rows} {incr r} {
        set net [lindex [dict get $::mim_caps [string index [lindex $::mim_map $r] $column]] $side]
        if {[llength $runs] && [lindex $runs end 0] eq $net} {
            lset runs end 2 $r
        } else {
            lappend runs [list $net $r $r]
        }
    }
    return $runs
}

proc column_letters {column} {
    join [lmap row $::mim_map {string index $row $column}] ""
}

proc column_bottoms {column} {
    set nets {}
    foreach run [column_runs $column 1] {
        set net [lindex $run 0]
        if {$net ne "vss" && $net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# shapes of the p half are collected and painted twice, the second time mirrored at the seam
proc shape {layer x1 y1 x2 y2} {
    lappend ::mim_shapes [list $layer $x1 $y1 $x2 $y2]
}

proc shape_via {kind x y} {
    lappend ::mim_shapes [list $kind $x $y]
}

proc draw_mim_array {root} {
    global mim_map mim_caps mim_pitch_y mim_plate mim_plate_y mim_top_left
    global mim_bottom_track0 mim_bottom_pitch
    mim_check_counts $root
    set rows [llength $mim_map]
    set columns [string length [lindex $mim_map 0]]
    set ::mim_shapes {}
    set exits {}

    # unit cell from the kit's generator
    cellname create mim_unit
    load mim_unit
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 4.5 l 4.5}]

    # row r of the map is centred at y(r); the ring rows are -1 and rows
    set ring_bottom $mim_plate_y
    proc ::mim_y {r} "expr {$ring_bottom + ($rows - \$r) * $mim_pitch_y}"
    set y_out -1.2
    set y_top [expr {[mim_y -1] + $mim_plate_y}]
    set gap_bottom [expr {([mim_y [expr {$rows - 1}]] + [mim_y $rows]) / 2}]
    set gap_top [expr {([mim_y 0] + [mim_y -1]) / 2}]

    # columns left to right, each with its channel on the left
    set ring_x $mim_plate
    set right [expr {2 * $mim_plate}]
    set placed {}
    for {set c 0} {$c < $columns} {incr c} {
        set exiting {}
        foreach run [column_runs $c 0] {
            lassign $run net first last
            if {$net eq "vss"} {
                continue
            }
            if {$net eq "flp"} {
                if {$last != $rows - 1 && $first != 0} {
                    error "map: flp run in column $c reaches neither strap"
                }
                continue
            }
            lappend exiting [list $net $last]
        }
        # the floating node leaves its bottom strap by one track, beside the first whole c1 column
        if {![info exists flp_drop] && [regexp {^A+$} [column_letters $c]]} {
            set flp_drop $c
            lappend exiting [list flp $rows]
        }
        # the deepest exit lies nearest the column, so no stub crosses a track
        set exiting [lsort -integer -index 1 $exiting]
        set x [expr {$right + 0.5}]
        set shields [list $x]
        set tracks {}
        set x [expr {$x + 0.3}]
        foreach exit $exiting {
            set x [expr {$x + 0.3}]
            lappend tracks [list {*}$exit [expr {$x + 0.25}]]
            set x [expr {$x + 0.8}]
            lappend shields $x
            set x [expr {$x + 0.3}]
        }
        # unrelated met3 keeps 1.34 um from the MIM layer (capm.11), also from a via pad on the shield
        set center [expr {$x + 1.3 + $mim_plate}]
        set bottoms [column_bottoms $c]
        set edge [expr {max($mim_plate, $mim_bottom_track0 + $mim_bottom_pitch * ([llength $bottoms] - 1) + 0.21)}]
        set right [expr {$center + $edge}]
        lappend placed [list $c $center $edge $bottoms $tracks $shields]
    }
    set seam [expr {$right + 0.6}]

    # units, with the ring around the map
    set units {}
    foreach column [list [list -1 $ring_x $mim_plate] {*}$placed] {
        lassign $column c center edge
        for {set r -1} {$r <= $rows} {incr r} {
            if {$c < 0 || $r < 0 || $r == $rows} {
                set letter .
            } else {
                set letter [string index [lindex $mim_map $r] $c]
            }
            lappend units [list $center [mim_y $r] $letter $edge]
        }
    }

    # ring: top row and side column joined in met3, bottom row in met4
    shape m3 0 [expr {[mim_y -1] - $mim_plate_y}] $seam $y_top
    shape m3 0 0 [expr {2 * $mim_plate}] $y_top
    shape m4 0 [expr {$ring_bottom - 1.0}] $seam [expr {$ring_bottom + 1.0}]
    shape m3 [expr {$ring_x - 0.25}] [expr {$y_out - 0.25}] [expr {$ring_x + 0.25}] 0
    shape_via via2 $ring_x $y_out
    lappend exits [list $ring_x vss]

    # dummies have the top plate tied to the bottom plate; wider columns extend every plate
    foreach unit $units {
        lassign $unit x y letter edge
        if {$letter eq "."} {
            shape m4 [expr {$x + 1.2}] [expr {$y - 1.0}] [expr {$x + 2.8}] [expr {$y + 1.0}]
        }
        if {$edge > $mim_plate} {
            shape m3 [expr {$x + $mim_plate - 0.1}] [expr {$y - $mim_plate_y}] [expr {$x + $edge}] [expr {$y + $mim_plate_y}]
        }
    }

    set flp_bottom {}
    set flp_top {}
    set flp_full {}
    foreach column $placed {
        lassign $column c center edge bottoms tracks shields

        # shields, tied to the top ring
        foreach s $shields {
            shape m3 $s 0 [expr {$s + 0.3}] [mim_y -1]
        }

        # bottom plates on met2 tracks under the column
        set i 0
        foreach net $bottoms {
            set tx [expr {$center + $mim_bottom_track0 + $mim_bottom_pitch * $i}]
            set highest {}
            for {set r 0} {$r < $rows} {incr r} {
                if {[lindex [dict get $mim_caps [string index [lindex $mim_map $r] $c]] 1] eq $net} {
                    shape_via via2 $tx [mim_y $r]
                    if {$highest eq ""} {
                        set highest $r
                    }
                }
            }
            shape m2 [expr {$tx - 0.2}] [expr {$y_out - 0.25}] [expr {$tx + 0.2}] [expr {[mim_y $highest] + 0.23}]
            lappend exits [list $tx $net]
            incr i
        }

        # vss bottom plates join the ring in met3, or reach the nearest shield in met4
        foreach run [column_runs $c 1] {
            lassign $run net first last
            if {$net ne "vss"} {
                continue
            }
            if {$first == 0 || $last == $rows - 1} {
                set y1 [expr {$last == $rows - 1 ? [mim_y $rows] : [mim_y $last]}]
                set y2 [expr {$first == 0 ? [mim_y -1] : [mim_y $first]}]
                shape m3 [expr {$center - $mim_plate}] $y1 [expr {$center + $edge}] $y2
                continue
            }
            if {[string map {. ""} [string range [column_letters $c] $first $last]] ne ""} {
                error "map: a load in column $c has its bottom plate cut off from vss"
            }
            set s [lindex $shields end]
            for {set r $first} {$r <= $last} {incr r} {
                shape m4 [expr {$s - 0.1}] [expr {[mim_y $r] - 0.25}] [expr {$center + $mim_top_left + 0.1}] [expr {[mim_y $r] + 0.25}]
                shape_via via3 [expr {$s + 0.15}] [mim_y $r]
            }
        }

        # top plates: a met4 spine down each run
        foreach run [column_runs $c 0] {
            lassign $run net first last
            if {$last > $first} {
                shape m4 [expr {$center - 2.0}] [expr {[mim_y $last] - 1.0}] [expr {$center + 0.5}] [expr {[mim_y $first] + 1.0}]
            }
            if {$net eq "flp"} {
                if {$last == $rows - 1} {
                    lappend flp_bottom $center
                }
                if {$first == 0} {
                    lappend flp_top $center
                }
                if {$first == 0 && $last == $rows - 1} {
                    lappend flp_full $center
                }
            }
        }

        # one stub from the lowest unit of a run to its channel track, which leaves the array
        foreach track $tracks {
            lassign $track net last tx
            if {$net eq "flp"} {
                set ty $gap_bottom
                lappend flp_bottom $tx
            } else {
                set ty [mim_y $last]
                shape m4 [expr {$tx - 0.25}] [expr {$ty - 0.25}] [expr {$center + $mim_top_left + 0.1}] [expr {$ty + 0.25}]
            }
            shape_via via3 $tx $ty
            shape m3 [expr {$tx - 0.25}] [expr {$y_out - 0.25}] [expr {$tx + 0.25}] [expr {$ty + 0.25}]
            shape_via via2 $tx $y_out
            lappend exits [list $tx $net]
        }
    }

    # floating-node straps in the row gaps below and above the map
    foreach column $placed {
        lassign $column c center
        if {$center in $flp_bottom} {
            shape m4 [expr {$center - 2.0}] [expr {$gap_bottom - 0.25}] [expr {$center + 0.5}] [mim_y [expr {$rows - 1}]]
        }
    }
    shape m4 [expr {[tcl::mathfunc::min {*}$flp_bottom] - 2.0}] [expr {$gap_bottom - 0.25}] \
        [expr {[tcl::mathfunc::max {*}$flp_bottom] + 0.5}] [expr {$gap_bottom + 0.25}]
    set top_only {}
    foreach x $flp_top {
        if {$x ni $flp_full} {
            lappend top_only $x
        }
    }
    if {[llength $top_only]} {
        set middle [expr {([tcl::mathfunc::min {*}$top_only] + [tcl::mathfunc::max {*}$top_only]) / 2}]
        set nearest [lindex $flp_full 0]
        foreach x $flp_full {
            if {abs($x - $middle) < abs($nearest - $middle)} {
                set nearest $x
            }
        }
        set span [list {*}$top_only $nearest]
        foreach x $span {
            shape m4 [expr {$x - 2.0}] [mim_y 0] [expr {$x + 0.5}] [expr {$gap_top + 0.25}]
        }
        shape m4 [expr {[tcl::mathfunc::min {*}$span] - 2.0}] [expr {$gap_top - 0.25}] \
            [expr {[tcl::mathfunc::max {*}$span] + 0.5}] [expr {$gap_top + 0.25}]
    }

    # the array cell, both halves
    cellname create mim_array
    load mim_array
    foreach unit $units {
        lassign $unit x y
        getcell mim_unit child 0 0 parent [format %.3fum $x] [format %.3fum $y]
        getcell mim_unit h child 0 0 parent [format %.3fum [expr {2 * $seam - $x}]] [format %.3fum $y]
    }
    foreach item $::mim_shapes {
        if {[llength $item] == 3} {
            lassign $item kind x y
            via $kind $x $y
            via $kind [expr {2 * $seam - $x}] $y
        } else {
            lassign $item layer x1 y1 x2 y2
            rect $layer $x1 $y1 $x2 $y2
            rect $layer [expr {2 * $seam - $x2}] $y1 [expr {2 * $seam - $x1}] $y2
        }
    }
    set all {}
    foreach exit $exits {
        lassign $exit x net
        lappend all [list $x $net] [list [expr {2 * $seam - $x}] [net_n $net]]
    }
    return [dict create exits [lsort -real -index 0 $all] y_out $y_out width [expr {2 * $seam}] height $y_top]
}
