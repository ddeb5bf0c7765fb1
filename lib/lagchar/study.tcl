# degradation study of the stopped ring against stress time and reverse bias

# The ring stresses at the profile's temperature and is measured at the
# corner's. At constant supply the bias is on while stressed and off while
# measured; at constant speed it stays on, at the supply that restores the
# fresh period. The held-out time is predicted by the log law fitted to the
# others. The reduced grid is CI's.
namespace eval ::lagchar::study {
    variable settings {
        corner tt_025C_1v80
        cell sky130_fd_sc_hd__nor2_1
        state {A 0 B 1}
        profile config/stress.tcl
        times {1 10 100 1e3 1e4 1e5 1e6 1e7 1e8 3.15576e8}
        biases {0 0.2 0.4 0.6 0.8 1.0}
        held_out 3.15576e8
        modes {constant_supply constant_speed}
        definitions {gate overdrive}
        reduced {times {1e3 1e6 1e8 3.15576e8} biases {0 0.4 0.6 1.0}}
        period_precision 0.000076
    }
}

proc ::lagchar::study::setting {name} {
    variable settings
    return [dict get $settings $name]
}

# Stress times and biases of the full or the reduced grid
proc ::lagchar::study::grid {which} {
    switch -- $which {
        full    { return [list [setting times] [setting biases]] }
        reduced { return [list [dict get [setting reduced] times] [dict get [setting reduced] biases]] }
        default { ::lagchar::fail "study: grid \"$which\" is neither full nor reduced" }
    }
}

# Gate voltage of the stressed pfet under a Vg definition: |Vgs|, or its
# overdrive over the body-effect threshold at its Vsb
proc ::lagchar::study::stress_voltage {definition vgs vsb fit} {
    switch -- $definition {
        gate      { return $vgs }
        overdrive {
            set vg [expr {$vgs - [::lagchar::bias::relation $fit $vsb]}]
            if {$vg <= 0} {
                ::lagchar::fail "study: the pfet is not stressed: |Vgs| [format %.4f $vgs] V at |Vsb| [format %.3f $vsb] V"
            }
            return $vg
        }
        default { ::lagchar::fail "study: Vg definition \"$definition\" is neither gate nor overdrive" }
    }
}

# Uncertainty of S from the ring's own precision. Every rate comes from two
# periods, each known to period_precision (the fresh tt ring moved by
# 0.0076% from the 2 ps step to 0.5 ps), so a rate is known to twice that, and
# S, a slope through the origin, to that over the root of the sum of the
# squared abscissae. The log law's misfit is left out, because every bias
# shares the same times and the same law in time, so it moves every S alike.
proc ::lagchar::study::slope_noise {times held} {
    set sum 0.0
    set index 0
    foreach time $times {
        if {$index != $held} {
            set sum [expr {$sum + log10($time + 1.0) ** 2}]
        }
        incr index
    }
    return [expr {200.0 * [setting period_precision] / sqrt($sum)}]
}

# Degradation in percent of the ring frequency, from its periods
proc ::lagchar::study::degradation {fresh aged} {
    return [::lagchar::fit::degradation $fresh $aged]
}

# Ring deck job of one point, with the shift of each pfet of the cell
proc ::lagchar::study::ring_job {corner name supply rbb shifts} {
    set cell [setting cell]
    dict set corner shifts $cell $shifts
    return [dict create name $name deck [::lagchar::ring::deck $corner $supply $rbb] parse ::lagchar::ring::parse]
}

proc ::lagchar::study::run {config build which} {
    lassign [grid $which] times biases
    set cell [setting cell]
    if {[setting held_out] ni $times} {
        ::lagchar::fail "study: the held-out time [setting held_out] s is not on the $which grid"
    }
    lassign [::lagchar::characterise::prepare $config [setting corner] $build \
        [::lagchar::offgrid::recorded $build [setting corner]]] corner template
    set vdd [dict get $corner vdd]

    # Profile in the stopped ring's state
    set path [setting profile]
    if {[file pathtype $path] eq "relative"} {
        set path [file join $::lagchar::root $path]
    }
    set profile [::lagchar::stress::load_profile $path]
    dict set profile state [dict create $cell [setting state]]

    # Body-effect fit of the pfet at the stress temperature
    set fit_corner $corner
    dict set fit_corner temp [dict get $profile temperature_c]
    dict set fit_corner name [dict get $corner name]_stress
    set fit [dict get [::lagchar::bias::study $fit_corner $build] devices pfet fit]

    # Supplies of both modes
    set supplies {}
    foreach rbb $biases {
        dict set supplies constant_supply $rbb $vdd
        if {$rbb == 0} {
            dict set supplies constant_speed $rbb $vdd
        } else {
            dict set supplies constant_speed $rbb [dict get [::lagchar::ring::constant_speed $corner $build $rbb] supply]
        }
    }

    # Operating point of the stopped cell under each mode's stress supply and bias
    set points {}
    foreach mode [setting modes] {
        foreach rbb $biases {
            set stress_profile $profile
            dict set stress_profile vdd [dict get $supplies $mode $rbb]
            dict set stress_profile rbb $rbb
            set stress_corner $corner
            dict set stress_corner cells [list $cell]
            dict set stress_corner name study_${mode}_rbb$rbb
            set record [dict get [::lagchar::stress::records $stress_corner $stress_profile $template $build] $cell]
            set stressed {}
            dict for {device entry} $record {
                if {[dict get $entry stressed]} {
                    dict set stressed $device [dict create vgs [dict get $entry vgs] vsb [dict get $entry vsb]]
                }
            }
            if {![dict size $stressed]} {
                ::lagchar::fail "study: no pfet of $cell is stressed in the stopped state, $mode at $rbb V"
            }
            dict set points $mode $rbb [dict create profile $stress_profile record $record stressed $stressed]
        }
    }

    # Fresh and aged rings, all in one pool run
    set jobs {}
    set plan {}
    foreach mode [setting modes] {
        foreach rbb $biases {
            set supply [dict get $supplies $mode $rbb]
            set measure_rbb [expr {$mode eq "constant_speed" ? $rbb : 0.0}]
            set name "study/$mode/rbb $rbb/fresh"
            lappend jobs [ring_job $corner $name $supply $measure_rbb {}]
            dict set plan $mode $rbb fresh $name
            foreach definition [setting definitions] {
                foreach time $times {
                    set shifts {}
                    set point [dict get $points $mode $rbb]
                    dict for {device stress} [dict get $point stressed] {
                        set vg [stress_voltage $definition [dict get $stress vgs] [dict get $stress vsb] $fit]
                        set timed [dict get $point profile]
                        dict set timed time_s $time
                        dict set shifts $device [::lagchar::stress::shift $timed $vg]
                    }
                    set name "study/$mode/$definition/rbb $rbb/t $time"
                    lappend jobs [ring_job $corner $name $supply $measure_rbb $shifts]
                    dict set plan $mode $rbb $definition $time [dict create job $name shifts $shifts]
                }
            }
        }
    }

    # A deck that comes twice runs once: at constant supply the fresh ring
    # is the same at every bias, and under vg gate so are the aged ones
    set unique {}
    set first {}
    foreach job $jobs {
        set deck [dict get $job deck]
        if {![dict exists $unique $deck]} {
            dict set unique $deck $job
        }
        dict set first [dict get $job name] [dict get $unique $deck name]
    }
    set ran [::lagchar::pool::run [dict values $unique] -build $build]
    set results {}
    dict for {name job} $first {
        dict set results $name [dict get $ran $job]
    }
    dict for {name result} $results {
        if {[dict get $result status] ne "ok"} {
            ::lagchar::fail "study: $name failed: [dict get $result reason]"
        }
    }

    # Degradation, the log law per bias and the square-root law per series
    set held [lsearch -exact $times [setting held_out]]
    set series {}
    foreach mode [setting modes] {
        foreach definition [setting definitions] {
            set slopes {}
            set errors {}
            foreach rbb $biases {
                set fresh [dict get $results [dict get $plan $mode $rbb fresh] values period]
                set rates {}
                set aged {}
                foreach time $times {
                    set entry [dict get $plan $mode $rbb $definition $time]
                    set period [dict get $results [dict get $entry job] values period]
                    lappend aged [dict create time $time shifts [dict get $entry shifts] period $period \
                        rate [degradation $fresh $period]]
                    lappend rates [degradation $fresh $period]
                }
                set law [::lagchar::fit::log_law $times $rates $held]
                dict set series $mode $definition biases $rbb [dict create fresh $fresh \
                    supply [dict get $supplies $mode $rbb] points $aged log_law $law]
                lappend slopes [dict get $law S]
                lappend errors [slope_noise $times $held]
            }
            if {[catch {::lagchar::fit::sqrt_law $biases $slopes $errors} law options]} {
                if {![string match "fit: refused: *" $law]} {
                    return -options $options $law
                }
                dict set series $mode $definition sqrt_law [dict create refused $law]
            } else {
                dict set series $mode $definition sqrt_law $law
            }
        }
    }
    return [dict create grid $which times $times biases $biases held_out [setting held_out] \
        corner [dict get $corner name] profile $profile pfet_fit $fit supplies $supplies \
        points $points series $series]
}
