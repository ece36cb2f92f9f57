#!/usr/bin/env tclsh
# ideal (infinite op-amp gain) transfer of the switched-capacitor notch from its unit counts
#
# band-pass counts: c1 (floating node to op-amp input), c2 (floating node to output),
# cin (input, toggled), cdamp (damping, on the switched plate of cin), cloop (output to op-amp input,
# delay-free); summer counts: sx (input, toggled), sbp (band-pass, delay-free), sdamp (damping,
# delay-free), sint (integrating); load counts: bpload and sumload, fixed on each op-amp output

namespace eval notch {
    variable fclk 2000.0
    variable ratio 40.0
    # 4.5 um square unit, 43.2 fF at tt because the kit widens each side by its dw
    variable unit_ff 43.2
    variable pi [expr {acos(-1.0)}]

    # chosen counts
    variable counts {
        c1 150 c2 78 cin 8 cdamp 64 cloop 4
        sx 8 sbp 8 sdamp 8 sint 4
        bpload 24 sumload 0
    }

    # the kit's MIM matching, sw_mm_cmim (um), over the unit's drawn side plus its dw
    variable mismatch_um 4.7e-3
    variable unit_side_um 4.65

    # rules of the unit-count search
    variable rules {
        smallest_min 4 q_min 1.55 q_max 2.5 centre_tol 1e-3 weight_tol 2e-3
        peak_tol 0.03 summer_pole_min 200.0 mim_max_pf 40.0
    }
}

proc notch::cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}

proc notch::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set den [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$den}] [expr {($ai*$br - $ar*$bi)/$den}]
}

proc notch::cabs {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

# polynomial in z^-1 at z = exp(j omega)
proc notch::poly {coefficients omega} {
    set re 0.0
    set im 0.0
    set k 0
    foreach c $coefficients {
        set re [expr {$re + $c*cos(-$k*$omega)}]
        set im [expr {$im + $c*sin(-$k*$omega)}]
        incr k
    }
    list $re $im
}

proc notch::require {counts keys} {
    foreach key $keys {
        if {![dict exists $counts $key]} {
            error "count $key is missing"
        }
        set value [dict get $counts $key]
        if {![string is integer -strict $value] || $value < 0} {
            error "count $key is not a whole number of units: $value"
        }
    }
}

# band-pass H(z) = n(z)/d(z), coefficients of z^0, z^-1, z^-2
proc notch::bandpass {counts} {
    require $counts {c1 c2 cin cdamp cloop}
    dict with counts {}
    set cs [expr {$cin + $cdamp}]
    set d0 [expr {double($c1*$c2 + $cloop*($c1 + $c2 + $cs))}]
    set d1 [expr {-double(2*$c1*$c2 + $cloop*($c1 + $c2))}]
    set d2 [expr {double($c1*$c2)}]
    set n0 [expr {double($c1*$cin)}]
    list [list $n0 [expr {-$n0}] 0.0] [list $d0 $d1 $d2]
}

# notch N(z) = a - b H(z), a = sx/sdamp, b = sbp/sdamp, as numerator over d(z)
proc notch::notch {counts} {
    require $counts {sx sbp sdamp}
    lassign [bandpass $counts] num den
    set a [expr {double([dict get $counts sx])/[dict get $counts sdamp]}]
    set b [expr {double([dict get $counts sbp])/[dict get $counts sdamp]}]
    set top {}
    foreach n $num d $den {
        lappend top [expr {$a*$d - $b*$n}]
    }
    list $top $den $a $b
}

proc notch::response {num den omega} {
    cdiv [poly $num $omega] [poly $den $omega]
}

# angle and radius of the complex pair of c0 + c1 z^-1 + c2 z^-2
proc notch::pair {coefficients} {
    lassign $coefficients c0 c1 c2
    set disc [expr {4.0*$c0*$c2 - $c1*$c1}]
    if {$disc <= 0} {
        return [list 0.0 -1.0]
    }
    list [expr {atan2(sqrt($disc), -$c1)}] [expr {sqrt($c2/$c0)}]
}

proc notch::figures {counts} {
    variable fclk
    variable ratio
    variable unit_ff
    variable pi
    set w0 [expr {2.0*$pi/$ratio}]
    lassign [bandpass $counts] num den
    lassign [notch $counts] top den a b
    require $counts {sint bpload sumload}
    dict with counts {}

    lassign [pair $top] zero_angle zero_radius
    lassign [pair $den] pole_angle pole_radius
    if {$pole_radius > 0} {
        set sigma [expr {log($pole_radius)}]
        set q [expr {hypot($sigma, $pole_angle)/(2.0*abs($sigma))}]
    } else {
        set q 0.0
    }

    set peak 0.0
    set steps 4000
    for {set i 0} {$i <= $steps} {incr i} {
        set omega [expr {$w0*(0.5 + 1.5*$i/$steps)}]
        set gain [cabs [response $num $den $omega]]
        if {$gain > $peak} {
            set peak $gain
            set peak_omega $omega
        }
    }

    set residual [cabs [response $top $den $w0]]
    foreach hz {10.0 150.0} {
        set omega [expr {2.0*$pi*$hz/$fclk}]
        set lowpass [cdiv [list $sdamp 0.0] [poly [list [expr {$sint + $sdamp}] [expr {-$sint}]] $omega]]
        set band($hz) [expr {20.0*log10([cabs [cmul [response $top $den $omega] $lowpass]]/$a)}]
    }
    set weight [expr {double($sbp*$c1*$cin)/($sx*$cloop*($c1 + $c2 + $cin + $cdamp)) - 1.0}]
    set pole [expr {double($sint)/($sint + $sdamp)}]
    set units [expr {$c1 + $c2 + $cin + $cdamp + $cloop + $sx + $sbp + $sdamp + $sint + $bpload + $sumload}]
    set smallest [tcl::mathfunc::min $cin $cloop $sx $sbp $sdamp]
    if {$cdamp > 0} {
        set smallest [expr {min($smallest, $cdamp)}]
    }

    dict create \
        centre_hz [expr {$zero_angle*$fclk/(2.0*$pi)}] \
        centre_error [expr {$zero_angle/$w0 - 1.0}] \
        zero_radius $zero_radius \
        pole_hz [expr {$pole_angle*$fclk/(2.0*$pi)}] \
        q $q \
        peak_gain $peak \
        peak_hz [expr {$peak_omega*$fclk/(2.0*$pi)}] \
        passband $a \
        weight_error $weight \
        residual $residual \
        residual_db [expr {20.0*log10(max($residual/$a, 1e-12))}] \
        gain_10hz_db $band(10.0) \
        gain_150hz_db $band(150.0) \
        summer_pole_hz [expr {($pole > 0 ? -log($pole) : 1e9)*$fclk/(2.0*$pi)}] \
        units_per_side $units \
        smallest $smallest \
        mim_pf [expr {2.0*$units*$unit_ff/1000.0}]
}

# every rule of the search, as a list of the rules broken
proc notch::broken {figures {rules {}}} {
    if {$rules eq {}} {
        set rules $notch::rules
    }
    set out {}
    dict with rules {}
    dict with figures {}
    if {$smallest < $smallest_min} {lappend out smallest}
    if {$q < $q_min || $q > $q_max} {lappend out q}
    if {abs($centre_error) > $centre_tol} {lappend out centre}
    if {abs($weight_error) > $weight_tol} {lappend out weight}
    if {abs($peak_gain - 1.0) > $peak_tol} {lappend out peak}
    if {abs($passband - 1.0) > 1e-12} {lappend out passband}
    if {$summer_pole_hz < $summer_pole_min} {lappend out summer_pole}
    if {$mim_pf > $mim_max_pf} {lappend out mim}
    return $out
}

# smallest band-pass (fewest units) meeting every rule, with the summer counts held
# (fewest units first, then the smaller sum of centre and weight errors, each held to a quarter of its rule)
proc notch::search {{summer {sx 8 sbp 8 sdamp 8 sint 4 bpload 0 sumload 0}} {cmax 200}} {
    variable ratio
    variable pi
    set target [expr {4.0*pow(sin($pi/$ratio), 2)}]
    set best {}
    set best_units 1e9
    set best_error 1e9
    for {set cloop 4} {$cloop <= 8} {incr cloop} {
        for {set c1 20} {$c1 <= $cmax} {incr c1} {
            for {set c2 20} {$c2 <= $cmax} {incr c2} {
                set cs_ideal [expr {$target*$c1*$c2/$cloop}]
                foreach cs [list [expr {int(floor($cs_ideal))}] [expr {int(ceil($cs_ideal))}]] {
                    if {$cs < 8 || abs(double($cs)/$cs_ideal - 1.0) > 2e-3} continue
                    set cin_ideal [expr {double($cloop)*($c1 + $c2 + $cs)/$c1}]
                    set cin [expr {int(round($cin_ideal))}]
                    set cdamp [expr {$cs - $cin}]
                    if {$cdamp < 4 || abs($cin/$cin_ideal - 1.0) > 2e-3} continue
                    set units [expr {$c1 + $c2 + $cs + $cloop}]
                    if {$units > $best_units} continue
                    set counts [dict merge $summer [dict create c1 $c1 c2 $c2 cin $cin cdamp $cdamp cloop $cloop]]
                    set figures [figures $counts]
                    if {[llength [broken $figures]]} continue
                    set centre_error [expr {abs([dict get $figures centre_error])}]
                    set weight_error [expr {abs([dict get $figures weight_error])}]
                    if {$centre_error > 2.5e-4 || $weight_error > 5e-4} continue
                    set error [expr {$centre_error + $weight_error}]
                    if {$units < $best_units || $error < $best_error} {
                        set best $counts
                        set best_units $units
                        set best_error $error
                    }
                }
            }
        }
    }
    return $best
}

# residual at fclk/40 over the passband, as a complex number, from capacitor values that need
# not be whole units; each capacitor is its own instance and draws its own deviation
proc notch::residual_of {values} {
    variable ratio
    variable pi
    dict with values {}
    set w0 [expr {2.0*$pi/$ratio}]
    set d0 [expr {$c1*$c2 + $cloop*($c1 + $c2 + $cin + $cdamp)}]
    set d1 [expr {-(2.0*$c1*$c2 + $cloop*($c1 + $c2))}]
    set d2 [expr {$c1*$c2}]
    set n0 [expr {$c1*$cin}]
    set ratio_bx [expr {double($sbp)/$sx}]
    set den [poly [list $d0 $d1 $d2] $w0]
    set num [poly [list [expr {$d0 - $ratio_bx*$n0}] [expr {$d1 + $ratio_bx*$n0}] $d2] $w0]
    cdiv $num $den
}

# one-sigma residual of the differential notch from MIM mismatch alone, as a fraction of the
# passband: each capacitor's relative sigma is sw_mm_cmim/(side sqrt(units)), the halves draw
# apart and the differential output averages them
proc notch::mismatch_sigma {counts} {
    variable mismatch_um
    variable unit_side_um
    set keys {c1 c2 cin cdamp cloop sx sbp sdamp}
    require $counts $keys
    set values {}
    foreach key $keys {
        dict set values $key [expr {double([dict get $counts $key])}]
    }
    set nominal [residual_of $values]
    set variance 0.0
    set step 1e-6
    foreach key $keys {
        set units [dict get $counts $key]
        if {$units == 0} continue
        set moved [dict replace $values $key [expr {[dict get $values $key]*(1.0 + $step)}]]
        lassign [residual_of $moved] re im
        set sensitivity [expr {hypot($re - [lindex $nominal 0], $im - [lindex $nominal 1])/$step}]
        set sigma [expr {$mismatch_um/($unit_side_um*sqrt($units))}]
        set variance [expr {$variance + pow($sensitivity*$sigma, 2)}]
    }
    expr {sqrt($variance/2.0)}
}

proc notch::report {counts} {
    set figures [figures $counts]
    dict for {key value} $counts {
        puts [format "%-16s %d" $key $value]
    }
    dict for {key value} $figures {
        puts [format "%-16s %.6g" $key $value]
    }
    set sigma [mismatch_sigma $counts]
    puts [format "%-16s %.6g" mismatch_sigma $sigma]
    puts [format "%-16s %.6g" mismatch_db [expr {20.0*log10($sigma)}]]
    set broken [broken $figures]
    puts "rules broken: [expr {[llength $broken] ? $broken : {none}}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "search"} {
        set found [notch::search]
        if {$found eq {}} {
            puts stderr "no counts meet the rules"
            exit 1
        }
        notch::report $found
    } else {
        notch::report $notch::counts
    }
}
