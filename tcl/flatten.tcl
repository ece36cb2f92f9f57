#!/usr/bin/env tclsh
# usage: tclsh tcl/flatten.tcl TOP.spice CELL [LEAF.spice ...] > CELL_flat.spice
# Inner nets and instances are named by their path with dots (xbandpass.xnetwork.flp), which is
# how ngspice names them, so the benches' probes reach them in the flat netlist too.

# one logical line a card, comments and blank lines dropped, includes read in place
proc spice_cards {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set cards {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $cards]} {
                error "$path: continuation with no card before it"
            }
            lset cards end "[lindex $cards end] [string range $line 1 end]"
            continue
        }
        if {[regexp -nocase {^\.include\s+"?([^"]+)"?$} $line -> name]} {
            lappend cards {*}[spice_cards [file join [file dirname $path] $name]]
            continue
        }
        lappend cards $line
    }
    return $cards
}

# words of a card; quoted parameter values stay whole
proc spice_words {card} {
    regexp -all -inline {(?:[^\s'"]+|'[^']*'|"[^"]*")+} $card
}

proc read_subcircuits {paths} {
    set subcircuits {}
    foreach path $paths {
        set current ""
        foreach card [spice_cards $path] {
            set words [spice_words $card]
            set keyword [string tolower [lindex $words 0]]
            if {$keyword eq ".subckt"} {
                if {$current ne ""} {
                    error "$path: .subckt $current has no .ends"
                }
                set current [lindex $words 1]
                set ports [lmap word [lrange $words 2 end] {expr {[string match *=* $word] ? [continue] : $word}}]
                dict set subcircuits $current [dict create ports $ports cards {}]
            } elseif {$keyword eq ".ends"} {
                if {$current eq ""} {
                    error "$path: .ends with no .subckt"
                }
                set current ""
            } elseif {$current ne ""} {
                dict with subcircuits $current {
                    lappend cards $card
                }
            }
        }
        if {$current ne ""} {
            error "$path: .subckt $current has no .ends"
        }
    }
    return $subcircuits
}

proc flatten_into {subcircuits name prefix nets} {
    set lines {}
    foreach card [dict get $subcircuits $name cards] {
        set words [spice_words $card]
        set instance [lindex $words 0]
        set letter [string tolower [string index $instance 0]]
        set values [lmap word [lrange $words 1 end] {expr {[string match *=* $word] ? $word : [continue]}}]
        set nodes [lmap word [lrange $words 1 end] {expr {[string match *=* $word] ? [continue] : $word}}]
        if {$letter eq "x"} {
            set model [lindex $nodes end]
            set nodes [lrange $nodes 0 end-1]
        } elseif {$letter in {c r}} {
            set model ""
            set values [list [lindex $nodes 2] {*}$values]
            set nodes [lrange $nodes 0 1]
        } else {
            error "$name: $instance is neither a subcircuit nor a capacitor or resistor"
        }
        set mapped {}
        foreach node $nodes {
            if {[dict exists $nets $node]} {
                lappend mapped [dict get $nets $node]
            } elseif {$node eq "0"} {
                lappend mapped 0
            } else {
                # inner nets take underscores, as in the extracted netlist, so one probe serves both
                lappend mapped [string map {. _} $prefix]$node
            }
        }
        if {$letter eq "x" && ![dict exists $subcircuits $model] && ![string match -nocase sky130_fd_pr__* $model]} {
            error "$name: $instance calls $model, which is neither given nor a kit device"
        }
        if {$letter eq "x" && [dict exists $subcircuits $model]} {
            set ports [dict get $subcircuits $model ports]
            if {[llength $ports] != [llength $mapped]} {
                error "$name: $instance has [llength $mapped] nodes, $model has [llength $ports] ports"
            }
            if {[lsearch -regexp $values {(?i)^m=}] >= 0} {
                error "$name: $instance repeats a subcircuit with m="
            }
            set inner {}
            foreach port $ports node $mapped {
                dict set inner $port $node
            }
            lappend lines {*}[flatten_into $subcircuits $model $prefix$instance. $inner]
        } else {
            # a capacitor or resistor keeps its letter in front of the path
            set flat [expr {$letter eq "x" ? "$prefix$instance" : "[string index $instance 0]$prefix$instance"}]
            lappend lines [join [list $flat {*}$mapped {*}[expr {$model eq "" ? {} : [list $model]}] {*}$values]]
        }
    }
    return $lines
}

proc flatten {top cell leaves} {
    set subcircuits [read_subcircuits [list $top {*}$leaves]]
    if {![dict exists $subcircuits $cell]} {
        error "no .subckt $cell in $top"
    }
    set ports [dict get $subcircuits $cell ports]
    set nets {}
    foreach port $ports {
        dict set nets $port $port
    }
    set lines [list "* $cell flattened from [join [list $top {*}$leaves] {, }] by tcl/flatten.tcl" \
        ".subckt $cell [join $ports]"]
    lappend lines {*}[flatten_into $subcircuits $cell "" $nets]
    lappend lines ".ends $cell"
    return [join $lines \n]\n
}

if {[info exists argv0] && [file tail $argv0] eq "flatten.tcl"} {
    if {[llength $argv] < 2} {
        puts stderr "usage: tclsh tcl/flatten.tcl TOP.spice CELL \[LEAF.spice ...\]"
        exit 2
    }
    if {[catch {flatten [lindex $argv 0] [lindex $argv 1] [lrange $argv 2 end]} text]} {
        puts stderr "flatten: $text"
        exit 1
    }
    puts -nonewline $text
}
