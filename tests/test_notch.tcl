source [file join $here .. tcl notch.tcl]

set chosen $notch::counts
set figures [notch::figures $chosen]
check notch_zero_at_centre {[dict get $figures residual] < 1e-3} $figures
check notch_centre_within_rule {abs([dict get $figures centre_error]) <= 1e-3} [dict get $figures centre_error]
check notch_weight_within_rule {abs([dict get $figures weight_error]) <= 2e-3} [dict get $figures weight_error]
check notch_rules_met {[notch::broken $figures] eq {}} [notch::broken $figures]
check notch_passband_unity {abs([dict get $figures passband] - 1.0) < 1e-12}

# one unit off on either weight, in both directions, must leave a clear residual
foreach key {sbp sx cin} {
    foreach step {-1 1} {
        set wrong [dict replace $chosen $key [expr {[dict get $chosen $key] + $step}]]
        set residual [dict get [notch::figures $wrong] residual]
        check notch_wrong_${key}_${step} {$residual > 0.03} $residual
    }
}

# known answers: a band-pass has no gain at DC, and at fclk/2 H(-1) = 2 c1 cin / (d0 - d1 + d2)
lassign [notch::bandpass $chosen] num den
check notch_bandpass_dc {[notch::cabs [notch::response $num $den 0.0]] < 1e-12}
dict with chosen {}
set expected [expr {2.0*$c1*$cin/(4.0*$c1*$c2 + $cloop*(2*$c1 + 2*$c2 + $cin + $cdamp))}]
set nyquist [lindex [notch::response $num $den [expr {acos(-1.0)}]] 0]
check notch_bandpass_nyquist {abs($nyquist - $expected) < 1e-9*$expected} "$nyquist $expected"

# the charge equations stepped phase by phase must give the same steady-state notch gain
proc stepped_gain {counts hz} {
    dict with counts {}
    set cs [expr {$cin + $cdamp}]
    set x 0.0; set vo 0.0; set out 0.0
    set omega [expr {2.0*acos(-1.0)*$hz/$notch::fclk}]
    set cosine 0.0; set sine 0.0
    set cycles 4000
    for {set n 0} {$n < $cycles} {incr n} {
        set input [expr {sin($omega*$n)}]
        # phi2: charge at the floating node and at the op-amp input, solved for x and vo
        set a11 [expr {double($c1 + $c2 + $cs)}]; set a12 [expr {-double($c2)}]
        set a21 [expr {-double($c1)}];            set a22 [expr {-double($cloop)}]
        set b1 [expr {$c1*$x + $c2*($x - $vo) - $cin*$input}]
        set b2 [expr {-$c1*$x}]
        set det [expr {$a11*$a22 - $a12*$a21}]
        set x [expr {($b1*$a22 - $a12*$b2)/$det}]
        set vo [expr {($a11*$b2 - $a21*$b1)/$det}]
        set out [expr {($sint*$out + $sx*$input - $sbp*$vo)/double($sint + $sdamp)}]
        if {$n >= $cycles - 2000} {
            set cosine [expr {$cosine + $out*cos($omega*$n)}]
            set sine [expr {$sine + $out*sin($omega*$n)}]
        }
    }
    expr {hypot($cosine, $sine)/1000.0}
}
foreach hz {10.0 30.0 150.0} {
    set omega [expr {2.0*acos(-1.0)*$hz/$notch::fclk}]
    lassign [notch::notch $chosen] top den
    set lowpass [notch::cdiv [list [dict get $chosen sdamp] 0.0] \
        [notch::poly [list [expr {[dict get $chosen sint] + [dict get $chosen sdamp]}] [expr {-[dict get $chosen sint]}]] $omega]]
    set expected [notch::cabs [notch::cmul [notch::response $top $den $omega] $lowpass]]
    set stepped [stepped_gain $chosen $hz]
    check notch_stepped_${hz}hz {abs($stepped - $expected) < 1e-3*$expected} "$stepped $expected"
}

# garbled or missing counts must fail
check notch_missing_count {[catch {notch::figures [dict remove $chosen cloop]}]}
check notch_fractional_count {[catch {notch::figures [dict replace $chosen c1 150.5]}]}
check notch_text_count {[catch {notch::figures [dict replace $chosen sx eight]}]}

# a short search finds counts that meet every rule
set found [notch::search [dict filter $chosen key sx sbp sdamp sint bpload sumload] 160]
check notch_search_finds {$found ne {} && [notch::broken [notch::figures $found]] eq {}} $found

# mismatch sigma: the complex residual matches the ideal transfer, the summer's weight ratio
# moves it one for one at the zero, and the sigma follows the coefficient and 1/sqrt(units)
set values {}
foreach key {c1 c2 cin cdamp cloop sx sbp sdamp} {
    dict set values $key [expr {double([dict get $chosen $key])}]
}
set direct [notch::cabs [notch::residual_of $values]]
check notch_residual_of_matches {abs($direct - [dict get $figures residual]/[dict get $figures passband]) < 1e-9} "$direct"
lassign [notch::residual_of $values] base_re base_im
lassign [notch::residual_of [dict replace $values sbp [expr {[dict get $values sbp]*1.0001}]]] moved_re moved_im
set slope [expr {hypot($moved_re - $base_re, $moved_im - $base_im)/1e-4}]
check notch_weight_sensitivity_unity {abs($slope - 1.0) < 0.01} $slope

set sigma [notch::mismatch_sigma $chosen]
set unit_sigma [expr {$notch::mismatch_um/$notch::unit_side_um}]
check notch_sigma_above_weight_terms {$sigma >= $unit_sigma/sqrt(8.0)*0.999 && $sigma < 3.0*$unit_sigma} "$sigma $unit_sigma"
set scaled {}
dict for {key value} $chosen {
    dict set scaled $key [expr {4*$value}]
}
set quarter [notch::mismatch_sigma $scaled]
check notch_sigma_falls_with_units {abs($quarter/$sigma - 0.5) < 1e-6} "$quarter $sigma"
set saved $notch::mismatch_um
set notch::mismatch_um [expr {2.0*$saved}]
set doubled [notch::mismatch_sigma $chosen]
set notch::mismatch_um $saved
check notch_sigma_follows_coefficient {abs($doubled/$sigma - 2.0) < 1e-6} "$doubled $sigma"
check notch_sigma_missing_count_fails {[catch {notch::mismatch_sigma [dict remove $chosen sbp]}]}
check notch_sigma_fractional_count_fails {[catch {notch::mismatch_sigma [dict replace $chosen cin 7.5]}]}
