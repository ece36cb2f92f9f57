# the notch core's capacitors, lumped onto the nodes of the behavioural model's half circuit

source [file join [file dirname [info script]] flatten.tcl]
source [file join [file dirname [info script]] couplings.tcl]

namespace eval model {}

# model node, then its p and n nets in the notch core; every other net is an AC ground
set model::nodes {
    x   xp                      xn
    ib  xbandpass_xnetwork_ibp  xbandpass_xnetwork_ibn
    sw  xbandpass_xnetwork_swp  xbandpass_xnetwork_swn
    fl  xbandpass_xnetwork_flp  xbandpass_xnetwork_fln
    vg  xbandpass_vgp           xbandpass_vgn
    lt  xbandpass_xnetwork_ltp  xbandpass_xnetwork_ltn
    lb  xbandpass_xnetwork_lbp  xbandpass_xnetwork_lbn
    bp  bpp                     bpn
    bx  xsummer_xnetwork_bxp    xsummer_xnetwork_bxn
    top xsummer_xnetwork_topp   xsummer_xnetwork_topn
    vs  xsummer_vgp             xsummer_vgn
    bb  xsummer_xnetwork_bbp    xsummer_xnetwork_bbn
    bd  xsummer_xnetwork_bdp    xsummer_xnetwork_bdn
    out outp                    outn
}

proc model::net_map {} {
    set map {}
    foreach {node p n} $model::nodes {
        dict set map $p [list $node p]
        dict set map $n [list $node n]
    }
    return $map
}

proc model::node_order {node} {
    set order 0
    foreach {name p n} $model::nodes {
        if {$name eq $node} {
            return $order
        }
        incr order
    }
    error "no model node $node"
}

proc model::parameter {values key} {
    foreach word [spice_words $values] {
        if {[regexp -nocase "^${key}=(.+)$" $word -> value]} {
            return $value
        }
    }
    return ""
}

# MIM instance: nets, width, length and units (mult, else m, else 1)
proc model::mim {card} {
    set words [spice_words $card]
    if {[string tolower [lindex $words 3]] ne "sky130_fd_pr__cap_mim_m3_1"} {
        return {}
    }
    set settings [join [lrange $words 4 end]]
    set width [model::parameter $settings w]
    set length [model::parameter $settings l]
    if {$width eq "" || $length eq ""} {
        error "MIM capacitor with no size: $card"
    }
    set units [model::parameter $settings mult]
    if {$units eq ""} {
        set units [model::parameter $settings m]
    }
    if {$units eq ""} {
        set units 1
    }
    if {![string is integer -strict $units] || $units < 1} {
        error "MIM capacitor with a bad count: $card"
    }
    list [lindex $words 1] [lindex $words 2] [spice_number $width] [spice_number $length] $units
}

proc model::core_cards {path cell} {
    set subcircuits [read_subcircuits [list $path]]
    if {![dict exists $subcircuits $cell]} {
        error "no subcircuit $cell in $path"
    }
    dict get $subcircuits $cell cards
}

# distinct MIM sizes, as "width length" in um
proc model::mim_sizes {cards} {
    set sizes {}
    foreach card $cards {
        if {[string match -nocase x* $card] && [llength [set found [model::mim $card]]]} {
            set size [list [lindex $found 2] [lindex $found 3]]
            if {$size ni $sizes} {
                lappend sizes $size
            }
        }
    }
    return $sizes
}

# capacitance of every capacitor card: wiring capacitors as written, MIM from unit_values, a dict
# from "width length" to the capacitance of one instance
proc model::capacitors {cards unit_values} {
    set found {}
    foreach card $cards {
        set words [spice_words $card]
        set name [lindex $words 0]
        if {[string match -nocase c* $name]} {
            if {[llength $words] < 4} {
                error "capacitor with no value: $card"
            }
            lappend found [lindex $words 1] [lindex $words 2] [spice_number [lindex $words 3]]
        } elseif {[string match -nocase x* $name] && [llength [set mim [model::mim $card]]]} {
            lassign $mim a b width length units
            set size [list $width $length]
            if {![dict exists $unit_values $size]} {
                error "no unit value for a $width x $length MIM capacitor"
            }
            lappend found $a $b [expr {$units * [dict get $unit_values $size]}]
        }
    }
    return $found
}

# half circuit of the differential mode: p and n halves averaged, a capacitor from a node to
# the same node of the other half counted as twice its value to ground (its middle is the
# virtual ground, and one capacitor serves both halves), one to another node of
# the other half kept as a cross capacitor (its charge at A is C (vA + vB))
proc model::lump {capacitors} {
    set map [model::net_map]
    set lumped {}
    set seen {}
    foreach {a b value} $capacitors {
        set first [expr {[dict exists $map $a] ? [dict get $map $a] : {}}]
        set second [expr {[dict exists $map $b] ? [dict get $map $b] : {}}]
        if {![llength $first] && ![llength $second]} {
            continue
        }
        if {![llength $first]} {
            set first $second
            set second {}
        }
        lassign $first node side
        dict set seen $node$side 1
        if {![llength $second]} {
            set key cap.$node.gnd
            set share [expr {$value / 2.0}]
        } else {
            lassign $second other other_side
            dict set seen $other$other_side 1
            if {$node eq $other && $side eq $other_side} {
                continue
            }
            set pair [lsort -command {apply {{u v} {expr {[model::node_order $u] - [model::node_order $v]}}}} [list $node $other]]
            if {$side eq $other_side} {
                set key cap.[join $pair .]
                set share [expr {$value / 2.0}]
            } elseif {$node eq $other} {
                set key cap.$node.gnd
                set share [expr {2.0 * $value}]
            } else {
                set key cross.[join $pair .]
                set share [expr {$value / 2.0}]
            }
        }
        set before [expr {[dict exists $lumped $key] ? [dict get $lumped $key] : 0.0}]
        dict set lumped $key [expr {$before + $share}]
    }
    foreach {node p n} $model::nodes {
        foreach side {p n} {
            if {![dict exists $seen $node$side]} {
                error "the notch core has no capacitor on the net of model node $node ($side side)"
            }
        }
    }
    return $lumped
}
