source [file join [file dirname [file normalize [info script]]] common.tcl]

set ::template_cells {
    sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1
    sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__clkinv_8
}
set ::tiny_cells {tiny__inv_1 tiny__ebufn_1 tiny__xor2_1}

# Kit reads are kept between tests since each takes a quarter second
proc template_kit {corner} {
    if {![info exists ::template_kit_reads($corner)]} {
        set path [::lagchar::kit_file liberty $corner]
        set microseconds [lindex [time {
            set ::template_kit_reads($corner) [::lagchar::template::read $path $::template_cells]
        }] 0]
        set ::template_kit_read_time($corner) [expr {$microseconds / 1e6}]
    }
    return $::template_kit_reads($corner)
}

proc template_tiny {} {
    return [::lagchar::template::read [file join $::cases_dir template_good.lib] $::tiny_cells]
}

# The message of a run that must stop, checked to be one LAGCHAR line
proc template_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    if {[string first "\n" $message] >= 0} {
        return "more than one line: $message"
    }
    return $message
}

proc template_case_stop {name {cells ""}} {
    if {$cells eq ""} {
        set cells $::tiny_cells
    }
    set path [file join $::cases_dir template_$name.lib]
    if {![file isfile $path]} {
        return "case file $path is missing"
    }
    return [template_stop [list ::lagchar::template::read $path $cells]]
}

proc template_grid_ends {grid} {
    lassign $grid index_1 index_2
    return [list [llength $index_1] [llength $index_2] \
        [lindex $index_1 0] [lindex $index_1 end] [lindex $index_2 0] [lindex $index_2 end]]
}

# tt kit header

test template-1.1 {tt kit units and thresholds} -body {
    set template [template_kit tt_025C_1v80]
    list [dict get $template library] [dict get $template units] [dict get $template thresholds] \
        [dict get $template slew_derate_from_library]
} -result {sky130_fd_sc_hd__tt_025C_1v80 {time 1ns voltage 1V current 1mA leakage_power 1nW pulling_resistance 1kohm capacitive_load {1.0 pf}} {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0} 1.0}

test template-1.2 {tt kit driver waveform is the ramp} -body {
    set waveform [dict get [template_kit tt_025C_1v80] driver_waveform]
    set values [dict get $waveform values]
    list [dict get $waveform name] [dict get $waveform waveform_name] \
        [template_grid_ends [list [dict get $waveform index_1] [dict get $waveform index_2]]] \
        [llength $values] [lindex $values end]
} -result {driver_waveform_template ramp {8 3 0.0100000000 1.5000000000 0.0000000000 1.0000000000} 8 {0.0000000000 1.2500000000 2.5000000000}}

test template-1.3 {tt kit operating conditions} -body {
    set template [template_kit tt_025C_1v80]
    list [dict get $template operating_conditions] [dict get $template default_operating_conditions] \
        [dict get $template nom] [dict get $template voltage_map VPWR] [dict get $template voltage_map VGND]
} -result {{name tt_025C_1v80 voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree} tt_025C_1v80 {process 1.0 temperature 25.0 voltage 1.8} 1.8000000000 0.0000000000}

test template-1.4 {tt kit table templates leave out power templates} -body {
    set templates [dict get [template_kit tt_025C_1v80] lu_table_templates]
    list [lsort [dict keys $templates]] [dict get $templates del_1_7_7]
} -result {{constraint_3_0_1 del_1_7_7 driver_waveform_template vio_3_3_1} {variable_1 input_net_transition variable_2 total_output_net_capacitance index_1 {1 2 3 4 5 6 7} index_2 {1 2 3 4 5 6 7}}}

# tt kit cells

test template-1.5 {tt kit pins and pin order} -body {
    set cells [dict get [template_kit tt_025C_1v80] cells]
    set found {}
    foreach cell {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__a21oi_2} {
        set pins [dict get $cells $cell pins]
        set directions {}
        foreach pin [dict get $cells $cell pin_order] {
            lappend directions $pin [dict get $pins $pin direction]
        }
        lappend found $directions
    }
    set found
} -result {{A input B input Y output} {A input Y output} {A1 input A2 input B1 input Y output}}

test template-1.6 {tt kit functions} -body {
    set cells [dict get [template_kit tt_025C_1v80] cells]
    list [dict get $cells sky130_fd_sc_hd__a21oi_2 pins Y function] \
        [dict get $cells sky130_fd_sc_hd__nor2_1 pins Y function] \
        [dict get $cells sky130_fd_sc_hd__clkinv_8 pins Y function]
} -result {{(!A1&!B1) | (!A2&!B1)} (!A&!B) (!A)}

test template-1.7 {tt kit area, footprint and power pins} -body {
    set cell [dict get [template_kit tt_025C_1v80] cells sky130_fd_sc_hd__clkinv_8]
    list [dict get $cell area] [dict get $cell cell_footprint] [dict get $cell pg_pins VPWR] \
        [lsort [dict keys [dict get $cell pg_pins]]]
} -result {16.2656 sky130_fd_sc_hd__clkinv {pg_type primary_power voltage_name VPWR related_bias_pin VPB} {VGND VNB VPB VPWR}}

test template-1.8 {tt kit nor2_1 Y from A cell_rise grid} -body {
    set grid [::lagchar::template::grid [template_kit tt_025C_1v80] sky130_fd_sc_hd__nor2_1 Y A combinational cell_rise]
    lassign [template_grid_ends $grid] rows columns first_slew last_slew first_load last_load
    list $rows $columns [expr {$first_slew == 0.01}] [expr {$last_slew == 1.5}] \
        [expr {$first_load == 0.0005}] [expr {$last_load == 0.0860695}] [lindex $grid 0 1]
} -result {7 7 1 1 1 1 0.0230506000}

test template-1.9 {tt kit ebufn_2 three-state output} -body {
    dict get [template_kit tt_025C_1v80] cells sky130_fd_sc_hd__ebufn_2 pins Z
} -result {direction output function (A) three_state (TE_B)}

test template-1.10 {tt kit ebufn_2 timing groups} -body {
    set grids [dict get [template_kit tt_025C_1v80] cells sky130_fd_sc_hd__ebufn_2 grids]
    set keys {}
    dict for {key grid} $grids {
        lappend keys "$key [dict get $grid template]"
    }
    lsort $keys
} -result {{Z A combinational cell_fall del_1_7_7} {Z A combinational cell_rise del_1_7_7} {Z A combinational fall_transition del_1_7_7} {Z A combinational rise_transition del_1_7_7} {Z TE_B three_state_disable cell_fall del_1_7_7} {Z TE_B three_state_disable cell_rise del_1_7_7} {Z TE_B three_state_disable fall_transition scalar} {Z TE_B three_state_disable rise_transition scalar} {Z TE_B three_state_enable cell_fall del_1_7_7} {Z TE_B three_state_enable cell_rise del_1_7_7} {Z TE_B three_state_enable fall_transition del_1_7_7} {Z TE_B three_state_enable rise_transition del_1_7_7}}

# The kit writes the disable transitions as scalar tables with no axes, while
# its disable delays share the combinational grid.
test template-1.11 {tt kit ebufn_2 disable grids against combinational} -body {
    set template [template_kit tt_025C_1v80]
    set cell sky130_fd_sc_hd__ebufn_2
    set combinational_slew [::lagchar::template::grid $template $cell Z A combinational rise_transition]
    set disable_slew [::lagchar::template::grid $template $cell Z TE_B three_state_disable rise_transition]
    set combinational_delay [::lagchar::template::grid $template $cell Z A combinational cell_rise]
    set disable_delay [::lagchar::template::grid $template $cell Z TE_B three_state_disable cell_rise]
    list [expr {$disable_slew ne $combinational_slew}] $disable_slew \
        [expr {$disable_delay eq $combinational_delay}] [template_grid_ends $combinational_delay]
} -result {1 {{} {}} 1 {7 7 0.0100000000 1.5000000000 0.0032537000 0.1281910000}}

test template-1.12 {tt kit arcs told apart by timing_sense} -body {
    set template [template_kit tt_025C_1v80]
    set mux [dict keys [dict get $template cells sky130_fd_sc_hd__mux2i_1 grids] {Y S *cell_rise*}]
    set sum [dict keys [dict get $template cells sky130_fd_sc_hd__fa_1 grids] {SUM A *cell_rise*}]
    set count 0
    foreach cell $::template_cells {
        foreach key [dict keys [dict get $template cells $cell grids]] {
            if {[llength $key] > 4} {
                incr count
            }
        }
    }
    list $mux $sum $count
} -result {{{Y S combinational cell_rise negative_unate} {Y S combinational cell_rise positive_unate}} {{SUM A combinational cell_rise positive_unate} {SUM A combinational cell_rise negative_unate}} 32}

test template-1.13 {tt kit grid needs the timing_sense where arcs share a key} -body {
    set template [template_kit tt_025C_1v80]
    list [template_stop {::lagchar::template::grid $template sky130_fd_sc_hd__mux2i_1 Y S combinational cell_rise}] \
        [lindex [::lagchar::template::grid $template sky130_fd_sc_hd__mux2i_1 Y S combinational cell_rise positive_unate] 0 end]
} -result {{template: cell sky130_fd_sc_hd__mux2i_1: 2 cell_rise tables for Y from S (combinational), name the timing_sense} 1.5000000000}

test template-1.14 {tt kit table values and pin capacitances stay out} -body {
    set cells [dict get [template_kit tt_025C_1v80] cells]
    list [string first 0.0535309000 $cells] [string first 0.0624521000 $cells] \
        [string first values $cells] [string first capacitance $cells]
} -result {-1 -1 -1 -1}

test template-1.15 {tt kit header and six cells read within a few seconds} -body {
    template_kit tt_025C_1v80
    expr {$::template_kit_read_time(tt_025C_1v80) < 3.0 ? "fast" : "slow, $::template_kit_read_time(tt_025C_1v80) s"}
} -result fast

# ss kit

test template-2.1 {ss kit corner} -body {
    set template [template_kit ss_100C_1v60]
    list [dict get $template library] [dict get $template operating_conditions] [dict get $template nom]
} -result {sky130_fd_sc_hd__ss_100C_1v60 {name ss_100C_1v60 voltage 1.6 process 1.0 temperature 100.0 tree_type balanced_tree} {process 1.0 temperature 100.0 voltage 1.6}}

test template-2.2 {ss kit nor2_1 grid reaches a 5 ns slew} -body {
    set ss [::lagchar::template::grid [template_kit ss_100C_1v60] sky130_fd_sc_hd__nor2_1 Y A combinational cell_rise]
    set tt [::lagchar::template::grid [template_kit tt_025C_1v80] sky130_fd_sc_hd__nor2_1 Y A combinational cell_rise]
    list [template_grid_ends $ss] [expr {$ss ne $tt}]
} -result {{7 7 0.0100000000 5.0000000000 0.0005000000 0.1754860000} 1}

test template-2.3 {ss kit driver waveform follows its slew axis} -body {
    set waveform [dict get [template_kit ss_100C_1v60] driver_waveform]
    list [dict get $waveform waveform_name] [lindex [dict get $waveform index_1] end]
} -result {ramp 5.0000000000}

# small library

test template-3.1 {small library header} -body {
    set template [template_tiny]
    dict remove $template cells lu_table_templates
} -result {library tiny_tt_025C_1v80 units {time 1ns voltage 1V current 1mA leakage_power 1nW pulling_resistance 1kohm capacitive_load {1.0 pf}} thresholds {input_threshold_pct_rise 50.0 input_threshold_pct_fall 50.0 output_threshold_pct_rise 50.0 output_threshold_pct_fall 50.0 slew_lower_threshold_pct_rise 20.0 slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_rise 80.0 slew_upper_threshold_pct_fall 80.0} slew_derate_from_library 1.0 driver_waveform {name driver_waveform_template waveform_name ramp index_1 {0.0100000000 0.1000000000 1.5000000000} index_2 {0.0000000000 0.5000000000 1.0000000000} values {{0.0000000000 0.0083333333 0.0166666670} {0.0000000000 0.0833333330 0.1666666700} {0.0000000000 1.2500000000 2.5000000000}}} operating_conditions {name tt_025C_1v80 voltage 1.8 process 1.0 temperature 25.0 tree_type balanced_tree} default_operating_conditions tt_025C_1v80 nom {process 1.0 temperature 25.0 voltage 1.8} voltage_map {VGND 0.0000000000 VNB 0.0000000000 VPB 1.8000000000 VPWR 1.8000000000}}

test template-3.2 {small library templates} -body {
    dict keys [dict get [template_tiny] lu_table_templates]
} -result {del_1_3_3 del_1_2_2 driver_waveform_template}

test template-3.3 {small library inverter} -body {
    dict get [template_tiny] cells tiny__inv_1
} -result {area 3.7536 cell_footprint tiny__inv pg_pins {VGND {pg_type primary_ground voltage_name VGND related_bias_pin VNB} VPWR {pg_type primary_power voltage_name VPWR related_bias_pin VPB}} pins {A {direction input} Y {direction output function (!A)}} pin_order {A Y} grids {{Y A combinational cell_fall} {template del_1_3_3 index_1 {0.0100000000 0.1000000000 1.5000000000} index_2 {0.0005000000 0.0050000000 0.0500000000}} {Y A combinational cell_rise} {template del_1_3_3 index_1 {0.0100000000 0.1000000000 1.5000000000} index_2 {0.0005000000 0.0050000000 0.0500000000}} {Y A combinational fall_transition} {template del_1_3_3 index_1 {0.0100000000 0.1000000000 1.5000000000} index_2 {0.0005000000 0.0050000000 0.0500000000}} {Y A combinational rise_transition} {template del_1_3_3 index_1 {0.0100000000 0.1000000000 1.5000000000} index_2 {0.0005000000 0.0050000000 0.0500000000}}}}

test template-3.4 {small library three-state cell} -body {
    set cell [dict get [template_tiny] cells tiny__ebufn_1]
    list [dict get $cell pins Z] [dict get $cell grids]
} -result {{direction output function (A) three_state (TE_B)} {{Z A combinational cell_rise} {template del_1_3_3 index_1 {0.0100000000 0.1000000000 1.5000000000} index_2 {0.0005000000 0.0050000000 0.0500000000}} {Z TE_B three_state_disable cell_rise} {template del_1_2_2 index_1 {0.0100000000 1.5000000000} index_2 {0.0010000000 0.0500000000}} {Z TE_B three_state_disable rise_transition} {template scalar index_1 {} index_2 {}}}}

test template-3.5 {small library arcs told apart by sense, then by when} -body {
    set template [template_tiny]
    list [dict keys [dict get $template cells tiny__xor2_1 grids]] \
        [lindex [::lagchar::template::grid $template tiny__xor2_1 X A combinational cell_rise non_unate B] 0 0] \
        [lindex [::lagchar::template::grid $template tiny__xor2_1 X B combinational cell_rise negative_unate] 0 0]
} -result {{{X A combinational cell_rise non_unate !B} {X A combinational cell_rise non_unate B} {X B combinational cell_rise positive_unate} {X B combinational cell_rise negative_unate}} 0.0200000000 0.0400000000}

test template-3.6 {small library values stay out} -body {
    set cells [dict get [template_tiny] cells]
    list [string first 0.0777777000 $cells] [string first 0.0111111000 $cells] [string first 0.0023 $cells]
} -result {-1 -1 -1}

test template-3.7 {grid of an absent arc stops} -body {
    template_stop {::lagchar::template::grid [template_tiny] tiny__inv_1 Y A combinational cell_fall_power}
} -result {template: cell tiny__inv_1: no cell_fall_power table for Y from A (combinational)}

# Missing and garbled input

test template-4.1 {missing threshold stops} -body {
    template_case_stop missing_threshold
} -result {template: slew_upper_threshold_pct_rise: missing}

test template-4.2 {missing unit stops} -body {
    template_case_stop missing_unit
} -result {template: time_unit: missing}

test template-4.3 {missing driver waveform stops} -body {
    template_case_stop missing_waveform
} -result {template: normalized_driver_waveform: missing}

test template-4.4 {garbled slew derate stops} -body {
    template_case_stop bad_derate
} -result {template: slew_derate_from_library: cannot read "abc"}

test template-4.5 {slew derate just above 1 stops} -body {
    template_case_stop derate_over
} -result {template: slew_derate_from_library: 1.0000001 is outside 0 to 1}

test template-4.6 {garbled unit stops} -body {
    template_case_stop bad_unit
} -result {template: time_unit: cannot read "1xs"}

test template-4.7 {threshold just above 100 stops} -body {
    template_case_stop threshold_over
} -result {template: input_threshold_pct_rise: 100.000001 is not a percentage}

test template-4.8 {index with a repeated entry stops} -body {
    template_case_stop bad_index
} -result {template: cell tiny__inv_1 pin Y timing A combinational cell_rise index_2: not increasing at 0.0050000000 after 0.0050000000}

test template-4.9 {missing closing brace stops} -body {
    template_case_stop unbalanced
} -result {template: braces: unbalanced, 44 "{" against 43 "}"}

test template-4.10 {unclosed header group stops} -body {
    template_case_stop unclosed_header
} -result {template: header: line 17: unbalanced braces, operating_conditions group not closed}

test template-4.11 {cell swallowing the next cell stops} -body {
    template_case_stop nested_cell
} -result {template: cell tiny__inv_1: holds another cell group, a closing brace is missing}

test template-4.12 {output without function stops} -body {
    template_case_stop no_function
} -result {template: cell tiny__xor2_1 pin X function: missing}

test template-4.13 {two arcs with one key, sense and when stop} -body {
    template_case_stop twin_arcs
} -result {template: cell tiny__xor2_1: two timing groups share "X A combinational cell_rise non_unate !B"}

test template-4.14 {line that is not Liberty stops} -body {
    template_case_stop garbage
} -result {template: header: line 5: cannot read "this line"}

test template-4.15 {unterminated string stops} -body {
    template_case_stop unterminated_string
} -result {template: cell tiny__xor2_1: line 191: unterminated string}

test template-4.16 {absent cell stops} -body {
    template_case_stop good {tiny__inv_1 tiny__nand9_1}
} -result {template: cell tiny__nand9_1: missing}

test template-4.17 {cell without pins stops} -body {
    template_case_stop good {tiny__fill_1}
} -result {template: cell tiny__fill_1: no pins}

test template-4.18 {missing file stops} -body {
    template_stop {::lagchar::template::read [file join $::cases_dir template_nokit.lib] {}}
} -match glob -result {template: liberty: */template_nokit.lib is not a file}

test template-4.19 {absent kit cell stops} -body {
    template_stop {::lagchar::template::read [::lagchar::kit_file liberty tt_025C_1v80] {sky130_fd_sc_hd__nokit_1}}
} -result {template: cell sky130_fd_sc_hd__nokit_1: missing}

cleanupTests
