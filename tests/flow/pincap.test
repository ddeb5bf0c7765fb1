source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Pin capacitance: a linear 20 fF input read back through the whole deck,
# and nor2_1 A against a ramp four times slower, which must not move a
# charge taken in the cell's DC state
set flow [flow_corner tt_025C_1v80]
set template [dict get $flow template]
set corner [dict get $flow corner]
set scale [::lagchar::deck::capacitance_scale $template]
set timing [::lagchar::characterise::pincap_timing $template $corner [dict get $flow sizing]]

set linear_corner [dict replace $corner netlist_dir [file join $::cases_dir pincap] shifts {}]
set linear_deck [::lagchar::deck::pincap $template $linear_corner lagchar_lincap {A {}} {A} {Y} 1e-15 \
    [dict get $flow sizing pincap_slew] [dict get $flow sizing]]

set cell sky130_fd_sc_hd__nor2_1
set pincap [lindex [dict get $flow plan $cell capacitance] 0]
set arcs {}
dict for {id arc_plan} [dict get $flow plan $cell arcs] {
    lappend arcs [dict get $arc_plan arc]
}
set states [::lagchar::characterise::pincap_states $arcs]
set load [expr {[lindex [dict get $template cells $cell grids {Y A combinational cell_rise} index_2] 0] * $scale}]
set sizing [::lagchar::characterise::drive_sizing $corner [dict get $flow sizing] $arcs]
set slow_deck [::lagchar::deck::pincap $template $corner $cell $states {A B} {Y} $load \
    [expr {4 * [dict get $sizing pincap_slew]}] [dict replace $sizing pincap_steps [expr {4 * [dict get $sizing pincap_steps]}]]]

set runs [::lagchar::pool::run [list \
    [dict create name pincap/linear deck $linear_deck parse {::lagchar::measure::pincap_deck A}] \
    [dict create name $cell/pin_capacitance/slow deck $slow_deck parse [list ::lagchar::measure::pincap_deck [dict keys $states]]]] \
    -build [dict get $flow build]]

proc pincap_values {runs name} {
    set result [dict get $runs $name]
    if {[dict get $result status] ne "ok"} {
        error "$name failed: [dict get $result reason]"
    }
    return [dict get $result values]
}

foreach edge {rise fall} {
    test pincap-linear-$edge "a linear 20 fF input reads 20 fF on the $edge" -body {
        set value [dict get [::lagchar::measure::pin_capacitances [pincap_values $runs pincap/linear] {A} $timing $scale] A $edge]
        puts [format "pin capacitance of a linear 20 fF input, %s: %.4f fF" $edge [expr {$value * $scale * 1e15}]]
        expr {abs($value * $scale - 20e-15) <= 0.002 * 20e-15}
    } -result 1

    test pincap-nor2_1-A-$edge "nor2_1 A $edge capacitance against a ramp four times slower" -body {
        set built [::lagchar::measure::pin_capacitances \
            [dict get $flow results [dict get $pincap job] values] {A} $timing $scale]
        set second [::lagchar::measure::pin_capacitances [pincap_values $runs $cell/pin_capacitance/slow] {A} $timing $scale]
        set first_value [dict get $built A $edge]
        set second_value [dict get $second A $edge]
        set error_pct [expr {100.0 * abs($first_value - $second_value) / $second_value}]
        puts [format "pin capacitance nor2_1 A %s: %.5f pF built, %.5f pF with a slower ramp, %.3f%%" \
            $edge $first_value $second_value $error_pct]
        expr {$error_pct <= 1.0 ? "within 1%" : "off by $error_pct %"}
    } -result {within 1%}
}

cleanupTests
