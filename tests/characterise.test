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
    arcs [dict create Y_A [dict create arc $arc job cell_x/Y_A runs {"" cell_x/Y_A} rows 1 columns 2]] \
    capacitance [list [dict create job cell_x/pin_capacitance pins {A} \
        timing {vdd 1.8 shares {rise 0.5 fall 0.5}}]] \
    groups [list [dict create output Y related A sense negative_unate timing_type combinational \
        kind single arc_ids {Y_A} when "" sdf_cond ""]]]]
set arc_values {
    p0_0_delay_fall 1.0e-11 p0_0_slew_fall 2.0e-11 p0_0_settle_fall 0.0
    p0_1_delay_fall 1.5e-11 p0_1_slew_fall 3.0e-11 p0_1_settle_fall 0.0
    p0_0_delay_rise 2.0e-11 p0_0_slew_rise 4.0e-11 p0_0_settle_rise 1.8
    p0_1_delay_rise 2.5e-11 p0_1_slew_rise 5.0e-11 p0_1_settle_rise 1.8
}
set pincap_values {c_a_charge_rise -1.8e-15 c_a_charge_fall 1.8e-15}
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

# Edge resistance from the output drive

set sizing_folder [file join /tmp lagchar_sizing_test[pid]]
file mkdir $sizing_folder
file copy -force [file join $::cases_dir two_output_cell.spice] $sizing_folder
set sizing_corner [dict create netlist_dir $sizing_folder drive_resistance {nfet 12e3 pfet 30e3}]
set sizing_base {tstart 20e-12}

proc sizing_arc {output side {cell two_output_cell}} {
    dict create cell $cell output $output side $side
}

proc edge_resistance {arcs} {
    set sizing [::lagchar::characterise::drive_sizing $::sizing_corner $::sizing_base $arcs]
    return [format %.6g [dict get $sizing edge_resistance]]
}

# Y has nfet 2 and pfet 12 squares, Z nfet 6 and pfet 10. Y: 12e3 / 2 = 6000
# and 30e3 / 12 = 2500. Z: 12e3 / 6 = 2000 and 30e3 / 10 = 3000.
test characterise-sizing-1 {least resistance over kinds and arcs, in either order} -body {
    set y [sizing_arc Y {}]
    set z [sizing_arc Z {}]
    list [edge_resistance [list $y]] [edge_resistance [list $z]] \
        [edge_resistance [list $y $z]] [edge_resistance [list $z $y]]
} -result {2500 2000 2000 2000}

# A at 1 turns the pfet X0 off, 30e3 / 6 = 5000 against the nfet 6000. A at
# 0 turns the nfet X2 off, and Y keeps the pfet 2500 with no division by zero.
test characterise-sizing-2 {side state that turns a device off} -body {
    set off [sizing_arc Y {A 1}]
    set on [sizing_arc Y {}]
    list [edge_resistance [list $off]] [edge_resistance [list $off $on]] \
        [edge_resistance [list $on $off]] [edge_resistance [list [sizing_arc Y {A 0}]]]
} -result {5000 2500 2500 2500}

test characterise-sizing-3 {other sizing keys kept} -body {
    set sizing [::lagchar::characterise::drive_sizing $sizing_corner $sizing_base [list [sizing_arc Y {}]]]
    list [dict get $sizing tstart] [lsort [dict keys $sizing]]
} -result {20e-12 {edge_resistance fall_resistance rise_resistance tstart}}

test characterise-sizing-4 {arcs of two cells or none, missing netlist and missing output} -body {
    list [error_of {edge_resistance [list [sizing_arc Y {}] [sizing_arc Y {} other_cell]]}] \
        [error_of {edge_resistance {}}] \
        [error_of {edge_resistance [list [sizing_arc Y {} absent_cell]]}] \
        [error_of {edge_resistance [list [sizing_arc Y {}] [sizing_arc Q {}]]}]
} -result [list {sizing: arcs of 2 cells given, not one} {sizing: arcs of 0 cells given, not one} \
    "netlist: [file join $sizing_folder absent_cell.spice] is missing" \
    {netlist: two_output_cell has no port Q}]

# Resistances of each edge and of the faster, as set, with the corner's
# drive resistance per square replaced where one is given
proc edge_resistances {arcs {drive ""}} {
    set corner $::sizing_corner
    if {$drive ne ""} {
        dict set corner drive_resistance $drive
    }
    set sizing [::lagchar::characterise::drive_sizing $corner $::sizing_base $arcs]
    lmap key {rise_resistance fall_resistance edge_resistance} {dict get $sizing $key}
}

# The rise is least at Y (pfet 2500 against 3000 at Z), the fall at Z (nfet
# 2000 against 6000 at Y).
test characterise-sizing-5 {rise from the pfets and fall from the nfets, least over arcs in either order} -body {
    set y [sizing_arc Y {}]
    set z [sizing_arc Z {}]
    list [edge_resistances [list $y]] [edge_resistances [list $z]] \
        [edge_resistances [list $y $z]] [edge_resistances [list $z $y]]
} -result {{2500.0 6000.0 2500.0} {3000.0 2000.0 2000.0} {2500.0 2000.0 2000.0} {2500.0 2000.0 2000.0}}

# A and B at 1 turn both pfets of Y off, A at 0 its series nfet X2.
test characterise-sizing-6 {edge that no arc drives} -body {
    set no_pfet [sizing_arc Y {A 1 B 1}]
    set no_nfet [sizing_arc Y {A 0}]
    list [edge_resistances [list $no_pfet]] [edge_resistances [list $no_nfet]] \
        [edge_resistances [list $no_pfet $no_nfet]] [edge_resistances [list $no_nfet $no_pfet]]
} -result {{Inf 6000.0 6000.0} {2500.0 Inf 2500.0} {2500.0 6000.0 2500.0} {2500.0 6000.0 2500.0}}

# A pfet of 0.15 / 150 = 1e-3 squares still drives, 30e3 / 1e-3 = 3e7.
test characterise-sizing-7 {weakest drive just above none} -body {
    set channel [open [file join $sizing_folder weak_cell.spice] w]
    puts $channel ".subckt weak_cell A Y VGND VNB VPB VPWR\nX0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.15 l=150\nX1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.6 l=0.15\n.ends"
    close $channel
    lmap value [edge_resistances [list [sizing_arc Y {} weak_cell]]] {format %.6g $value}
} -result {3e+07 3000 3000}

test characterise-sizing-8 {drive resistance of a conducting kind missing or garbled} -body {
    list [catch {edge_resistances [list [sizing_arc Y {}]] {nfet 12e3}}] \
        [catch {edge_resistances [list [sizing_arc Y {}]] {nfet 12e3 pfet 30k}}] \
        [edge_resistances [list [sizing_arc Y {A 1 B 1}]] {nfet 12e3}]
} -result {1 1 {Inf 6000.0 6000.0}}

file delete -force $sizing_folder
# made-up disable arc on a 2 by 2 grid
set disable_template [dict create units {time 1ns capacitive_load {1.0 pf}} slew_derate_from_library 1.0 \
    cells {cell_z {grids {
        {Z EN three_state_disable cell_rise} {template del index_1 {0.01 0.1} index_2 {0.001 0.002}}}}}]
set disable_arc [dict create cell cell_z output Z related EN sense positive_unate \
    timing_type three_state_disable edge rise side {} when "" sdf_cond "" id Z_EN_disable]
set disable_corner [dict create name made_up vdd 1.8 refine {}]

test characterise-disable-job-1 {a disable job of an arc that is no disable stops} -body {
    error_of {::lagchar::characterise::disable_job $template $disable_corner {} $arc 0 0 0.5 1 name}
} -result {disable: cell_x A to Y is not a disable arc}

test characterise-disable-job-2 {a hold at or just past either rail, or garbled, stops} -body {
    lmap hold {0 1 1.0001 -0.0001 half} {
        error_of {::lagchar::characterise::disable_job $disable_template $disable_corner {} $disable_arc 0 0 $hold 1 name}
    }
} -result [list \
    {disable: hold "0" is not a share of the swing between 0 and 1} \
    {disable: hold "1" is not a share of the swing between 0 and 1} \
    {disable: hold "1.0001" is not a share of the swing between 0 and 1} \
    {disable: hold "-0.0001" is not a share of the swing between 0 and 1} \
    {disable: hold "half" is not a share of the swing between 0 and 1}]

test characterise-disable-job-3 {a step divisor under 1 or garbled stops} -body {
    lmap divisor {0.999 four} {
        error_of {::lagchar::characterise::disable_job $disable_template $disable_corner {} $disable_arc 0 0 0.5 $divisor name}
    }
} -result {{disable: step divisor "0.999" is not a number of at least 1} {disable: step divisor "four" is not a number of at least 1}}

test characterise-disable-job-4 {a row or column just past the grid stops} -body {
    list \
        [error_of {::lagchar::characterise::disable_job $disable_template $disable_corner {} $disable_arc {0 2} 0 0.5 1 name}] \
        [error_of {::lagchar::characterise::disable_job $disable_template $disable_corner {} $disable_arc -1 0 0.5 1 name}] \
        [error_of {::lagchar::characterise::disable_job $disable_template $disable_corner {} $disable_arc 1 2 0.5 1 name}]
} -result {{disable: slew row "2" is not on the grid} {disable: slew row "-1" is not on the grid} {disable: load column "2" is not on the grid}}

test characterise-disable-job-5 {a divided step over two slew rows stops} -body {
    error_of {::lagchar::characterise::disable_job $disable_template $disable_corner {} $disable_arc {0 1} 1 0.5 4 name}
} -result {disable: a divided step needs one slew row, not 2}

test characterise-disable-job-6 {inside every limit it reaches the netlist} -body {
    set inside [dict merge $disable_corner {netlist_dir /nonexistent}]
    error_of {::lagchar::characterise::disable_job $disable_template $inside {} $disable_arc 1 1 0.5 4 name}
} -result {netlist: /nonexistent/cell_z.spice is missing}

test characterise-cells-left-out-1 {a corner's cells left out come with their reasons, none without the key} -body {
    set rules [::lagchar::characterise::cells_left_out {name c cells_left_out {cell_x "a reason" cell_y "another"}}]
    list [dict keys $rules] [dict get $rules cell_x] [::lagchar::characterise::cells_left_out {name c}]
} -result {{cell_x cell_y} {a reason} {}}

test characterise-cells-left-out-2 {a list that is not cell and reason pairs stops} -body {
    error_of {::lagchar::characterise::cells_left_out {name c cells_left_out {cell_x "a reason" cell_y}}}
} -result {config: cells_left_out of corner c is not cell and reason pairs}

# Enable tables: the mean of their starts

test characterise-mean-tables-1 {the mean of two tables point by point, in either order} -body {
    set first {cell_rise {{1.0 2.0} {3.0 4.0}} rise_transition {{5.0 6.0} {7.0 8.0}}}
    set second {cell_rise {{3.0 2.0} {1.0 8.0}} rise_transition {{5.0 8.0} {9.0 0.0}}}
    list [::lagchar::characterise::mean_tables [list $first $second]] \
        [::lagchar::characterise::mean_tables [list $second $first]] \
        [::lagchar::characterise::mean_tables [list $first]]
} -result {{cell_rise {{2.0 2.0} {2.0 6.0}} rise_transition {{5.0 7.0} {8.0 4.0}}} {cell_rise {{2.0 2.0} {2.0 6.0}} rise_transition {{5.0 7.0} {8.0 4.0}}} {cell_rise {{1.0 2.0} {3.0 4.0}} rise_transition {{5.0 6.0} {7.0 8.0}}}}

test characterise-mean-tables-2 {tables of other sizes or kinds, a garbled value or none stop} -body {
    set first {cell_rise {{1.0 2.0} {3.0 4.0}}}
    list [error_of {::lagchar::characterise::mean_tables [list $first {cell_rise {{1.0 2.0}}}]}] \
        [error_of {::lagchar::characterise::mean_tables [list $first {cell_rise {{1.0 2.0} {3.0}}}]}] \
        [error_of {::lagchar::characterise::mean_tables [list $first {cell_fall {{1.0 2.0} {3.0 4.0}}}]}] \
        [error_of {::lagchar::characterise::mean_tables [list $first {cell_rise {{1.0 2.0} {3.0 4.0}} cell_fall {{1.0}}}]}] \
        [string match {*can't use non-numeric*} [error_of {::lagchar::characterise::mean_tables [list $first {cell_rise {{1.0 x} {3.0 4.0}}}]}]] \
        [error_of {::lagchar::characterise::mean_tables {}}]
} -result {{characterise: the tables to take the mean of differ in cell_rise} {characterise: the tables to take the mean of differ in cell_rise} {characterise: the tables to take the mean of differ in cell_rise} {characterise: the tables to take the mean of hold different kinds} 1 {characterise: no tables to take the mean of}}

test characterise-enable-starts-1 {the starts of the configuration, and wrong lists stop} -body {
    list [::lagchar::characterise::enable_starts {enable_starts {bus idle}}] \
        [error_of {::lagchar::characterise::enable_starts {}}] \
        [error_of {::lagchar::characterise::enable_starts {enable_starts {}}}] \
        [error_of {::lagchar::characterise::enable_starts {enable_starts {bus bus}}}] \
        [error_of {::lagchar::characterise::enable_starts {enable_starts {bus dc}}}]
} -result {{bus idle} {config: sizing has no enable_starts} {config: enable_starts "" is not a list of different starts} {config: enable_starts "bus bus" is not a list of different starts} {config: enable start "dc" is neither bus nor idle}}

test characterise-arc-tables-1 {an enable arc's table is the mean of its starts' runs, and a failed run stops} -body {
    set bus {p0_0_delay_rise 2.0e-11 p0_0_slew_rise 4.0e-11 p0_0_settle_rise 1.8}
    set idle {p0_0_delay_rise 3.0e-11 p0_0_slew_rise 3.0e-11 p0_0_settle_rise 1.8}
    set results [dict create x/bus [result ok $bus] x/idle [result ok $idle] x/bad [result failed {} "no delay"]]
    set tables [::lagchar::characterise::arc_tables $results {bus x/bus idle x/idle} 1 1 1e-9 1.0]
    list [format %.4f [lindex [dict get $tables cell_rise] 0 0]] [format %.4f [lindex [dict get $tables rise_transition] 0 0]] \
        [error_of {::lagchar::characterise::arc_tables $results {bus x/bus idle x/bad} 1 1 1e-9 1.0}] \
        [error_of {::lagchar::characterise::arc_tables $results {bus x/none} 1 1 1e-9 1.0}]
} -result {0.0250 0.0350 {characterise: run x/bad failed: no delay} {characterise: no run x/none}}

# A corner and its base share one grid (finding C2 of the third review)

set grid_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]

test characterise-base-grid-1 {every corner's index vectors equal its base corner's} -body {
    ::lagchar::characterise::base_grid_differences $grid_config
} -result {}

# A point added to one corner alone, as clkinv_8's slow slew once was at the
# bias corners, is found at each table of the arc
test characterise-base-grid-2 {a slew added to one corner alone differs from its base} -body {
    set config $grid_config
    dict set config corners [dict create \
        tt_025C_1v80 [dict create process tt vdd 1.8 temp 25 rbb 0 base tt_025C_1v80 \
            cells sky130_fd_sc_hd__clkinv_8 refine {}] \
        tt_025C_1v80_rbb0v30 [dict create process tt vdd 1.8 temp 25 rbb 0.3 base tt_025C_1v80 \
            cells sky130_fd_sc_hd__clkinv_8 refine {{sky130_fd_sc_hd__clkinv_8 Y A index_1 {0.9879851} "made up"}}]]
    ::lagchar::characterise::base_grid_differences $config
} -result {{tt_025C_1v80_rbb0v30 sky130_fd_sc_hd__clkinv_8 Y_A cell_rise index_1} {tt_025C_1v80_rbb0v30 sky130_fd_sc_hd__clkinv_8 Y_A rise_transition index_1} {tt_025C_1v80_rbb0v30 sky130_fd_sc_hd__clkinv_8 Y_A cell_fall index_1} {tt_025C_1v80_rbb0v30 sky130_fd_sc_hd__clkinv_8 Y_A fall_transition index_1}}

test characterise-base-grid-3 {a corner without a base stops} -body {
    set config $grid_config
    dict unset config corners tt_025C_1v80_rbb0v30 base
    error_of {::lagchar::characterise::base_grid_differences $config}
} -result {config: corner tt_025C_1v80_rbb0v30 names no base}

# Constant-speed corner

testConstraint kit [expr {![catch {::lagchar::kit_file liberty} kit_liberty] && [file readable $kit_liberty]}]
set speed_record [dict create corner tt_025C_rbb0v60_cs commit abc1234 process tt temp 25 rbb 0.6 supply 1.8796875]

test characterise-constant-speed-1 {the signoff configuration carries the record's corner, supply, bias and temperature} -body {
    set lines [split [::lagchar::characterise::constant_speed_config $speed_record] \n]
    list [string match "# Generated by signoff/constant_speed.tcl *abc1234*" [lindex $lines 0]] \
        {*}[lsearch -all -inline -regexp $lines {^(include|name|process|vdd|temp|params|lib) = }]
} -result {1 {include = "signoff/constant_speed.limits.toml"} {name = "tt_025C_rbb0v60_cs"} {process = "tt"} {vdd = 1.8796875} {temp = 25} {params = {rbb = 0.6}} {lib = ["build/lib/tt_025C_rbb0v60_cs.lib"]}}

test characterise-constant-speed-2 {a record without its supply stops} -body {
    error_of {::lagchar::characterise::constant_speed_config [dict remove $speed_record supply]}
} -result {constant speed: the bisection record has no supply}

test characterise-constant-speed-3 {the corner is held to the kit's nominal supply, not the bisected one} -constraints kit -body {
    set corner [dict create name made_up_cs process tt vdd 1.8796875 nominal_vdd 1.8 temp 25 rbb 0.6 \
        base tt_025C_1v80 cells sky130_fd_sc_hd__nor2_1]
    set wrong [dict replace $corner nominal_vdd 1.7]
    list [catch {::lagchar::characterise::template $corner}] [error_of {::lagchar::characterise::template $wrong}]
} -result {0 {corner made_up_cs: kit tt_025C_1v80 voltage 1.8 differs from the corner's 1.7}}

# Signoff netlists of an aged corner: none before its shifts are known
proc characterise_netlists {name extra} {
    set build [file join [::tcltest::temporaryDirectory] characterise_netlists_$name]
    file delete -force $build
    file mkdir [file join $build netlists]
    set cell sky130_fd_sc_hd__nor2_1
    file copy [file join $::cases_dir nor2_1_extracted.spice] [file join $build netlists $cell.spice]
    set corner [dict merge [dict create name made_up cells [list $cell] \
        netlist_dir [file join $build netlists instrumented] signoff_netlist_dir [file join $build netlists made_up]] $extra]
    ::lagchar::characterise::netlists $corner $build
    set found [list [file exists [file join $build netlists instrumented $cell.spice]] \
        [file exists [file join $build netlists made_up $cell.spice]]]
    file delete -force $build
    return $found
}

test characterise-netlists-1 {a fresh corner writes its instrumented and its signoff netlist} -body {
    characterise_netlists fresh {}
} -result {1 1}

test characterise-netlists-2 {an aged corner writes no signoff netlist before its shifts are known} -body {
    characterise_netlists aged_before {stress config/stress.tcl}
} -result {1 0}

test characterise-netlists-3 {an aged corner writes its signoff netlist with its shifts} -body {
    characterise_netlists aged_after {stress config/stress.tcl shifts {sky130_fd_sc_hd__nor2_1 {}}}
} -result {1 1}

cleanupTests
