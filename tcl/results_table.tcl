#!/usr/bin/env tclsh
# usage: tclsh tcl/results_table.tcl VALUES.csv rst|md CONFIG.toml ...
# Writes the results table of a sign-off run: each row of the configurations with its limit, its
# figure at each corner (a mismatch row as the range over its samples) and where the figure comes
# from.


namespace eval results {}
set results::corners {tt ss_cold ff_hot}

# benches whose circuit holds the extracted notch core; the model bench's own figures are the model's
set results::extracted_benches {twotone notch settle bandedge input_range mode_switch}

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
            continue
        }
        set corner [lindex $where 0]
        set mode [results::mode [lrange $where 1 end]]
        if {$mode eq ""} {
            error "$path: $row at $where is at a point of no known mode"
        }
        if {![dict exists $values $row $mode $corner]} {
            dict set values $row $mode $corner $value
        }
    }
    return $values
}

# the clock of a run's point: 60 Hz at fclk=2400, 50 Hz where the point sets no clock
proc results::mode {point} {
    set clock ""
    foreach setting $point {
        if {[regexp {^fclk=([0-9.eE+-]+)$} $setting -> clock]} {
            break
        }
    }
    if {$clock eq ""} {
        return 50
    }
    if {[string is double -strict $clock] && $clock == 2400} {
        return 60
    }
    return ""
}

# the [[spec]] tables of simple TOML files, in order: name, figure, min, max, unit, stretch, at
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
            } elseif {[regexp {^at\s*=\s*\{(.*)\}} $line -> point]} {
                dict set current at [string map {" " ""} $point]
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

# a row of the 60 Hz mode sets the 2.4 kHz clock, or names 60 Hz and sets no point
proc results::sixty {row} {
    if {[dict exists $row at]} {
        return [regexp {(^|,)fclk=2400(\.0*)?(,|$)} [dict get $row at]]
    }
    string match *60hz* [dict get $row name]
}

# the 50 Hz row that a 60 Hz row stands beside: the same limit, and the same figure or the one
# that the 60 Hz figure names with its 60 taken out (model.gain60_db beside model.gain_db), from
# the same bench first and then from any bench but the model's (mode_switch.gain60_db beside
# twotone.gain_db)
proc results::partner {row rows} {
    lassign [split [dict get $row figure] .] bench measure
    regsub {60(_[a-z]+)$} $measure {\1} plain
    foreach same_bench {1 0} {
        foreach other $rows {
            if {[results::sixty $other]} {
                continue
            }
            lassign [split [dict get $other figure] .] other_bench other_measure
            if {$same_bench && $other_bench ne $bench} {
                continue
            }
            if {($other_bench eq "model") != ($bench eq "model")} {
                continue
            }
            if {$other_measure ni [list $measure $plain]} {
                continue
            }
            if {[results::limit $other] eq [results::limit $row] && [dict exists $other stretch] == [dict exists $row stretch]} {
                return [dict get $other name]
            }
        }
    }
    return ""
}

# cells of one row in one mode: a figure a corner, or the range of the samples under tt
proc results::cells {values name {mode 50}} {
    if {$mode == 50 && [dict exists $values $name samples]} {
        set samples [dict get $values $name samples]
        set low [tcl::mathfunc::min {*}$samples]
        set high [tcl::mathfunc::max {*}$samples]
        return [list "[results::number $low] to [results::number $high] ([llength $samples] samples)" "" ""]
    }
    set cells {}
    foreach corner $results::corners {
        if {[dict exists $values $name $mode $corner]} {
            lappend cells [results::number [dict get $values $name $mode $corner]]
        } else {
            lappend cells ""
        }
    }
    return $cells
}

# a 60 Hz row's figures: at its 2.4 kHz points, or plain where the row sets no point
proc results::cells_sixty {values row} {
    set name [dict get $row name]
    set mode [expr {[dict exists $row at] ? 60 : 50}]
    results::cells $values $name $mode
}

proc results::table {values rows format} {
    set header [list Row Limit {*}$results::corners {*}[lmap corner $results::corners {string cat $corner " 60 Hz"}] Source]
    set blank [lrepeat [llength $results::corners] ""]
    set partners {}
    set alone {}
    foreach row $rows {
        if {![results::sixty $row]} {
            continue
        }
        set partner [results::partner $row $rows]
        if {$partner eq ""} {
            lappend alone [dict get $row name]
        } elseif {![dict exists $partners $partner]} {
            dict set partners $partner $row
        } else {
            lappend alone [dict get $row name]
        }
    }
    set body {}
    set seen {}
    foreach row $rows {
        set name [dict get $row name]
        if {$name in $seen} {
            continue
        }
        lappend seen $name
        set sixty [results::sixty $row]
        if {$sixty && $name ni $alone} {
            continue
        }
        set unit [expr {[dict exists $row unit] ? " ([dict get $row unit])" : ""}]
        set stretch [expr {[dict exists $row stretch] ? ", stretch" : ""}]
        set label $name
        set cells60 $blank
        if {$sixty} {
            set cells $blank
            set cells60 [results::cells_sixty $values $row]
            if {![dict exists $values $name]} {
                set cells60 [list "no figure" "" ""]
            }
        } elseif {![dict exists $values $name]} {
            set cells [list "no figure" "" ""]
        } else {
            set cells [results::cells $values $name]
        }
        if {[dict exists $partners $name]} {
            set other [dict get $partners $name]
            set label "$name, [dict get $other name]"
            if {[dict exists $values [dict get $other name]]} {
                set cells60 [results::cells_sixty $values $other]
            } else {
                set cells60 [list "no figure" "" ""]
            }
        }
        lappend body [list $label$unit "[results::limit $row]$stretch" {*}$cells {*}$cells60 [results::source [dict get $row figure]]]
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
