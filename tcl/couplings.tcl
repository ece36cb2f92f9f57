#!/usr/bin/env tclsh
# usage: tclsh tcl/couplings.tcl build/extracted/notch_core.spice
# Prints the capacitance between the notch core's sensitive node pairs in an extracted netlist,
# each against its cost in residual at the notch.

proc spice_number {text} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} $text -> value suffix]} {
        error "not a number: $text"
    }
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale [string tolower $suffix]]}]
    }
    return [expr {double($value)}]
}

proc pair_key {a b} {
    lsort [list $a $b]
}

# wiring capacitors summed by node pair, and MIM units counted by node pair
proc read_couplings {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set wires {}
    set units {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        if {[string match -nocase c* $name]} {
            if {[llength $words] < 4} {
                error "capacitor with no value: $line"
            }
            lassign $words - a b value
            set key [pair_key $a $b]
            set before [expr {[dict exists $wires $key] ? [dict get $wires $key] : 0.0}]
            dict set wires $key [expr {$before + [spice_number $value]}]
        } elseif {[string match -nocase x* $name] && [lsearch -exact $words sky130_fd_pr__cap_mim_m3_1] == 3} {
            dict incr units [pair_key [lindex $words 1] [lindex $words 2]]
        }
    }
    if {![dict size $wires] && ![dict size $units]} {
        error "no capacitor in $path"
    }
    return [dict create wires $wires units $units]
}

proc coupling {found a b} {
    set key [pair_key $a $b]
    expr {[dict exists $found wires $key] ? [dict get $found wires $key] : 0.0}
}

proc unit_count {found a b} {
    set key [pair_key $a $b]
    expr {[dict exists $found units $key] ? [dict get $found units $key] : 0}
}

# capacitance from one node to every node in a list
proc coupling_to {found node others} {
    set total 0.0
    foreach other $others {
        set total [expr {$total + [coupling $found $node $other]}]
    }
    return $total
}

# pairs of the notch core: label, node, nodes, residual in percent per fF of excess, stage whose
# capacitors the pair spans (or none)
set notch_pairs {
    {vgp to outp, same side}       xbandpass_vgp {bpp}    0.15 none
    {vgn to outn, same side}       xbandpass_vgn {bpn}    0.15 none
    {vgp to outn, cross side}      xbandpass_vgp {bpn}    0.15 none
    {vgn to outp, cross side}      xbandpass_vgn {bpp}    0.15 none
    {across cloop, p}              xbandpass_xnetwork_ltp {xbandpass_xnetwork_lbp} 1.0 bandpass
    {across cloop, n}              xbandpass_xnetwork_ltn {xbandpass_xnetwork_lbn} 1.0 bandpass
    {across cloop, cross p to n}   xbandpass_xnetwork_ltp {xbandpass_xnetwork_lbn} 1.0 none
    {across cloop, cross n to p}   xbandpass_xnetwork_ltn {xbandpass_xnetwork_lbp} 1.0 none
    {across cin, p}                xbandpass_xnetwork_swp {xbandpass_xnetwork_ibp} 0.3 bandpass
    {across cin, n}                xbandpass_xnetwork_swn {xbandpass_xnetwork_ibn} 0.3 bandpass
    {across cin, cross p to n}     xbandpass_xnetwork_swp {xbandpass_xnetwork_ibn} 0.3 none
    {across cin, cross n to p}     xbandpass_xnetwork_swn {xbandpass_xnetwork_ibp} 0.3 none
    {floating node to x, p}        xbandpass_xnetwork_flp {xbandpass_xnetwork_ibp xsummer_xnetwork_bxp} 0.3 none
    {floating node to x, n}        xbandpass_xnetwork_fln {xbandpass_xnetwork_ibn xsummer_xnetwork_bxn} 0.3 none
    {across summer cx, p}          xsummer_xnetwork_topp {xsummer_xnetwork_bxp} 0.3 summer
    {across summer cx, n}          xsummer_xnetwork_topn {xsummer_xnetwork_bxn} 0.3 summer
    {across summer cbp, p}         xsummer_xnetwork_topp {xsummer_xnetwork_bbp} 0.3 summer
    {across summer cbp, n}         xsummer_xnetwork_topn {xsummer_xnetwork_bbn} 0.3 summer
    {summer tops, cross p to n}    xsummer_xnetwork_topp {xsummer_xnetwork_bxn xsummer_xnetwork_bbn xsummer_xnetwork_bdn} 0.3 none
    {summer tops, cross n to p}    xsummer_xnetwork_topn {xsummer_xnetwork_bxp xsummer_xnetwork_bbp xsummer_xnetwork_bdp} 0.3 none
    {floating node to ground, p}   xbandpass_xnetwork_flp {vss vcm vdd} 0.008 none
    {floating node to ground, n}   xbandpass_xnetwork_fln {vss vcm vdd} 0.008 none
    {cdamp top to ground, p}       xbandpass_xnetwork_swp {vss vdd} 0.05 none
    {cdamp top to ground, n}       xbandpass_xnetwork_swn {vss vdd} 0.05 none
}

# plate pairs of each stage's capacitors, p side; the n side swaps the last letter
set notch_stages {
    bandpass {
        {xbandpass_xnetwork_flp xbandpass_vgp} {xbandpass_xnetwork_flp bpp}
        {xbandpass_xnetwork_swp xbandpass_xnetwork_ibp} {xbandpass_xnetwork_swp vcm}
        {xbandpass_xnetwork_ltp xbandpass_xnetwork_lbp}
    }
    summer {
        {xsummer_xnetwork_topp xsummer_xnetwork_bxp} {xsummer_xnetwork_topp xsummer_xnetwork_bbp}
        {xsummer_xnetwork_topp xsummer_xnetwork_bdp}
    }
}

proc side_n {net} {
    expr {$net in {vcm vss vdd} ? $net : "[string range $net 0 end-1]n"}
}

# the extraction adds a plate-to-plate fringe to every MIM unit; only its spread between the
# capacitors of one stage moves a ratio, so each stage's mean fringe a unit is taken as zero
proc stage_fringe {found stage} {
    set total 0.0
    set count 0
    foreach pair [dict get $::notch_stages $stage] {
        foreach nets [list $pair [lmap net $pair {side_n $net}]] {
            lassign $nets a b
            set total [expr {$total + [coupling $found $a $b]}]
            incr count [unit_count $found $a $b]
        }
    }
    if {!$count} {
        error "no MIM unit of the $stage stage"
    }
    expr {$total / $count}
}

# one row a pair: label, capacitance, MIM units across it, excess over the stage's fringe, cost,
# residual
proc notch_table {found} {
    set rows {}
    foreach {label node others cost stage} $::notch_pairs {
        set total [coupling_to $found $node $others]
        set count 0
        foreach other $others {
            incr count [unit_count $found $node $other]
        }
        set fringe [expr {$stage eq "none" || !$count ? 0.0 : [stage_fringe $found $stage]}]
        set excess [expr {($total - $count * $fringe) * 1e15}]
        lappend rows [list $label [expr {$total * 1e15}] $count $excess $cost [expr {$excess * $cost}]]
    }
    return $rows
}

if {[info exists argv0] && [file tail $argv0] eq "couplings.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh tcl/couplings.tcl EXTRACTED.spice"
        exit 2
    }
    if {[catch {
        set found [read_couplings [lindex $argv 0]]
        foreach stage {bandpass summer} {
            puts [format "%s fringe %.3f fF a unit" $stage [expr {[stage_fringe $found $stage] * 1e15}]]
        }
        foreach row [notch_table $found] {
            lassign $row label total count excess cost residual
            puts [format "%-32s %8.2f fF %4d units %8.2f fF %6.3f %%/fF %7.3f %%" $label $total $count $excess $cost $residual]
        }
    } message]} {
        puts stderr "couplings: $message"
        exit 1
    }
}
