# simulation steps of the model bench: decks for ngspice, the Verilator build and the
# quadrature of the model's output

source [file join [file dirname [info script]] model_params.tcl]

set model::root [file dirname [file dirname [file normalize [info script]]]]

proc model::read_text {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc model::write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a deck's lines with every .include read in place
proc model::inline {path} {
    set lines {}
    foreach line [split [model::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.include\s+"?([^"\s]+)"?\s*$} $line -> name]} {
            lappend lines {*}[model::inline [file join [file dirname $path] $name]]
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc model::subcircuit_names {path} {
    set names {}
    foreach line [split [model::read_text $path] \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            lappend names [string tolower $name]
        }
    }
    return $names
}

# a deck for ngspice as the sign-off command builds its own: its title, the corner's header and
# the cells, then the deck with its includes in place and its own copies of those cells dropped
proc model::deck {path header netlist} {
    set lines [model::inline $path]
    set cells [model::subcircuit_names $netlist]
    set out [list [lindex $lines 0] ".include \"$header\"" ".include \"$netlist\""]
    set dropping ""
    foreach line [lrange $lines 1 end] {
        if {$dropping ne ""} {
            if {[regexp -nocase {^\s*\.ends\M} $line]} {
                set dropping ""
            }
            continue
        }
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name] && [string tolower $name] in $cells} {
            set dropping $name
            continue
        }
        lappend out $line
    }
    if {$dropping ne ""} {
        error "$path: .subckt $dropping has no .ends"
    }
    return [join $out \n]\n
}

# runs a deck in batch mode in its folder; an error line, a failed measure or a non-zero exit
# fails the step
proc model::spice {deck} {
    set folder [file dirname $deck]
    set log [file rootname $deck].log
    set status [catch {exec sh -c "cd '$folder' && ngspice -b '[file tail $deck]' > '[file tail $log]' 2>&1" < /dev/null} message]
    set text [model::read_text $log]
    if {$status} {
        error "ngspice failed on $deck ($message), see $log"
    }
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\M|error:|failed!|timestep too small|simulation\(s\) aborted|no such command|unable to open} $line]} {
            error "ngspice reported \"[string trim $line]\" on $deck, see $log"
        }
    }
    return $text
}

# the value printed as "name = number"; a missing or unreadable value is an error
proc model::figure {text name} {
    set value ""
    foreach line [split $text \n] {
        if {[regexp "^\\s*${name}\\s*=\\s*(\\S+)\\s*$" $line -> value]} {
        }
    }
    if {$value eq ""} {
        error "no value of $name"
    }
    if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

# one deck with one MIM instance of each size, each driven by 1 V AC at 1 kHz
proc model::mim_deck {sizes header} {
    set lines [list "capacitance of one MIM instance of each size" ".include \"$header\""]
    set index 0
    foreach size $sizes {
        lassign $size width length
        lappend lines "vunit$index top$index 0 dc 0 ac 1"
        lappend lines "xunit$index top$index 0 sky130_fd_pr__cap_mim_m3_1 W=$width L=$length mult=1 m=1"
        incr index
    }
    lappend lines ".control" "ac lin 1 1k 1k"
    for {set i 0} {$i < $index} {incr i} {
        lappend lines "let unit = mag(i(vunit$i))/(2*pi*1e3)" "echo \"unit$i = \$&unit\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# the model's output record as a stepped source, its input as the bench's tones, and the
# transistor bench's quadrature over the same window; step is the transient's step
proc model::quadrature_deck {record tones window {step 10u}} {
    set lines [list "model output, measured as the transistor bench measures the channel"]
    set points {}
    set last 0.0
    set count 0
    foreach line [split [model::read_text $record] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[scan $line "%g %g %g %g" time vin vfe vout] != 4} {
            error "unreadable line in $record: $line"
        }
        lappend points "+ [format %.9e $time] [format %.9e $last] [format %.9e [expr {$time + 1e-6}]] [format %.9e $vout]"
        set last $vout
        incr count
    }
    if {$count < 10} {
        error "no model record in $record"
    }
    lappend lines "vout out 0 pwl(0 0" {*}$points "+ )"
    lappend lines "rout out 0 1k"
    set node 0
    set previous 0
    foreach {hz mv} $tones {
        incr node
        set next [expr {$node == [llength $tones] / 2 ? "in" : "t$node"}]
        lappend lines "vtone$node $next $previous sin(0 ${mv}m $hz)"
        set previous $next
    }
    lappend lines "rin in 0 1k"
    lassign $window from to
    set stop [expr {$to + 1e-4}]
    lappend lines ".control" "tran $step $stop 0 $step" "let tone_out = v(out)" "let tone_in = v(in)" \
        "let quad_from = $from" "let quad_to = $to"
    foreach {hz mv} $tones {
        lappend lines "let tone_hz = $hz" {*}[model::inline $model::root/benches/lib/tone_gain.sp] \
            "echo \"gain_${hz}hz_db = \$&tone_gain_db\""
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

proc model::sources {} {
    lmap name {params frontend notch channel bench} {file join $model::root model $name.sv}
}

# the model's build, one thread; the compiler gets no machine-specific flags
proc model::build {folder} {
    set log [file join $folder verilator.log]
    set status [catch {exec verilator --binary --timing -j 1 -Wno-fatal --top-module model_bench \
        -Mdir [file join $folder obj] -o model_bench {*}[model::sources] > $log 2>@1} message]
    if {$status} {
        error "the Verilator build failed ($message), see $log"
    }
    set binary [file join $folder obj model_bench]
    if {![file executable $binary]} {
        error "no model binary after the build, see $log"
    }
    return $binary
}

# tones are pairs of frequency and differential peak in mV; extra holds more plusargs
# (+fclk_hz=, +input=)
proc model::simulate {binary params record stop_s tones {extra {}}} {
    if {[llength $tones] > 4} {
        error "the model takes two tones at most: $tones"
    }
    set arguments [list +params=$params +out=$record +stop_s=$stop_s {*}$extra]
    set index 0
    foreach {hz mv} $tones {
        incr index
        lappend arguments +tone${index}_hz=$hz +tone${index}_mv=$mv
    }
    set status [catch {exec $binary {*}$arguments 2>@1} message]
    if {$status || [regexp -nocase {%Error|%Fatal} $message]} {
        error "the model run failed: $message"
    }
    if {![file exists $record] || [file size $record] == 0} {
        error "the model wrote no record"
    }
}

# the model's rejection against the transistors', in dB either way
proc model::agreement {model transistor} {
    expr {abs($model - $transistor)}
}
