# magic tcl: top cell of the notch core, the MIM array over one row of switches over both op-amps
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout array.tcl]
source [file join $root layout tgate.tcl]
source [file join $root layout sc_ota.tcl]

# switches of the p half, left to right: name, a, b, phase (the n half is its mirror image)
set switch_rows {
    bandpass {
        s1 ibp xp   phi1
        s2 ibp vcm  phi2
        s7 lbp vcm  phi1
        s8 lbp bpp  phi2
        s5 ltp vcm  phi1
        s6 ltp vgp  phi2
        s3 swp vcm  phi1
        s4 swp flp  phi2
    }
    summer {
        s1 topp vcm  phi1
        s2 topp svgp phi2
        s3 bxp  xp   phi1
        s4 bxp  vcm  phi2
        s5 bbp  vcm  phi1
        s6 bbp  bpp  phi2
        s7 bdp  vcm  phi1
        s8 bdp  outp phi2
    }
}
# left edge of each group, from the seam
set switch_groups {bandpass -125.0 summer -87.0}

# op-amp pins on notch-core nets; the summer's op-amp is mirrored to bring its pins to the seam
set opamp_nets {
    bandpass {inp vgn inn vgp outp bpp outn bpn ibias ib_bp vcm vcm}
    summer   {inp svgn inn svgp outp outp outn outn ibias ib_sum vcm vcm}
}

# channel tracks under the array, top first; sensitive nodes are kept between quiet tracks, and
# the floating node's neighbours are the other half's tracks, which run beside it nowhere
set channel_tracks {
    vss swp swn flp fln ltp ltn vgp vgn vcm topp topn svgp svgn vss.mid
    bpp bpn lbp lbn ibp ibn xp xn bxp bxn bbp bbn bdp bdn outp outn
}
set track_pitch 0.8

# phase lines under the switches, top first
set phase_lines {phi1 phi1b phi2 phi2b}

# pins as the leaf procs report them: {name {x y layer}}
proc pin_dict {pins} {
    set result {}
    foreach {name x y layer} $pins {
        dict set result $name [list $x $y $layer]
    }
    return $result
}

proc cell_size {name} {
    load $name
    select top cell
    lassign [box values] x1 y1 x2 y2
    select clear
    return [list [magic::i2u $x1] [magic::i2u $y1] [magic::i2u $x2] [magic::i2u $y2]]
}

proc place {cell x y {flip ""}} {
    if {$flip eq ""} {
        getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell $cell $flip child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    label $name c $layer
    port make $index
}

proc draw_notch_core {root} {
    global switch_rows switch_groups opamp_nets channel_tracks track_pitch phase_lines

    set tgate_pins [pin_dict [draw_tgate]]
    set opamp_pins [pin_dict [draw_sc_ota]]
    set array [draw_mim_array $root]
    set tgate_width [lindex [cell_size tgate] 2]
    set tgate_height [lindex [dict get $tgate_pins a] 1]
    set opamp_width [lindex [cell_size sc_ota] 2]
    set opamp_height [lindex [dict get $opamp_pins inp] 1]
    set seam [expr {[dict get $array width] / 2}]

    # heights: op-amp pin stacks, phase lines, switches, switch pin stacks, channel, array
    set phase_top [expr {$opamp_height + 4.64}]
    set tgate_y [expr {$phase_top + 0.8}]
    set track_low [expr {$tgate_y + $tgate_height + 1.6}]
    set track_y {}
    set i [llength $channel_tracks]
    foreach net $channel_tracks {
        incr i -1
        dict set track_y $net [expr {$track_low + $i * $track_pitch}]
    }
    set array_y [expr {[dict get $track_y vss] + 1.2 - [dict get $array y_out]}]

    cellname create notch_core
    load notch_core
    place mim_array 0 $array_y

    # every endpoint on the channel: {x net kind}, kind drop (met2 from above) or riser (met4 from below)
    set ends {}
    foreach exit [dict get $array exits] {
        lassign $exit x net
        lappend ends [list $x $net drop]
    }

    # switch row, p half from its groups, n half mirrored
    set phase_ends {}
    foreach {group offset} $switch_groups {
        set x [expr {$seam + $offset}]
        foreach {name a b phase} [dict get $switch_rows $group] {
            foreach side {p n} {
                if {$side eq "p"} {
                    set left $x
                    place tgate $left $tgate_y
                } else {
                    set left [expr {2 * $seam - $x - $tgate_width}]
                    place tgate [expr {$left + $tgate_width}] $tgate_y h
                }
                set nets [list a [expr {$side eq "p" ? $a : [net_n $a]}] b [expr {$side eq "p" ? $b : [net_n $b]}] \
                    ph $phase phb ${phase}b]
                foreach pin {a b ph phb} {
                    set px [lindex [dict get $tgate_pins $pin] 0]
                    set px [expr {$side eq "p" ? $left + $px : $left + $tgate_width - $px}]
                    if {$pin in {a b}} {
                        lappend ends [list $px [dict get $nets $pin] riser [expr {$tgate_y + $tgate_height}]]
                    } else {
                        lappend phase_ends [list $px [dict get $nets $pin]]
                    }
                }
            }
            set x [expr {$x + $tgate_width}]
        }
    }
    set row_left [expr {$seam + [lindex $switch_groups 1]}]
    set row_right [expr {2 * $seam - $row_left}]

    # op-amps side by side at the seam, summer mirrored on the left
    set opamp_left [expr {$seam - 2.0 - $opamp_width}]
    set opamp_right [expr {$seam + 2.0 + $opamp_width}]
    place sc_ota [expr {$seam - 2.0}] 0 h
    place sc_ota [expr {$seam + 2.0}] 0
    set labels {}
    foreach {group mirror origin} [list summer 1 [expr {$seam - 2.0}] bandpass 0 [expr {$seam + 2.0}]] {
        foreach {pin net} [dict get $opamp_nets $group] {
            set px [lindex [dict get $opamp_pins $pin] 0]
            set px [expr {$mirror ? $origin - $px : $origin + $px}]
            if {$pin eq "ibias"} {
                rect m2 [expr {$px - 0.14}] $opamp_height [expr {$px + 0.14}] [expr {$opamp_height + 0.6}]
                lappend labels [list $net m2 [expr {$px - 0.14}] $opamp_height [expr {$px + 0.14}] [expr {$opamp_height + 0.6}]]
            } else {
                lappend ends [list $px $net riser $opamp_height]
            }
        }
    }

    # channel tracks, each as long as its endpoints
    foreach net [dict keys $track_y] {
        set xs {}
        foreach end $ends {
            if {[lindex $end 1] eq [lindex [split $net .] 0]} {
                lappend xs [lindex $end 0]
            }
        }
        if {[string match vss* $net]} {
            lappend xs [expr {[dict get $array width] + 3.0}]
        }
        if {![llength $xs]} {
            continue
        }
        set y [dict get $track_y $net]
        rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.25}] [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.25}]
    }

    # drops from the array in met2, risers from the switches and op-amps in met4
    set y_out [expr {$array_y + [dict get $array y_out]}]
    foreach end $ends {
        lassign $end x net kind base
        if {![dict exists $track_y $net]} {
            error "no channel track for $net"
        }
        set y [dict get $track_y $net]
        if {$kind eq "drop"} {
            rect m2 [expr {$x - 0.2}] [expr {$y - 0.23}] [expr {$x + 0.2}] $y_out
            via via2 $x $y
        } else {
            set stack [expr {$base + 0.6}]
            rect m2 [expr {$x - 0.13}] $base [expr {$x + 0.13}] $stack
            via via2 $x $stack
            via via3 $x $stack
            rect m4 [expr {$x - 0.25}] $stack [expr {$x + 0.25}] $y
            via via3 $x $y
        }
    }

    # phase lines, reached in met2 from the gate pins
    set phase_y {}
    set i 0
    foreach line $phase_lines {
        set y [expr {$phase_top - $i * 1.0}]
        dict set phase_y $line $y
        rect m3 [expr {$row_left - 1.0}] [expr {$y - 0.25}] [expr {$row_right + 1.0}] [expr {$y + 0.25}]
        lappend labels [list $line m3 [expr {$row_left - 1.0}] [expr {$y - 0.25}] [expr {$row_left}] [expr {$y + 0.25}]]
        incr i
    }
    foreach end $phase_ends {
        lassign $end x line
        set y [dict get $phase_y $line]
        rect m2 [expr {$x - 0.13}] [expr {$y - 0.23}] [expr {$x + 0.13}] $tgate_y
        via via2 $x $y
    }

    # supplies: rails along the switch row and the op-amps, vdd strap on the left, vss on the right
    set vdd_x [expr {-4.0}]
    set vss_x [expr {[dict get $array width] + 3.0}]
    rect m1 $vdd_x [expr {$tgate_y + $tgate_height - 0.48}] $row_right [expr {$tgate_y + $tgate_height}]
    rect m1 $row_left $tgate_y [expr {$vss_x + 0.5}] [expr {$tgate_y + 0.48}]
    rect m1 $vdd_x [expr {$opamp_height - 1.0}] $opamp_right $opamp_height
    rect m1 $opamp_left 0 [expr {$vss_x + 0.5}] 1.0
    rect m1 [expr {$vdd_x}] [expr {$opamp_height - 1.0}] [expr {$vdd_x + 1.0}] [expr {$tgate_y + $tgate_height}]
    rect m1 [expr {$vss_x - 0.5}] 0 [expr {$vss_x + 0.5}] [dict get $track_y vss]
    foreach net {vss vss.mid} {
        via via1 $vss_x [dict get $track_y $net]
        via via2 $vss_x [dict get $track_y $net]
    }
    lappend labels [list vdd m1 $vdd_x [expr {$opamp_height}] [expr {$vdd_x + 1.0}] [expr {$opamp_height + 1.0}]]
    lappend labels [list vss m1 [expr {$vss_x - 0.5}] 1.0 [expr {$vss_x + 0.5}] 2.0]

    # ports on channel tracks
    foreach net {xp xn outp outn vcm} {
        set y [dict get $track_y $net]
        set xs [lmap end $ends {expr {[lindex $end 1] eq $net ? [lindex $end 0] : [continue]}}]
        set x [tcl::mathfunc::min {*}$xs]
        lappend labels [list $net m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]]
    }

    # ports in the order of the subcircuit
    set index 0
    foreach name {vdd vss xp xn outp outn ib_bp ib_sum vcm phi1 phi1b phi2 phi2b} {
        set found [lsearch -inline -index 0 $labels $name]
        if {$found eq ""} {
            error "no label for port $name"
        }
        port_label {*}$found [incr index]
    }
    select clear
    box values 0 0 0 0
}

# run alone: write the layout of the notch core with its cells
if {[lsearch -glob $argv *notch_core.tcl] >= 0} {
    set out [file join $root build layout]
    file mkdir $out
    draw_notch_core $root
    cd $out
    load notch_core
    writeall force
    gds write notch_core.gds
    quit -noprompt
}
