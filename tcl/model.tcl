#!/usr/bin/env tclsh
# the model bench: block simulations at the corner, the channel model built from them, its
# two-tone and band-edge runs at the 2 kHz and the 2.4 kHz clock, and at tt the transistor
# two-tone that it is compared with; with the argument params it stops once model.params is
# written, for the records that run the model later

source [file join [file dirname [info script]] model_bench.tcl]

proc env_path {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set; the model bench runs under the sign-off command"
    }
    return $::env($name)
}

proc step {name deck_text folder} {
    set deck [file join $folder $name.sp]
    model::write_text $deck $deck_text
    model::spice $deck
}

proc main {mode} {
    if {$mode ni {all params}} {
        error "unknown mode $mode, expected params or none"
    }
    set folder [env_path SIGNOFF_DIR]
    set header [env_path SIGNOFF_HEADER]
    set netlist [env_path SIGNOFF_NETLIST]
    set corner [env_path SIGNOFF_CORNER]

    # capacitors of the simulated notch core, with one instance of each MIM size at this corner
    set cards [model::core_cards $netlist notch_core]
    set sizes [model::mim_sizes $cards]
    if {![llength $sizes]} {
        error "the notch core in $netlist has no MIM capacitor"
    }
    set text [step mim_unit [model::mim_deck $sizes $header] $folder]
    set units {}
    set index 0
    foreach size $sizes {
        dict set units $size [model::figure $text unit$index]
        incr index
    }
    set lumped [model::lump [model::capacitors $cards $units]]

    # op-amp gain and front-end response
    set text [step opamp_gain [model::deck $model::root/benches/model/opamp_gain.sp $header $netlist] $folder]
    set opamp_gain [model::figure $text opamp_gain]
    set text [step frontend_ac [model::deck $model::root/benches/model/frontend_ac.sp $header $netlist] $folder]
    set frontend {}
    foreach name {fe_gain fe_highpass_hz fe_lowpass_hz} {
        dict set frontend $name [model::figure $text $name]
    }

    # parameter file
    set params [file join $folder model.params]
    set lines [list "# model parameters at corner $corner, written by tcl/model.tcl" \
        "# opamp_gain: sc_ota open-loop AC run (benches/model/opamp_gain.sp)" \
        "opamp_gain $opamp_gain" \
        "# fe_*: front-end AC run from the electrodes (benches/model/frontend_ac.sp)"]
    dict for {name value} $frontend {
        lappend lines "$name $value"
    }
    lappend lines "# cap.*, cross.*: notch_core in $netlist, MIM units from one instance each at this corner"
    dict for {size value} $units {
        lappend lines "# MIM [join $size { x }] um: $value F"
    }
    dict for {name value} $lumped {
        lappend lines "$name $value"
    }
    model::write_text $params [join $lines \n]\n

    puts "model parameters (from block simulations at $corner):"
    puts [format "  sc_ota open-loop gain      %.1f dB   (opamp_gain.sp, AC at 0.1 Hz)" [expr {20 * log10($opamp_gain)}]]
    puts [format "  front-end gain             %.3f dB  (frontend_ac.sp)" [expr {20 * log10([dict get $frontend fe_gain])}]]
    puts [format "  front-end high-pass        %.4g Hz   (frontend_ac.sp)" [dict get $frontend fe_highpass_hz]]
    puts [format "  front-end upper pole       %.4g Hz   (frontend_ac.sp)" [dict get $frontend fe_lowpass_hz]]
    dict for {size value} $units {
        puts [format "  MIM %s um                 %.3f fF   (mim_unit.sp)" [join $size x] [expr {$value * 1e15}]]
    }
    puts "  [dict size $lumped] lumped capacitors from the notch core netlist, in [file tail $params]"
    if {$mode eq "params"} {
        puts "opamp_gain = $opamp_gain"
        dict for {name value} $frontend {
            puts "$name = $value"
        }
        return
    }

    # the model, two-tone as the twotone bench and 150 Hz as the bandedge bench
    set binary [model::build $folder]
    set window {0.12 0.32}
    set record [file join $folder twotone.record]
    model::simulate $binary $params $record 0.3201 {10 1 50 1}
    set text [step model_twotone [model::quadrature_deck $record {10 1 50 1} $window] $folder]
    set gain [model::figure $text gain_10hz_db]
    set rejection [expr {$gain - [model::figure $text gain_50hz_db]}]

    set record [file join $folder bandedge.record]
    model::simulate $binary $params $record 0.3201 {10 1 150 1}
    set text [step model_bandedge [model::quadrature_deck $record {10 1 150 1} $window] $folder]
    set edge [expr {[model::figure $text gain_150hz_db] - [model::figure $text gain_10hz_db]}]

    # the 60 Hz mode: the same parameters, clocked at 2.4 kHz
    set clock60 {+fclk_hz=2400}
    set record [file join $folder twotone60.record]
    model::simulate $binary $params $record 0.3201 {10 1 60 1} $clock60
    set text [step model_twotone60 [model::quadrature_deck $record {10 1 60 1} $window] $folder]
    set gain60 [model::figure $text gain_10hz_db]
    set rejection60 [expr {$gain60 - [model::figure $text gain_60hz_db]}]

    set record [file join $folder bandedge60.record]
    model::simulate $binary $params $record 0.3201 {10 1 150 1} $clock60
    set text [step model_bandedge60 [model::quadrature_deck $record {10 1 150 1} $window] $folder]
    set edge60 [expr {[model::figure $text gain_150hz_db] - [model::figure $text gain_10hz_db]}]

    puts "model figures (behavioural model, corner $corner):"
    puts "gain_db = $gain"
    puts "rejection_db = $rejection"
    puts "edge_db = $edge"
    puts "model figures at the 2.4 kHz clock, 60 Hz notch:"
    puts "gain60_db = $gain60"
    puts "rejection60_db = $rejection60"
    puts "edge60_db = $edge60"

    # transistors: the channel with the notch core of the netlist, as the twotone bench runs it
    if {$corner eq "tt"} {
        set text [step transistor_twotone [model::deck $model::root/benches/twotone.sp $header $netlist] $folder]
        set transistor [model::figure $text rejection_db]
        puts "transistor figures (the channel with the notch core of $netlist):"
        puts "transistor_gain_db = [model::figure $text gain_db]"
        puts "transistor_rejection_db = $transistor"
        puts "error_db = [model::agreement $rejection $transistor]"
    }
}

if {[catch {main [expr {[llength $argv] ? [lindex $argv 0] : "all"}]} message]} {
    puts stderr "model bench: $message"
    exit 1
}
