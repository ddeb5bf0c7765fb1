source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Off-grid gate: every judged cell in a written aged library meets 5% or 2 ps
# at every midpoint, and a cell the check left out stands on the pending list

set offgrid_build $::env(LAGCHAR_BUILD)
set offgrid_config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]

dict for {name corner} [dict get $offgrid_config corners] {
    if {![dict exists $corner offgrid]} {
        continue
    }
    test offgrid-gate-$name "$name: every judged cell of the written library within 5% or 2 ps between grid points" -body {
        set summary [::lagchar::read_text [file join $offgrid_build report $name.summary]]
        set points [::lagchar::offgrid::judge_written $offgrid_config $name $offgrid_build [dict get $summary library]]
        set missed {}
        foreach cell [dict get $corner offgrid] {
            set own [lmap point $points {expr {[dict get $point cell] eq $cell ? $point : [continue]}}]
            if {![llength $own]} {
                continue
            }
            set worst [::lagchar::offgrid::worst $own]
            puts "offgrid $name: [llength $own] values, worst [::lagchar::offgrid::shown_point $worst]"
            if {![dict get $worst pass]} {
                lappend missed $cell
            }
        }
        set missed
    } -result {}

    test offgrid-left-out-$name "$name: a cell the check left out is not written and stands on the pending list" -body {
        set record [::lagchar::offgrid::read_record $offgrid_build $name]
        set summary [::lagchar::read_text [file join $offgrid_build report $name.summary]]
        set wrong {}
        foreach cell [dict keys [dict get $record left_out]] {
            if {$cell in [dict get $summary cells_written]
                    || "lagchar:liberty:$cell/$name/present" ni [pending_keys]} {
                lappend wrong $cell
            }
        }
        set wrong
    } -result {}
}

# A cell that the sweep left out of a corner signoff does not judge
dict for {name corner} [dict get $offgrid_config corners] {
    if {![dict exists $corner cells_left_out]} {
        continue
    }
    test offgrid-cells-left-out-$name "$name: a cell the sweep left out is neither built nor written and stands on the pending list" -body {
        set summary [::lagchar::read_text [file join $offgrid_build report $name.summary]]
        set wrong {}
        foreach cell [dict keys [dict get $corner cells_left_out]] {
            if {$cell in [dict get $summary cells_written] || [dict exists $summary decks_per_cell $cell]
                    || ![dict exists $summary left_out $cell] || "left_out:$name/$cell" ni [pending_keys]} {
                lappend wrong $cell
            }
        }
        set wrong
    } -result {}
}

# Points where signoff's draws with other seeds, and a draw of 60 random
# points between the grid points of tt_025C_1v80_nbti10y, read a table more
# than 5% off a direct run. Each is judged again at that exact point: corner,
# cell, output, related pin, timing type, side state, table, slew (ns), load
# (pF). The enable point lies on the grid.
set offgrid_cases {
    {tt_025C_1v80_nbti10y sky130_fd_sc_hd__mux2i_1 Y A1 combinational {A0 1 S 1} cell_fall 1.075 0.001858}
    {ss_100C_1v60_nbti10y sky130_fd_sc_hd__clkinv_8 Y A combinational {} cell_rise 3.387 0.414}
    {ss_100C_1v60_nbti10y sky130_fd_sc_hd__clkinv_8 Y A combinational {} cell_fall 1.202 0.0981}
    {ss_100C_1v60_nbti10y sky130_fd_sc_hd__clkinv_8 Y A combinational {} fall_transition 1.202 0.0981}
    {tt_025C_1v80_rbb0v30 sky130_fd_sc_hd__clkinv_8 Y A combinational {} cell_fall 1.244 0.2336}
    {tt_025C_1v80_rbb0v30 sky130_fd_sc_hd__clkinv_8 Y A combinational {} cell_rise 0.4665 0.06237}
    {tt_025C_1v80_rbb0v30 sky130_fd_sc_hd__clkinv_8 Y A combinational {} cell_fall 0.4665 0.06237}
    {tt_025C_1v80_nbti10y sky130_fd_sc_hd__ebufn_2 Z TE_B three_state_enable {A 1} rise_transition 0.650743 0.0032537}
    {tt_025C_1v80_nbti10y sky130_fd_sc_hd__mux2i_1 Y A1 combinational {A0 1 S 1} cell_fall 0.9655 0.00164}
}

# A case whose cell the sweep left out of its corner checks that the cell is
# not written and stands on the pending list instead
set offgrid_index 0
foreach name [lsort -unique [lmap case $offgrid_cases {lindex $case 0}]] {
    set summary [::lagchar::read_text [file join $offgrid_build report $name.summary]]
    lassign [::lagchar::characterise::prepare $offgrid_config $name $offgrid_build \
        [::lagchar::offgrid::recorded $offgrid_build $name]] corner template
    set plans {}
    set jobs {}
    foreach case $offgrid_cases {
        lassign $case case_corner cell output related timing_type side kind slew load
        if {$case_corner ne $name || $cell ni [dict get $summary cells_written]} {
            continue
        }
        set plan [::lagchar::offgrid::point_job $template $corner [dict get $offgrid_config sizing] \
            $cell $output $related $timing_type $side $slew $load "offgrid_case/$name/[llength $jobs]"]
        dict set plans $case $plan
        lappend jobs {*}[dict get $plan jobs]
    }
    set results [::lagchar::pool::run $jobs -build $offgrid_build]
    foreach case $offgrid_cases {
        lassign $case case_corner cell output related timing_type side kind slew load
        if {$case_corner ne $name} {
            continue
        }
        incr offgrid_index
        if {![dict exists $plans $case]} {
            test offgrid-case-$offgrid_index "$name [lrange $case 1 end]: the cell left out stands on the pending list" -body {
                expr {"lagchar:liberty:$cell/$name/present" in [pending_keys]}
            } -result 1
            continue
        }
        test offgrid-case-$offgrid_index "$name [lrange $case 1 end]: the written table within 5% or 2 ps of a direct run" -body {
            set point [::lagchar::offgrid::judge_point $template [dict get $plans $case] $results \
                [dict get $summary library] $kind]
            puts "offgrid-case-$offgrid_index $name: [::lagchar::offgrid::shown_point $point]"
            dict get $point pass
        } -result 1
    }
}

# OpenSTA's own table lookup at one midpoint of nor2_1 A to Y, in the last
# interval of both axes, against ours
test offgrid-sta-1 {our interpolation equals OpenSTA's table value at a midpoint of the aged library} -body {
    set name tt_025C_1v80_nbti10y
    set library [file join $offgrid_build lib $name.lib]
    set group [lindex [::lagchar::offgrid::written_groups $library sky130_fd_sc_hd__nor2_1] 0]
    if {[dict get $group related_pin] ne "A"} {
        error "first nor2_1 timing group is from [dict get $group related_pin]"
    }
    set table [dict get $group tables cell_rise]
    set slew [lindex [::lagchar::offgrid::midpoints [dict get $table index_1]] end]
    set load [lindex [::lagchar::offgrid::midpoints [dict get $table index_2]] end]

    set folder [file join $offgrid_build test offgrid_sta]
    file mkdir $folder
    set netlist [file join $folder top.v]
    ::lagchar::write_atomic $netlist "module top (A, B, Y);\n  input A, B;\n  output Y;\n\
        sky130_fd_sc_hd__nor2_1 u1 (.A(A), .B(B), .Y(Y));\nendmodule\n"
    set script [file join $folder dcalc.tcl]
    ::lagchar::write_atomic $script [join [list "read_liberty $library" "read_verilog $netlist" "link_design top" \
        "set_input_transition $slew \[get_ports A\]" "set_load $load \[get_ports Y\]" \
        "report_dcalc -from u1/A -to u1/Y -digits 6"] \n]
    set output [exec sta -no_init -no_splash -exit $script 2>@1]
    set sta_values [lmap {match value} [regexp -all -inline {Table value = (\S+)} $output] {set value}]
    if {[llength $sta_values] != 4} {
        error "OpenSTA printed [llength $sta_values] table values:\n$output"
    }

    # OpenSTA prints the fall delay and slew first, for a rising A
    set differences {}
    foreach kind {cell_fall fall_transition cell_rise rise_transition} sta_value $sta_values {
        set table [dict get $group tables $kind]
        set ours [::lagchar::offgrid::interpolate [dict get $table index_1] [dict get $table index_2] \
            [dict get $table values] $slew $load]
        lappend differences [expr {abs($ours - $sta_value) <= 1e-6}]
        puts [format "offgrid-sta-1 %s: ours %.7f ns, OpenSTA %s ns" $kind $ours $sta_value]
    }
    set differences
} -result {1 1 1 1}

cleanupTests
