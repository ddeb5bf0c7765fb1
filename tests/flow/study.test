source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The degradation study on CI's reduced grid: every point run, the fits
# made or refused with their line, and two hand checks

set study_build $::env(LAGCHAR_BUILD)

proc study_record {} {
    return [::lagchar::read_record [file join $::study_build study reduced.tcl] \
        {commit grid times biases held_out supplies series}]
}

test study-grid {the reduced grid of the README, in both modes under both Vg definitions} -body {
    set record [study_record]
    list [dict get $record grid] [dict get $record times] [dict get $record biases] \
        [lsort [dict keys [dict get $record series]]] \
        [lsort [dict keys [dict get $record series constant_speed]]]
} -result {reduced {1e3 1e6 1e8 3.15576e8} {0 0.4 0.6 1.0} {constant_speed constant_supply} {gate overdrive}}

test study-rates {every rate is a number and grows with the stress time} -body {
    set record [study_record]
    set wrong {}
    dict for {mode definitions} [dict get $record series] {
        dict for {definition facts} $definitions {
            dict for {rbb bias} [dict get $facts biases] {
                set previous -1e9
                foreach point [dict get $bias points] {
                    set rate [dict get $point rate]
                    if {![::lagchar::finite $rate] || $rate <= $previous} {
                        lappend wrong "$mode $definition $rbb [dict get $point time]"
                    }
                    set previous $rate
                }
            }
        }
    }
    set wrong
} -result {}

test study-fits {each series is fitted or refused with its line, and constant supply under vg gate is refused as flat} -body {
    set record [study_record]
    set outcomes {}
    dict for {mode definitions} [dict get $record series] {
        dict for {definition facts} $definitions {
            set law [dict get $facts sqrt_law]
            if {[dict exists $law refused]} {
                puts "study $mode $definition: [dict get $law refused]"
                lappend outcomes "$mode $definition refused"
            } else {
                puts [format "study %s %s: a %.5f b %.3f c %.5f rms %.2e%s" $mode $definition [dict get $law a] \
                    [dict get $law b] [dict get $law c] [dict get $law rms] \
                    [expr {[dict get $law at_bound] eq "" ? "" : ", b at the [dict get $law at_bound] end of its search"}]]
            }
        }
    }
    expr {"constant_supply gate refused" in $outcomes}
} -result 1

test study-hand-rate {one degradation rate worked from its two ring periods} -body {
    set bias [dict get [study_record] series constant_speed gate biases 0.6]
    set point [lindex [dict get $bias points] end]
    set fresh [dict get $bias fresh]
    set aged [dict get $point period]
    set worked [expr {100.0 * (1.0 / $fresh - 1.0 / $aged) / (1.0 / $fresh)}]
    puts [format "study hand: periods %.6f and %.6f ns give %.5f%%, the record %.5f%%" \
        [expr {$fresh * 1e9}] [expr {$aged * 1e9}] $worked [dict get $point rate]]
    expr {abs($worked - [dict get $point rate]) < 1e-9}
} -result 1

test study-hand-slope {one S against the least-squares slope through the origin worked from its rates} -body {
    set record [study_record]
    set bias [dict get $record series constant_supply overdrive biases 0.4]
    set sum_xy 0.0
    set sum_xx 0.0
    foreach point [dict get $bias points] {
        if {[dict get $point time] == [dict get $record held_out]} {
            continue
        }
        set x [expr {log10([dict get $point time] + 1.0)}]
        set sum_xy [expr {$sum_xy + $x * [dict get $point rate]}]
        set sum_xx [expr {$sum_xx + $x * $x}]
    }
    set worked [expr {$sum_xy / $sum_xx}]
    puts [format "study hand: S = %.6f / %.6f = %.6f, the fit %.6f" $sum_xy $sum_xx $worked [dict get $bias log_law S]]
    expr {abs($worked - [dict get $bias log_law S]) < 1e-12}
} -result 1
