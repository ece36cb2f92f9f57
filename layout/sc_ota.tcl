# magic tcl: folded-cascode op-amp leaf of the notch core's switched-capacitor stages

proc sc_ota_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc sc_ota_via1 {x y} {
    sc_ota_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sc_ota_paint metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    sc_ota_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.18}] [expr {$x + 0.14}] [expr {$y + 0.18}]
}

proc sc_ota_via2 {x y} {
    sc_ota_paint via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sc_ota_paint metal2 [expr {$x - 0.14}] [expr {$y - 0.19}] [expr {$x + 0.14}] [expr {$y + 0.19}]
    sc_ota_paint metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
}

# fresh, empty cell in memory, even where an older copy was loaded
proc sc_ota_new_cell {name} {
    if {[lsearch [cellname list allcells] $name] >= 0} {
        load $name
        select top cell
        select area
        delete
        select clear
    } else {
        load $name -silent
    }
}

# one device in its own guard ring, contacted on the ring's top side; returns the ring's
# centre-line width and height
proc sc_ota_device {name model w l} {
    sc_ota_new_cell $name
    box values 0 0 0 0
    set params [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
        [list w $w l $l nf 1 m 1 guard 1 viagt 100]]
    sky130::sky130_fd_pr__${model}_draw $params
    lassign [property FIXED_BBOX] x1 y1 x2 y2
    return [list [magic::i2u [expr {$x2 - $x1}]] [magic::i2u [expr {$y2 - $y1}]]]
}

proc draw_sc_ota {} {
    set rail 1.0
    set pitch 0.8
    set margin 16.0
    set gap 0.46
    set well_gap 2.2

    # instance, model, w, l, then drain, gate, source and body as in the schematic
    set devices {}
    lappend devices xm1  pfet_01v8_lvt 8 8     ibias ibias vdd vdd       ;# reference diode
    lappend devices xm2  pfet_01v8_lvt 8 8     tail ibias vdd vdd        ;# tail, 0.5 uA
    lappend devices xm3  pfet_01v8_lvt 8 4     foldn inp tail tail       ;# input pair
    lappend devices xm4  pfet_01v8_lvt 8 4     foldp inn tail tail
    lappend devices xm5  nfet_01v8 6 8         foldn cmfb vss vss        ;# folding sinks, wide for a low vdsat
    lappend devices xm6  nfet_01v8 6 8         foldp cmfb vss vss
    lappend devices xm7  nfet_01v8 4 4         outn vbnc foldn vss       ;# n cascodes
    lappend devices xm8  nfet_01v8 4 4         outp vbnc foldp vss
    lappend devices xm9  pfet_01v8_lvt 2 8     topn ibias vdd vdd        ;# output sources
    lappend devices xm10 pfet_01v8_lvt 2 8     topp ibias vdd vdd
    lappend devices xm11 pfet_01v8_lvt 4 4     outn vbpc topn vdd        ;# p cascodes
    lappend devices xm12 pfet_01v8_lvt 4 4     outp vbpc topp vdd
    lappend devices xm13 pfet_01v8_lvt 2 8     ctail1 ibias vdd vdd      ;# cmfb tails
    lappend devices xm14 pfet_01v8_lvt 2 8     ctail2 ibias vdd vdd
    lappend devices xm15 pfet_01v8_lvt 2 1     vss outp ctail1 ctail1    ;# cmfb pairs
    lappend devices xm16 pfet_01v8_lvt 2 1     cmfb vcm ctail1 ctail1
    lappend devices xm17 pfet_01v8_lvt 2 1     vss outn ctail2 ctail2
    lappend devices xm18 pfet_01v8_lvt 2 1     cmfb vcm ctail2 ctail2
    lappend devices xm19 nfet_01v8 2.6 8       cmfb cmfb vss vss         ;# cmfb diode, ratioed so the outputs rest at vcm
    lappend devices xm20 pfet_01v8_lvt 2 8     vbnc ibias vdd vdd        ;# cascode bias current
    lappend devices xm21 nfet_01v8 0.5 10      vbnc vbnc nstack1 vss     ;# stacked diode, folding nodes near 0.2 V
    lappend devices xm22 nfet_01v8 0.5 10      nstack1 vbnc vss vss
    lappend devices xm23 nfet_01v8 0.5 10      vbpc vbnc nstack2 vss     ;# copy of the stack
    lappend devices xm24 nfet_01v8 0.5 10      nstack2 vbnc vss vss
    lappend devices xm25 pfet_01v8_lvt 0.42 12 vbpc vbpc vdd vdd         ;# weak p cascode diode

    # dummies at both ends of each matched pair, every terminal on the body
    lappend devices xd1  pfet_01v8_lvt 2 8     vdd vdd vdd vdd
    lappend devices xd2  pfet_01v8_lvt 2 8     vdd vdd vdd vdd
    lappend devices xd3  pfet_01v8_lvt 4 4     vdd vdd vdd vdd
    lappend devices xd4  pfet_01v8_lvt 4 4     vdd vdd vdd vdd
    lappend devices xd5  pfet_01v8_lvt 8 4     tail tail tail tail
    lappend devices xd6  pfet_01v8_lvt 8 4     tail tail tail tail
    lappend devices xd7  nfet_01v8 4 4         vss vss vss vss
    lappend devices xd8  nfet_01v8 4 4         vss vss vss vss
    lappend devices xd9  nfet_01v8 6 8         vss vss vss vss
    lappend devices xd10 nfet_01v8 6 8         vss vss vss vss

    # rows from the top, a dash where two n-wells of different nets meet
    set rows {
        {xm1 xm2 xd1 xm9 xm10 xd2 xm13 xm14 xm20}
        {xd3 xm11 xm12 xd4 - xd5 xm3 xm4 xd6 - xm15 xm16 - xm17 xm18 - xm25}
        {xd7 xm7 xm8 xd8 xd9 xm5 xm6 xd10 xm19}
        {xm21 xm22 xm23 xm24}
    }

    # metal3 tracks of the channel above each row, lowest first, with each half of a pair
    # between mirrored neighbours
    set channels {
        {vdd ibias ctail1 topn tail topp ctail2 vbnc}
        {vdd vbpc topn outn vss outp topp vcm foldn ctail1 inp tail inn ctail2 foldp cmfb}
        {outn foldn cmfb vss vbnc foldp outp}
        {vss vbnc nstack1 nstack2 vbpc}
    }

    # metal2 risers in the left margin, from the left edge
    set risers {vss vdd ibias foldn inp tail inn foldp vcm cmfb ctail1 ctail2 topn topp vbnc vbpc outp outn}
    set ports {inp inn outp outn ibias vcm}

    # device cells, one for each model and size
    foreach {inst model w l d g s b} $devices {
        set cell [string map {_01v8 "" . p} sc_ota_${model}_${w}x$l]
        if {![info exists size($cell)]} {
            set size($cell) [sc_ota_device $cell $model $w $l]
        }
        set device($inst) [list $cell $model $w $l $d $g $s $b]
    }
    sc_ota_new_cell sc_ota
    box values 0 0 0 0

    # rows and channels from the bottom up
    set y [expr {$rail + 0.6}]
    set stubs {}
    for {set row [expr {[llength $rows] - 1}]} {$row >= 0} {incr row -1} {
        set tallest 0
        foreach inst [lindex $rows $row] {
            if {$inst ne "-"} {
                set height [lindex $size([lindex $device($inst) 0]) 1]
                if {$height > $tallest} {set tallest $height}
            }
        }
        set top [expr {$y + $tallest}]
        set x $margin
        set spacing 0
        foreach inst [lindex $rows $row] {
            if {$inst eq "-"} {
                set spacing $well_gap
                continue
            }
            lassign $device($inst) cell model w l d g s b
            lassign $size($cell) ring_w ring_h
            set x [expr {$x + $spacing + $ring_w / 2.0}]
            set yc [expr {$top - $ring_h / 2.0}]
            getcell $cell child 0 0 parent ${x}um ${yc}um
            identify $inst

            # drain left, source right, gate from its top contact, body from the ring's corner
            set x_sd [expr {$l / 2.0 + 0.145}]
            set y_sd [expr {$yc + max(0.0, $w / 2.0 - 0.13)}]
            set y_gate [expr {$yc + $w / 2.0 + ([string match pfet* $model] ? 0.32 : 0.275)}]
            lappend stubs $row $d [expr {$x - $x_sd}] $y_sd
            lappend stubs $row $g $x $y_gate
            lappend stubs $row $s [expr {$x + $x_sd}] $y_sd
            lappend stubs $row $b [expr {$x - $ring_w / 2.0}] $top
            set x [expr {$x + $ring_w / 2.0}]
            set spacing $gap
            set right($row) $x
        }
        set first [expr {$top + 1.0}]
        set index 0
        foreach net [lindex $channels $row] {
            set track($row,$net) [expr {$first + $index * $pitch}]
            incr index
        }
        set y [expr {$first + ($index - 1) * $pitch + 1.0}]
    }
    set height [expr {$y + $rail}]
    set width 0
    foreach row [array names right] {
        if {$right($row) > $width} {set width $right($row)}
    }
    set width [expr {$width + 1.0}]

    # terminals straight up to their tracks
    foreach {row net x y} $stubs {
        if {![info exists track($row,$net)]} {
            error "no track for $net above row $row"
        }
        set y_track $track($row,$net)
        sc_ota_via1 $x $y
        sc_ota_paint metal2 [expr {$x - 0.14}] $y [expr {$x + 0.14}] $y_track
        sc_ota_via2 $x $y_track
        lappend span($row,$net) $x
    }

    # risers and the tracks out to them
    set x_riser 0.8
    foreach net $risers {
        set low {}
        set high {}
        foreach key [array names track *,$net] {
            set row [lindex [split $key ,] 0]
            lappend span($row,$net) $x_riser
            sc_ota_via2 $x_riser $track($key)
            if {$low eq "" || $track($key) < $low} {set low $track($key)}
            if {$high eq "" || $track($key) > $high} {set high $track($key)}
        }
        if {$net in $ports} {
            set high $height
            set pin($net) $x_riser
        } elseif {$net eq "vdd"} {
            set high [expr {$height - $rail / 2.0}]
            sc_ota_via1 $x_riser $high
        } elseif {$net eq "vss"} {
            set low [expr {$rail / 2.0}]
            sc_ota_via1 $x_riser $low
        }
        sc_ota_paint metal2 [expr {$x_riser - 0.14}] $low [expr {$x_riser + 0.14}] $high
        set x_riser [expr {$x_riser + $pitch}]
    }
    if {$x_riser > $margin - 0.5} {
        error "risers run into the devices"
    }
    foreach key [array names span] {
        set xs [lsort -real $span($key)]
        set y_track $track($key)
        sc_ota_paint metal3 [lindex $xs 0] [expr {$y_track - 0.165}] [lindex $xs end] [expr {$y_track + 0.165}]
    }

    # supply rails
    sc_ota_paint metal1 0 0 $width $rail
    sc_ota_paint metal1 0 [expr {$height - $rail}] $width $height

    # ports in schematic order
    set pins {}
    set index 0
    foreach name {vdd vss inp inn outp outn ibias vcm} {
        switch $name {
            vdd {
                set area [list 0 [expr {$height - $rail}] $width $height]
                set at [list 0 [expr {$height - $rail / 2.0}] metal1]
            }
            vss {
                set area [list 0 0 $width $rail]
                set at [list 0 [expr {$rail / 2.0}] metal1]
            }
            default {
                set area [list [expr {$pin($name) - 0.14}] [expr {$height - 0.3}] \
                    [expr {$pin($name) + 0.14}] $height]
                set at [list $pin($name) $height metal2]
            }
        }
        lassign $area x1 y1 x2 y2
        lassign $at x y layer
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr index]
        lappend pins $name $x $y $layer
        puts [format "pin %s %.3f %.3f %s" $name $x $y $layer]
    }
    puts [format "size %.3f %.3f" $width $height]
    select clear
    box values 0 0 0 0
    return $pins
}

# run alone: write the cell and print its pins
if {[lsearch -glob $argv *sc_ota.tcl] >= 0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [file join $root build layout]
    file mkdir $out
    draw_sc_ota
    # saved from inside the folder, so that the uses carry no path
    cd $out
    load sc_ota
    writeall force {*}[cellname list children sc_ota] sc_ota
    gds write sc_ota.gds
    quit -noprompt
}
