source [file join [file dirname [file normalize [info script]]] common.tcl]

proc shift_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc shift_close {actual expected tolerance} {
    return [expr {abs($actual - $expected) <= $tolerance}]
}

# A curve on a grid of whole mV from top down to bottom, Vgs rising
proc shift_grid {bottom_mv top_mv step_mv} {
    set xs {}
    for {set mv $bottom_mv} {$mv <= $top_mv} {incr mv $step_mv} {
        lappend xs [expr {$mv / 1000.0}]
    }
    return $xs
}

# |Id| = scale * exp(-(Vgs + offset) / slope), as i(vd) prints it
proc shift_exponential {xs scale slope {offset 0.0}} {
    return [lmap x $xs {expr {$scale * exp(-($x + $offset) / $slope)}}]
}

# The ys of a curve with the points at the given Vgs scaled
proc shift_scaled {xs ys factors} {
    set result {}
    foreach x $xs y $ys {
        foreach {at factor} $factors {
            if {abs($x - $at) < 1e-9} {
                set y [expr {$y * $factor}]
            }
        }
        lappend result $y
    }
    return $result
}

# Plan limits of the measurement tests
set shift_plan {floor 1e-9 current 1e-8 current_limit 1.0 threshold_limit 1.0}

# Interpolation

set shift_xs {-0.4 -0.3 -0.1 0.0 0.2}
set shift_ys {5e-6 3e-6 8e-7 1e-8 2e-9}

test shift-interpolate-1 {off the grid: halfway from -0.3 V (3 uA) to -0.1 V (0.8 uA) is 1.9 uA} -body {
    shift_close [::lagchar::shift::interpolate $shift_xs $shift_ys -0.2] 1.9e-6 1e-18
} -result 1

test shift-interpolate-2 {last interval: 0.15 V is three quarters from 0 V (10 nA) to 0.2 V (2 nA), so 4 nA} -body {
    shift_close [::lagchar::shift::interpolate $shift_xs $shift_ys 0.15] 4e-9 1e-21
} -result 1

test shift-interpolate-3 {first interval and both ends} -body {
    list [shift_close [::lagchar::shift::interpolate $shift_xs $shift_ys -0.35] 4e-6 1e-18] \
        [::lagchar::shift::interpolate $shift_xs $shift_ys -0.4] \
        [::lagchar::shift::interpolate $shift_xs $shift_ys 0.2]
} -result {1 5e-6 2e-9}

test shift-interpolate-4 {outside the sweep fails} -body {
    list [shift_stop {::lagchar::shift::interpolate $shift_xs $shift_ys 0.2001}] \
        [shift_stop {::lagchar::shift::interpolate $shift_xs $shift_ys -0.41}] \
        [shift_stop {::lagchar::shift::interpolate {0.0} {1e-9} 0.0}]
} -result {{shift: Vgs 0.2001 V lies outside the sweep from -0.4 to 0.2 V}\
    {shift: Vgs -0.41 V lies outside the sweep from -0.4 to 0.2 V}\
    {shift: a curve needs two points or more and a current at each}}

# Constant-current threshold

# |Id| = 1 pA * exp(-Vgs / 40 mV) reaches 1 uA where -Vgs / 0.04 = ln(1e6),
# that is at Vgs = -0.04 * 13.815510558 = -0.552620422 V, between grid
# points. log|Id| is linear in Vgs here, so the interpolation is exact.
test shift-threshold-1 {threshold of an exponential curve between grid points} -body {
    set xs [shift_grid -600 100 10]
    set vt [::lagchar::shift::threshold $xs [shift_exponential $xs 1e-12 0.04] 1e-6]
    list [shift_close $vt -0.552620422 1e-9] [format %.6f $vt]
} -result {1 -0.552620}

test shift-threshold-2 {the sign of the current does not matter} -body {
    set xs [shift_grid -600 100 10]
    set ys [lmap y [shift_exponential $xs 1e-12 0.04] {expr {-$y}}]
    shift_close [::lagchar::shift::threshold $xs $ys 1e-6] -0.552620422 1e-9
} -result 1

test shift-threshold-3 {a curve that starts above the criterion or never reaches it fails} -body {
    set xs [shift_grid -600 100 10]
    set ys [shift_exponential $xs 1e-12 0.04]
    list [shift_stop {::lagchar::shift::threshold $xs $ys 1e-14}] \
        [shift_stop {::lagchar::shift::threshold $xs $ys 1.0}]
} -result {{shift: |Id| is above 1e-14 A at the top of the sweep, 0.1 V} {shift: |Id| never reaches 1 A}}

test shift-crossing-1 {a crossing next to a point without current, and the walk from the first point} -body {
    list [::lagchar::shift::crossing {0 0.1 0.2} {0 0 1e-6} 1e-7] \
        [::lagchar::shift::crossing {0 0.1 0.2} {1e-9 1e-8 1e-7} 1e-8]
} -result {{zero 0.1} {ok 0.1}}

# Current error against the moved fresh curve

# Fresh |Id| = 1 nA * 10^(-Vgs / 0.1 V) from -0.5 to 0.2 V. The curve is
# the fresh one moved by 0.1 V, sampled from -0.5 to 0 V, so its reference
# at -0.5 V is the fresh 10 uA at -0.4 V.
set shift_fresh_xs [shift_grid -500 200 100]
set shift_fresh [list $shift_fresh_xs [lmap x $shift_fresh_xs {expr {1e-9 * 10 ** (-$x / 0.1)}}]]
set shift_moved_xs [shift_grid -500 0 100]
set shift_moved_ys [lmap x $shift_moved_xs {expr {1e-9 * 10 ** (-($x + 0.1) / 0.1)}}]

test shift-current-1 {a point 1.01% high fails, and the error is +1.01% at -0.5 V} -body {
    set ys [shift_scaled $shift_moved_xs $shift_moved_ys {-0.5 1.0101}]
    set figures [::lagchar::shift::judge $shift_plan $shift_fresh [list $shift_moved_xs $ys] 0.1]
    list [shift_close [dict get $figures current_error] 1.01 1e-9] [dict get $figures current_vgs] \
        [dict get $figures pass]
} -result {1 -0.5 0}

test shift-current-2 {a point 0.99% low passes, and the error is -0.99%} -body {
    set ys [shift_scaled $shift_moved_xs $shift_moved_ys {-0.5 0.9901}]
    set figures [::lagchar::shift::judge $shift_plan $shift_fresh [list $shift_moved_xs $ys] 0.1]
    list [shift_close [dict get $figures current_error] -0.99 1e-9] [dict get $figures current_vgs] \
        [dict get $figures pass]
} -result {1 -0.5 1}

# At 0 V the reference is the fresh 0.1 nA at 0.1 V, below the 1 nA floor
test shift-current-3 {a point whose reference is below 1 nA is not judged} -body {
    set ys [shift_scaled $shift_moved_xs $shift_moved_ys {0.0 1.5 -0.2 1.002}]
    set figures [::lagchar::shift::judge $shift_plan $shift_fresh [list $shift_moved_xs $ys] 0.1]
    list [shift_close [dict get $figures current_error] 0.2 1e-9] [dict get $figures current_vgs] \
        [dict get $figures pass]
} -result {1 -0.2 1}

test shift-current-4 {the worst of two unequal errors is reported, in either order} -body {
    set first [shift_scaled $shift_moved_xs $shift_moved_ys {-0.4 1.003 -0.2 0.993}]
    set second [shift_scaled $shift_moved_xs $shift_moved_ys {-0.4 0.993 -0.2 1.003}]
    set result {}
    foreach ys [list $first $second] {
        lassign [::lagchar::shift::current_error $shift_fresh [list $shift_moved_xs $ys] 0.1 1e-9] error vgs
        lappend result [shift_close $error -0.7 1e-9] $vgs
    }
    set result
} -result {1 -0.2 1 -0.4}

test shift-current-5 {a reference nowhere above the floor fails} -body {
    shift_stop {::lagchar::shift::current_error $shift_fresh [list $shift_moved_xs $shift_moved_ys] 0.1 1.0}
} -result {shift: the moved fresh curve is nowhere above 1 A}

# Threshold move

# |Id| = 1 nA * exp(-Vgs / 0.2 V) crosses 10 nA at Vgs = -0.2 * ln(10) =
# -0.460517019 V. A curve moved by 50 mV plus an extra e crosses at
# -0.510517019 - e, so its move error is +e. The slope is shallow enough
# that 1 mV changes the current by only 0.5%, which the current check
# passes.
set shift_slow_xs [shift_grid -1000 200 10]
set shift_slow [list $shift_slow_xs [shift_exponential $shift_slow_xs 1e-9 0.2]]
set shift_slow_moved_xs [shift_grid -1000 0 10]

proc shift_move {extra} {
    set ys [shift_exponential $::shift_slow_moved_xs 1e-9 0.2 [expr {0.05 + $extra}]]
    return [::lagchar::shift::judge $::shift_plan $::shift_slow [list $::shift_slow_moved_xs $ys] 0.05]
}

test shift-move-1 {the fresh and moved thresholds against the hand values} -body {
    set figures [shift_move 1.001e-3]
    list [shift_close [dict get $figures fresh_threshold] -0.460517019 1e-9] \
        [shift_close [dict get $figures threshold] -0.511518019 1e-9]
} -result {1 1}

test shift-move-2 {a move 1.001 mV past dVt fails, with an error of +1.001 mV} -body {
    set figures [shift_move 1.001e-3]
    list [shift_close [dict get $figures threshold_error] 1.001 1e-6] \
        [expr {abs([dict get $figures current_error]) < 1.0}] [dict get $figures pass]
} -result {1 1 0}

test shift-move-3 {a move 0.999 mV short of dVt passes, with an error of -0.999 mV} -body {
    set figures [shift_move -0.999e-3]
    list [shift_close [dict get $figures threshold_error] -0.999 1e-6] [dict get $figures pass]
} -result {1 1}

# Choice

proc shift_row {way current threshold} {
    return [dict create way $way shift 0.05 drain 1.8 current_error $current current_vgs -0.5 \
        threshold_error $threshold pass [expr {abs($current) <= 1.0 && abs($threshold) <= 1.0}]]
}

test shift-choose-1 {the way that passes everywhere is chosen} -body {
    set choice [::lagchar::shift::choose $shift_plan [list [shift_row series 0.2 0.3] [shift_row series -0.4 0.1] \
        [shift_row delvto 5.5 -4.1] [shift_row delvto 0.5 0.2]]]
    list [dict get $choice chosen] [dict get $choice pass] [dict get $choice ways series current_error] \
        [dict get $choice ways delvto threshold_error] [dict get $choice ways delvto pass]
} -result {series 1 -0.4 -4.1 0}

test shift-choose-2 {when both miss, the closer one is chosen and flagged} -body {
    set choice [::lagchar::shift::choose $shift_plan [list [shift_row series 3.0 0.0] [shift_row series 0.1 0.2] \
        [shift_row delvto 1.2 -0.5]]]
    list [dict get $choice chosen] [dict get $choice pass] [dict get $choice ways delvto share] \
        [dict get $choice ways delvto current_error]
} -result {delvto 0 1.2 1.2}

test shift-choose-3 {nothing to choose from fails} -body {
    shift_stop {::lagchar::shift::choose $shift_plan {}}
} -result {shift: no rows to choose from}

# ngspice output

# A small study: supply 4 mV, fresh sweep to 3 mV, shifts of 0 and 1 mV
set shift_small [::lagchar::shift::plan {vdd 0.004} {shifts {0 0.001} fresh_top_mv 3 low_drain 0.002}]

# Output as ngspice prints it, with the page header repeated inside the
# first curve. The current of row i of every curve is (i + 1) uA.
proc shift_output {plan {base -0.014}} {
    set lines [list "Circuit: * lagchar pfet I-V threshold shift study small" \
        [format "base = %.9e" $base]]
    set curves {}
    foreach drain [dict get $plan drains] {
        lappend curves [list fresh $drain 0 [dict get $plan fresh_top_mv]]
        foreach shift [dict get $plan shifts] {
            lappend curves [list series $drain $shift 0]
        }
    }
    foreach drain [dict get $plan drains] {
        foreach shift [dict get $plan shifts] {
            lappend curves [list delvto $drain $shift 0]
        }
    }
    set page 0
    foreach curve $curves {
        lassign $curve way drain shift top
        if {$way eq "delvto"} {
            lappend lines [format "now = %.9e" [expr {$base - $shift}]]
        }
        set label [::lagchar::deck::number $shift]
        if {$way eq "fresh"} {
            set label 0
        }
        lappend lines "No. of Data Rows : 5" \
            "lagchar_curve $way [::lagchar::deck::number [expr {-$drain}]] $label" \
            "Index   v-sweep         i(vd)" [string repeat - 80]
        set index 0
        for {set mv $top} {$mv >= [dict get $plan bottom_mv]} {incr mv -1} {
            lappend lines [format "%d\t%.10e\t%.10e\t" $index [expr {$mv / 1000.0}] [expr {($index + 1) * 1e-6}]]
            incr index
            if {!$page && $index == 3} {
                lappend lines "\f" "Index   v-sweep         i(vd)" [string repeat - 80]
                set page 1
            }
        }
    }
    return "[join $lines \n]\n"
}

# The output with the rows of one curve changed by a command prefix, which
# takes the row list and returns a new one
proc shift_edit {label command} {
    set lines [split [shift_output $::shift_small] \n]
    set start [lsearch -exact $lines "lagchar_curve $label"]
    if {$start < 0} {
        error "no curve $label in the made-up output"
    }
    set first [expr {$start + 3}]
    set last [lsearch -start $first -regexp $lines {^(lagchar_curve|now|No\.)}]
    set last [expr {$last < 0 ? [llength $lines] - 1 : $last - 1}]
    set rows [{*}$command [lrange $lines $first $last]]
    return [join [lreplace $lines $first $last {*}$rows] \n]
}

proc shift_parse {output} {
    return [::lagchar::shift::parse $::shift_small $output]
}

test shift-parse-1 {every curve of the small study is read} -body {
    set values [shift_parse [shift_output $shift_small]]
    list [dict size $values] [dict get $values delvto_base] [dict get $values fresh_0_0] \
        [dict get $values fresh_1_7] [dict get $values series_1_1_4] [dict get $values delvto_0_1_2]
} -result {57 -1.400000000e-02 1.0000000000e-06 8.0000000000e-06 5.0000000000e-06 3.0000000000e-06}

test shift-parse-2 {curves come back with Vgs rising} -body {
    set curves [::lagchar::shift::curves $shift_small [shift_parse [shift_output $shift_small]]]
    list {*}[dict get $curves fresh_0] {*}[dict get $curves delvto_1_0]
} -result {{-0.004 -0.003 -0.002 -0.001 0.0 0.001 0.002 0.003}\
    {8.0000000000e-06 7.0000000000e-06 6.0000000000e-06 5.0000000000e-06 4.0000000000e-06 3.0000000000e-06 2.0000000000e-06 1.0000000000e-06}\
    {-0.004 -0.003 -0.002 -0.001 0.0}\
    {5.0000000000e-06 4.0000000000e-06 3.0000000000e-06 2.0000000000e-06 1.0000000000e-06}}

proc shift_drop_curve {label} {
    set lines [split [shift_output $::shift_small] \n]
    set start [lsearch -exact $lines "lagchar_curve $label"]
    set last [lsearch -start [expr {$start + 1}] -regexp $lines {^(lagchar_curve|now|No\.)}]
    set last [expr {$last < 0 ? [llength $lines] - 1 : $last - 1}]
    return [join [lreplace $lines $start $last] \n]
}

test shift-parse-3 {a missing curve fails} -body {
    shift_stop {shift_parse [shift_drop_curve "delvto -4.000000e-03 1.000000e-03"]}
} -result {shift: ngspice printed no curve delvto_1_1}

test shift-parse-4 {a garbled current fails} -body {
    shift_stop {shift_parse [shift_edit "series -2.000000e-03 0.000000e+00" \
        {apply {rows {lset rows 2 [string map {e-06 e-0x} [lindex $rows 2]]; return $rows}}}]}
} -result "shift: curve series_0_0 row 2 reads \"-2.0000000000e-03 3.0000000000e-0x\""

test shift-parse-5 {a short curve fails} -body {
    list [shift_stop {shift_parse [shift_edit "fresh -4.000000e-03 0" {apply {rows {lrange $rows 0 end-1}}}]}] \
        [shift_stop {shift_parse [string range [shift_output $shift_small] 0 end-30]}]
} -result {{shift: curve fresh_1 has 7 rows, not 8} {shift: curve delvto_1_1 has 4 rows, not 5}}

test shift-parse-6 {a row left out inside a curve, or one past its end, fails} -body {
    list [shift_stop {shift_parse [shift_edit "series -2.000000e-03 1.000000e-03" {apply {rows {lreplace $rows 1 1}}}]}] \
        [shift_stop {shift_parse [shift_edit "series -2.000000e-03 1.000000e-03" \
            {apply {rows {linsert $rows end "5\t-5.0000000000e-03\t6.0000000000e-06\t"}}}]}]
} -result {{shift: curve series_0_1 has row 2 where row 1 was due} {shift: curve series_0_1 has more than 5 rows}}

test shift-parse-7 {a row off the sweep grid fails} -body {
    shift_stop {shift_parse [shift_edit "fresh -2.000000e-03 0" \
        {apply {rows {lset rows 1 [string map {2.0000000000e-03 2.5000000000e-03} [lindex $rows 1]]; return $rows}}}]}
} -result {shift: curve fresh_0 row 1 is at 2.5000000000e-03 V, not 0.002 V}

test shift-parse-8 {a delvto curve run with another value than base less dVt fails} -body {
    set text [string map {"now = -1.500000000e-02" "now = -1.600000000e-02"} [shift_output $shift_small]]
    shift_stop {shift_parse $text}
} -result {shift: curve delvto -2.000000e-03 1.000000e-03 ran with delvto -1.600000000e-02, not -1.400000000e-02 - 1.000000e-03}

test shift-parse-9 {no kit delvto, a curve twice, or an unknown drain fails} -body {
    set text [shift_output $shift_small]
    list [shift_stop {shift_parse [string map {"base = " "based = "} $text]}] \
        [shift_stop {shift_parse [string map {"lagchar_curve series -4.000000e-03 0.000000e+00"
            "lagchar_curve series -4.000000e-03 1.000000e-03"} $text]}] \
        [shift_stop {shift_parse [string map {"lagchar_curve fresh -4.000000e-03" "lagchar_curve fresh -3.000000e-03"} $text]}]
} -result {{shift: no delvto printed before the curve delvto -2.000000e-03 0.000000e+00}\
    {shift: ngspice printed the curve series -4.000000e-03 1.000000e-03 twice}\
    {shift: ngspice printed a curve at |Vds| 0.003 V, which the study does not run}}

test shift-parse-10 {empty output fails} -body {
    shift_stop {shift_parse ""}
} -result {shift: ngspice printed no kit delvto}

test shift-curves-1 {a current missing from the results fails} -body {
    set values [shift_parse [shift_output $shift_small]]
    dict unset values series_1_0_3
    shift_stop {::lagchar::shift::curves $shift_small $values}
} -result {shift: no current series_1_0_3 in the results}

# Plan and deck

test shift-plan-1 {the criterion current is 100 nA per square, 667 nA at W = 1 um and L = 0.15 um} -body {
    set plan [::lagchar::shift::plan {vdd 1.8}]
    list [shift_close [dict get $plan current] 6.6666667e-7 1e-13] [dict get $plan drains] [dict get $plan bottom_mv]
} -result {1 {0.05 1.8} -1800}

test shift-plan-2 {a shift at the fresh sweep top or a supply off the step fails} -body {
    list [shift_stop {::lagchar::shift::plan {vdd 1.8} {shifts {0 0.25}}}] \
        [shift_stop {::lagchar::shift::plan {vdd 1.8} {shifts {0 0.249}}}] \
        [shift_stop {::lagchar::shift::plan {vdd 1.8} {shifts {0 -0.001}}}] \
        [shift_stop {::lagchar::shift::plan {vdd 1.8005}}]
} -result {{shift: shift 0.25 V lies outside 0 to the fresh sweep top of 250 mV} {no error}\
    {shift: shift -0.001 V lies outside 0 to the fresh sweep top of 250 mV}\
    {shift: supply 1.8005 V is not a whole number of 1 mV steps}}

test shift-plan-3 {the study runs to 200 mV, below its fresh sweep top} -body {
    set plan [::lagchar::shift::plan {vdd 1.8}]
    list [dict get $plan shifts] [dict get $plan fresh_top_mv]
} -result {{0 0.05 0.15 0.2} 250}

test shift-largest-1 {the largest compared shift is the greatest of the settings, first or last} -setup {
    set saved $::lagchar::shift::settings
} -body {
    set result [list [::lagchar::shift::largest_compared]]
    foreach shifts {{0.3 0.05 0} {0 0.05 0.3}} {
        dict set ::lagchar::shift::settings shifts $shifts
        lappend result [::lagchar::shift::largest_compared]
    }
    set result
} -cleanup {
    set ::lagchar::shift::settings $saved
} -result {0.2 0.3 0.3}

test shift-deck-1 {the deck starts with its title and fills every token} -body {
    set corner {name tt_025C_1v80 process tt temp 25 vdd 1.8}
    set text [::lagchar::shift::deck $corner [::lagchar::shift::plan $corner]]
    set lines [split $text \n]
    list [lindex $lines 0] \
        [expr {[lsearch -exact $lines "X0 d gi s b sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15"] > 0}] \
        [expr {[lsearch -exact $lines "foreach drain -5.000000e-02 -1.800000e+00"] > 0}] \
        [expr {[lsearch -exact $lines "  dc vg 2.500000e-01 -1.800000e+00 -1.000000e-03"] > 0}] \
        [expr {[lsearch -exact $lines "    dc vg 0.000000e+00 -1.800000e+00 -1.000000e-03"] > 0}] \
        [regexp {@[A-Z_]+@} $text]
} -result {{* lagchar pfet I-V threshold shift study tt_025C_1v80} 1 1 1 1 0}

cleanupTests
