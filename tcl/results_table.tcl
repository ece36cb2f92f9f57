#!/usr/bin/env tclsh
# usage: tclsh tcl/results_table.tcl VALUES.csv rst|md CONFIG.toml ...
# Writes the results table of a sign-off run: each row of the configurations with its limit, its
# figure at each corner (a mismatch row as the range over its samples) and where the figure comes
# from.


namespace eval results {}
set results::corners {tt ss_cold ff_hot}

# benches whose circuit holds the extracted notch core; the model bench's own figures are the model's
set results::extracted_benches {twotone notch settle bandedge input_range}

proc results::read_values {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: not a values file of the sign-off command"
    }
    set values {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "$path: unreadable line: $line"
        }
        lassign $fields row where value
        if {![string is double -strict $value]} {
            error "$path: $row at $where is not a number: $value"
        }
        if {[regexp {^(\S+) sample \d+$} $where -> corner]} {
            set samples [expr {[dict exists $values $row samples] ? [dict get $values $row samples] : {}}]
            dict set values $row samples [linsert $samples end $value]
        } elseif {![dict exists $values $row at $where]} {
            dict set values $row at $where $value
        }
    }
    return $values
}

# the [[spec]] tables of simple TOML files, in order: name, figure, min, max, unit, stretch
proc results::read_rows {paths} {
    set rows {}
    foreach path $paths {
        if {![file readable $path]} {
            error "cannot read $path"
        }
        set channel [open $path]
        set text [read $channel]
        close $channel
        set current {}
        foreach line [split $text \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                if {[dict size $current]} {
                    lappend rows $current
                }
                set current [expr {$line eq {[[spec]]} ? {kind spec} : {}}]
                continue
            }
            if {![dict size $current]} {
                continue
            }
            if {[regexp {^(name|figure|unit)\s*=\s*"([^"]*)"} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^(min|max)\s*=\s*(\S+)} $line -> key value]} {
                dict set current $key $value
            } elseif {[regexp {^stretch\s*=\s*true} $line]} {
                dict set current stretch 1
            }
        }
        if {[dict size $current]} {
            lappend rows $current
        }
    }
    return $rows
}

proc results::limit {row} {
    if {[dict exists $row min] && [dict exists $row max]} {
        return "[dict get $row min] to [dict get $row max]"
    }
    if {[dict exists $row min]} {
        return "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        return "at most [dict get $row max]"
    }
    return ""
}

proc results::source {figure} {
    set bench [lindex [split $figure .] 0]
    if {$figure eq "model.error_db"} {
        return "model against extracted"
    }
    if {$bench eq "model"} {
        return "model"
    }
    if {$bench in $results::extracted_benches} {
        return "extracted notch core"
    }
    return "schematic"
}

proc results::number {value} {
    format %.4g $value
}

# cells of one row: a figure a corner, or the range of the samples under tt
proc results::cells {values name} {
    if {[dict exists $values $name samples]} {
        set samples [dict get $values $name samples]
        set low [tcl::mathfunc::min {*}$samples]
        set high [tcl::mathfunc::max {*}$samples]
        return [list "[results::number $low] to [results::number $high] ([llength $samples] samples)" "" ""]
    }
    foreach corner $results::corners {
        if {[dict exists $values $name at $corner]} {
            lappend cells [results::number [dict get $values $name at $corner]]
        } else {
            lappend cells ""
        }
    }
    return $cells
}

proc results::table {values rows format} {
    set header [list Row Limit {*}$results::corners Source]
    set body {}
    set seen {}
    foreach row $rows {
        set name [dict get $row name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        set unit [expr {[dict exists $row unit] ? " ([dict get $row unit])" : ""}]
        set stretch [expr {[dict exists $row stretch] ? ", stretch" : ""}]
        if {![dict exists $values $name]} {
            set cells [list "no figure" "" ""]
        } else {
            set cells [results::cells $values $name]
        }
        lappend body [list $name$unit "[results::limit $row]$stretch" {*}$cells [results::source [dict get $row figure]]]
    }
    if {$format eq "md"} {
        set lines [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
        foreach cells $body {
            lappend lines "| [join $cells { | }] |"
        }
        return [join $lines \n]\n
    }
    if {$format ne "rst"} {
        error "format is rst or md, not $format"
    }
    set widths {}
    foreach column [lsearch -all [lrepeat [llength $header] x] x] {
        set width [string length [lindex $header $column]]
        foreach cells $body {
            set width [expr {max($width, [string length [lindex $cells $column]])}]
        }
        lappend widths $width
    }
    set rule [join [lmap width $widths {string repeat = $width}]]
    set lines [list $rule [results::line $header $widths] $rule]
    foreach cells $body {
        lappend lines [results::line [lmap cell $cells {expr {$cell eq "" ? "." : $cell}}] $widths]
    }
    lappend lines $rule
    return [join $lines \n]\n
}

proc results::line {cells widths} {
    set parts {}
    foreach cell $cells width $widths {
        lappend parts [format "%-${width}s" $cell]
    }
    string trimright [join $parts]
}

if {[info exists argv0] && [file tail $argv0] eq "results_table.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh tcl/results_table.tcl VALUES.csv rst|md CONFIG.toml ..."
        exit 2
    }
    if {[catch {results::table [results::read_values [lindex $argv 0]] [results::read_rows [lrange $argv 2 end]] [lindex $argv 1]} text]} {
        puts stderr "results_table: $text"
        exit 1
    }
    puts -nonewline $text
}
