#!/usr/bin/env tclsh
# runs every tests/test_*.tcl and ends with the plain count line
set here [file dirname [file normalize [info script]]]
source [file join $here lib.tcl]

foreach test [lsort [glob -nocomplain -directory $here test_*.tcl]] {
    puts "# [file tail $test]"
    if {[catch {source $test} message]} {
        incr ::failed
        puts "FAIL [file tail $test] stopped: $message"
    }
}

if {[llength $::misses]} {
    puts "listed misses: [join $::misses {, }]"
}
puts "$::passed passed, $::failed failed"
exit [expr {$::failed > 0}]
