# magic tcl: transmission gate leaf of the notch core

proc tgate_paint {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# via1 with its metal1 and metal2 pads, centred on x y
proc tgate_via1 {x y} {
    tgate_paint via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    tgate_paint metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    tgate_paint metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
}

# fresh, empty cell in memory, even where an older copy was loaded
proc tgate_new_cell {name} {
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

proc tgate_device {name model params} {
    tgate_new_cell $name
    box values 0 0 0 0
    sky130::${model}_draw [dict merge [sky130::${model}_defaults] $params]
}

proc draw_tgate {} {
    set width 4.0
    set height 4.0
    set rail 0.48
    set x_dev 2.0
    set y_n 1.345
    set y_p 2.83
    set x_ph 0.4
    set x_a 1.1
    set x_b 2.9
    set x_phb 3.6

    # devices, minimum size for the injected charge
    tgate_device tgate_nfet sky130_fd_pr__nfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 topc 0}
    tgate_device tgate_pfet sky130_fd_pr__pfet_01v8 {w 0.42 l 0.15 nf 1 guard 0 botc 0}

    # the generator moves the diffusion off the origin when one gate contact is left out
    set y_sdn [expr {$y_n + 0.155}]
    set y_sdp [expr {$y_p - 0.18}]
    set y_gn [expr {$y_n - 0.33}]
    set y_gp [expr {$y_p + 0.35}]

    tgate_new_cell tgate
    box values 0 0 0 0
    getcell tgate_nfet child 0 0 parent ${x_dev}um ${y_n}um
    identify xm1
    getcell tgate_pfet child 0 0 parent ${x_dev}um ${y_p}um
    identify xm2

    # rails and their taps, inset so that neighbours' contacts never meet
    tgate_paint metal1 0 0 $width $rail
    tgate_paint metal1 0 [expr {$height - $rail}] $width $height
    tgate_paint psd 0.3 0.1 [expr {$width - 0.3}] 0.38
    tgate_paint psc 0.45 0.155 [expr {$width - 0.45}] 0.325
    tgate_paint li 0.37 0.155 [expr {$width - 0.37}] 0.325
    tgate_paint mcon 0.6 0.155 [expr {$width - 0.6}] 0.325
    tgate_paint nwell 0 2.1 $width $height
    tgate_paint nsd 0.3 [expr {$height - 0.46}] [expr {$width - 0.3}] [expr {$height - 0.18}]
    tgate_paint nsc 0.45 [expr {$height - 0.405}] [expr {$width - 0.45}] [expr {$height - 0.235}]
    tgate_paint li 0.37 [expr {$height - 0.405}] [expr {$width - 0.37}] [expr {$height - 0.235}]
    tgate_paint mcon 0.6 [expr {$height - 0.405}] [expr {$width - 0.6}] [expr {$height - 0.235}]

    # drains to a on the left, sources to b on the right
    foreach y [list $y_sdn $y_sdp] {
        tgate_paint metal1 $x_a [expr {$y - 0.13}] [expr {$x_dev - 0.2}] [expr {$y + 0.13}]
        tgate_paint metal1 [expr {$x_dev + 0.2}] [expr {$y - 0.13}] $x_b [expr {$y + 0.13}]
        tgate_via1 $x_a $y
        tgate_via1 $x_b $y
    }
    tgate_paint metal2 [expr {$x_a - 0.13}] [expr {$y_sdn - 0.18}] [expr {$x_a + 0.13}] $height
    tgate_paint metal2 [expr {$x_b - 0.13}] [expr {$y_sdn - 0.18}] [expr {$x_b + 0.13}] $height

    # gates down to the bottom edge
    tgate_paint metal1 $x_ph [expr {$y_gn - 0.115}] $x_dev [expr {$y_gn + 0.115}]
    tgate_via1 $x_ph $y_gn
    tgate_paint metal2 [expr {$x_ph - 0.13}] 0 [expr {$x_ph + 0.13}] $y_gn
    tgate_paint metal1 $x_dev [expr {$y_gp - 0.1}] $x_phb [expr {$y_gp + 0.1}]
    tgate_via1 $x_phb $y_gp
    tgate_paint metal2 [expr {$x_phb - 0.13}] 0 [expr {$x_phb + 0.13}] $y_gp

    # ports in schematic order, each reported where it meets its edge
    set pins {}
    set index 0
    set top [expr {$height - 0.26}]
    foreach {name layer x1 y1 x2 y2 x y} [list \
            a metal2 [expr {$x_a - 0.13}] $top [expr {$x_a + 0.13}] $height $x_a $height \
            b metal2 [expr {$x_b - 0.13}] $top [expr {$x_b + 0.13}] $height $x_b $height \
            ph metal2 [expr {$x_ph - 0.13}] 0 [expr {$x_ph + 0.13}] 0.26 $x_ph 0 \
            phb metal2 [expr {$x_phb - 0.13}] 0 [expr {$x_phb + 0.13}] 0.26 $x_phb 0 \
            vdd metal1 0 [expr {$height - $rail}] $width $height 0 [expr {$height - $rail / 2}] \
            vss metal1 0 0 $width $rail 0 [expr {$rail / 2}]] {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        label $name c $layer
        port make [incr index]
        lappend pins $name $x $y $layer
        puts [format "pin %s %.3f %.3f %s" $name $x $y $layer]
    }
    select clear
    box values 0 0 0 0
    return $pins
}

# run alone: write the cell and print its pins
if {[lsearch -glob $argv *tgate.tcl] >= 0} {
    set root [file dirname [file dirname [file normalize [info script]]]]
    set out [file join $root build layout]
    file mkdir $out
    draw_tgate
    # saved from inside the folder, so that the uses carry no path
    cd $out
    load tgate
    writeall force tgate tgate_nfet tgate_pfet
    gds write tgate.gds
    quit -noprompt
}
