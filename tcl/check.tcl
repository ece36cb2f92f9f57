#!/usr/bin/env tclsh
# the project's test command: own tests, then every sign-off configuration, then the open items
set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set passed 0
set failed 0

proc count_line {text} {
    foreach line [lreverse [split [string trim $text] \n]] {
        if {[regexp {^(\d+) passed, (\d+) failed} $line -> good bad]} {
            return [list $good $bad]
        }
    }
    return {}
}

# own tests
puts "== tests"
set status [catch {exec tclsh tests/run.tcl 2>@1} output]
puts $output
set counts [count_line $output]
if {[llength $counts] == 2} {
    incr passed [lindex $counts 0]
    incr failed [lindex $counts 1]
    if {$status && [lindex $counts 1] == 0} {
        incr failed
        puts "FAIL tests exited with an error but counted no failure"
    }
} else {
    incr failed
    puts "FAIL tests printed no count line"
}

# sign-off, the configurations side by side
set configs {}
foreach config [lsort [glob -nocomplain signoff/*.toml]] {
    if {![string match *.limits.toml $config]} {
        lappend configs $config
    }
}
if {![llength $configs]} {
    incr failed
    puts "FAIL no sign-off configuration in signoff/"
}
file mkdir build/check
set running {}
foreach config $configs {
    set name [file rootname [file tail $config]]
    set log build/check/$name.log
    set pid [exec sh -c "signoff run $config > $log 2>&1; echo \$? > $log.status" &]
    lappend running $name $log
}
foreach {name log} $running {
    while {![file exists $log.status] || [file size $log.status] == 0} {
        after 2000
    }
}
foreach {name log} $running {
    set channel [open $log]
    set text [read $channel]
    close $channel
    set channel [open $log.status]
    set code [string trim [read $channel]]
    close $channel
    puts "== signoff run signoff/$name.toml"
    puts $text
    set last [lindex [split [string trim $text] \n] end]
    if {$code eq "0" && [regexp {^SIGNOFF (PASS|OPEN)\M} $last]} {
        incr passed
        puts "ok signoff $name"
    } else {
        incr failed
        puts "FAIL signoff $name (exit $code)"
    }
}

# open items
puts "== signoff/pending"
if {[file exists signoff/pending]} {
    set channel [open signoff/pending]
    puts [string trimright [read $channel]]
    close $channel
} else {
    incr failed
    puts "FAIL signoff/pending is missing"
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
