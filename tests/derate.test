source [file join [file dirname [file normalize [info script]]] common.tcl]

set derate_cases [file join $::cases_dir derate]
set derate_base [file join $derate_cases base.lib]
set derate_corner [file join $derate_cases corner.lib]
set derate_cells {tiny__inv_1 tiny__mixed_1 tiny__ebufn_1}
set derate_folder [makeDirectory derate_[pid]]

# Message with the case and scratch folders shortened
proc derate_error {script} {
    set message [uplevel 1 [list error_of $script]]
    return [string map [list $::derate_cases CASES $::derate_folder TMP] $message]
}

proc derate_write {name text} {
    set path [file join $::derate_folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A case library with some text replaced, each replacement found at least once
proc derate_variant {source name replacements} {
    set text [::lagchar::read_text $source]
    foreach {old new} $replacements {
        if {[string first $old $text] < 0} {
            error "derate_variant: \"$old\" is not in $source"
        }
    }
    return [derate_write $name [string map $replacements $text]]
}

# A case library without the timing group of the given type
proc derate_without_group {source name timing_type} {
    set lines [split [::lagchar::read_text $source] \n]
    set found [lsearch -exact $lines "                timing_type : \"$timing_type\";"]
    set start [expr {$found - 3}]
    set end [lsearch -start $found -exact $lines "            \}"]
    if {$found < 0 || [string trim [lindex $lines $start]] ne "timing () \{" || $end < 0} {
        error "derate_without_group: no $timing_type group in $source"
    }
    return [derate_write $name [join [lreplace $lines $start $end] \n]]
}

# A case library in ps and fF: every index and table number times 1000
proc derate_scaled {source name} {
    set result {}
    foreach line [split [::lagchar::read_text $source] \n] {
        if {[regexp {index_[12] \(|values \(|^\s*"} $line]} {
            set quote [string first \" $line]
            foreach span [lreverse [regexp -all -inline -indices -- {-?[0-9]*\.?[0-9]+} $line]] {
                lassign $span first last
                if {$first < $quote} {
                    continue
                }
                set value [format %.10g [expr {[string range $line $first $last] * 1000.0}]]
                set line [string replace $line $first $last $value]
            }
        }
        lappend result $line
    }
    set text [string map {{time_unit : "1ns"} {time_unit : "1ps"} {(1.0, "pf")} {(1.0, "ff")}} [join $result \n]]
    return [derate_write $name $text]
}

proc derate_case_rows {} {
    return [::lagchar::derate::arcs $::derate_base $::derate_corner $::derate_cells]
}

proc derate_find {rows cell table slew load {related ""}} {
    foreach row $rows {
        if {[dict get $row cell] eq $cell && [dict get $row table] eq $table && [dict get $row slew] == $slew
                && [dict get $row load] == $load && ($related eq "" || [dict get $row related_pin] eq $related)} {
            return $row
        }
    }
    error "derate_find: no row $cell $table $slew $load"
}

proc derate_shown {row} {
    list [format %.6f [dict get $row base_ps]] [format %.6f [dict get $row corner_ps]] \
        [format %.6f [dict get $row difference_ps]] [dict get $row ratio]
}

# A row of a made-up cell; the ratio follows from the two values when the
# base value is at or above the floor
proc derate_row {args} {
    set row [dict create cell cell related_pin A output Y when "" timing_type combinational \
        timing_sense negative_unate table cell_rise slew 0.01 load 0.0005 base_ps 50.0 corner_ps 52.0]
    set row [dict merge $row $args]
    set base [dict get $row base_ps]
    set corner [dict get $row corner_ps]
    dict set row difference_ps [expr {$corner - $base}]
    dict set row ratio [expr {$base >= 20.0 ? $corner / $base : ""}]
    return $row
}

# Units

test derate-units-1 {the case libraries give times in ns and loads in pF} -body {
    list [::lagchar::derate::library_units $derate_base] [::lagchar::derate::library_units $derate_corner]
} -result {{time_ps 1000.0 load_pf 1.0} {time_ps 1000.0 load_pf 1.0}}

test derate-units-2 {1ps, 10ps and 100ps are read, and fF} -body {
    lmap unit {1ps 10ps 100ps} {
        set path [derate_variant $derate_base units.lib [list {"1ns"} "\"$unit\"" {"pf"} {"ff"}]]
        ::lagchar::derate::library_units $path
    }
} -result {{time_ps 1.0 load_pf 0.001} {time_ps 10.0 load_pf 0.001} {time_ps 100.0 load_pf 0.001}}

test derate-units-3 {an unknown or missing unit stops with one line} -body {
    list [derate_error {::lagchar::derate::library_units [derate_variant $derate_base units.lib {{"1ns"} {"1us"}}]}] \
        [derate_error {::lagchar::derate::library_units [derate_variant $derate_base units.lib {time_unit other_unit}]}] \
        [derate_error {::lagchar::derate::library_units \
            [derate_variant $derate_base units.lib {capacitive_load_unit other_unit}]}] \
        [derate_error {::lagchar::derate::library_units [file join $derate_cases none.lib]}]
} -result {{derate: TMP/units.lib: time_unit "1us" is none of 1ns, 100ps, 10ps, 1ps} {derate: TMP/units.lib: time_unit: missing} {derate: TMP/units.lib: capacitive_load_unit: missing} {derate: library CASES/none.lib is missing}}

test derate-units-4 {a corner in ps and fF gives the rows of the same corner in ns and pF} -body {
    set scaled [::lagchar::derate::arcs $derate_base [derate_scaled $derate_corner scaled.lib] $derate_cells]
    set rows [derate_case_rows]
    set differ 0
    foreach row $rows other $scaled {
        foreach field {cell related_pin output when timing_type timing_sense table} {
            incr differ [expr {[dict get $row $field] ne [dict get $other $field]}]
        }
        foreach field {slew load base_ps corner_ps ratio} {
            set a [dict get $row $field]
            set b [dict get $other $field]
            if {$a eq "" || $b eq ""} {
                incr differ [expr {$a ne $b}]
            } else {
                incr differ [expr {abs($a - $b) > 1e-9 * max(abs($a), 1.0)}]
            }
        }
    }
    list [llength $scaled] $differ
} -result {108 0}

# Rows

test derate-arcs-1 {one row per cell, group, delay table and grid point} -body {
    set rows [derate_case_rows]
    set tables [lsort -unique [lmap row $rows {
        list [dict get $row cell] [dict get $row related_pin] [dict get $row timing_type] [dict get $row table]
    }]]
    list [llength $rows] [llength $tables]
} -result {108 12}

test derate-arcs-2 {a ratio exactly where the base delay is at least 20 ps} -body {
    set rows [derate_case_rows]
    set agree [lsort -unique [lmap row $rows {
        expr {([dict get $row ratio] ne "") == ([dict get $row base_ps] >= 20.0)}
    }]]
    set with_ratio [llength [lsearch -all -not -exact [lmap row $rows {dict get $row ratio}] ""]]
    list $agree $with_ratio
} -result {1 103}

# tiny__inv_1 cell_rise at 0.1 ns and 0.0005 pF is 25.0 ps fresh and 26.8 ps
# in the corner, a ratio of 1.072; the cell_fall at 1.5 ns is negative in
# both and has none
test derate-arcs-3 {values, difference and ratio of two points} -body {
    set rows [derate_case_rows]
    list [derate_shown [derate_find $rows tiny__inv_1 cell_rise 0.1 0.0005]] \
        [derate_shown [derate_find $rows tiny__inv_1 cell_fall 1.5 0.0005]]
} -result {{25.000000 26.800000 1.800000 1.072} {-13.800000 -24.060000 -10.260000 {}}}

test derate-arcs-4 {a group that the base lacks is a missing base table} -body {
    set path [derate_without_group $derate_base base_short.lib three_state_disable]
    derate_error {::lagchar::derate::arcs $path $derate_corner $derate_cells}
} -result {derate: tiny__ebufn_1 Z from TE_B (three_state_disable, positive_unate) is in CASES/corner.lib but not in TMP/base_short.lib (a missing base table)}

test derate-arcs-5 {a group that the corner lacks, or a table kind in one file only, stops} -body {
    set short [derate_without_group $derate_corner corner_short.lib three_state_enable]
    set no_fall [derate_variant $derate_corner corner_no_fall.lib {cell_fall fall_transition}]
    list [derate_error {::lagchar::derate::arcs $derate_base $short $derate_cells}] \
        [derate_error {::lagchar::derate::arcs $derate_base $no_fall $derate_cells}]
} -result {{derate: tiny__ebufn_1 Z from TE_B (three_state_enable, negative_unate) is in CASES/base.lib but not in TMP/corner_short.lib (a missing corner table)} {derate: tiny__inv_1 Y from A (combinational, negative_unate) has cell_fall in CASES/base.lib but not in TMP/corner_no_fall.lib}}

test derate-arcs-6 {two index vectors that differ stop with one line} -body {
    set path [derate_variant $derate_corner corner_index.lib {{"0.0005, 0.0050, 0.0500"} {"0.0005, 0.0060, 0.0500"}}]
    set message [derate_error {::lagchar::derate::arcs $derate_base $path $derate_cells}]
    list [llength [split $message \n]] $message
} -result {1 {derate: tiny__inv_1 Y from A (combinational, negative_unate) cell_rise index_2 {0.0005 0.005 0.05} pF in CASES/base.lib against {0.0005 0.006 0.05} pF in TMP/corner_index.lib}}

test derate-arcs-7 {index vectors within a relative 1e-9 are the same} -body {
    set path [derate_variant $derate_corner corner_close.lib {{"0.0100, 0.1000, 1.5000"} {"0.0100, 0.10000000001, 1.5000"}}]
    llength [::lagchar::derate::arcs $derate_base $path $derate_cells]
} -result 108

test derate-arcs-8 {a missing cell or a garbled value stops with one line naming the file} -body {
    set garbled [derate_variant $derate_corner corner_garbled.lib {0.2247 0.22x7}]
    list [derate_error {::lagchar::derate::arcs $derate_base $derate_corner {tiny__inv_1 tiny__nand2_1}}] \
        [derate_error {::lagchar::derate::arcs $derate_base $garbled $derate_cells}]
} -result {{derate: CASES/base.lib: cell tiny__nand2_1: missing} {derate: TMP/corner_garbled.lib: tiny__inv_1 Y from A cell_rise values holds "0.22x7"}}

# Ratio file

test derate-csv-1 {the ratio file reads back to the rows, and writes again to the same text} -body {
    set rows [derate_case_rows]
    set path [file join $::derate_folder case.arcs.csv]
    set again [file join $::derate_folder again.arcs.csv]
    ::lagchar::derate::write_arcs $path $rows
    set back [::lagchar::derate::read_arcs $path]
    ::lagchar::derate::write_arcs $again $back
    set differ 0
    foreach row $rows other $back {
        foreach field {cell related_pin output when timing_type timing_sense table} {
            incr differ [expr {[dict get $row $field] ne [dict get $other $field]}]
        }
        foreach field {slew load base_ps corner_ps difference_ps ratio} {
            set a [dict get $row $field]
            set b [dict get $other $field]
            if {$a eq "" || $b eq ""} {
                incr differ [expr {$a ne $b}]
            } else {
                incr differ [expr {abs($a - $b) > 1e-6}]
            }
        }
    }
    list [llength $back] $differ [expr {[::lagchar::read_text $path] eq [::lagchar::read_text $again]}] \
        [lindex [split [::lagchar::read_text $path] \n] 0]
} -result {108 0 1 cell,related_pin,output,when,timing_type,timing_sense,table,slew_ns,load_pf,base_ps,corner_ps,difference_ps,ratio}

test derate-csv-2 {a when with spaces, &, | and ! is kept, a comma or quote is refused} -body {
    set path [file join $::derate_folder when.arcs.csv]
    ::lagchar::derate::write_arcs $path [list [derate_row when {(A & !B) | C}]]
    set line [lindex [split [::lagchar::read_text $path] \n] 1]
    set back [dict get [lindex [::lagchar::derate::read_arcs $path] 0] when]
    list $line $back [derate_error {::lagchar::derate::write_arcs $path [list [derate_row when {A, B}]]}] \
        [derate_error {::lagchar::derate::write_arcs $path [list [derate_row related_pin {"A"}]]}]
} -result {{cell,A,Y,(A & !B) | C,combinational,negative_unate,cell_rise,0.01,0.0005,50.000000,52.000000,2.000000,1.040000} {(A & !B) | C} {derate: TMP/when.arcs.csv: when "A, B" holds a comma, quote or line break} {derate: TMP/when.arcs.csv: related_pin ""A"" holds a comma, quote or line break}}

# The written case file with one line changed, read back
proc derate_garbled {number script} {
    set rows [derate_case_rows]
    set path [file join $::derate_folder garbled.arcs.csv]
    ::lagchar::derate::write_arcs $path $rows
    set lines [split [::lagchar::read_text $path] \n]
    set fields [split [lindex $lines [expr {$number - 1}]] ,]
    set fields [apply [list fields $script] $fields]
    lset lines [expr {$number - 1}] [join $fields ,]
    derate_write garbled.arcs.csv [join $lines \n]
    derate_error {::lagchar::derate::read_arcs $path}
}

test derate-csv-3 {a wrong header or field count stops with the line} -body {
    list [derate_garbled 1 {lreplace $fields end end ratios}] \
        [derate_garbled 3 {lrange $fields 0 end-1}] \
        [derate_garbled 4 {linsert $fields 3 extra}]
} -result {{derate: TMP/garbled.arcs.csv line 1: wrong header "cell,related_pin,output,when,timing_t..."} {derate: TMP/garbled.arcs.csv line 3: 12 fields, not 13} {derate: TMP/garbled.arcs.csv line 4: 14 fields, not 13}}

test derate-csv-4 {a number that does not parse stops with the line} -body {
    list [derate_garbled 2 {lreplace $fields 9 9 12.0O0000}] \
        [derate_garbled 3 {lreplace $fields 8 8 {}}] \
        [derate_garbled 3 {lreplace $fields 12 12 1.0x}] \
        [derate_garbled 5 {lreplace $fields 6 6 rise_transition}]
} -result {{derate: TMP/garbled.arcs.csv line 2: base_ps "12.0O0000" is not a number} {derate: TMP/garbled.arcs.csv line 3: load "" is not a number} {derate: TMP/garbled.arcs.csv line 3: ratio "1.0x" is not a number} {derate: TMP/garbled.arcs.csv line 5: table "rise_transition" is not cell_rise or cell_fall}}

# Line 2 is tiny__inv_1 cell_rise at 12.0 ps, line 3 the same at 31.0 ps
test derate-csv-5 {a ratio below the floor, none at or above it, or one that disagrees stops} -body {
    list [derate_garbled 2 {lreplace $fields 12 12 1.091667}] \
        [derate_garbled 3 {lreplace $fields 12 12 {}}] \
        [derate_garbled 3 {lreplace $fields 12 12 1.167742}] \
        [derate_garbled 3 {lreplace $fields 11 11 2.200000}]
} -result {{derate: TMP/garbled.arcs.csv line 2: a ratio at 12.0 ps, below the 20.0 ps floor} {derate: TMP/garbled.arcs.csv line 3: no ratio at 31.0 ps, at or above the 20.0 ps floor} {derate: TMP/garbled.arcs.csv line 3: ratio 1.167742 is not 33.1 over 31.0 ps} {derate: TMP/garbled.arcs.csv line 3: difference 2.2 ps is not 33.1 - 31.0 ps}}

test derate-csv-6 {a missing file or one with no rows stops} -body {
    set header [derate_write header.arcs.csv "[join $::lagchar::derate::arcs_header ,]\n"]
    list [derate_error {::lagchar::derate::read_arcs [file join $::derate_folder none.arcs.csv]}] \
        [derate_error {::lagchar::derate::read_arcs $header}]
} -result {{derate: TMP/none.arcs.csv is missing} {derate: TMP/header.arcs.csv holds no rows}}

# Ratio tables

# A made-up table whose grid points all differ, the first one below the floor
set derate_ratios {{"" 1.02 1.04} {1.03 1.05 1.09} {1.07 1.11 1.20}}

proc derate_table_rows {} {
    set rows {}
    foreach slew {1 2 4} ratios $::derate_ratios {
        foreach load {10 20 40} ratio $ratios {
            set base [expr {$ratio eq "" ? 10.0 : 100.0}]
            set corner [expr {$ratio eq "" ? 11.0 : 100.0 * $ratio}]
            lappend rows [derate_row slew $slew load $load base_ps $base corner_ps $corner]
        }
    }
    return $rows
}

proc derate_at {slew load} {
    set tables [::lagchar::derate::ratio_tables [derate_table_rows]]
    set value [::lagchar::derate::interpolated_ratio [lindex $tables 1] $slew $load]
    expr {$value eq "" ? "" : [format %.10g $value]}
}

test derate-tables-1 {rows rebuild one table per key, "" below the floor} -body {
    set tables [::lagchar::derate::ratio_tables [derate_table_rows]]
    set table [dict get $tables {cell A Y {} combinational negative_unate cell_rise}]
    list [dict size $tables] [dict get $table index_1] [dict get $table index_2] \
        [lmap row [dict get $table values] {lmap value $row {
            if {$value eq ""} {
                string cat -
            } else {
                format %.2f $value
            }
        }}]
} -result {1 {1 2 4} {10 20 40} {{- 1.02 1.04} {1.03 1.05 1.09} {1.07 1.11 1.20}}}

test derate-tables-2 {a repeated or missing grid point stops} -body {
    set rows [derate_table_rows]
    list [derate_error {::lagchar::derate::ratio_tables [lreplace $rows 4 4 [lindex $rows 5]]}] \
        [derate_error {::lagchar::derate::ratio_tables [lreplace $rows 4 4]}]
} -result {{derate: {cell A Y {} combinational negative_unate cell_rise} has slew 2 ns and load 40 pF twice} {derate: {cell A Y {} combinational negative_unate cell_rise} has no point at slew 2 ns and load 20 pF}}

# At 2.5 ns and 35 pF a quarter of the way across the last slew interval and
# three quarters across the last load interval:
# 0.75*0.25*1.05 + 0.75*0.75*1.09 + 0.25*0.25*1.11 + 0.25*0.75*1.20 = 1.104375
test derate-interpolate-1 {off the grid in both axes, in the last interval of both} -body {
    derate_at 2.5 35
} -result 1.104375

# 0.5*0.25*1.02 + 0.5*0.75*1.04 + 0.5*0.25*1.05 + 0.5*0.75*1.09 = 1.0575 and
# 0.25*0.8*1.03 + 0.25*0.2*1.05 + 0.75*0.8*1.07 + 0.75*0.2*1.11 = 1.067
test derate-interpolate-2 {first slew with last load interval, and the reverse} -body {
    list [derate_at 1.5 35] [derate_at 3.5 12]
} -result {1.0575 1.067}

test derate-interpolate-3 {a neighbour below the floor gives no ratio, a grid point its own} -body {
    list [derate_at 1.5 15] [derate_at 1 15] [derate_at 1 20] [derate_at 4 40]
} -result {{} {} 1.02 1.2}

test derate-interpolate-4 {a point past the grid stops} -body {
    derate_error {derate_at 5 20}
} -result {derate: ratio table: slew 5 lies outside 1 to 4}

# Ratio judgement

proc derate_verdict {direct interpolated} {
    dict get [::lagchar::derate::judge_ratio $direct $interpolated] pass
}

test derate-judge-1 {a ratio just past 0.01 off fails, just inside passes, either side} -body {
    list [derate_verdict 1.2 1.2101] [derate_verdict 1.2 1.2099] [derate_verdict 1.2 1.1899] [derate_verdict 1.2 1.1901]
} -result {0 1 0 1}

test derate-judge-2 {the error is the interpolated ratio less the direct one} -body {
    set point [::lagchar::derate::judge_ratio 1.05 1.056]
    list [dict get $point direct] [dict get $point interpolated] [format %.4f [dict get $point error]]
} -result {1.05 1.056 0.0060}

test derate-judge-3 {a garbled ratio stops} -body {
    list [derate_error {::lagchar::derate::judge_ratio 1.0x 1.0}] [derate_error {::lagchar::derate::judge_ratio 1.0 {}}]
} -result {{derate: direct ratio "1.0x" is not a number} {derate: interpolated ratio "" is not a number}}

# Input edges

test derate-edges-1 {a combinational table reaches its input edge through the sense} -body {
    lmap {sense table} {positive_unate cell_rise positive_unate cell_fall negative_unate cell_rise
            negative_unate cell_fall non_unate cell_rise non_unate cell_fall} {
        ::lagchar::derate::input_edges [derate_row timing_sense $sense table $table]
    }
} -result {rise fall fall rise {rise fall} {rise fall}}

test derate-edges-2 {a three-state table reaches the edge of its enable pin alone} -body {
    lmap {type sense table} {three_state_enable negative_unate cell_rise three_state_enable negative_unate cell_fall
            three_state_disable positive_unate cell_rise three_state_disable positive_unate cell_fall
            three_state_enable non_unate cell_fall} {
        ::lagchar::derate::input_edges [derate_row timing_type $type timing_sense $sense table $table]
    }
} -result {fall fall rise rise {rise fall}}

test derate-edges-3 {another timing type or sense stops} -body {
    list [derate_error {::lagchar::derate::input_edges [derate_row timing_type rising_edge]}] \
        [derate_error {::lagchar::derate::input_edges [derate_row timing_sense unate]}]
} -result {{derate: cell Y from A has timing_type rising_edge, which no input edge is mapped for} {derate: cell Y from A timing_sense "unate" is not positive_unate, negative_unate or non_unate}}

# Factors

proc derate_bounds {factors cell} {
    lmap edge {rise fall} {
        list [dict get $factors $cell $edge late] [dict get $factors $cell $edge early]
    }
}

# Negative unate: cell_fall rows give the rising input, cell_rise the falling
proc derate_unequal {} {
    return [list \
        [derate_row table cell_fall base_ps 100.0 corner_ps 104.0] \
        [derate_row table cell_fall slew 0.1 base_ps 100.0 corner_ps 107.0] \
        [derate_row table cell_rise base_ps 100.0 corner_ps 102.0] \
        [derate_row table cell_rise slew 0.1 base_ps 100.0 corner_ps 109.0]]
}

test derate-factors-1 {late is the largest ratio and early the smallest, in either order} -body {
    set rows [derate_unequal]
    list [derate_bounds [::lagchar::derate::factors $rows] cell] \
        [derate_bounds [::lagchar::derate::factors [lreverse $rows]] cell]
} -result {{{1.07 1.04} {1.09 1.02}} {{1.07 1.04} {1.09 1.02}}}

test derate-factors-2 {each factor keeps the row it came from} -body {
    set factors [::lagchar::derate::factors [lreverse [derate_unequal]]]
    lmap bound {late_row early_row} {
        ::lagchar::derate::row_name [dict get $factors cell rise $bound]
    }
} -result {{A/Y/cell_fall at 0.1 ns and 0.0005 pF} {A/Y/cell_fall at 0.01 ns and 0.0005 pF}}

test derate-factors-3 {a non-unate table reaches both input edges} -body {
    set rows [list [derate_row timing_sense non_unate table cell_rise corner_ps 53.0] \
        [derate_row timing_sense non_unate table cell_fall corner_ps 51.0]]
    derate_bounds [::lagchar::derate::factors $rows] cell
} -result {{1.06 1.02} {1.06 1.02}}

# A made-up three-state inverter whose arcs are all negative unate: ratios
# 1.05 and 1.03 from the falling enable, and from the data pin 1.02 on a
# rising input (its cell_fall) and 1.01 on a falling one
test derate-factors-4 {three-state tables go to the enable pin's edge, data tables through the sense} -body {
    set rows [list \
        [derate_row timing_type three_state_enable related_pin EN table cell_rise corner_ps 52.5] \
        [derate_row timing_type three_state_disable related_pin EN table cell_fall corner_ps 51.5] \
        [derate_row table cell_fall corner_ps 51.0] \
        [derate_row table cell_rise corner_ps 50.5]]
    set factors [::lagchar::derate::factors $rows]
    list [derate_bounds $factors cell] [::lagchar::derate::row_name [dict get $factors cell fall late_row]]
} -result {{{1.02 1.02} {1.05 1.01}} {EN/Y/cell_rise three_state_enable at 0.01 ns and 0.0005 pF}}

test derate-factors-5 {a cell with more than one sense takes the worse factor on both edges} -body {
    set factors [::lagchar::derate::factors [derate_case_rows]]
    list [derate_bounds $factors tiny__mixed_1] [derate_bounds $factors tiny__ebufn_1] \
        [dict get $factors tiny__mixed_1 senses]
} -result {{{1.0608 1.0346} {1.0608 1.0346}} {{1.0474 1.0338} {1.0474 1.0338}} {negative_unate positive_unate}}

test derate-factors-6 {an input edge with no ratio at or above the floor stops} -body {
    set rows [list [derate_row table cell_rise] [derate_row table cell_fall base_ps 19.0 corner_ps 20.0]]
    derate_error {::lagchar::derate::factors $rows}
} -result {derate: cell has no ratio at or above the 20.0 ps floor for a rise input}

# tiny__inv_1 is negative unate, so its cell_fall ratios make the rising
# input's factors: late 30.2/28.5 = 1.059649 rounded up to 1.0597, early
# 170.2/165.5 = 1.028399 rounded down to 1.0283. Below the floor at 1.5 ns
# and 0.0005 pF the fall goes from -13.80 to -24.06 ps, and the early factor
# leaves 1.0283 * -13.80 + 24.06 = 9.86946 ps uncovered. At 0.01 ns the late
# one leaves 16.1 - 1.0597 * 15.0 = 0.2045 ps, and on the rise, with the
# falling input's late 26.8/25.0 = 1.072, 13.1 - 1.072 * 12.0 = 0.236 ps.
test derate-factors-7 {factors of a negative unate cell and what they leave uncovered below the floor} -body {
    set factors [::lagchar::derate::factors [derate_case_rows]]
    set uncovered [dict get $factors tiny__inv_1 uncovered]
    list [derate_bounds $factors tiny__inv_1] \
        [lmap {bound edge} {late rise late fall early rise early fall} {
            format %.5f [dict get $uncovered $bound $edge value]
        }] \
        [::lagchar::derate::row_name [dict get $uncovered early fall row]] [dict get $uncovered early rise row]
} -result {{{1.0597 1.0283} {1.072 1.0447}} {0.23600 0.20450 0.00000 9.86946} {A/Y/cell_fall at 1.5 ns and 0.0005 pF} {}}

# base 10 ps, corner 11 ps against late 1.05: 11 - 10.5 = 0.5 ps. A factor
# works backwards on a negative delay: -13.80 ps to -24.06 ps against early
# 0.9 gives 0.9 * -13.80 + 24.06 = 11.64 ps, and late 1.05 covers it.
test derate-factors-8 {a negative delay below the floor against round factors} -body {
    set rows [list [derate_row table cell_fall base_ps 100.0 corner_ps 105.0] \
        [derate_row table cell_fall slew 0.1 base_ps 100.0 corner_ps 90.0] \
        [derate_row table cell_rise base_ps 100.0 corner_ps 105.0] \
        [derate_row table cell_rise slew 0.1 base_ps 100.0 corner_ps 90.0] \
        [derate_row table cell_fall slew 1.5 base_ps -13.80 corner_ps -24.06] \
        [derate_row table cell_rise slew 1.5 base_ps 10.0 corner_ps 11.0]]
    set uncovered [dict get [::lagchar::derate::factors $rows] cell uncovered]
    lmap {bound edge} {late rise late fall early rise early fall} {
        format %.6f [dict get $uncovered $bound $edge value]
    }
} -result {0.500000 0.000000 0.000000 11.640000}

# Rounding

test derate-round-1 {factors round outward to four places} -body {
    list [::lagchar::derate::rounded 1.05231 late] [::lagchar::derate::rounded 1.05239 early] \
        [::lagchar::derate::rounded 0.99991 late] [::lagchar::derate::rounded 0.99999 early]
} -result {1.0524 1.0523 1.0 0.9999}

test derate-round-2 {a factor on the fourth place stays, up to the error of the scaling} -body {
    list [::lagchar::derate::rounded 1.0523 late] [::lagchar::derate::rounded 1.0523 early] \
        [::lagchar::derate::rounded [expr {26.8 / 25.0}] early] [::lagchar::derate::rounded 1.0 late]
} -result {1.0523 1.0523 1.072 1.0}

test derate-round-3 {a written factor never covers less than the ratios} -body {
    set rows [list [derate_row table cell_fall base_ps 30.0 corner_ps 31.7] \
        [derate_row table cell_rise base_ps 30.0 corner_ps 31.1]]
    set factors [::lagchar::derate::factors $rows]
    list [dict get $factors cell rise late] [dict get $factors cell rise early] \
        [expr {[dict get $factors cell rise late] >= 31.7 / 30.0}] [expr {[dict get $factors cell rise early] <= 31.7 / 30.0}]
} -result {1.0567 1.0566 1 1}

# Derate and cells files

test derate-tcl-1 {the derate file's lines for one cell} -body {
    set path [file join $::derate_folder case.tcl]
    ::lagchar::derate::write_tcl $path tt_025C_1v80_nbti10y tt_025C_1v80 [::lagchar::derate::factors [derate_case_rows]]
    set lines [split [::lagchar::read_text $path] \n]
    join [concat [lrange $lines 0 0] [lsearch -all -inline $lines *tiny__inv_1*]] \n
} -result {# Generated by the lagchar derate stage for tt_025C_1v80_nbti10y against tt_025C_1v80, to be sourced after the Liberty files
# tiny__inv_1 rise output below the 20 ps floor: late uncovered 0.24 ps (A/Y/cell_rise at 0.01 ns and 0.0005 pF), early uncovered 0.00 ps
# tiny__inv_1 fall output below the 20 ps floor: late uncovered 0.20 ps (A/Y/cell_fall at 0.01 ns and 0.0005 pF), early uncovered 9.87 ps (A/Y/cell_fall at 1.5 ns and 0.0005 pF)
set_timing_derate -cell_delay -late -rise 1.0597 [get_lib_cells */tiny__inv_1]
set_timing_derate -cell_delay -late -fall 1.0720 [get_lib_cells */tiny__inv_1]
set_timing_derate -cell_delay -early -rise 1.0283 [get_lib_cells */tiny__inv_1]
set_timing_derate -cell_delay -early -fall 1.0447 [get_lib_cells */tiny__inv_1]}

test derate-tcl-2 {cells are written in order, six lines each} -body {
    set path [file join $::derate_folder case.tcl]
    ::lagchar::derate::write_tcl $path c b [::lagchar::derate::factors [derate_case_rows]]
    set lines [lrange [split [string trimright [::lagchar::read_text $path] \n] \n] 1 end]
    list [llength $lines] [lsort -unique [lmap line $lines {lindex [regexp -inline {\*/(\S+)\]$} $line] 1}]]
} -result {18 {{} tiny__ebufn_1 tiny__inv_1 tiny__mixed_1}}

test derate-cells-1 {the cells file reads back to the factors and uncovered differences} -body {
    set factors [::lagchar::derate::factors [derate_case_rows]]
    set path [file join $::derate_folder case.cells.csv]
    ::lagchar::derate::write_cells $path $factors
    set back [::lagchar::derate::read_cells $path]
    set differ 0
    dict for {cell entry} $factors {
        foreach edge {rise fall} {
            foreach bound {late early} {
                incr differ [expr {[dict get $entry $edge $bound] != [dict get $back $cell $edge $bound]}]
                incr differ [expr {[::lagchar::derate::row_name [dict get $entry $edge ${bound}_row]]
                    ne [dict get $back $cell $edge ${bound}_from]}]
                incr differ [expr {abs([dict get $entry uncovered $bound $edge value]
                    - [dict get $back $cell uncovered $bound $edge]) > 1e-6}]
            }
        }
    }
    list [lsort [dict keys $back]] $differ [lindex [split [::lagchar::read_text $path] \n] 3]
} -result {{tiny__ebufn_1 tiny__inv_1 tiny__mixed_1} 0 {tiny__inv_1,rise,1.0597,A/Y/cell_fall at 0.01 ns and 0.005 pF,1.0283,A/Y/cell_fall at 1.5 ns and 0.05 pF,0.236000,0.204500,0.000000,9.869460}}

proc derate_cells_garbled {number script} {
    set path [file join $::derate_folder garbled.cells.csv]
    ::lagchar::derate::write_cells $path [::lagchar::derate::factors [derate_case_rows]]
    set lines [split [string trimright [::lagchar::read_text $path] \n] \n]
    set fields [apply [list fields $script] [split [lindex $lines [expr {$number - 1}]] ,]]
    if {[llength $fields]} {
        lset lines [expr {$number - 1}] [join $fields ,]
    } else {
        set lines [lreplace $lines [expr {$number - 1}] [expr {$number - 1}]]
    }
    derate_write garbled.cells.csv "[join $lines \n]\n"
    derate_error {::lagchar::derate::read_cells $path}
}

test derate-cells-2 {a garbled cells file stops with the line} -body {
    list [derate_cells_garbled 1 {lreplace $fields 1 1 edge}] \
        [derate_cells_garbled 2 {lrange $fields 0 end-1}] \
        [derate_cells_garbled 2 {lreplace $fields 2 2 1.04x}] \
        [derate_cells_garbled 3 {lreplace $fields 1 1 rise}] \
        [derate_cells_garbled 4 {lreplace $fields 9 9 9.0}] \
        [derate_cells_garbled 5 {}]
} -result {{derate: TMP/garbled.cells.csv line 1: wrong header "cell,edge,late,late_from,early,early_..."} {derate: TMP/garbled.cells.csv line 2: 9 fields, not 10} {derate: TMP/garbled.cells.csv line 2: late "1.04x" is not a number} {derate: TMP/garbled.cells.csv line 3: tiny__ebufn_1 rise is given twice} {derate: TMP/garbled.cells.csv line 5: tiny__inv_1 uncovered differences disagree with its other line} {derate: TMP/garbled.cells.csv: tiny__inv_1 has no fall input line}}

# The committed sample against itself

test derate-sample-1 {the sample library against itself: every ratio 1 at or above 20 ps, every factor 1.0} -body {
    set sample [file join $::project_root liberty tt_025C_1v80.lib]
    set cells {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__nor2_1}
    set rows [::lagchar::derate::arcs $sample $sample $cells]
    set ratios [lsort -unique [lmap row $rows {
        if {[dict get $row base_ps] < 20.0} continue
        format %.6f [dict get $row ratio]
    }]]
    set factors [::lagchar::derate::factors $rows]
    set values [lsort -unique [concat {*}[lmap cell $cells {derate_bounds $factors $cell}]]]
    set uncovered [lsort -unique [lmap {bound edge} {late rise late fall early rise early fall} {
        lmap cell $cells {dict get $factors $cell uncovered $bound $edge value}
    }]]
    list [expr {[llength $rows] > 0}] $ratios [lsort -unique [concat {*}$values]] [lsort -unique [concat {*}$uncovered]]
} -result {1 1.000000 1.0 0.0}

removeDirectory derate_[pid]
cleanupTests

# Cell left out by a broken path

proc derate_uncovered {late_rise late_fall early_rise early_fall} {
    return [dict create uncovered [dict create \
        late [dict create rise [dict create value $late_rise row {}] fall [dict create value $late_fall row {}]] \
        early [dict create rise [dict create value $early_rise row {}] fall [dict create value $early_fall row {}]]]]
}

test derate-culprit-1 {the cell with the larger uncovered difference is chosen, in both orders} -body {
    set factors [dict create one [derate_uncovered 1.5 0.0 0.0 0.0] two [derate_uncovered 0.0 2.5 0.0 0.0]]
    list [::lagchar::derate::culprit {one two} $factors {} late] [::lagchar::derate::culprit {two one} $factors {} late]
} -result {{two 2.5} {two 2.5}}

test derate-culprit-2 {the bound's own differences decide, a cell already out is passed over, none leaves no cell} -body {
    set factors [dict create one [derate_uncovered 9.0 0.0 0.5 0.0] two [derate_uncovered 0.0 0.0 0.0 3.25]]
    list [::lagchar::derate::culprit {one two} $factors {} early] \
        [::lagchar::derate::culprit {one two} $factors {two "out"} early] \
        [::lagchar::derate::culprit {one two} [dict create one [derate_uncovered 0 0 0 0] two [derate_uncovered 0 0 0 0]] {} late]
} -result {{two 3.25} {one 0.5} {{} 0.0}}

test derate-culprit-3 {a cell without factors or with a garbled difference fails} -body {
    list [error_of {::lagchar::derate::culprit {one} {} {} late}] \
        [error_of {::lagchar::derate::culprit {one} [dict create one [derate_uncovered x 0 0 0]] {} late}]
} -result {{derate: no uncovered late difference of one} {derate: uncovered late difference of one is "x"}}

test derate-path-summary-1 {paths checked and not, bounds broken and the pessimism range per design} -body {
    set good [dict create not_checked {} late_pass 1 early_pass 1 pessimism 0.05]
    set late_short [dict create not_checked {} late_pass 0 early_pass 1 pessimism -0.01]
    set wide [dict create not_checked {} late_pass 1 early_pass 1 pessimism 0.20]
    set out [dict create not_checked {nor2_1} late_pass 0 early_pass 0 pessimism 0.9]
    set paths [dict create one [dict create p [dict create rise $wide fall $late_short]] \
        two [dict create q [dict create rise $good fall $out]]]
    set summary [::lagchar::derate::path_summary $paths]
    list [dict get $summary checked] [dict get $summary unchecked] [dict get $summary broken] [dict get $summary designs]
} -result {3 {{two q fall}} {{one p fall late}} {one {-0.01 0.20} two {0.05 0.05}}}

test derate-recorded-1 {a recorded verdict holds for a written cell this run does not judge, and for no other} -body {
    set settings [dict create name made_up derate_left_out {one "missed before" two "missed too" three "not built"}]
    list [::lagchar::derate::recorded_left_out $settings {one two} {two}] \
        [::lagchar::derate::recorded_left_out [dict create name made_up] {one} {}] \
        [error_of {::lagchar::derate::recorded_left_out [dict create name made_up derate_left_out {one}] {one} {}}]
} -result {{one {missed before}} {} {config: derate_left_out of corner made_up is not cell and reason pairs}}
