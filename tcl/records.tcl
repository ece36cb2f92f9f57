#!/usr/bin/env tclsh
# long records of the behavioural model, run outside CI with the parameters of one model_params
# run per corner, their tables written into the model records document

source [file join [file dirname [info script]] model_bench.tcl]
source [file join [file dirname [info script]] ecg.tcl]

namespace eval records {
    variable corners {tt ss_cold ff_hot}
    variable build [file join $model::root build records]
    variable doc [file join $model::root doc model_records.rst]
    variable params_run "signoff sim corners/records.toml model_params --corner tt,ss_cold,ff_hot"
    variable tone_mv 1.0
    variable ripple_band {1.0 30.0}
    variable rejection_min_db 30.0
    variable edge_min_db -3.0
    variable binary ""
    variable target any
}

# readers

proc records::number {text} {
    expr {[string is double -strict $text] && ![regexp -nocase {nan|inf} $text]}
}

# time and differential volts a line, # comments; time must rise
proc records::read_input {path} {
    set times {}
    set values {}
    set number 0
    foreach line [split [model::read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![number [lindex $fields 0]] || ![number [lindex $fields 1]]} {
            error "$path:$number: expected time and volts, got \"$line\""
        }
        lassign $fields time value
        if {[llength $times] && $time <= [lindex $times end]} {
            error "$path:$number: time does not rise"
        }
        lappend times [expr {double($time)}]
        lappend values [expr {double($value)}]
    }
    if {[llength $times] < 2} {
        error "$path: fewer than two points"
    }
    list $times $values
}

# the model's record: time, input, front-end output and channel output at each phase end
proc records::read_record {path} {
    set columns {time {} vin {} vfe {} vout {}}
    set count 0
    foreach line [split [model::read_text $path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "unreadable line in $path: $line"
        }
        foreach field $fields name {time vin vfe vout} {
            if {![number $field]} {
                error "unreadable line in $path: $line"
            }
            dict lappend columns $name [expr {double($field)}]
        }
        incr count
    }
    if {$count < 10} {
        error "no model record in $path"
    }
    return $columns
}

# linear interpolation at rising query times, held at either end
proc records::resample {times values queries} {
    set last [expr {[llength $times] - 1}]
    set index 0
    set out {}
    foreach query $queries {
        while {$index < $last - 1 && [lindex $times [expr {$index + 1}]] < $query} {
            incr index
        }
        set t0 [lindex $times $index]
        set t1 [lindex $times [expr {$index + 1}]]
        if {$query <= $t0} {
            lappend out [lindex $values $index]
        } elseif {$query >= $t1} {
            lappend out [lindex $values [expr {$index + 1}]]
        } else {
            set v0 [lindex $values $index]
            lappend out [expr {$v0 + ([lindex $values [expr {$index + 1}]] - $v0) * ($query - $t0) / ($t1 - $t0)}]
        }
    }
    return $out
}

# measurements

# max minus min of the gain over the points inside the band, ends included
proc records::ripple {points from to} {
    set inside 0
    foreach point $points {
        if {[llength $point] != 2 || ![number [lindex $point 0]] || ![number [lindex $point 1]]} {
            error "unreadable point \"$point\""
        }
        lassign $point hz db
        if {$hz < $from || $hz > $to} {
            continue
        }
        if {!$inside || $db < $low_db} {
            set low_hz $hz
            set low_db $db
        }
        if {!$inside || $db > $high_db} {
            set high_hz $hz
            set high_db $db
        }
        incr inside
    }
    if {$inside < 2} {
        error "fewer than two points between $from and $to Hz"
    }
    dict create ripple_db [expr {$high_db - $low_db}] low_hz $low_hz low_db $low_db \
        high_hz $high_hz high_db $high_db points $inside
}

# rms of the output divided by gain less the reference delayed by the best of the delays tried,
# both taken about their own mean over from to to, in percent of the reference's peak
proc records::waveform_error {times output reference_times reference_values gain from to max_delay delay_step} {
    if {![number $gain] || $gain == 0.0} {
        error "bad gain $gain"
    }
    set window {}
    set kept {}
    foreach time $times value $output {
        if {$time >= $from && $time <= $to} {
            lappend window $time
            lappend kept [expr {$value / double($gain)}]
        }
    }
    set count [llength $window]
    if {$count < 10} {
        error "fewer than ten output samples between $from and $to s"
    }
    set kept_mean [expr {[tcl::mathop::+ {*}$kept] / $count}]
    set peak [tcl::mathfunc::max {*}$reference_values]
    if {$peak <= 0.0} {
        error "the reference has no positive peak"
    }

    set steps [expr {round($max_delay / $delay_step)}]
    for {set step 0} {$step <= $steps} {incr step} {
        set delay [expr {$step * $delay_step}]
        set shifted [resample $reference_times $reference_values [lmap time $window {expr {$time - $delay}}]]
        set shifted_mean [expr {[tcl::mathop::+ {*}$shifted] / $count}]
        set sum 0.0
        foreach a $kept b $shifted {
            set sum [expr {$sum + (($a - $kept_mean) - ($b - $shifted_mean)) ** 2}]
        }
        set rms [expr {sqrt($sum / $count)}]
        if {$step == 0 || $rms < $best_rms} {
            set best_rms $rms
            set best_delay $delay
            set best_mean $shifted_mean
        }
    }
    dict create error_pct [expr {100.0 * $best_rms / $peak}] delay_s $best_delay rms_v $best_rms peak_v $peak \
        output_mean_v $kept_mean reference_mean_v $best_mean
}

# the quadrature of one tone in a model record, against the deck's own tone of mv at the input
proc records::tone_figure {record hz mv window} {
    set deck [file rootname $record].sp
    model::write_text $deck [model::quadrature_deck $record [list $hz $mv] $window [step $hz]]
    set gain_db [model::figure [model::spice $deck] gain_${hz}hz_db]
    dict create gain_db $gain_db output_mv [expr {$mv * 10.0 ** ($gain_db / 20.0)}]
}

# model runs

# transient step of the quadrature deck, a thousandth of a period within 10 us to 1 ms
proc records::step {hz} {
    expr {min(1e-3, max(10e-6, 1e-3 / $hz))}
}

# the high-pass settles for 1 s above 2 Hz and 3 s below; the window holds 0.4 s of whole periods,
# two at least
proc records::window {hz} {
    set settle [expr {$hz < 2.0 ? 3.0 : 1.0}]
    set periods [expr {max(2, round(0.4 * $hz))}]
    list $settle [expr {$settle + $periods / double($hz)}]
}

# each target builds its own model, so that two targets never share a Verilator folder
proc records::binary {} {
    variable binary
    variable build
    variable target
    if {$binary eq ""} {
        set folder [file join $build model $target]
        file mkdir $folder
        set binary [model::build $folder]
    }
    return $binary
}

proc records::params {corner} {
    variable build
    set path [file join $build params spec model_params $corner model.params]
    if {![file isfile $path]} {
        error "no $path, make build/records/params.done first"
    }
    return $path
}

# gain in dB of a lone tone of hz at the clock fclk
proc records::tone_gain {folder params hz fclk} {
    variable tone_mv
    lassign [window $hz] from to
    set record [file join $folder tone_${hz}hz.record]
    model::simulate [binary] $params $record [expr {$to + 0.002}] [list $hz $tone_mv] [list +fclk_hz=$fclk]
    set gain_db [dict get [tone_figure $record $hz $tone_mv [list $from $to]] gain_db]
    file delete $record
    return $gain_db
}

# document

# replaces the lines between ".. begin NAME" and ".. end NAME" in the records document, with a
# blank line at either end so that the comments do not run into the text
proc records::write_section {name text} {
    variable doc
    set lines [split [model::read_text $doc] \n]
    set begin [lsearch -exact $lines ".. begin $name"]
    set end [lsearch -exact $lines ".. end $name"]
    if {$begin < 0 || $end < $begin} {
        error "$doc has no section $name"
    }
    set lines [lreplace $lines [expr {$begin + 1}] [expr {$end - 1}] "" {*}[split [string trim $text \n] \n] ""]
    model::write_text $doc [join $lines \n]
}

proc records::duration {seconds} {
    if {$seconds < 60} {
        return "$seconds s"
    }
    format "%d min %d s" [expr {$seconds / 60}] [expr {$seconds % 60}]
}

# a simple reStructuredText table from a header row and rows
proc records::table {header rows} {
    set widths {}
    foreach cell $header {
        lappend widths [string length $cell]
    }
    foreach row $rows {
        set index 0
        foreach cell $row {
            lset widths $index [expr {max([lindex $widths $index], [string length $cell])}]
            incr index
        }
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set format [join [lmap width $widths {format "%%-%ds" $width}] "  "]
    set lines [list $rule [string trimright [format $format {*}$header]] $rule]
    foreach row $rows {
        lappend lines [string trimright [format $format {*}$row]]
    }
    lappend lines $rule
    return [join $lines \n]\n
}

# words filled into lines of at most 100 characters
proc records::wrap {text} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > 100} {
            lappend lines $line
            set line $word
        } else {
            set line [string trimleft "$line $word"]
        }
    }
    lappend lines $line
    return [join $lines \n]
}

proc records::generated {target seconds runs {where "each corner"}} {
    variable params_run
    wrap "Generated by ``make $target`` (tcl/records.tcl) from the behavioural model at $where, with the\
parameters of ``$params_run``. $runs took [duration $seconds]."
}

# targets

proc records::params_target {} {
    variable build
    variable corners
    variable params_run
    set start [clock seconds]
    file mkdir $build
    set log [file join $build params.log]
    set jobs [expr {[info exists ::env(JOBS)] ? $::env(JOBS) : 2}]
    if {[catch {exec sh -c "cd '$model::root' && $params_run -j $jobs --out build/records/params > '$log' 2>&1"} message]} {
        error "the parameter run failed ($message), see $log"
    }
    set seconds [expr {[clock seconds] - $start}]

    set rows {}
    foreach corner $corners {
        set values {}
        foreach line [split [model::read_text [params $corner]] \n] {
            if {[regexp {^(\S+)\s+(\S+)$} $line -> name value]} {
                dict set values $name $value
            } elseif {[regexp {^# MIM \S+ x \S+ um: (\S+) F$} $line -> value]} {
                dict set values mim_unit $value
            }
        }
        foreach name {opamp_gain fe_gain fe_highpass_hz fe_lowpass_hz mim_unit} {
            if {![dict exists $values $name] || ![number [dict get $values $name]]} {
                error "[params $corner] has no $name"
            }
        }
        dict with values {
            lappend rows [list $corner [format %.1f [expr {20 * log10($opamp_gain)}]] \
                [format %.2f [expr {20 * log10($fe_gain)}]] [format %.3f $fe_highpass_hz] \
                [format %.0f $fe_lowpass_hz] [format %.2f [expr {1e15 * $mim_unit}]]]
        }
    }
    set text [wrap "Generated by ``tclsh tcl/records.tcl params`` through the stamp build/records/params.done, which\
every model record target makes first. It runs ``$params_run`` (schematic blocks, extracted notch core) and\
took [duration $seconds]."]\n\n
    append text [table {Corner "sc_ota gain (dB)" "Front-end gain (dB)" "High-pass (Hz)" "Upper pole (Hz)" "MIM unit (fF)"} $rows]
    write_section params $text
    puts $text
}

proc records::notch_sweep_target {} {
    variable build
    variable corners
    variable rejection_min_db
    set start [clock seconds]
    set runs 0
    set body ""
    foreach {fclk centre from to} {2000 50 49 51 2400 60 59 61} {
        set frequencies {}
        for {set k 0} {$k <= 20} {incr k} {
            lappend frequencies [format %.4g [expr {$from + 0.1 * $k}]]
        }
        set summary {}
        set columns {}
        foreach corner $corners {
            set folder [file join $build notch_sweep ${fclk}hz $corner]
            file delete -force $folder
            file mkdir $folder
            set params [params $corner]
            set reference [tone_gain $folder $params 10 $fclk]
            incr runs
            set rejections {}
            foreach hz $frequencies {
                lappend rejections [expr {$reference - [tone_gain $folder $params $hz $fclk]}]
                incr runs
                puts [format "%s, %s Hz clock, %s Hz: %.2f dB" $corner $fclk $hz [lindex $rejections end]]
            }
            dict set columns $corner $rejections

            set met {}
            set lowest_index 0
            foreach hz $frequencies value $rejections index [lsearch -all $frequencies *] {
                if {$value >= $rejection_min_db} {
                    lappend met $hz
                }
                if {$value < [lindex $rejections $lowest_index]} {
                    set lowest_index $index
                }
                if {$hz == $centre} {
                    set at_centre $value
                }
            }
            set span [expr {[llength $met] ? "[lindex $met 0] to [lindex $met end]" : "none"}]
            lappend summary [list $corner [format %.2f $reference] [format %.1f $at_centre] \
                [format "%.1f at %s Hz" [lindex $rejections $lowest_index] [lindex $frequencies $lowest_index]] $span]
        }
        append body "Clock $fclk Hz, tones of $from to $to Hz in steps of 0.1 Hz.\n\n"
        append body [table [list Corner "10 Hz gain (dB)" "Rejection at $centre Hz (dB)" "Lowest (dB)" \
            "Points at [format %g $rejection_min_db] dB or more (Hz)"] $summary]\n
        set rows {}
        foreach hz $frequencies index [lsearch -all $frequencies *] {
            lappend rows [list $hz {*}[lmap corner $corners {format %.1f [lindex [dict get $columns $corner] $index]}]]
        }
        append body [table [list "Tone (Hz)" {*}[lmap corner $corners {string cat $corner " (dB)"}]] $rows]\n
    }
    set seconds [expr {[clock seconds] - $start}]
    set text [generated notch-sweep $seconds "The $runs model runs and their quadratures"]\n\n$body
    write_section notch-sweep $text
    puts $text
}

proc records::band_edge_target {} {
    variable build
    variable corners
    variable ripple_band
    variable edge_min_db
    set start [clock seconds]
    set frequencies {1 1.5 2 3 5 7 10 15 20 25 30 150}
    set summary {}
    set columns {}
    foreach corner $corners {
        set folder [file join $build band_edge $corner]
        file delete -force $folder
        file mkdir $folder
        set params [params $corner]
        set points {}
        foreach hz $frequencies {
            lappend points [list $hz [tone_gain $folder $params $hz 2000]]
            puts "$corner $hz Hz: [lindex $points end 1] dB"
        }
        set reference [lindex [lsearch -inline -exact -index 0 $points 10] 1]
        set edge [expr {[lindex [lsearch -inline -exact -index 0 $points 150] 1] - $reference}]
        set ripple [ripple $points {*}$ripple_band]
        dict set columns $corner [lmap point $points {format %.2f [expr {[lindex $point 1] - $reference}]}]
        lappend summary [list $corner [format %.2f $reference] [format %.2f $edge] \
            [expr {$edge >= $edge_min_db ? "yes" : "no"}] [format %.2f [dict get $ripple ripple_db]] \
            [format "%.2f at %s Hz" [expr {[dict get $ripple low_db] - $reference}] [dict get $ripple low_hz]] \
            [format "%.2f at %s Hz" [expr {[dict get $ripple high_db] - $reference}] [dict get $ripple high_hz]]]
    }
    set seconds [expr {[clock seconds] - $start}]
    set text [generated band-edge $seconds "The [expr {[llength $frequencies] * [llength $corners]}] model runs and their quadratures"]\n\n
    append text [table [list Corner "10 Hz gain (dB)" "150 Hz against 10 Hz (dB)" "At -3 dB or better" \
        "Ripple [format "%g to %g" {*}$ripple_band] Hz (dB)" "Lowest against 10 Hz (dB)" "Highest against 10 Hz (dB)"] $summary]\n
    set rows {}
    foreach hz $frequencies index [lsearch -all $frequencies *] {
        lappend rows [list $hz {*}[lmap corner $corners {lindex [dict get $columns $corner] $index}]]
    }
    append text [table [list "Tone (Hz)" {*}[lmap corner $corners {string cat $corner " (dB)"}]] $rows]
    write_section band-edge $text
    puts $text
}

proc records::ecg_target {} {
    variable build
    set start [clock seconds]
    set folder [file join $build ecg]
    file delete -force $folder
    file mkdir $folder
    set params [params tt]
    set seconds_run 10.0
    set mains_hz 50
    set mains_mv 1.0
    set window {2.0 9.5}

    # the clean record, and the same with mains added at the model's input resolution
    set clean_path [file join $model::root tests cases ecg pqrst.txt]
    lassign [read_input $clean_path] clean_times clean_values
    if {[lindex $clean_times end] < $seconds_run} {
        error "$clean_path is shorter than $seconds_run s"
    }
    set times {}
    for {set n 0} {$n <= 40000} {incr n} {
        lappend times [expr {$n * 0.25e-3}]
    }
    set lines [list "# [file tail $clean_path] with $mains_mv mV peak of $mains_hz Hz"]
    foreach time $times value [resample $clean_times $clean_values $times] {
        lappend lines [format "%.5f %.6e" $time [expr {$value + 1e-3 * $mains_mv * sin(2 * acos(-1) * $mains_hz * $time)}]]
    }
    set mains_input [file join $folder with_mains.txt]
    model::write_text $mains_input [join $lines \n]\n

    # runs: 10 Hz gain, the record with mains, the clean record
    set gain_db [tone_gain $folder $params 10 2000]
    set gain [expr {10.0 ** ($gain_db / 20.0)}]
    set mains_record [file join $folder with_mains.record]
    model::simulate [binary] $params $mains_record [expr {$seconds_run + 0.002}] {} [list +input=$mains_input]
    set clean_record [file join $folder clean.record]
    model::simulate [binary] $params $clean_record [expr {$seconds_run + 0.002}] {} [list +input=$clean_path]

    # 50 Hz residual, and the clean record's own 50 Hz content through the channel
    set residual [tone_figure $mains_record $mains_hz $mains_mv $window]
    set own [tone_figure $clean_record $mains_hz $mains_mv $window]
    set residual_uv [expr {1e3 * [dict get $residual output_mv] / $gain}]

    # waveform kept: output with mains against the clean record
    set record [read_record $mains_record]
    set kept [waveform_error [dict get $record time] [dict get $record vout] $clean_times $clean_values \
        $gain {*}$window 10e-3 0.25e-3]

    # plot data, 7 to 9 s, output and reference each about its mean as they were compared
    set rows {}
    set shown {}
    foreach time [dict get $record time] vin [dict get $record vin] vout [dict get $record vout] {
        if {$time >= 7.0 && $time <= 9.0} {
            lappend shown $time
            lappend rows [list $time [expr {1e3 * $vin}] [expr {1e3 * ($vout / $gain - [dict get $kept output_mean_v])}]]
        }
    }
    set reference [resample $clean_times $clean_values [lmap time $shown {expr {$time - [dict get $kept delay_s]}}]]
    set lines [list "time input output_over_gain reference"]
    foreach row $rows value $reference {
        lappend lines [format "%.5f %.6f %.6f %.6f" {*}$row [expr {1e3 * ($value - [dict get $kept reference_mean_v])}]]
    }
    set data [file join $folder ecg.dat]
    model::write_text $data [join $lines \n]\n
    set png [file join $model::root doc plots ecg_record.png]
    exec tclsh [file join $model::root plots plot.tcl] ecg $data $png \
        "make ecg-record, behavioural model at tt, gain [format %.2f $gain_db] dB, delay [format %.2f [expr {1e3 * [dict get $kept delay_s]}]] ms"

    set seconds [expr {[clock seconds] - $start}]
    set text [generated ecg-record $seconds "The three model runs, their quadratures and the delay search" tt]\n\n
    append text [table {Figure Value} [list \
        [list "Record" "[file tail $clean_path], [format %g $ecg::beats_per_minute] beats a minute, [format %.3f [expr {1e3 * [dict get $kept peak_v]}]] mV R peak, [format %g $seconds_run] s"] \
        [list "Interference at the input" "[format %g $mains_mv] mV peak at $mains_hz Hz"] \
        [list "10 Hz gain" "[format %.2f $gain_db] dB"] \
        [list "Quadrature window" "[format "%g to %g" {*}$window] s"] \
        [list "$mains_hz Hz at the output" "[format %.4f [dict get $residual output_mv]] mV peak"] \
        [list "$mains_hz Hz at the output, referred to the input" "[format %.2f $residual_uv] uV peak"] \
        [list "$mains_hz Hz gain" "[format %.2f [dict get $residual gain_db]] dB"] \
        [list "Rejection against the 10 Hz gain" "[format %.2f [expr {$gain_db - [dict get $residual gain_db]}]] dB"] \
        [list "$mains_hz Hz from the clean record alone, at the output" "[format %.2g [expr {1e3 * [dict get $own output_mv]}]] uV peak"] \
        [list "Means removed, output over gain and record" "[format %.4f [expr {1e3 * [dict get $kept output_mean_v]}]] mV, [format %.4f [expr {1e3 * [dict get $kept reference_mean_v]}]] mV"] \
        [list "Waveform error (rms, of the R peak)" "[format %.2f [dict get $kept error_pct]] %"] \
        [list "Delay that gives it" "[format %.2f [expr {1e3 * [dict get $kept delay_s]}]] ms"] \
    ]]
    write_section ecg-record $text
    puts $text
}

# the model's response at tt: 0.1 Hz to 1 kHz, and 45 to 55 Hz in detail
proc records::response_target {} {
    variable build
    variable params_run
    set start [clock seconds]
    set folder [file join $build response]
    file delete -force $folder
    file mkdir $folder
    set params [params tt]

    set broad {}
    for {set k -10} {$k <= 29} {incr k} {
        lappend broad [format %.4g [expr {10.0 ** ($k / 10.0)}]]
    }
    lappend broad 150 950
    set detail {}
    for {set k 0} {$k <= 40} {incr k} {
        lappend detail [format %.4g [expr {45.0 + 0.25 * $k}]]
    }
    set gains {}
    foreach hz [lsort -real -unique [concat $broad $detail]] {
        dict set gains $hz [tone_gain $folder $params $hz 2000]
        puts "$hz Hz: [dict get $gains $hz] dB"
    }

    set run "make plots (tcl/records.tcl response), behavioural model at tt, model_params of corners/records.toml"
    foreach {name frequencies} [list response [lsort -real -unique [concat $broad $detail]] notch $detail] {
        set lines [list "# run: $run"]
        foreach hz [lsort -real $frequencies] {
            lappend lines [format "%s %.4f" $hz [dict get $gains $hz]]
        }
        model::write_text [file join $folder $name.dat] [join $lines \n]\n
    }
    set seconds [expr {[clock seconds] - $start}]
    set text [wrap "Generated by ``make plots`` (tcl/records.tcl response) from the behavioural model at tt, with\
the parameters of ``$params_run``. The [dict size $gains] model runs and their quadratures took [duration $seconds]."]
    write_section response $text
    puts $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set targets {params params_target notch-sweep notch_sweep_target band-edge band_edge_target
                 ecg-record ecg_target response response_target}
    if {[llength $argv] != 1 || ![dict exists $targets [lindex $argv 0]]} {
        puts stderr "usage: records.tcl [join [dict keys $targets] |]"
        exit 1
    }
    set records::target [lindex $argv 0]
    if {[catch {records::[dict get $targets $records::target]} message]} {
        puts stderr "records: $message"
        exit 1
    }
}
