source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# ebufn_2 three-state checks at tt: the disable delay against a second
# simulation that holds Z at 20% of the swing with another load, the disable
# delay across the smallest and largest loads, and the Z capacitance with the
# driver off against a ramp ten times slower.
set flow [flow_corner tt_025C_1v80]
set cell sky130_fd_sc_hd__ebufn_2
set template [dict get $flow template]
set corner [dict get $flow corner]
set build [dict get $flow build]
set time_scale [::lagchar::deck::time_scale $template]

proc built_value {flow cell id row column edge} {
    set arc_plan [dict get $flow plan $cell arcs $id]
    set result [dict get $flow results [dict get $arc_plan job]]
    if {[dict get $result status] ne "ok"} {
        error "built deck failed: [dict get $result reason]"
    }
    return [dict get $result values p${row}_${column}_delay_$edge]
}

# second simulations: the middle slew, with the largest load where the
# built table has the smallest one
set checks {}
set jobs {}
dict for {id arc_plan} [dict get $flow plan $cell arcs] {
    set arc [dict get $arc_plan arc]
    if {[dict get $arc timing_type] ne "three_state_disable"} {
        continue
    }
    set grid [::lagchar::characterise::arc_grid $template $corner $arc]
    set second_sizing [::lagchar::characterise::drive_sizing $corner [dict get $flow sizing] [list $arc]]
    dict set second_sizing disable_hold_fraction 0.2
    set row [expr {[llength [dict get $grid index_1]] / 2}]
    set point [dict create index_1 [lrange [dict get $grid index_1] $row $row] \
        index_2 [lrange [dict get $grid index_2] end end]]
    set deck [::lagchar::deck::three_state $template $corner $arc $point $second_sizing]
    set name "$cell/$id/second"
    lappend jobs [dict create name $name deck $deck parse [list ::lagchar::measure::deck_values 1 1 \
        [::lagchar::measure::deck_spec $arc] [dict get $corner vdd] [::lagchar::measure::limits $second_sizing]]]
    lappend checks $id [dict get $arc edge] $row [expr {[llength [dict get $grid index_2]] - 1}] $name
}
set second [::lagchar::pool::run $jobs -build $build]

test three_state-count {ebufn_2 has one disable arc per output edge} -body {
    expr {[llength $checks] / 5}
} -result 2

foreach {id edge row last name} $checks {
    test three_state-disable-second-$id "$id against Z held at 20% of the swing with the largest load" -body {
        set result [dict get $second $name]
        if {[dict get $result status] ne "ok"} {
            error "second run failed: [dict get $result reason]"
        }
        set built [built_value $flow $cell $id $row 0 $edge]
        set other [dict get $result values p0_0_delay_$edge]
        set difference [expr {abs($built - $other)}]
        set allowed [expr {max(0.02 * abs($other), 2e-12)}]
        puts [format "disable %s: %.2f ps built, %.2f ps at 20%% of the swing, %.2f ps apart" \
            $id [expr {$built * 1e12}] [expr {$other * 1e12}] [expr {$difference * 1e12}]]
        expr {$difference <= $allowed ? "within" : "off by [expr {$difference * 1e12}] ps"}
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

# Z capacitance with the driver off
set capacitance [lindex [dict get $flow plan $cell capacitance] 1]
set arcs {}
dict for {id arc_plan} [dict get $flow plan $cell arcs] {
    lappend arcs [dict get $arc_plan arc]
}
set states [::lagchar::characterise::output_states $arcs]
set load [expr {[lindex [dict get [::lagchar::characterise::arc_grid $template $corner [lindex $arcs 0]] index_2] 0] \
    * [::lagchar::deck::capacitance_scale $template]}]
set deck [::lagchar::deck::pincap $template $corner $cell $states {A TE_B} {} $load \
    [expr {10 * [dict get $flow sizing pincap_slew]}] \
    [::lagchar::characterise::drive_sizing $corner [dict get $flow sizing] $arcs]]
set slow [::lagchar::pool::run [list [dict create name $cell/output_capacitance/slow deck $deck \
    parse [list ::lagchar::measure::pincap_deck [dict keys $states]]]] -build $build]

foreach edge {rise fall} {
    test three_state-z-capacitance-$edge "ebufn_2 Z $edge capacitance with the driver off against a slower ramp" -body {
        if {[dict get $capacitance pins] ne "Z"} {
            error "no Z capacitance deck in the plan"
        }
        set result [dict get $slow $cell/output_capacitance/slow]
        if {[dict get $result status] ne "ok"} {
            error "slow run failed: [dict get $result reason]"
        }
        set scale [::lagchar::deck::capacitance_scale $template]
        set vdd [dict get $corner vdd]
        set built [dict get [::lagchar::measure::pin_capacitances \
            [dict get $flow results [dict get $capacitance job] values] {Z} $vdd $scale] Z $edge]
        set other [dict get [::lagchar::measure::pin_capacitances [dict get $result values] {Z} $vdd $scale] Z $edge]
        set error_pct [expr {100.0 * abs($built - $other) / $other}]
        puts [format "Z capacitance %s: %.5f pF built, %.5f pF slow ramp, %.3f%%" $edge $built $other $error_pct]
        expr {$error_pct <= 2.0 ? "within 2%" : "off by $error_pct %"}
    } -result {within 2%}
}

cleanupTests
