source [file join [file dirname [file normalize [info script]]] common.tcl]

proc ring_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc ring_one_line {message} {
    expr {[string first \n $message] < 0 && $message ne "no error"}
}

# Made-up period curves. Each call is logged with the supplies it asked for.
set ring_calls {}

# scale / (supply - knee), falling with the supply like a real ring
proc ring_curve {knee scale supplies} {
    lappend ::ring_calls $supplies
    return [lmap supply $supplies {expr {$scale / ($supply - $knee)}}]
}

proc ring_line {offset slope supplies} {
    lappend ::ring_calls $supplies
    return [lmap supply $supplies {expr {$offset - $slope * $supply}}]
}

# a falling line with the given period between two supplies
proc ring_bump {from to value supplies} {
    lappend ::ring_calls $supplies
    return [lmap supply $supplies {
        expr {$supply > $from && $supply < $to ? $value : 3e-9 - 0.5e-9 * $supply}
    }]
}

proc ring_period_at {knee scale supply} {
    expr {$scale / ($supply - $knee)}
}

# Bisection

test ring-bisect-1 {a root inside the bracket is found within 0.05% of the target, the ends in one call} -body {
    set ::ring_calls {}
    set target [ring_period_at 0.4 2.5e-9 1.8793]
    set found [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} $target 1.8 2.4 0.0005 30]
    set steps [dict get $found steps]
    list [expr {abs([dict get $found period] - $target) <= 0.0005 * $target}] \
        [expr {abs([dict get $found supply] - 1.8793) < 0.002}] \
        [expr {$steps > 0}] [expr {[llength [dict get $found history]] == $steps + 2}] \
        [lindex $::ring_calls 0] [expr {[llength $::ring_calls] == $steps + 1}]
} -result {1 1 1 1 {1.8 2.4} 1}

test ring-bisect-2 {a root near the high end on a straight falling curve} -body {
    set target [expr {2.2e-9 - 0.3e-9 * 2.3811}]
    set found [::lagchar::ring::bisect {ring_line 2.2e-9 0.3e-9} $target 1.8 2.4 0.0005 30]
    list [expr {abs([dict get $found period] - $target) <= 0.0005 * $target}] \
        [expr {abs([dict get $found supply] - 2.3811) < 0.003}]
} -result {1 1}

test ring-bisect-3 {an end that meets the target exactly is returned with no step} -body {
    set low [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [ring_period_at 0.4 2.5e-9 1.8] 1.8 2.4 0.0005 30]
    set high [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [ring_period_at 0.4 2.5e-9 2.4] 1.8 2.4 0.0005 30]
    list [dict get $low supply] [dict get $low steps] [llength [dict get $low history]] \
        [dict get $high supply] [dict get $high steps]
} -result {1.8 0 2 2.4 0}

# The low end lies 0.999 and 1.001 tolerances from the target
test ring-bisect-4 {a low end just inside the tolerance is returned, one just outside is not} -body {
    set period [ring_period_at 0.4 2.5e-9 1.8]
    set inside [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$period / (1 + 0.999 * 0.0005)}] \
        1.8 2.4 0.0005 30]
    set outside [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$period / (1 + 1.001 * 0.0005)}] \
        1.8 2.4 0.0005 30]
    list [dict get $inside supply] [dict get $inside steps] \
        [expr {[dict get $outside supply] > 1.8}] [expr {[dict get $outside steps] > 0}]
} -result {1.8 0 1 1}

test ring-bisect-5 {a high end just inside the tolerance is returned, one just outside is not} -body {
    set period [ring_period_at 0.4 2.5e-9 2.4]
    set inside [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$period / (1 - 0.999 * 0.0005)}] \
        1.8 2.4 0.0005 30]
    set outside [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$period / (1 - 1.001 * 0.0005)}] \
        1.8 2.4 0.0005 30]
    list [dict get $inside supply] [dict get $inside steps] \
        [expr {[dict get $outside supply] < 2.4}] [expr {[dict get $outside steps] > 0}]
} -result {2.4 0 1 1}

# Targets just past either end by 1.001 tolerances, and just inside by 0.999
test ring-bisect-6 {a target just past an end by more than the tolerance stops, one just inside it does not} -body {
    set low [ring_period_at 0.4 2.5e-9 1.8]
    set high [ring_period_at 0.4 2.5e-9 2.4]
    set slow [ring_stop {::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$low / (1 - 1.001 * 0.0005)}] \
        1.8 2.4 0.0005 30}]
    set fast [ring_stop {::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$high / (1 + 1.001 * 0.0005)}] \
        1.8 2.4 0.0005 30}]
    list [string match "ring: the bracket does not contain the target *" $slow] \
        [string match "ring: the bracket does not contain the target *" $fast] \
        [dict get [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$low / (1 - 0.999 * 0.0005)}] \
            1.8 2.4 0.0005 30] supply] \
        [dict get [::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} [expr {$high / (1 + 0.999 * 0.0005)}] \
            1.8 2.4 0.0005 30] supply]
} -result {1 1 1.8 2.4}

test ring-bisect-7 {when both ends meet the target, the low end is returned} -body {
    dict get [::lagchar::ring::bisect {ring_line 2e-9 0.01e-9} 1.98e-9 1.8 2.4 0.01 30] supply
} -result 1.8

test ring-bisect-8 {a target slower than the low end stops with both ends named} -body {
    ring_stop {::lagchar::ring::bisect {ring_line 3e-9 0.5e-9} 2.2e-9 1.8 2.4 0.0005 30}
} -result {ring: the bracket does not contain the target 2.200000 ns: 2.100000 ns at 1.800000 V and 1.800000 ns at 2.400000 V}

test ring-bisect-9 {a target faster than the high end stops with both ends named} -body {
    ring_stop {::lagchar::ring::bisect {ring_line 3e-9 0.5e-9} 1.7e-9 1.8 2.4 0.0005 30}
} -result {ring: the bracket does not contain the target 1.700000 ns: 2.100000 ns at 1.800000 V and 1.800000 ns at 2.400000 V}

test ring-bisect-10 {ends whose period rises with the supply stop} -body {
    ring_stop {::lagchar::ring::bisect {ring_line 1e-9 -0.5e-9} 2.0e-9 1.8 2.4 0.0005 30}
} -result {ring: the period does not fall as the supply rises: 1.900000 ns at 1.800000 V and 2.200000 ns at 2.400000 V}

test ring-bisect-11 {a midpoint slower than the low end stops} -body {
    ring_stop {::lagchar::ring::bisect {ring_bump 2.05 2.15 2.2e-9} 1.95e-9 1.8 2.4 0.0005 30}
} -result {ring: the period does not fall as the supply rises: 2.200000 ns at 2.100000 V between 2.100000 ns at 1.800000 V and 1.800000 ns at 2.400000 V}

# The first midpoint 2.1 V is faster than the target, the second 1.95 V
# reads faster than 2.1 V
test ring-bisect-12 {a later midpoint faster than its upper neighbour stops} -body {
    ring_stop {::lagchar::ring::bisect {ring_bump 1.9 2.0 1.9e-9} 2.0e-9 1.8 2.4 0.0005 30}
} -result {ring: the period does not fall as the supply rises: 1.900000 ns at 1.950000 V between 2.100000 ns at 1.800000 V and 1.950000 ns at 2.100000 V}

# On 2 - v ns over [0, 1] V with a tiny tolerance, the root 0.296875 is the
# sixth midpoint (0.5, 0.25, 0.375, 0.3125, 0.28125, 0.296875)
test ring-bisect-13 {the step limit: a root at the sixth midpoint is found in 6 steps and missed in 5} -body {
    set found [::lagchar::ring::bisect {ring_line 2e-9 1e-9} 1.703125e-9 0.0 1.0 1e-6 6]
    set missed [ring_stop {::lagchar::ring::bisect {ring_line 2e-9 1e-9} 1.703125e-9 0.0 1.0 1e-6 5}]
    list [dict get $found supply] [dict get $found steps] $missed [ring_one_line $missed]
} -result {0.296875 6 {ring: no supply within 0.0001% of 1.703125 ns after 5 steps: 1.718750 ns at 0.281250 V and 1.687500 ns at 0.312500 V} 1}

test ring-bisect-14 {a measure that gives the wrong count or no number stops} -body {
    list [ring_stop {::lagchar::ring::bisect {apply {supplies {list 1e-9}}} 1e-9 1.8 2.4 0.0005 30}] \
        [ring_stop {::lagchar::ring::bisect {apply {supplies {lmap supply $supplies {list nan}}}} 1e-9 1.8 2.4 0.0005 30}] \
        [ring_stop {::lagchar::ring::bisect {apply {supplies {lmap supply $supplies {list -1e-9}}}} 1e-9 1.8 2.4 0.0005 30}]
} -result {{ring: 2 supplies measured gave "1e-9"} {ring: the period at 1.8 V is "nan", not a positive number} {ring: the period at 1.8 V is "-1e-9", not a positive number}}

test ring-bisect-15 {a bracket, target, tolerance or step count that cannot be searched stops} -body {
    list [ring_stop {::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} 2e-9 2.4 1.8 0.0005 30}] \
        [ring_stop {::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} 2e-9 1.8 2.4 0 30}] \
        [ring_stop {::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} 2e-9 1.8 2.4 0.0005 -1}] \
        [ring_stop {::lagchar::ring::bisect {ring_curve 0.4 2.5e-9} x 1.8 2.4 0.0005 30}]
} -result {{ring: bisection needs a positive target and tolerance and low below high (target 2e-9, tolerance 0.0005, 2.4 to 1.8 V)} {ring: bisection needs a positive target and tolerance and low below high (target 2e-9, tolerance 0, 1.8 to 2.4 V)} {ring: bisection step count "-1" is not a whole number of at least 0} {ring: bisection target "x" is not a number}}

# Period

proc ring_output {name} {
    ::lagchar::read_text [file join $::cases_dir ring output_$name.txt]
}

# Periods 1.85, 1.73 and 1.62 ns are skipped, then 1.59, 1.61, 1.60, 1.62
# and 1.58 ns average to 1.60 ns
test ring-period-1 {made-up output: the mean of five periods after three skipped} -body {
    set values [::lagchar::ring::parse [ring_output good]]
    list [format %.6f [expr {[dict get $values period] * 1e9}]] [dict size $values] [dict get $values rise_9]
} -result {1.600000 10 1.4900000000e-08}

test ring-period-2 {nine crossings are enough and eight are too few} -body {
    set times [::lagchar::ring::crossings [ring_output good]]
    list [format %.6f [expr {[::lagchar::ring::period $times] * 1e9}]] \
        [ring_stop {::lagchar::ring::period [lrange $times 0 7]}]
} -result {1.600000 {ring: 8 crossings of the last stage, 9 needed (the ring is slower than its period bound or did not start)}}

test ring-period-3 {output that ends after eight crossings fails} -body {
    ring_stop {::lagchar::ring::parse [ring_output too_few]}
} -result {ring: 8 crossings of the last stage, 9 needed (the ring is slower than its period bound or did not start)}

test ring-period-4 {a crossing at the time of the one before fails} -body {
    ring_stop {::lagchar::ring::parse [ring_output not_increasing]}
} -result {ring: crossing 6 at 8.4900000000e-09 s does not follow crossing 5 at 8.4900000000e-09 s}

test ring-period-5 {a crossing earlier than the one before fails, in either place} -body {
    list [ring_stop {::lagchar::ring::period {1e-9 3e-9 2e-9 4e-9 5e-9 6e-9 7e-9 8e-9 9e-9}}] \
        [ring_stop {::lagchar::ring::period {1e-9 2e-9 3e-9 4e-9 5e-9 6e-9 7e-9 9e-9 8e-9}}]
} -result {{ring: crossing 3 at 2e-9 s does not follow crossing 2 at 3e-9 s} {ring: crossing 9 at 8e-9 s does not follow crossing 8 at 9e-9 s}}

test ring-period-6 {a garbled crossing line fails} -body {
    ring_stop {::lagchar::ring::parse [ring_output garbled]}
} -result {ring: crossing line "rise_4 = 6.90O0000000e-09" does not read as rise_K = time}

test ring-period-7 {a repeated crossing, a gap and an empty output fail} -body {
    list [ring_stop {::lagchar::ring::crossings "rise_1 = 1e-9\nrise_1 = 2e-9"}] \
        [ring_stop {::lagchar::ring::crossings "rise_1 = 1e-9\nrise_3 = 2e-9"}] \
        [ring_stop {::lagchar::ring::parse ""}]
} -result {{ring: crossing 1 printed twice} {ring: crossing 2 is missing among 2 printed} {ring: 0 crossings of the last stage, 9 needed (the ring is slower than its period bound or did not start)}}

# Deck

set ring_corner [dict create name made_up process tt temp 25 \
    netlist_dir [file join $::cases_dir ring reordered]]

proc ring_lines {deck pattern} {
    lsearch -all -inline -regexp [split $deck \n] $pattern
}

test ring-deck-1 {eleven stages in the netlist's port order, stage 1 from the last and on its own enable} -body {
    set deck [::lagchar::ring::deck $ring_corner 1.9 0.6]
    set stages [ring_lines $deck {^x[0-9]+ }]
    list [llength $stages] [lindex $stages 0] [lindex $stages 1] [lindex $stages 10]
} -result {11 {x1 y1 VPWR enb1 VNB y11 VGND VPB sky130_fd_sc_hd__nor2_1} {x2 y2 VPWR enb VNB y1 VGND VPB sky130_fd_sc_hd__nor2_1} {x11 y11 VPWR enb VNB y10 VGND VPB sky130_fd_sc_hd__nor2_1}}

test ring-deck-2 {supplies, releases, step and run length} -body {
    set deck [::lagchar::ring::deck $ring_corner 1.9 0.6 0.5e-12]
    list {*}[ring_lines $deck {^(v|\.temp|tran )}]
} -result {{.temp 25} {vpwr VPWR 0 1.900000e+00} {vgnd VGND 0 0} {vpb VPB 0 2.500000e+00} {vnb VNB 0 -6.000000e-01} {venb enb 0 pwl(0 1.900000e+00 1.000000e-10 1.900000e+00 1.200000e-10 0)} {venb1 enb1 0 pwl(0 1.900000e+00 9.000000e-10 1.900000e+00 9.200000e-10 0)} {tran 5.000000e-13 2.340000e-08 0 5.000000e-13}}

test ring-deck-3 {nine crossings of the last stage at half the supply after the stage 1 release, 2 ps by default} -body {
    set deck [::lagchar::ring::deck $ring_corner 1.8 0]
    set measures [ring_lines $deck {^meas }]
    list [llength $measures] [lindex $measures 0] [lindex $measures 8] [ring_lines $deck {^tran }]
} -result {9 {meas tran rise_1 when v(y11)=9.000000e-01 rise=1 td=9.000000e-10} {meas tran rise_9 when v(y11)=9.000000e-01 rise=9 td=9.000000e-10} {{tran 2.000000e-12 2.340000e-08 0 2.000000e-12}}}

test ring-deck-4 {a cell without the nor2_1 ports, a missing netlist and a supply that is no number fail} -body {
    list [ring_stop {::lagchar::ring::deck [dict replace $ring_corner netlist_dir \
            [file join $::cases_dir ring no_enable]] 1.8 0}] \
        [ring_stop {::lagchar::ring::deck [dict replace $ring_corner netlist_dir \
            [file join $::cases_dir ring absent]] 1.8 0}] \
        [ring_stop {::lagchar::ring::deck $ring_corner 1.8V 0}]
} -result [list "ring: sky130_fd_sc_hd__nor2_1 in [file join $::cases_dir ring no_enable sky130_fd_sc_hd__nor2_1.spice]\
    has the ports A VGND VNB VPB VPWR Y, not A B VGND VNB VPB VPWR Y" \
    "deck: netlist [file join $::cases_dir ring absent sky130_fd_sc_hd__nor2_1.spice] is missing" \
    {ring: supply "1.8V" is not a number}]

test ring-deck-5 {a corner's shifts go on every stage} -body {
    set aged [dict replace $ring_corner shifts {sky130_fd_sc_hd__nor2_1 {X0 0.05}}]
    llength [ring_lines [::lagchar::ring::deck $aged 1.8 0] {^x[0-9]+ .* sky130_fd_sc_hd__nor2_1 dvt_X0=5.000000e-02$}]
} -result 11

cleanupTests

# Stage delays and slews from crossing lines

# Crossing lines of an ideal ring whose stages take rise_in after a rising
# input and fall_in after a falling one, with fixed output slews: stage 11
# rises at 10 ns and the edge runs round the ring three times
proc ring_stage_lines {rise_in fall_in slew_rise slew_fall} {
    set events {}
    set time 10e-9
    set stage 11
    set edge rise
    for {set count 0} {$count < 66} {incr count} {
        lappend events $stage $edge $time
        set time [expr {$time + ($edge eq "rise" ? $rise_in : $fall_in)}]
        set edge [expr {$edge eq "rise" ? "fall" : "rise"}]
        set stage [expr {$stage % 11 + 1}]
    }
    set lines {}
    set counts {}
    foreach {stage edge time} $events {
        set slew [expr {$edge eq "rise" ? $slew_rise : $slew_fall}]
        set low_time [expr {$edge eq "rise" ? $time - $slew / 2 : $time + $slew / 2}]
        set high_time [expr {$edge eq "rise" ? $time + $slew / 2 : $time - $slew / 2}]
        foreach level {half low high} value [list $time $low_time $high_time] {
            set key $stage/$level/$edge
            dict incr counts $key
            if {[dict get $counts $key] <= 2} {
                lappend lines "y${stage}_${level}_${edge}_[dict get $counts $key] = [format %.6e $value]"
            }
        }
    }
    return [join $lines \n]
}

test ring-stages-1 {every stage's delays and slews of an ideal ring, stage 1 timed from stage 11} -body {
    set timing [::lagchar::ring::stage_timing [::lagchar::ring::stage_crossings [ring_stage_lines 50e-12 100e-12 90e-12 35e-12]]]
    set wrong {}
    dict for {stage figures} $timing {
        foreach {field expected} {delay_rise 50e-12 delay_fall 100e-12 slew_rise 90e-12 slew_fall 35e-12} {
            if {abs([dict get $figures $field] - $expected) > 1e-18} {
                lappend wrong "$stage $field [dict get $figures $field]"
            }
        }
    }
    list [dict size $timing] $wrong
} -result {11 {}}

test ring-stages-2 {unequal delays of the two input edges are not swapped} -body {
    set timing [::lagchar::ring::stage_timing [::lagchar::ring::stage_crossings [ring_stage_lines 120e-12 40e-12 30e-12 80e-12]]]
    lmap field {delay_rise delay_fall slew_rise slew_fall} {format %.0f [expr {[dict get $timing 5 $field] * 1e12}]}
} -result {120 40 30 80}

test ring-stages-3 {a missing or garbled crossing line, and no crossing after an input edge, stop with one line} -body {
    set lines [split [ring_stage_lines 50e-12 100e-12 90e-12 35e-12] \n]
    set without [join [lsearch -all -inline -not -glob $lines y4_high_fall_2*] \n]
    list [ring_stop {::lagchar::ring::stage_crossings $without}] \
        [ring_stop {::lagchar::ring::stage_crossings "y3_half_rise_1 = soon"}] \
        [ring_stop {::lagchar::ring::next_after {1e-9 2e-9} 3e-9 "stage 2 fall"}]
} -result {{ring: stage 4 has no high fall crossing 2} {ring: stage crossing line "y3_half_rise_1 = soon" does not read as yK_LEVEL_EDGE_N = time} {ring: stage 2 fall has no crossing after 3.000000e-09 s}}
