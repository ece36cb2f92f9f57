set ::passed 0
set ::failed 0
set ::misses {}

proc check {name condition {detail ""}} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "ok $name"
    } else {
        incr ::failed
        puts "FAIL $name $detail"
    }
}

# a case that fails and stays in as a listed miss; it does not fail the run
proc known_miss {name condition reason} {
    if {[uplevel 1 [list expr $condition]]} {
        incr ::passed
        puts "ok $name (listed miss now passes, take it off the list)"
    } else {
        lappend ::misses $name
        puts "miss $name: $reason"
    }
}

# run one ngspice deck in batch mode, return a dict of the "name = number" lines and the exit status
proc spice_run {deck} {
    set folder [file normalize [file dirname $deck]]
    set status 0
    if {[catch {exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]' 2>&1" < /dev/null} output]} {
        set status 1
    }
    if {[regexp -nocase {error|failed} $output]} {
        set status 1
    }
    return [list $status $output]
}

proc spice_figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {[regexp {^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}
