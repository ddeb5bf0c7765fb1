source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Pin capacitance of nor2_1 A against a second run with a ramp ten times
# slower; charge over swing must agree within 2%.
set flow [flow_corner tt_025C_1v80]
set cell sky130_fd_sc_hd__nor2_1
set pincap [lindex [dict get $flow plan $cell capacitance] 0]
set arcs {}
dict for {id arc_plan} [dict get $flow plan $cell arcs] {
    lappend arcs [dict get $arc_plan arc]
}
set states [::lagchar::characterise::pincap_states $arcs]
set slow_slew [expr {10 * [dict get $flow sizing pincap_slew]}]
set template [dict get $flow template]
set load [expr {[lindex [dict get $template cells $cell grids {Y A combinational cell_rise} index_2] 0] \
    * [::lagchar::deck::capacitance_scale $template]}]
set deck [::lagchar::deck::pincap $template [dict get $flow corner] $cell $states {A B} {Y} $load $slow_slew \
    [::lagchar::characterise::drive_sizing [dict get $flow corner] [dict get $flow sizing] $arcs]]
set slow [::lagchar::pool::run [list [dict create name $cell/pin_capacitance/slow deck $deck \
    parse [list ::lagchar::measure::pincap_deck [dict keys $states]]]] -build [dict get $flow build]]

foreach edge {rise fall} {
    test pincap-nor2_1-A-$edge "nor2_1 A $edge capacitance against a ten times slower ramp" -body {
        set result [dict get $slow $cell/pin_capacitance/slow]
        if {[dict get $result status] ne "ok"} {
            error "slow run failed: [dict get $result reason]"
        }
        set scale [::lagchar::deck::capacitance_scale $template]
        set vdd [dict get $flow corner vdd]
        set built [::lagchar::measure::pin_capacitances \
            [dict get $flow results [dict get $pincap job] values] {A} $vdd $scale]
        set second [::lagchar::measure::pin_capacitances [dict get $result values] {A} $vdd $scale]
        set first_value [dict get $built A $edge]
        set second_value [dict get $second A $edge]
        set error_pct [expr {100.0 * abs($first_value - $second_value) / $second_value}]
        puts [format "pin capacitance nor2_1 A %s: %.5f pF built, %.5f pF slow ramp, %.3f%%" \
            $edge $first_value $second_value $error_pct]
        expr {$error_pct <= 2.0 ? "within 2%" : "off by $error_pct %"}
    } -result {within 2%}
}

cleanupTests
