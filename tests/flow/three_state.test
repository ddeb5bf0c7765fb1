source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# ebufn_2 three-state checks at tt
set flow [flow_corner tt_025C_1v80]
set cell sky130_fd_sc_hd__ebufn_2
set template [dict get $flow template]
set corner [dict get $flow corner]
set build [dict get $flow build]
set sizing [dict get $flow sizing]

proc built_value {flow cell id row column edge} {
    set arc_plan [dict get $flow plan $cell arcs $id]
    set result [dict get $flow results [dict get $arc_plan job]]
    if {[dict get $result status] ne "ok"} {
        error "built deck failed: [dict get $result reason]"
    }
    return [dict get $result values p${row}_${column}_delay_$edge]
}

proc disable_job {flow arc rows column hold divisor name} {
    return [::lagchar::characterise::disable_job [dict get $flow template] [dict get $flow corner] \
        [dict get $flow sizing] $arc $rows $column $hold $divisor $name]
}

proc disable_value {results name point edge} {
    set result [dict get $results $name]
    if {[dict get $result status] ne "ok"} {
        error "$name failed: [dict get $result reason]"
    }
    return [dict get $result values ${point}_delay_$edge]
}

proc disable_within {built other} {
    set difference [expr {abs($built - $other)}]
    set allowed [expr {max(0.02 * abs($other), 2e-12)}]
    return [expr {$difference <= $allowed ? "within" : [format "off by %.2f ps" [expr {$difference * 1e12}]]}]
}

# Decks of the checks: the definition again with the largest load and a
# step four times finer, Z held at 60% at every slew, and the 10% and 20%
# holds of the first definition
set hold [dict get $sizing disable_hold_fraction]
set checks {}
set jobs {}
dict for {id arc_plan} [dict get $flow plan $cell arcs] {
    set arc [dict get $arc_plan arc]
    if {[dict get $arc timing_type] ne "three_state_disable"} {
        continue
    }
    set grid [::lagchar::characterise::arc_grid $template $corner $arc]
    set rows [llength [dict get $grid index_1]]
    set middle [expr {$rows / 2}]
    set slowest [expr {$rows - 1}]
    set last [expr {[llength [dict get $grid index_2]] - 1}]
    lappend jobs [disable_job $flow $arc $middle $last $hold 4 $cell/$id/rerun] \
        [disable_job $flow $arc [lsearch -all [dict get $grid index_1] *] 0 0.6 1 $cell/$id/hold60] \
        [disable_job $flow $arc $middle 0 0.1 1 $cell/$id/hold10] \
        [disable_job $flow $arc $middle $last 0.2 1 $cell/$id/hold20]
    lappend checks $id [dict get $arc edge] $rows $middle $slowest $last
}
set second [::lagchar::pool::run $jobs -build $build]

test three_state-count {ebufn_2 has one disable arc per output edge} -body {
    expr {[llength $checks] / 6}
} -result 2

test three_state-hold {the built disable holds Z at half the swing} -body {
    set hold
} -result 0.5

foreach {id edge rows middle slowest last} $checks {
    test three_state-disable-rerun-$id "$id again with the largest load and a step four times finer" -body {
        set built [built_value $flow $cell $id $middle 0 $edge]
        set other [disable_value $second $cell/$id/rerun p0_0 $edge]
        puts [format "disable %s: %.2f ps built, %.2f ps with the largest load and a finer step" \
            $id [expr {$built * 1e12}] [expr {$other * 1e12}]]
        disable_within $built $other
    } -result within

    for {set row 0} {$row < $rows} {incr row} {
        set label [expr {$row == $middle ? "the middle slew" : $row == $slowest ? "the slowest slew" : "slew $row"}]
        test three_state-disable-hold60-$id-slew$row "$id with Z held at 60% of the swing at $label" -body {
            set built [built_value $flow $cell $id $row 0 $edge]
            set other [disable_value $second $cell/$id/hold60 p${row}_0 $edge]
            puts [format "disable %s at %s: %.2f ps at half the swing, %.2f ps at 60%%" \
                $id $label [expr {$built * 1e12}] [expr {$other * 1e12}]]
            disable_within $built $other
        } -result within
    }

    # The first definition held Z near its rail, where the result depends on
    # the hold. Both holds run here and the case stays a listed miss.
    test three_state-disable-second-$id "$id held at 10% against 20% of the swing with the largest load" -body {
        set built [disable_value $second $cell/$id/hold10 p0_0 $edge]
        set other [disable_value $second $cell/$id/hold20 p0_0 $edge]
        puts [format "disable %s: %.2f ps at 10%% of the swing, %.2f ps at 20%%, %.2f ps apart" \
            $id [expr {$built * 1e12}] [expr {$other * 1e12}] [expr {abs($built - $other) * 1e12}]]
        disable_within $built $other
    } -result within

    test three_state-disable-loads-$id "$id across the smallest and largest loads" -body {
        set rows [dict get $flow plan $cell arcs $id rows]
        set worst 0.0
        for {set index 0} {$index < $rows} {incr index} {
            set smallest [built_value $flow $cell $id $index 0 $edge]
            set largest [built_value $flow $cell $id $index $last $edge]
            set worst [expr {max($worst, 100.0 * abs($largest - $smallest) / abs($smallest))}]
        }
        puts [format "disable %s: largest change across loads %.4f%%" $id $worst]
        expr {$worst <= 2.0 ? "within 2%" : "changes by $worst %"}
    } -result {within 2%}
}

# A disable from 1 at the slowest slew has its current at a tenth before
# the input's 50% point. Its run may stop only after the ramp has ended, so
# the built deck must hold a negative delay there, not a failed measure.
test three_state-disable-negative-delay {ebufn_2 disable from 1 at the slowest slew is timed before its trigger} -body {
    set id Z_TE_B_disable_A1
    set arc_plan [dict get $flow plan $cell arcs $id]
    set last [expr {[dict get $arc_plan rows] - 1}]
    set delay [built_value $flow $cell $id $last 0 fall]
    set result [dict get $flow results [dict get $arc_plan job]]
    set rest [dict get $result values p${last}_0_rest]
    set enabled [dict get $result values p${last}_0_enabled]
    puts [format "disable %s at the slowest slew: %.2f ps, current %.3g A of %.3g A when the run stopped" \
        $id [expr {$delay * 1e12}] $rest $enabled]
    list [expr {$delay < 0}] [expr {abs($rest) <= [dict get $flow sizing disable_current_fraction] * abs($enabled)}]
} -result {1 1}

# Z capacitance with the driver off, against a ramp four times slower
set capacitance [lindex [dict get $flow plan $cell capacitance] 1]
set arcs {}
dict for {id arc_plan} [dict get $flow plan $cell arcs] {
    lappend arcs [dict get $arc_plan arc]
}
set states [::lagchar::characterise::output_states $arcs]
set load [expr {[lindex [dict get [::lagchar::characterise::arc_grid $template $corner [lindex $arcs 0]] index_2] 0] \
    * [::lagchar::deck::capacitance_scale $template]}]
set z_sizing [::lagchar::characterise::drive_sizing $corner [dict get $flow sizing] $arcs]
set deck [::lagchar::deck::pincap $template $corner $cell $states {A TE_B} {} $load \
    [expr {4 * [dict get $z_sizing pincap_slew]}] [dict replace $z_sizing pincap_steps [expr {4 * [dict get $z_sizing pincap_steps]}]]]
set slow [::lagchar::pool::run [list [dict create name $cell/output_capacitance/slow deck $deck \
    parse [list ::lagchar::measure::pincap_deck [dict keys $states]]]] -build $build]
set timing [::lagchar::characterise::pincap_timing $template $corner [dict get $flow sizing]]

foreach edge {rise fall} {
    test three_state-z-capacitance-$edge "ebufn_2 Z $edge capacitance with the driver off against a ramp four times slower" -body {
        if {[dict get $capacitance pins] ne "Z"} {
            error "no Z capacitance deck in the plan"
        }
        set result [dict get $slow $cell/output_capacitance/slow]
        if {[dict get $result status] ne "ok"} {
            error "slow run failed: [dict get $result reason]"
        }
        set scale [::lagchar::deck::capacitance_scale $template]
        set built [dict get [::lagchar::measure::pin_capacitances \
            [dict get $flow results [dict get $capacitance job] values] {Z} $timing $scale] Z $edge]
        set other [dict get [::lagchar::measure::pin_capacitances [dict get $result values] {Z} $timing $scale] Z $edge]
        set error_pct [expr {100.0 * abs($built - $other) / $other}]
        puts [format "Z capacitance %s: %.5f pF built, %.5f pF with a slower ramp, %.3f%%" $edge $built $other $error_pct]
        expr {$error_pct <= 1.0 ? "within 1%" : "off by $error_pct %"}
    } -result {within 1%}
}

cleanupTests
