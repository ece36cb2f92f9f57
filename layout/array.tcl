# placement map of the p half, row 0 at the top, column 0 at the outer edge
#   A c1   B c2   I cin   D cdamp   L cloop   O cload   (band-pass)
#   S cint   X cx   P cbp   Q cdamp   (summer)   . dummy tied to vss
# every capacitor is point-symmetric about the centre of the half, so all of them share
# its centroid; the n half is the mirror image across the seam, with every net swapped
set mim_map {
    .DBAAA.AADBBO
    .DBAAASAADBBO
    .DBAAASAADBBO
    .DBAAAQAADBBO
    .DBAAAXAADBBO
    .DBAAAPAADBBO
    .DBAAAQAADBBO
    .DBAAAXAADBBO
    .DBAAAPAADBBO
    .DBAAAQAADBDO
    .DBAAAXAADBDO
    .DBAAAPAADBDO
    .DBAAAQAADBD.
    .IBAAAXAADBI.
    LIBAAAPAADBIL
    LIBDAAPAAABIL
    .IBDAAXAAABI.
    .DBDAAQAAABD.
    ODBDAAPAAABD.
    ODBDAAXAAABD.
    ODBDAAQAAABD.
    OBBDAAPAAABD.
    OBBDAAXAAABD.
    OBBDAAQAAABD.
    OBBDAAPAAABD.
    OBBDAAXAAABD.
    OBBDAAQAAABD.
    OBBDAASAAABD.
    OBBDAASAAABD.
    OBBDAA.AAABD.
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

# unit geometry from the kit's generator, relative to the unit origin, for a bottom plate that
# extends mim_surround beyond the MIM layer (the generator's default is 0.2 um)
set mim_surround 0.2
proc mim_geometry {} {
    global mim_surround mim_pitch_y mim_plate mim_plate_y mim_top_left mim_bottom_track0 mim_bottom_pitch
    global mim_strip_left mim_edge_gap
    set mim_plate [expr {2.98 + $mim_surround}]
    set mim_plate_y [expr {2.25 + $mim_surround}]
    set mim_strip_left [expr {2.48 + $mim_surround}]
    set mim_top_left -2.785
    set mim_bottom_track0 1.80
    set mim_bottom_pitch 0.58
    # unrelated met3 keeps 1.34 um from the MIM layer (capm.11)
    set mim_edge_gap [expr {max(0.5, 1.5 - $mim_surround)}]
    set mim_pitch_y [expr {2 * $mim_plate_y + max(0.4, 1.4 - $mim_surround)}]
}

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# cut size, lower pad and upper pad (width, height) of each via
array set via_sizes {
    via1 {0.26 m1 {0.40 0.40} m2 {0.40 0.46}}
    via2 {0.28 m2 {0.40 0.46} m3 {0.46 0.46}}
    via3 {0.32 m3 {0.50 0.50} m4 {0.50 0.50}}
    via4 {1.18 m4 {1.18 1.18} m5 {1.60 1.60}}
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

# the floating node and the tops of cin and cdamp are joined by met5 straps in the row gap
# under these rows; either net would gain more from a long channel track than the whole
# node may carry to ground
array set mim_strap_gaps {flp 26 swp 14}

proc gap_y {r} {
    expr {([mim_y $r] + [mim_y [expr {$r + 1}]]) / 2}
}

proc draw_mim_array {root} {
    global mim_map mim_caps mim_pitch_y mim_plate mim_plate_y mim_top_left
    global mim_bottom_track0 mim_bottom_pitch mim_strap_gaps mim_surround mim_strip_left mim_edge_gap
    mim_geometry
    mim_check_counts $root
    set rows [llength $mim_map]
    set columns [string length [lindex $mim_map 0]]
    set middle [expr {$columns / 2}]
    set ::mim_shapes {}
    set exits {}

    # unit cell from the kit's generator
    cellname create mim_unit
    load mim_unit
    box values 0 0 0 0
    sky130::sky130_fd_pr__cap_mim_m3_1_draw [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list w 4.5 l 4.5 bot_surround $mim_surround]]

    # row r of the map is centred at y(r); the ring rows are -1 and rows
    set ring_bottom $mim_plate_y
    proc ::mim_y {r} "expr {$ring_bottom + ($rows - \$r) * $mim_pitch_y}"
    set y_out -1.2
    set y_top [expr {[mim_y -1] + $mim_plate_y}]

    # columns left to right, each with its channel on the left
    set ring_x $mim_plate
    set right [expr {2 * $mim_plate}]
    set placed {}
    set previous_letters ""
    for {set c 0} {$c < $columns} {incr c} {
        set letters [column_letters $c]
        # swp leaves by its met5 straps, and only its runs that reach the bottom row exit
        set exiting {}
        foreach run [column_runs $c 0] {
            lassign $run net first last
            if {$net in {vss flp} || ($net eq "swp" && $last != $rows - 1)} {
                continue
            }
            lappend exiting [list $net $last]
        }
        # the floating node leaves each piece of its strap by one drop, beside the first whole
        # c1 column on either side of the summer column but not in the channel facing its plates
        set side [expr {$c < $middle ? "left" : "right"}]
        set drop [expr {$c != $middle && $c != $middle + 1 && ![info exists flp_drop($side)] && [regexp {^A+$} $letters]}]
        # the deepest exit lies nearest the column, so no stub crosses a track
        set exiting [lsort -integer -index 1 $exiting]
        set x [expr {$right + 0.5}]
        set shields {}
        set tracks {}
        if {$drop} {
            set flp_drop($side) [expr {$x + 0.59}]
            set x [expr {$x + 1.18}]
        } elseif {[llength $exiting]} {
            lappend shields $x
            set x [expr {$x + 0.5}]
            foreach exit $exiting {
                lappend tracks [list {*}$exit [expr {$x + 0.55}]]
                set x [expr {$x + 1.1}]
                lappend shields $x
                set x [expr {$x + 0.5}]
            }
        }
        # c1 and c2 bottom plates face each other across a wider gap
        if {([string match *A* $letters] && [string match *B* $previous_letters]) ||
            ([string match *B* $letters] && [string match *A* $previous_letters])} {
            set x [expr {$x + 5.0}]
        }
        # bottom plates that carry x or the summer's signals keep 4 um more from the floating
        # node's top plates in the next column
        if {[regexp {[IXPQS]} $previous_letters] && [regexp {[AB]} $letters]} {
            set x [expr {$x + 4.0}]
        }
        set center [expr {$x + $mim_edge_gap + $mim_plate}]
        set bottoms [column_bottoms $c]
        set edge [expr {max($mim_plate, $mim_bottom_track0 + $mim_bottom_pitch * ([llength $bottoms] - 1) + 0.21)}]
        set right [expr {$center + $edge}]
        lappend placed [list $c $center $edge $bottoms $tracks $shields]
        set previous_letters $letters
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
            shape m4 [expr {$x + 1.2}] [expr {$y - 1.0}] [expr {$x + $mim_strip_left + 0.12}] [expr {$y + 1.0}]
        }
        if {$edge > $mim_plate} {
            shape m3 [expr {$x + $mim_plate - 0.1}] [expr {$y - $mim_plate_y}] [expr {$x + $edge}] [expr {$y + $mim_plate_y}]
        }
    }

    set strapped {flp {} swp {}}
    set flp_top {}
    set flp_full {}
    foreach column $placed {
        lassign $column c center edge bottoms tracks shields
        set spine [expr {$center - 0.8}]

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

        # met3 across the row gaps between plates of one net keeps the top plates' fringe off the substrate
        foreach run [column_runs $c 1] {
            lassign $run net first last
            if {$net ne "vss" && $last > $first} {
                shape m3 [expr {$center - $mim_plate}] [mim_y $last] [expr {$center + $edge}] [mim_y $first]
            }
        }

        # vss bottom plates join the ring in met3
        foreach run [column_runs $c 1] {
            lassign $run net first last
            if {$net ne "vss"} {
                continue
            }
            if {$first != 0 && $last != $rows - 1} {
                error "map: vss plates in column $c, rows $first to $last, reach no ring"
            }
            set y1 [expr {$last == $rows - 1 ? [mim_y $rows] : [mim_y $last]}]
            set y2 [expr {$first == 0 ? [mim_y -1] : [mim_y $first]}]
            shape m3 [expr {$center - $mim_plate}] $y1 [expr {$center + $edge}] $y2
        }

        # top plates: a met4 spine down each run, met5 straps for the two sensitive nets
        foreach run [column_runs $c 0] {
            lassign $run net first last
            if {$net eq "vss"} {
                continue
            }
            if {$last > $first} {
                shape m4 [expr {$spine - 0.4}] [mim_y $last] [expr {$spine + 0.4}] [mim_y $first]
            }
            if {[info exists mim_strap_gaps($net)]} {
                set g $mim_strap_gaps($net)
                if {$first <= $g && $last >= $g + 1} {
                    shape_via via4 $spine [gap_y $g]
                    dict lappend strapped $net $spine
                } elseif {$last == $g || $first == $g + 1} {
                    set end [expr {$last == $g ? $g : $g + 1}]
                    shape m4 [expr {$spine - 0.59}] [gap_y $g] [expr {$spine + 0.59}] [mim_y $end]
                    shape_via via4 $spine [gap_y $g]
                    dict lappend strapped $net $spine
                } elseif {$net eq "flp" && $first == 0} {
                    lappend flp_top $spine
                } else {
                    error "map: $net run in column $c, rows $first to $last, misses its strap"
                }
                if {$net eq "flp" && $first == 0 && $last == $rows - 1} {
                    lappend flp_full $spine
                }
            }
        }

        # shields, tied to the bottom ring
        set highest [expr {[llength $tracks] ? 0 : [mim_y 0]}]
        foreach track $tracks {
            set highest [expr {max($highest, [mim_y [lindex $track 1]] + 1.0)}]
        }
        foreach s $shields {
            shape m3 $s 0 [expr {$s + 0.5}] $highest
            shape_via via3 [expr {$s + 0.25}] $ring_bottom
        }

        # one stub from the lowest unit of a run to its channel track, which leaves the array
        foreach track $tracks {
            lassign $track net last tx
            set ty [mim_y $last]
            shape m4 [expr {$tx - 0.25}] [expr {$ty - 0.25}] [expr {$center + $mim_top_left + 0.1}] [expr {$ty + 0.25}]
            shape_via via3 $tx $ty
            shape m3 [expr {$tx - 0.25}] [expr {$y_out - 0.25}] [expr {$tx + 0.25}] [expr {$ty + 0.25}]
            shape_via via2 $tx $y_out
            lappend exits [list $tx $net]
        }
    }

    # floating node and swp: met5 straps in two pieces, one each side of the summer column, each
    # with its own way out; the summer's bottom-plate tracks would otherwise pass under them
    set split [lindex $placed $middle 1]
    set ty [gap_y $mim_strap_gaps(flp)]
    foreach side {left right} {
        set x $flp_drop($side)
        shape_via via4 $x $ty
        shape_via via3 $x $ty
        shape m3 [expr {$x - 0.25}] [expr {$y_out - 0.25}] [expr {$x + 0.25}] $ty
        shape_via via2 $x $y_out
        lappend exits [list $x flp]
        dict lappend strapped flp $x
    }
    foreach net {flp swp} {
        set ty [gap_y $mim_strap_gaps($net)]
        foreach side {left right} {
            set xs [lmap x [dict get $strapped $net] {expr {($x < $split) == ($side eq "left") ? $x : [continue]}}]
            if {[llength $xs] > 1} {
                shape m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.8}] [expr {$ty - 0.8}] [expr {[tcl::mathfunc::max {*}$xs] + 0.8}] [expr {$ty + 0.8}]
            }
        }
    }

    # flp runs that start at the top reach the nearest whole column by a met5 strap above the map
    set ty [gap_y -1]
    foreach x $flp_top {
        if {$x in $flp_full} {
            continue
        }
        set nearest [lindex $flp_full 0]
        foreach full $flp_full {
            if {abs($full - $x) < abs($nearest - $x)} {
                set nearest $full
            }
        }
        foreach end [list $x $nearest] {
            shape m4 [expr {$end - 0.59}] [mim_y 0] [expr {$end + 0.59}] $ty
            shape_via via4 $end $ty
        }
        shape m5 [expr {min($x, $nearest) - 0.8}] [expr {$ty - 0.8}] [expr {max($x, $nearest) + 0.8}] [expr {$ty + 0.8}]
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
