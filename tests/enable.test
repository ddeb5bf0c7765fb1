source [file join [file dirname [file normalize [info script]]] common.tcl]

# Enable check: points, the class bound, worst points and the spread

test enable-points-1 {the midpoints of both axes and the four corners} -body {
    set grids [::lagchar::enable::point_grids {index_1 {0.01 0.04 1.0} index_2 {0.001 0.004}}]
    list [lmap value [dict get $grids middle index_1] {format %.4f $value}] \
        [lmap value [dict get $grids middle index_2] {format %.4f $value}] \
        [dict get $grids corners index_1] [dict get $grids corners index_2]
} -result {{0.0200 0.2000} 0.0020 {0.01 1.0} {0.001 0.004}}

test enable-points-2 {an axis of one point, or one that does not rise, stops} -body {
    list [error_of {::lagchar::enable::point_grids {index_1 {0.01} index_2 {0.001 0.004}}}] \
        [error_of {::lagchar::enable::point_grids {index_1 {0.01 0.04} index_2 {0.004 0.001}}}]
} -result {{enable: index_1 0.01 has no interval} {offgrid: index {0.004 0.001} is not positive and increasing}}

# 10% of the direct value, or 4 ps below 40 ps
test enable-judge-1 {just inside and just past 10% on both sides} -body {
    lmap table {109.99 110.01 90.01 89.99} {dict get [::lagchar::enable::judge 100.0 $table] pass}
} -result {1 0 1 0}

test enable-judge-2 {just inside and just past 4 ps on both sides of a short delay} -body {
    lmap table {33.99 34.01 26.01 25.99} {dict get [::lagchar::enable::judge 30.0 $table] pass}
} -result {1 0 1 0}

test enable-judge-3 {the specification's own bound stays the off-grid check's} -body {
    list [dict get [::lagchar::offgrid::judge 100.0 105.01] pass] [dict get [::lagchar::offgrid::judge 30.0 32.01] pass] \
        [dict get [::lagchar::enable::judge 100.0 105.01] allowed_ps]
} -result {0 0 10.0}

test enable-judge-4 {a garbled or missing value stops} -body {
    list [error_of {::lagchar::enable::judge x 100.0}] [error_of {::lagchar::enable::judge 100.0 ""}]
} -result {{offgrid: direct value "x" is not a number} {offgrid: table value "" is not a number}}

proc enable_point {start ratio {kind cell_rise} {slew 0.1} {load 0.001} {direct 100.0}} {
    return [dict create start $start ratio $ratio kind $kind set middle slew $slew load $load direct_ps $direct]
}

test enable-worst-1 {the worst point of one start, unequal ratios in both orders} -body {
    set points [list [enable_point bus 0.3] [enable_point bus 0.8 cell_fall] [enable_point idle 0.9]]
    set reversed [lreverse $points]
    list [dict get [::lagchar::enable::worst $points bus] ratio] [dict get [::lagchar::enable::worst $reversed bus] ratio] \
        [dict get [::lagchar::enable::worst $points idle] ratio] [error_of {::lagchar::enable::worst $points dc}]
} -result {0.8 0.8 0.9 {enable: no point judged from the dc start}}

test enable-spread-1 {the largest difference of the two starts at one point, either sign, in both orders} -body {
    set points [list [enable_point bus 0 cell_rise 0.1 0.001 100.0] [enable_point idle 0 cell_rise 0.1 0.001 110.0] \
        [enable_point bus 0 cell_rise 1.0 0.001 200.0] [enable_point idle 0 cell_rise 1.0 0.001 180.0] \
        [enable_point bus 0 rise_transition 1.0 0.001 50.0] [enable_point idle 0 rise_transition 1.0 0.001 45.0]]
    set first [::lagchar::enable::largest_spread $points]
    set second [::lagchar::enable::largest_spread [lreverse $points]]
    list [dict get $first cell_rise slew] [dict get $first cell_rise difference_ps] [dict get $first cell_rise share] \
        [dict get $second cell_rise slew] [dict get $first rise_transition difference_ps]
} -result {1.0 -20.0 -0.1 1.0 -5.0}

test enable-spread-2 {a point run from one start alone stops} -body {
    error_of {::lagchar::enable::largest_spread [list [enable_point bus 0] [enable_point idle 0 cell_rise 0.2]]}
} -result {enable: the point {cell_rise middle 0.1 0.001} was not run from both starts}

# One group judged on made-up runs: a 2 by 2 written table whose corners all
# differ, read at the midpoint of both axes and at its corners, from both
# starts. The bus start agrees and the idle start is 20% later at one corner.
set enable_template [dict create units {time 1ns capacitive_load {1.0 pf}} slew_derate_from_library 1.0]
set enable_written [dict create output Z related_pin TE_B timing_type three_state_enable timing_sense negative_unate when "" \
    tables [dict create cell_rise [dict create index_1 {0.01 1.0} index_2 {0.001 0.1} values {{0.1 0.3} {0.2 0.6}}] \
        rise_transition [dict create index_1 {0.01 1.0} index_2 {0.001 0.1} values {{0.01 0.01} {0.01 0.01}}]]]
set enable_group [dict create output Z related TE_B timing_type three_state_enable sense negative_unate when "" \
    kind edges arc_ids Z_TE_B_enable_A1]
set enable_plan [dict create arcs [dict create Z_TE_B_enable_A1 [dict create \
    middle {bus m/bus idle m/idle} corners {bus c/bus idle c/idle} \
    points [dict create middle {index_1 0.1 index_2 0.01} corners {index_1 {0.01 1.0} index_2 {0.001 0.1}}]]]]
proc enable_values {values} {
    set result {}
    foreach {point delay} $values {
        dict set result ${point}_delay_rise $delay
        dict set result ${point}_slew_rise 1e-11
        dict set result ${point}_settle_rise 1.8
    }
    return [dict create status ok values $result reason "" cached 0 cpu_seconds 0]
}

test enable-group-1 {the table read between and at its points against each start} -body {
    # bilinear at 0.1 ns (0.0909 of the way) and 10 fF (0.0909 of the way)
    set middle [expr {0.1 + 0.1 * (0.09 / 0.99) + 0.2 * (0.009 / 0.099) + 0.2 * (0.09 / 0.99) * (0.009 / 0.099)}]
    set results [dict create m/bus [enable_values [list p0_0 [expr {$middle * 1e-9}]]] \
        m/idle [enable_values [list p0_0 [expr {$middle * 1e-9}]]] \
        c/bus [enable_values {p0_0 1e-10 p0_1 3e-10 p1_0 2e-10 p1_1 6e-10}] \
        c/idle [enable_values {p0_0 1e-10 p0_1 3e-10 p1_0 2.4e-10 p1_1 6e-10}]]
    set points [::lagchar::enable::judge_group $::enable_template cell_e $::enable_plan $results $::enable_group $::enable_written]
    set missed [lmap point $points {expr {[dict get $point pass] ? [continue] : \
        [list [dict get $point start] [dict get $point slew] [dict get $point load] [format %.2f [dict get $point error_pct]]]}}]
    list [llength $points] [lsort -unique [lmap point $points {dict get $point kind}]] $missed \
        [expr {abs([dict get [lindex $points 0] error_ps]) < 1e-9}]
} -result {20 {cell_rise rise_transition} {{idle 1.0 0.001 -16.67}} 1}

test enable-group-2 {a written group without the judged table stops} -body {
    set results [dict create m/bus [enable_values {p0_0 1e-10}] m/idle [enable_values {p0_0 1e-10}] \
        c/bus [enable_values {p0_0 1e-10 p0_1 3e-10 p1_0 2e-10 p1_1 6e-10}] \
        c/idle [enable_values {p0_0 1e-10 p0_1 3e-10 p1_0 2e-10 p1_1 6e-10}]]
    error_of {::lagchar::enable::judge_group $::enable_template cell_e $::enable_plan $results $::enable_group \
        [dict replace $::enable_written tables [dict remove [dict get $::enable_written tables] cell_rise]]}
} -result {enable: cell_e Z from TE_B three_state_enable has no written cell_rise}

test enable-group-3 {a failed run stops} -body {
    set results [dict create m/bus [enable_values {p0_0 1e-10}] m/idle [dict create status failed values {} reason "no delay"]]
    error_of {::lagchar::enable::judge_group $::enable_template cell_e $::enable_plan $results $::enable_group $::enable_written}
} -result {characterise: run m/idle failed: no delay}

test enable-written-1 {one written enable group is found, none is empty, and two stop} -body {
    set other [dict replace $::enable_written timing_type three_state_disable]
    list [dict get [::lagchar::enable::written_group [list $other $::enable_written] cell_e $::enable_group] timing_type] \
        [::lagchar::enable::written_group [list $other] cell_e $::enable_group] \
        [error_of {::lagchar::enable::written_group [list $::enable_written $::enable_written] cell_e $::enable_group}]
} -result {three_state_enable {} {enable: cell_e Z from TE_B three_state_enable has 2 written timing groups}}

cleanupTests
