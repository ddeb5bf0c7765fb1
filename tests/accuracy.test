source [file join [file dirname [file normalize [info script]]] common.tcl]

set accuracy_script [file join $::project_root reports accuracy.tcl]
source $accuracy_script
set accuracy_cases [file join $::cases_dir accuracy]
set accuracy_tt [file join signoff lagchar models reference.tt_025C_1v80.csv]

proc accuracy_close {actual expected} {
    return [expr {abs($actual - $expected) <= 1e-9 * max(abs($expected), 1.0)}]
}

# Runs the script as make test would, writing to a scratch file: exit code, stderr, report text
proc accuracy_run {build} {
    set scratch [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}]
    set output [file join $scratch accuracy_test_[pid].md]
    set errors [file join $scratch accuracy_test_[pid].err]
    file delete $output $errors
    set code 0
    if {[catch {exec [info nameofexecutable] $::accuracy_script $build $output 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        set code [expr {[lindex $status 0] eq "CHILDSTATUS" ? [lindex $status 2] : "not run: $message"}]
    }
    set channel [open $errors]
    set message [read $channel]
    close $channel
    file delete $errors
    set text ""
    if {[file exists $output]} {
        set channel [open $output]
        set text [read $channel]
        close $channel
        file delete $output
    }
    return [list $code [string trim $message] $text]
}

# Bins

set accuracy_kit_edges $::accuracy::kit_edges
set accuracy_spice_edges $::accuracy::spice_edges

test accuracy-bin-1 {a kit error on an edge goes to the bin above it} -body {
    lmap value {-20 -10 -5 -2 0 2 5 10 20} {::accuracy::bin_of $value $accuracy_kit_edges}
} -result {1 2 3 4 5 6 7 8 9}

test accuracy-bin-2 {kit errors just either side of the edges} -body {
    set below [lmap value {-20 -10 -5 -2 0 2 5 10 20} {::accuracy::bin_of [expr {$value - 1e-9}] $accuracy_kit_edges}]
    set above [lmap value {-20 -10 -5 -2 0 2 5 10 20} {::accuracy::bin_of [expr {$value + 1e-9}] $accuracy_kit_edges}]
    list $below $above
} -result {{0 1 2 3 4 5 6 7 8} {1 2 3 4 5 6 7 8 9}}

test accuracy-bin-3 {ngspice errors on, below and above the edges} -body {
    list [lmap value {0 0.5 1 2 5} {::accuracy::bin_of $value $accuracy_spice_edges}] \
        [lmap value {0.4999999 0.9999999 1.9999999 4.9999999} {::accuracy::bin_of $value $accuracy_spice_edges}] \
        [lmap value {0.5000001 1.0000001 2.0000001 5.0000001} {::accuracy::bin_of $value $accuracy_spice_edges}]
} -result {{0 1 2 3 4} {0 1 2 3} {1 2 3 4}}

test accuracy-bin-4 {histogram counts, far out on both sides included} -body {
    ::accuracy::histogram {-250 -20 -0.001 0 1.99 2 25 3000} $accuracy_kit_edges
} -result {1 1 0 0 1 2 1 0 0 2}

test accuracy-bin-5 {bin labels} -body {
    list [::accuracy::bin_labels {-2 0 2}] [::accuracy::bin_labels $accuracy_spice_edges 0]
} -result {{{< -2} {[-2, 0)} {[0, 2)} {≥ 2}} {{[0, 0.5)} {[0.5, 1)} {[1, 2)} {[2, 5)} {≥ 5}}}

# Statistics

test accuracy-median-1 {median of an odd count, unsorted} -body {
    ::accuracy::median {7.5 1 3}
} -result 3

test accuracy-median-2 {median of an even count is the mean of the middle two} -body {
    ::accuracy::median {4 1 3 2}
} -result 2.5

test accuracy-median-3 {median of one value} -body {
    ::accuracy::median {0.25}
} -result 0.25

test accuracy-median-4 {median of no values fails} -body {
    error_of {::accuracy::median {}}
} -result {median of no values}

test accuracy-worst-1 {worst of unequal values in both orders} -body {
    list [::accuracy::worst {1.5 5}] [::accuracy::worst {5 1.5}]
} -result {5 5}

test accuracy-worst-2 {worst is by magnitude and keeps the sign, both orders} -body {
    list [::accuracy::worst {-3 2}] [::accuracy::worst {2 -3}]
} -result {-3 -3}

test accuracy-worst-3 {worst index in both orders} -body {
    list [::accuracy::worst_index {0.1 -0.4 0.3}] [::accuracy::worst_index {0.3 -0.4 0.1}] \
        [::accuracy::worst_index {-0.4 0.3 0.1}] [::accuracy::worst_index {0.1 0.3 -0.4}]
} -result {1 1 0 2}

test accuracy-worst-4 {worst of no values fails} -body {
    error_of {::accuracy::worst {}}
} -result {worst of no values}

# Errors

test accuracy-kit-error-1 {own 25.864 against kit 23.4585} -body {
    set expected [expr {100.0 * (25.864 - 23.4585) / 23.4585}]
    list [accuracy_close [::accuracy::kit_error 25.864 23.4585] $expected] [format %.3f $expected]
} -result {1 10.254}

test accuracy-kit-error-2 {a negative kit delay keeps the sign of own - kit} -body {
    set expected [expr {100.0 * (-5.199 - -15.0773) / 15.0773}]
    list [accuracy_close [::accuracy::kit_error -5.199 -15.0773] $expected] [expr {$expected > 0}]
} -result {1 1}

test accuracy-kit-error-3 {own below kit is negative} -body {
    accuracy_close [::accuracy::kit_error 80 100] -20.0
} -result 1

test accuracy-range-1 {table inside the ngspice range} -body {
    list [::accuracy::range_error 715.22 {597.49 715.39}] [::accuracy::range_error 715.22 {715.39 597.49}]
} -result {{0.0 0.0} {0.0 0.0}}

test accuracy-range-2 {table on either end of the range} -body {
    list [::accuracy::range_error 597.49 {597.49 715.39}] [::accuracy::range_error 715.39 {597.49 715.39}]
} -result {{0.0 0.0} {0.0 0.0}}

test accuracy-range-3 {table below the range is measured from the low end} -body {
    lassign [::accuracy::range_error 590 {715.39 597.49}] ps pct
    list [accuracy_close $ps [expr {590 - 597.49}]] [accuracy_close $pct [expr {100.0 * (590 - 597.49) / 597.49}]]
} -result {1 1}

test accuracy-range-4 {table above the range is measured from the high end} -body {
    lassign [::accuracy::range_error 720 {597.49 715.39}] ps pct
    list [accuracy_close $ps [expr {720 - 715.39}]] [accuracy_close $pct [expr {100.0 * (720 - 715.39) / 715.39}]]
} -result {1 1}

test accuracy-range-5 {one ngspice value, from the sample} -body {
    lassign [::accuracy::range_error 111.032 {110.976 110.976}] ps pct
    list [accuracy_close $ps [expr {111.032 - 110.976}]] [accuracy_close $pct [expr {100.0 * (111.032 - 110.976) / 110.976}]]
} -result {1 1}

test accuracy-range-6 {no ngspice value fails} -body {
    error_of {::accuracy::range_error 50 {}}
} -result {no ngspice value to compare with}

# Classes

test accuracy-class-1 {tables to delay, slew and constraint} -body {
    lmap table {cell_rise cell_fall rise_transition fall_transition rise_constraint fall_constraint} {
        ::accuracy::table_class $table
    }
} -result {{delay rise} {delay fall} {slew rise} {slew fall} {constraint rise} {constraint fall}}

test accuracy-class-2 {an unknown table fails} -body {
    error_of {::accuracy::table_class cell_delay}
} -result {unknown table "cell_delay"}

test accuracy-class-3 {classes sort by timing type, then delay before slew, then rise before fall} -body {
    set grouped {}
    foreach class {{three_state_enable slew fall} {combinational slew rise} {three_state_disable delay rise}
            {combinational delay fall} {setup_rising constraint rise} {combinational delay rise}} {
        dict set grouped [::accuracy::class_key {*}$class] {}
    }
    lmap key [::accuracy::sorted_classes $grouped] {::accuracy::class_label $key}
} -result {{combinational delay rise} {combinational delay fall} {combinational slew rise} {three_state_enable slew fall} {three_state_disable delay rise} {setup_rising constraint rise}}

test accuracy-class-4 {absent classes, a whole timing type by its name} -body {
    set grouped {}
    foreach class {{combinational delay rise} {combinational delay fall} {combinational slew rise}
            {three_state_enable delay rise}} {
        dict set grouped [::accuracy::class_key {*}$class] {}
    }
    ::accuracy::absent_classes $grouped
} -result {{combinational slew fall} {three_state_enable delay fall} {three_state_enable slew rise} {three_state_enable slew fall} three_state_disable}

# Reference files

test accuracy-reference-1 {the case file reads, CRLF line ends included} -body {
    set rows [::accuracy::read_reference [file join $accuracy_cases build $accuracy_tt]]
    set first [lindex $rows 0]
    list [llength $rows] [dict get $first cell] [dict get $first arc] [dict get $first index] \
        [dict get $first quantity] [dict get $first edge] \
        [accuracy_close [dict get $first error] [expr {100.0 * (25.864 - 23.4585) / 23.4585}]] \
        [dict get [lindex $rows 5] type]
} -result {7 sky130_fd_sc_hd__nor2_1 A-Y {0 0} delay fall 1 three_state_enable}

test accuracy-reference-2 {a garbled number fails with its line} -body {
    error_of {::accuracy::read_reference [file join $accuracy_cases garbled $accuracy_tt]}
} -match glob -result {*reference.tt_025C_1v80.csv line 3: own value "3O.2" is not a number}

test accuracy-reference-3 {a row short of a field fails} -body {
    error_of {::accuracy::read_reference [file join $accuracy_cases short_row.csv]}
} -match glob -result {*short_row.csv line 2: 6 fields where 7 were expected}

test accuracy-reference-4 {a wrong header fails} -body {
    error_of {::accuracy::read_reference [file join $accuracy_cases bad_header.csv]}
} -match glob -result {*bad_header.csv line 1: the header is not cell,arc,timing_type,table,index,own_ps,kit_ps}

test accuracy-reference-5 {an unknown table fails with its line} -body {
    error_of {::accuracy::read_reference [file join $accuracy_cases unknown_table.csv]}
} -match glob -result {*unknown_table.csv line 2: unknown table "cell_delay"}

test accuracy-reference-6 {a blank line inside the file fails} -body {
    error_of {::accuracy::read_reference [file join $accuracy_cases blank_line.csv]}
} -match glob -result {*blank_line.csv line 3 is empty}

test accuracy-reference-7 {a missing file fails} -body {
    error_of {::accuracy::read_reference [file join $accuracy_cases reference.nokit.csv]}
} -match glob -result {*reference.nokit.csv is missing}

# Item names and timing types

test accuracy-item-1 {a when group with a between point} -body {
    ::accuracy::parse_item_name {sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/slew/B1-Y@!A1&A2/fall/between}
} -result {cell sky130_fd_sc_hd__a21oi_2 corner tt_025C_1v80 quantity slew arc B1-Y@!A1&A2 edge fall point between}

test accuracy-item-2 {a bend point and a plain item} -body {
    list [dict get [::accuracy::parse_item_name sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/delay/A-Y/rise/bend3] point] \
        [dict get [::accuracy::parse_item_name sky130_fd_sc_hd__nor2_1/tt_025C_1v80/delay/A-Y/fall] point]
} -result {bend3 {}}

test accuracy-item-3 {names that are not timing items fail} -body {
    lmap name {
        sky130_fd_sc_hd__nor2_1/tt_025C_1v80/capacitance/A
        sky130_fd_sc_hd__nor2_1/tt_025C_1v80/power/A-Y/fall
        sky130_fd_sc_hd__nor2_1/tt_025C_1v80/delay/A-Y/up
        sky130_fd_sc_hd__nor2_1/tt_025C_1v80/delay/A-Y/fall/middle
        sky130_fd_sc_hd__nor2_1/tt_025C_1v80/delay//fall
    } {expr {[catch {::accuracy::parse_item_name $name}] ? "fails" : "reads"}}
} -result {fails fails fails fails fails}

set accuracy_types [::accuracy::arc_types [::accuracy::read_reference [file join $accuracy_cases build $accuracy_tt]]]

test accuracy-type-1 {a when group takes the type of its rows} -body {
    ::accuracy::item_type $accuracy_types sky130_fd_sc_hd__a21oi_2 B1-Y@!A1&A2 item
} -result combinational

test accuracy-type-2 {an arc with signoff's sense suffix is found by its bare name} -body {
    ::accuracy::item_type $accuracy_types sky130_fd_sc_hd__ebufn_2 TE_B-Z~neg item
} -result three_state_enable

test accuracy-type-3 {an arc that no row names fails} -body {
    error_of {::accuracy::item_type $accuracy_types sky130_fd_sc_hd__ebufn_2 A-Z item}
} -result {no reference row has the arc sky130_fd_sc_hd__ebufn_2 A-Z, so the timing type of item is unknown}

test accuracy-type-4 {an arc with two timing types fails} -body {
    set types [::accuracy::arc_types [list \
        [dict create cell x arc TE_B-Z type three_state_enable quantity delay] \
        [dict create cell x arc TE_B-Z type three_state_disable quantity slew]]]
    error_of {::accuracy::item_type $types x TE_B-Z item}
} -result {the arc x TE_B-Z of item has the timing types three_state_enable, three_state_disable}

test accuracy-items-1 {items without a table value are left out, the rest read} -body {
    set report [::json::json2dict {{"checks": {"arcs": {"items": [
        {"name": "c/k/capacitance/A", "status": "pass"},
        {"name": "c/k/delay/A-Y/rise", "status": "pass", "table_ps": 10.5, "ngspice_ps": [10.0, 11.0]},
        {"name": "c/k/slew/A-Y/rise", "status": "fail", "table_ps": 9.0, "ngspice_ps": []}]}}}}]
    lmap item [::accuracy::timing_items $report] {list [dict get $item quantity] [dict get $item table] [dict get $item measured]}
} -result {{delay 10.5 {10.0 11.0}} {slew 9.0 {}}}

test accuracy-items-2 {a table value that is not a number fails} -body {
    set report [::json::json2dict {{"checks": {"arcs": {"items": [
        {"name": "c/k/delay/A-Y/rise", "status": "pass", "table_ps": "fast", "ngspice_ps": [10.0]}]}}}}]
    error_of {::accuracy::timing_items $report}
} -result {item c/k/delay/A-Y/rise: table_ps "fast" is not a number}

test accuracy-items-3 {ngspice values that are not numbers fail} -body {
    set report [::json::json2dict {{"checks": {"arcs": {"items": [
        {"name": "c/k/delay/A-Y/rise", "status": "pass", "table_ps": 10, "ngspice_ps": [10.0, null]}]}}}}]
    error_of {::accuracy::timing_items $report}
} -result {item c/k/delay/A-Y/rise: ngspice_ps "10.0 null" is not a list of numbers}

test accuracy-items-4 {a report without the arcs items fails} -body {
    error_of {::accuracy::timing_items [::json::json2dict {{"checks": {"lock": {"items": []}}}}]}
} -result {report.json has no checks.arcs.items}

# Disable tables read from Liberty text

proc accuracy_disable_text {rise fall {unit 1ns} {extra ""}} {
    return "library (x) \{
    time_unit : \"$unit\";
    cell (\"other\") \{ pin (\"Z\") \{ timing () \{ timing_type : \"three_state_disable\";
        cell_rise (\"t\") \{ index_1 (\"1, 2\"); index_2 (\"3, 4\"); values (\"9, 9\", \"9, 9\"); \} \} \} \}
    cell (\"sky130_fd_sc_hd__ebufn_2\") \{
        pin (\"Z\") \{
            timing () \{ timing_type : \"three_state_enable\";
                cell_rise (\"t\") \{ index_1 (\"1, 2\"); index_2 (\"3, 4\"); values (\"7, 7\", \"7, 7\"); \} \}
            timing () \{
                timing_type : \"three_state_disable\";
                cell_rise (\"t\") \{ index_1 (\"0.01, 1.5\"); index_2 (\"0.003, 0.128\"); values ($rise); \}
                rise_transition (\"scalar\") \{ values (\"0\"); \}
                cell_fall (\"t\") \{ index_1 (\"0.01, 1.5\"); index_2 (\"0.003, 0.128\"); values ($fall); \}
                $extra
            \}
        \}
    \}
\}"
}

test accuracy-disable-1 {the disable group's tables in ps, other groups and cells passed over} -body {
    set tables [::accuracy::disable_tables [accuracy_disable_text {"0.1, 0.2", "0.3, 0.4"} {"-0.01, 0.02", "0.03, 0.04"}] \
        sky130_fd_sc_hd__ebufn_2 own]
    list [dict get $tables cell_rise values] [dict get $tables cell_fall values] [dict get $tables cell_rise index_2]
} -result {{{100.0 200.0} {300.0 400.0}} {{-10.0 20.0} {30.0 40.0}} {0.003 0.128}}

test accuracy-disable-2 {a garbled value, a short row, another time unit and a missing cell fail} -body {
    list \
        [error_of {::accuracy::disable_tables [accuracy_disable_text {"0.1, O.2", "0.3, 0.4"} {"1, 2", "3, 4"}] sky130_fd_sc_hd__ebufn_2 own}] \
        [error_of {::accuracy::disable_tables [accuracy_disable_text {"0.1", "0.3, 0.4"} {"1, 2", "3, 4"}] sky130_fd_sc_hd__ebufn_2 own}] \
        [error_of {::accuracy::disable_tables [accuracy_disable_text {"0.1, 0.2", "0.3, 0.4"} {"1, 2", "3, 4"} 1ps] sky130_fd_sc_hd__ebufn_2 own}] \
        [error_of {::accuracy::disable_tables [accuracy_disable_text {"0.1, 0.2", "0.3, 0.4"} {"1, 2", "3, 4"}] nokit_cell own}]
} -result {{own sky130_fd_sc_hd__ebufn_2 cell_rise values: "O.2" is not a number} {own: sky130_fd_sc_hd__ebufn_2 three_state_disable cell_rise values are not 2 by 2} {own: time_unit is not 1ns} {own: 0 cell groups of nokit_cell}}

test accuracy-disable-3 {a second cell_fall in the group and a group without cell_fall fail} -body {
    set twice [accuracy_disable_text {"0.1, 0.2", "0.3, 0.4"} {"1, 2", "3, 4"} 1ns \
        {cell_fall ("t") { index_1 ("0.01, 1.5"); index_2 ("0.003, 0.128"); values ("1, 2", "3, 4"); }}]
    set text [accuracy_disable_text {"0.1, 0.2", "0.3, 0.4"} {"1, 2", "3, 4"}]
    regsub {cell_fall \("t"\) \{[^\}]*\}} $text "" without
    list [error_of {::accuracy::disable_tables $twice sky130_fd_sc_hd__ebufn_2 own}] \
        [error_of {::accuracy::disable_tables $without sky130_fd_sc_hd__ebufn_2 own}]
} -result {{own: sky130_fd_sc_hd__ebufn_2 has two three_state_disable cell_fall tables} {own: sky130_fd_sc_hd__ebufn_2 has no three_state_disable cell_fall table}}

# Expected errors, (own - kit) / |kit|: 110 against 100 ps is +10%, 90
# against 100 is -10%, -15 against -10 is -50%, 30 against 40 is -25%
test accuracy-disable-4 {errors against the kit at points whose errors are worked out above, with their edges} -body {
    set own [::accuracy::disable_tables [accuracy_disable_text {"0.110, 0.090", "0.200, 0.300"} {"-0.015, 0.030", "0.050, 0.060"}] \
        sky130_fd_sc_hd__ebufn_2 own]
    set kit [::accuracy::disable_tables [accuracy_disable_text {"0.100, 0.100", "0.200, 0.300"} {"-0.010, 0.040", "0.050, 0.060"}] \
        sky130_fd_sc_hd__ebufn_2 kit]
    lmap row [::accuracy::disable_rows $own $kit sky130_fd_sc_hd__ebufn_2] {
        if {[dict get $row error] == 0} continue
        list [dict get $row table] [dict get $row edge] [dict get $row index] [format %.3f [dict get $row error]]
    }
} -result {{cell_rise rise {0 0} 10.000} {cell_rise rise {0 1} -10.000} {cell_fall fall {0 0} -50.000} {cell_fall fall {0 1} -25.000}}

test accuracy-disable-5 {a grid other than the kit's fails} -body {
    set own [::accuracy::disable_tables [accuracy_disable_text {"0.1, 0.2", "0.3, 0.4"} {"1, 2", "3, 4"}] sky130_fd_sc_hd__ebufn_2 own]
    set kit $own
    dict set kit cell_fall index_2 {0.003 0.2}
    error_of {::accuracy::disable_rows $own $kit sky130_fd_sc_hd__ebufn_2}
} -result {sky130_fd_sc_hd__ebufn_2 cell_fall: our index_2 differs from the kit's (0.128 against 0.2)}

# Whole runs

test accuracy-run-1 {the case build gives a report} -body {
    lassign [accuracy_run [file join $accuracy_cases build]] code message text
    list $code $message \
        [string match "# Accuracy of the timing tables\n\nWritten by `reports/accuracy.tcl` from the signoff run of ????-??-?? ??:?? UTC on commit *. That run judged `build/lib/tt_025C_1v80.lib`.*" $text] \
        [string match "*so we take the verdict from report.json: `OPEN`.*" $text] \
        [string match "*Signoff wrote no `reference.ss_100C_1v60.csv`*" $text] \
        [string match "*| three_state_enable delay rise | 1 | 20.00 | -20.00 | sky130_fd_sc_hd__ebufn_2 TE_B-Z cell_rise \\\[0 0\\\], 80 against 100 ps |*" $text] \
        [string match "*| combinational delay fall | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 1 | 0 |*" $text] \
        [string match "*entries, 7 in all, is 10.254%.\nSignoff's figure `kit_median_error_tt_025C_1v80_extracted_pct` is 5.000%.\nSignoff's figure differs*" $text] \
        [string match "*| three_state_enable delay rise | 1 | 0 | -20.00 | -20.00 |*" $text] \
        [string match "*| `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/delay/TE_B-Z~neg/rise` | fail | 80.00 | 100.00 | -20.00 | -20.00 |*" $text] \
        [string match "*| `sky130_fd_sc_hd__a21oi_2/tt_025C_1v80/slew/B1-Y@!A1&A2/fall/between` | pass | 291.84 | 299.11 | -7.27 | -2.43 |*" $text] \
        [string match "*- `sky130_fd_sc_hd__ebufn_2/tt_025C_1v80/slew/TE_B-Z~neg/fall` (fail)*" $text] \
        [string match "*/delay/A-Y/fall` |*" $text] \
        [string match "*### Disable tables against the kit's*| three_state_disable delay rise | 49 |*| three_state_disable delay fall | 49 |*" $text]
} -result {0 {} 1 1 1 1 1 1 1 1 1 1 0 1}

test accuracy-run-2 {a build without report.json fails in one line and writes nothing} -body {
    lassign [accuracy_run [file join $accuracy_cases no_report]] code message text
    list $code [llength [split $message \n]] [string match "accuracy: *report.json is missing" $message] $text
} -result {1 1 1 {}}

test accuracy-run-3 {a garbled reference row fails in one line and writes nothing} -body {
    lassign [accuracy_run [file join $accuracy_cases garbled]] code message text
    list $code [llength [split $message \n]] [string match {accuracy: *line 3: own value "3O.2" is not a number} $message] $text
} -result {1 1 1 {}}

test accuracy-run-4 {a build folder that does not exist fails} -body {
    lassign [accuracy_run [file join $accuracy_cases nokit]] code message text
    list $code [llength [split $message \n]] [string match "accuracy: *is missing" $message] $text
} -result {1 1 1 {}}

cleanupTests
