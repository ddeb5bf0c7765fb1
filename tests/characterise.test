source [file join [file dirname [file normalize [info script]]] common.tcl]

# made-up plan of one inverter-like cell with one arc on a 1 by 2 grid
set template [dict create units {time 1ns capacitive_load {1.0 pf}} slew_derate_from_library 1.0 \
    cells {cell_x {grids {
        {Y A combinational cell_rise} {template del index_1 {0.01} index_2 {0.001 0.002}}
        {Y A combinational cell_fall} {template del index_1 {0.01} index_2 {0.001 0.002}}
        {Y A combinational rise_transition} {template del index_1 {0.01} index_2 {0.001 0.002}}
        {Y A combinational fall_transition} {template del index_1 {0.01} index_2 {0.001 0.002}}}}}]
set corner [dict create name made_up vdd 1.8 refine {}]
set arc [dict create cell cell_x output Y related A sense negative_unate timing_type combinational \
    side {} when "" sdf_cond "" id Y_A]
set plan [dict create cell_x [dict create \
    arcs [dict create Y_A [dict create arc $arc job cell_x/Y_A rows 1 columns 2]] \
    capacitance [list [dict create job cell_x/pin_capacitance pins {A}]] \
    groups [list [dict create output Y related A sense negative_unate timing_type combinational \
        kind single arc_ids {Y_A} when "" sdf_cond ""]]]]
set arc_values {
    p0_0_delay_fall 1.0e-11 p0_0_slew_fall 2.0e-11 p0_0_settle_fall 0.0
    p0_1_delay_fall 1.5e-11 p0_1_slew_fall 3.0e-11 p0_1_settle_fall 0.0
    p0_0_delay_rise 2.0e-11 p0_0_slew_rise 4.0e-11 p0_0_settle_rise 1.8
    p0_1_delay_rise 2.5e-11 p0_1_slew_rise 5.0e-11 p0_1_settle_rise 1.8
}
set pincap_values {c_a_charge_rise -3.6e-15 c_a_charge_fall 3.6e-15}
proc result {status values {reason ""}} {
    dict create status $status values $values reason $reason cached 0 cpu_seconds 0
}

test characterise-assemble-1 {a failed deck leaves its cell out, naming the deck and the reason} -body {
    set results [dict create \
        cell_x/Y_A [result failed {} "point 0,1: no delay for the output fall"] \
        cell_x/pin_capacitance [result ok $pincap_values]]
    lassign [::lagchar::characterise::assemble $template $corner $plan $results] cells left_out
    list [dict keys $cells] $left_out
} -result {{} {cell_x {{cell_x/Y_A: point 0,1: no delay for the output fall}}}}

test characterise-assemble-2 {a failed pin capacitance deck leaves the cell out too} -body {
    set results [dict create \
        cell_x/Y_A [result ok $arc_values] \
        cell_x/pin_capacitance [result failed {} "pin A: no charge for the rise"]]
    lassign [::lagchar::characterise::assemble $template $corner $plan $results] cells left_out
    list [dict keys $cells] [dict keys $left_out]
} -result {{} cell_x}

test characterise-assemble-3 {passing decks give tables in library units} -body {
    set results [dict create \
        cell_x/Y_A [result ok $arc_values] \
        cell_x/pin_capacitance [result ok $pincap_values]]
    lassign [::lagchar::characterise::assemble $template $corner $plan $results] cells left_out
    set group [lindex [dict get $cells cell_x groups] 0]
    set printed {}
    foreach value [list {*}[lindex [dict get $group tables cell_rise] 0] \
            {*}[lindex [dict get $group tables fall_transition] 0] [dict get $cells cell_x pins A rise]] {
        lappend printed [format %.6f $value]
    }
    list $left_out $printed
} -result {{} {0.020000 0.025000 0.020000 0.030000 0.002000}}

test characterise-groups-left-out-1 {a rule drops the matching group only and says why} -body {
    set cells [dict create cell_x [dict create pins {} groups [list \
        [dict create output Z related A timing_type combinational] \
        [dict create output Z related EN timing_type three_state_disable] \
        [dict create output Z related EN timing_type three_state_enable]]]]
    set corner [dict create groups_left_out {{cell_x Z EN three_state_disable "missed its check"}}]
    lassign [::lagchar::characterise::leave_out_groups $corner $cells] kept dropped
    set types {}
    foreach group [dict get $kept cell_x groups] {
        lappend types [dict get $group timing_type]
    }
    list $types $dropped
} -result {{combinational three_state_enable} {{cell_x Z EN three_state_disable {missed its check}}}}

test characterise-groups-left-out-2 {a corner without rules keeps every group} -body {
    set cells [dict create cell_x [dict create pins {} groups [list [dict create output Z related A timing_type combinational]]]]
    lassign [::lagchar::characterise::leave_out_groups {} $cells] kept dropped
    list [llength [dict get $kept cell_x groups]] $dropped
} -result {1 {}}

cleanupTests
