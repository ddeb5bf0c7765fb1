# ratio and derate files of a corner against its base

namespace eval ::lagchar::derate {
    variable floor_ps 20.0
    variable ratio_bound 0.01
    variable places 4

    variable time_units {1ns 1000.0 100ps 100.0 10ps 10.0 1ps 1.0}
    variable load_units {pf 1.0 ff 0.001}
    variable kinds {cell_rise cell_fall}
    variable timing_types {combinational three_state_enable three_state_disable}

    variable arcs_header {cell related_pin output when timing_type timing_sense table slew_ns load_pf
        base_ps corner_ps difference_ps ratio}
    variable cells_header {cell input_edge late late_from early early_from
        uncovered_late_rise_ps uncovered_late_fall_ps uncovered_early_rise_ps uncovered_early_fall_ps}
}

# Errors of the shared readers, as one derate line naming the item
proc ::lagchar::derate::passed {label script} {
    try {
        return [uplevel 1 $script]
    } trap LAGCHAR message {
        ::lagchar::fail "derate: $label: [regsub {^(offgrid|template): } $message {}]"
    }
}

# Units

# Picoseconds per time unit and picofarads per load unit of a library, read
# from its header
proc ::lagchar::derate::library_units {path} {
    variable time_units
    variable load_units
    if {![file isfile $path]} {
        ::lagchar::fail "derate: library $path is missing"
    }
    set units [passed $path {::lagchar::template::units $path}]
    set unit [dict get $units time]
    if {![dict exists $time_units $unit]} {
        ::lagchar::fail "derate: $path: time_unit \"$unit\" is none of [join [dict keys $time_units] {, }]"
    }
    lassign [dict get $units capacitive_load] scale suffix
    return [dict create time_ps [dict get $time_units $unit] load_pf [expr {$scale * [dict get $load_units $suffix]}]]
}

# Ratio file

proc ::lagchar::derate::group_key {group} {
    return [lmap field {output related_pin timing_type timing_sense when} {dict get $group $field}]
}

proc ::lagchar::derate::group_label {cell group} {
    set label "$cell [dict get $group output] from [dict get $group related_pin]\
        ([dict get $group timing_type], [dict get $group timing_sense]"
    if {[dict get $group when] ne ""} {
        append label ", when [dict get $group when]"
    }
    return "$label)"
}

# Timing groups of one cell in a library by key, each with its delay tables
proc ::lagchar::derate::keyed_groups {path cell} {
    variable kinds
    set groups [passed $path {::lagchar::offgrid::written_groups $path $cell $kinds}]
    set result {}
    foreach group $groups {
        set key [group_key $group]
        if {[dict exists $result $key]} {
            ::lagchar::fail "derate: $path: [group_label $cell $group] is given twice"
        }
        dict set result $key $group
    }
    return $result
}

# A table in ns, pF and ps, its shape checked against its indices
proc ::lagchar::derate::converted_table {table units label} {
    set time_ns [expr {[dict get $units time_ps] / 1000.0}]
    set time_ps [dict get $units time_ps]
    set load_pf [dict get $units load_pf]
    set index_1 [lmap value [dict get $table index_1] {expr {$value * $time_ns}}]
    set index_2 [lmap value [dict get $table index_2] {expr {$value * $load_pf}}]
    set rows [dict get $table values]
    if {[llength $rows] != [llength $index_1]} {
        ::lagchar::fail "derate: $label has [llength $rows] rows for [llength $index_1] index_1 points"
    }
    set values {}
    foreach row $rows {
        if {[llength $row] != [llength $index_2]} {
            ::lagchar::fail "derate: $label has a row of [llength $row] values for [llength $index_2] index_2 points"
        }
        set converted {}
        foreach value $row {
            if {![::lagchar::finite $value]} {
                ::lagchar::fail "derate: $label value \"$value\" is not a number"
            }
            lappend converted [expr {$value * $time_ps}]
        }
        lappend values $converted
    }
    return [dict create index_1 $index_1 index_2 $index_2 values $values]
}

proc ::lagchar::derate::shown_index {index} {
    return [list [lmap value $index {format %.10g $value}]]
}

# One row per cell, timing group, delay table and grid point of the base
# library, with the corner's value at the same point
proc ::lagchar::derate::arcs {base_path corner_path cells} {
    variable floor_ps
    variable kinds
    if {![llength $cells]} {
        ::lagchar::fail "derate: no cells to compare in $base_path and $corner_path"
    }
    set base_units [library_units $base_path]
    set corner_units [library_units $corner_path]
    set rows {}
    foreach cell $cells {
        set base_groups [keyed_groups $base_path $cell]
        set corner_groups [keyed_groups $corner_path $cell]
        dict for {key group} $corner_groups {
            if {![dict exists $base_groups $key]} {
                ::lagchar::fail "derate: [group_label $cell $group] is in $corner_path but not in $base_path\
                    (a missing base table)"
            }
        }
        dict for {key base_group} $base_groups {
            set label [group_label $cell $base_group]
            if {![dict exists $corner_groups $key]} {
                ::lagchar::fail "derate: $label is in $base_path but not in $corner_path (a missing corner table)"
            }
            set corner_group [dict get $corner_groups $key]
            foreach kind $kinds {
                set in_base [dict exists $base_group tables $kind]
                set in_corner [dict exists $corner_group tables $kind]
                if {!$in_base && !$in_corner} {
                    continue
                }
                if {!$in_corner} {
                    ::lagchar::fail "derate: $label has $kind in $base_path but not in $corner_path"
                }
                if {!$in_base} {
                    ::lagchar::fail "derate: $label has $kind in $corner_path but not in $base_path"
                }
                set base_table [converted_table [dict get $base_group tables $kind] $base_units \
                    "$label $kind in $base_path"]
                set corner_table [converted_table [dict get $corner_group tables $kind] $corner_units \
                    "$label $kind in $corner_path"]
                foreach axis {index_1 index_2} unit {ns pF} {
                    set base_index [dict get $base_table $axis]
                    set corner_index [dict get $corner_table $axis]
                    if {![::lagchar::offgrid::same_index $base_index $corner_index]} {
                        ::lagchar::fail "derate: $label $kind $axis [shown_index $base_index] $unit in $base_path\
                            against [shown_index $corner_index] $unit in $corner_path"
                    }
                }

                # The floor is judged on the base value as the ratio file
                # gives it, so that reading the file back agrees
                foreach slew [dict get $base_table index_1] base_row [dict get $base_table values] \
                        corner_row [dict get $corner_table values] {
                    foreach load [dict get $base_table index_2] base_ps $base_row corner_ps $corner_row {
                        set ratio ""
                        if {[format %.6f $base_ps] >= $floor_ps} {
                            set ratio [expr {$corner_ps / $base_ps}]
                        }
                        lappend rows [dict create cell $cell related_pin [dict get $base_group related_pin] \
                            output [dict get $base_group output] when [dict get $base_group when] \
                            timing_type [dict get $base_group timing_type] \
                            timing_sense [dict get $base_group timing_sense] table $kind slew $slew load $load \
                            base_ps $base_ps corner_ps $corner_ps difference_ps [expr {$corner_ps - $base_ps}] \
                            ratio $ratio]
                    }
                }
            }
        }
    }
    return $rows
}

# A text field of a CSV line, which holds no comma, quote or line break
proc ::lagchar::derate::text_field {value label path} {
    if {[regexp {[,"\n\r]} $value]} {
        ::lagchar::fail "derate: $path: $label \"$value\" holds a comma, quote or line break"
    }
    return $value
}

proc ::lagchar::derate::number_field {value format label path} {
    if {![::lagchar::finite $value]} {
        ::lagchar::fail "derate: $path: $label \"$value\" is not a number"
    }
    return [format $format $value]
}

proc ::lagchar::derate::write_arcs {path rows} {
    variable arcs_header
    if {![llength $rows]} {
        ::lagchar::fail "derate: no rows to write to $path"
    }
    set text "[join $arcs_header ,]\n"
    foreach row $rows {
        set fields {}
        foreach field {cell related_pin output when timing_type timing_sense table} {
            lappend fields [text_field [dict get $row $field] $field $path]
        }
        set label "[dict get $row cell] [dict get $row table]"
        foreach field {slew load} {
            lappend fields [number_field [dict get $row $field] %.10g "$label $field" $path]
        }
        foreach field {base_ps corner_ps difference_ps} {
            lappend fields [number_field [dict get $row $field] %.6f "$label $field" $path]
        }
        set ratio [dict get $row ratio]
        if {$ratio ne ""} {
            set ratio [number_field $ratio %.6f "$label ratio" $path]
        }
        lappend fields $ratio
        append text [join $fields ,] \n
    }
    ::lagchar::write_atomic $path $text
}

# Lines of a CSV file after its header, each as line number and fields
proc ::lagchar::derate::csv_lines {path header} {
    if {![file isfile $path]} {
        ::lagchar::fail "derate: $path is missing"
    }
    set lines [split [::lagchar::read_text $path] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[lindex $lines 0] ne [join $header ,]} {
        set shown [lindex $lines 0]
        if {[string length $shown] > 40} {
            set shown "[string range $shown 0 36]..."
        }
        ::lagchar::fail "derate: $path line 1: wrong header \"$shown\""
    }
    set result {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            ::lagchar::fail "derate: $path line $number: [llength $fields] fields, not [llength $header]"
        }
        lappend result $number $fields
    }
    if {![llength $result]} {
        ::lagchar::fail "derate: $path holds no rows"
    }
    return $result
}

proc ::lagchar::derate::read_number {value label where} {
    if {![::lagchar::finite $value]} {
        ::lagchar::fail "derate: $where: $label \"$value\" is not a number"
    }
    return [expr {double($value)}]
}

proc ::lagchar::derate::read_arcs {path} {
    variable arcs_header
    variable floor_ps
    variable kinds
    set rows {}
    foreach {number fields} [csv_lines $path $arcs_header] {
        set where "$path line $number"
        lassign $fields cell related_pin output when timing_type timing_sense table \
            slew load base_ps corner_ps difference_ps ratio
        foreach field {cell related_pin output timing_type timing_sense} {
            if {[set $field] eq ""} {
                ::lagchar::fail "derate: $where: empty $field"
            }
        }
        if {$table ni $kinds} {
            ::lagchar::fail "derate: $where: table \"$table\" is not [join $kinds { or }]"
        }
        foreach field {slew load base_ps corner_ps difference_ps} {
            set $field [read_number [set $field] $field $where]
        }
        if {abs($difference_ps - ($corner_ps - $base_ps)) > 2e-6} {
            ::lagchar::fail "derate: $where: difference $difference_ps ps is not $corner_ps - $base_ps ps"
        }
        if {$base_ps < $floor_ps && $ratio ne ""} {
            ::lagchar::fail "derate: $where: a ratio at $base_ps ps, below the $floor_ps ps floor"
        }
        if {$base_ps >= $floor_ps} {
            if {$ratio eq ""} {
                ::lagchar::fail "derate: $where: no ratio at $base_ps ps, at or above the $floor_ps ps floor"
            }
            set ratio [read_number $ratio ratio $where]
            if {abs($ratio - $corner_ps / $base_ps) > 2e-6} {
                ::lagchar::fail "derate: $where: ratio $ratio is not $corner_ps over $base_ps ps"
            }
        }
        lappend rows [dict create cell $cell related_pin $related_pin output $output when $when \
            timing_type $timing_type timing_sense $timing_sense table $table slew $slew load $load \
            base_ps $base_ps corner_ps $corner_ps difference_ps $difference_ps ratio $ratio]
    }
    return $rows
}

# Ratio tables

proc ::lagchar::derate::table_key {row} {
    return [lmap field {cell related_pin output when timing_type timing_sense table} {dict get $row $field}]
}

# Tables of ratios rebuilt from rows, "" below the floor, keyed by cell,
# related pin, output, when, timing type, timing sense and table
proc ::lagchar::derate::ratio_tables {rows} {
    set grouped {}
    foreach row $rows {
        dict lappend grouped [table_key $row] $row
    }
    set result {}
    dict for {key table_rows} $grouped {
        set index_1 [lsort -real -unique [lmap row $table_rows {dict get $row slew}]]
        set index_2 [lsort -real -unique [lmap row $table_rows {dict get $row load}]]
        set points {}
        foreach row $table_rows {
            set point [list [lsearch -exact -real $index_1 [dict get $row slew]] \
                [lsearch -exact -real $index_2 [dict get $row load]]]
            if {[dict exists $points $point]} {
                ::lagchar::fail "derate: [list $key] has slew [dict get $row slew] ns and load\
                    [dict get $row load] pF twice"
            }
            dict set points $point [dict get $row ratio]
        }
        set values {}
        set row 0
        foreach slew $index_1 {
            set value_row {}
            set column 0
            foreach load $index_2 {
                if {![dict exists $points [list $row $column]]} {
                    ::lagchar::fail "derate: [list $key] has no point at slew $slew ns and load $load pF"
                }
                lappend value_row [dict get $points [list $row $column]]
                incr column
            }
            lappend values $value_row
            incr row
        }
        dict set result $key [dict create index_1 $index_1 index_2 $index_2 values $values]
    }
    return $result
}

# Ratio at a slew (ns) and load (pF) from the four grid points around it,
# bilinear as OpenSTA reads a table, or "" when one of them has no ratio
proc ::lagchar::derate::interpolated_ratio {table slew load} {
    set index_1 [dict get $table index_1]
    set index_2 [dict get $table index_2]
    set values [dict get $table values]
    lassign [passed "ratio table" {::lagchar::offgrid::locate $index_1 $slew slew}] row
    lassign [passed "ratio table" {::lagchar::offgrid::locate $index_2 $load load}] column
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            if {[lindex $values $r $c] eq ""} {
                return ""
            }
        }
    }
    return [passed "ratio table" {::lagchar::offgrid::interpolate $index_1 $index_2 $values $slew $load}]
}

proc ::lagchar::derate::judge_ratio {direct interpolated} {
    variable ratio_bound
    foreach {name value} [list direct $direct interpolated $interpolated] {
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "derate: $name ratio \"$value\" is not a number"
        }
    }
    set error [expr {double($interpolated) - $direct}]
    return [dict create direct [expr {double($direct)}] interpolated [expr {double($interpolated)}] \
        error $error pass [expr {abs($error) <= $ratio_bound}]]
}

# Factors

# Input edges that a row's table reaches, as OpenSTA's LibertyBuilder makes
# the arcs. A combinational table's edge follows its output edge through the
# timing sense. A three-state table's edge does not: LibertyBuilder makes
# both the rise and the fall of a positive_unate enable or disable arc from
# the rising pin, and of a negative_unate one from the falling pin.
proc ::lagchar::derate::input_edges {row} {
    variable timing_types
    set label "[dict get $row cell] [dict get $row output] from [dict get $row related_pin]"
    if {[dict get $row timing_type] ni $timing_types} {
        ::lagchar::fail "derate: $label has timing_type [dict get $row timing_type],\
            which no input edge is mapped for"
    }
    switch -- [dict get $row table] {
        cell_rise { set edge rise }
        cell_fall { set edge fall }
        default {
            ::lagchar::fail "derate: $label table \"[dict get $row table]\" is neither cell_rise nor cell_fall"
        }
    }
    if {[dict get $row timing_type] ne "combinational"} {
        set edge rise
    }
    switch -- [dict get $row timing_sense] {
        positive_unate { return $edge }
        negative_unate { return [expr {$edge eq "rise" ? "fall" : "rise"}] }
        non_unate      { return {rise fall} }
        default {
            ::lagchar::fail "derate: $label timing_sense \"[dict get $row timing_sense]\" is not\
                positive_unate, negative_unate or non_unate"
        }
    }
}

proc ::lagchar::derate::output_edge {row} {
    return [expr {[dict get $row table] eq "cell_rise" ? "rise" : "fall"}]
}

# A factor rounded outward to the written places, late up and early down.
# A value on the last place already, up to the error of the scaling, stays.
proc ::lagchar::derate::rounded {value bound} {
    variable places
    set scale [expr {10.0 ** $places}]
    set scaled [expr {$value * $scale}]
    set nearest [expr {round($scaled)}]
    if {abs($scaled - $nearest) <= 1e-9} {
        set step $nearest
    } elseif {$bound eq "late"} {
        set step [expr {ceil($scaled)}]
    } else {
        set step [expr {floor($scaled)}]
    }
    return [expr {double($step) / $scale}]
}

# Per cell: the largest (late) and smallest (early) ratio per input edge
# with the row each came from, rounded outward, and per output edge the
# largest difference below the floor that the rounded factors leave
# uncovered. A cell with arcs of more than one timing sense takes the worse
# factor on both edges.
proc ::lagchar::derate::factors {rows} {
    variable floor_ps
    if {![llength $rows]} {
        ::lagchar::fail "derate: no rows to take factors from"
    }
    set by_cell {}
    foreach row $rows {
        dict lappend by_cell [dict get $row cell] $row
    }
    set result {}
    dict for {cell cell_rows} $by_cell {
        set senses [lsort -unique [lmap row $cell_rows {dict get $row timing_sense}]]
        set found {}
        foreach row $cell_rows {
            set edges [input_edges $row]
            set ratio [dict get $row ratio]
            if {$ratio eq ""} {
                continue
            }
            if {![::lagchar::finite $ratio]} {
                ::lagchar::fail "derate: $cell ratio \"$ratio\" is not a number"
            }
            foreach edge $edges {
                if {![dict exists $found $edge]} {
                    dict set found $edge [dict create late $ratio late_row $row early $ratio early_row $row]
                    continue
                }
                if {$ratio > [dict get $found $edge late]} {
                    dict set found $edge late $ratio
                    dict set found $edge late_row $row
                }
                if {$ratio < [dict get $found $edge early]} {
                    dict set found $edge early $ratio
                    dict set found $edge early_row $row
                }
            }
        }
        foreach edge {rise fall} {
            if {![dict exists $found $edge]} {
                ::lagchar::fail "derate: $cell has no ratio at or above the $floor_ps ps floor for a $edge input"
            }
        }

        if {[llength $senses] > 1} {
            set worse [dict get $found rise]
            set fall [dict get $found fall]
            if {[dict get $fall late] > [dict get $worse late]} {
                dict set worse late [dict get $fall late]
                dict set worse late_row [dict get $fall late_row]
            }
            if {[dict get $fall early] < [dict get $worse early]} {
                dict set worse early [dict get $fall early]
                dict set worse early_row [dict get $fall early_row]
            }
            set found [dict create rise $worse fall $worse]
        }
        foreach edge {rise fall} {
            foreach bound {late early} {
                dict set found $edge $bound [rounded [dict get $found $edge $bound] $bound]
            }
        }

        # Differences below the floor
        set uncovered {}
        foreach bound {late early} {
            foreach edge {rise fall} {
                dict set uncovered $bound $edge [dict create value 0.0 row {}]
            }
        }
        foreach row $cell_rows {
            if {[dict get $row ratio] ne ""} {
                continue
            }
            set base_ps [dict get $row base_ps]
            set corner_ps [dict get $row corner_ps]
            set output [output_edge $row]
            foreach edge [input_edges $row] {
                set late [expr {$corner_ps - [dict get $found $edge late] * $base_ps}]
                set early [expr {[dict get $found $edge early] * $base_ps - $corner_ps}]
                foreach bound {late early} {
                    if {[set $bound] > [dict get $uncovered $bound $output value]} {
                        dict set uncovered $bound $output [dict create value [set $bound] row $row]
                    }
                }
            }
        }
        dict set found uncovered $uncovered
        dict set found senses $senses
        dict set result $cell $found
    }
    return $result
}

# Derate and cells files

# A row named for a reader: related pin, output, table and when, at its slew
# and load
proc ::lagchar::derate::row_name {row} {
    set name "[dict get $row related_pin]/[dict get $row output]/[dict get $row table]"
    if {[dict get $row when] ne ""} {
        append name "/[dict get $row when]"
    }
    if {[dict get $row timing_type] ne "combinational"} {
        append name " [dict get $row timing_type]"
    }
    return [format "%s at %.10g ns and %.10g pF" $name [dict get $row slew] [dict get $row load]]
}

proc ::lagchar::derate::shown_uncovered {entry} {
    set text [format "%.2f ps" [dict get $entry value]]
    if {[llength [dict get $entry row]]} {
        append text " ([row_name [dict get $entry row]])"
    }
    return $text
}

proc ::lagchar::derate::write_tcl {path corner base factors} {
    variable floor_ps
    set text "# Generated by the lagchar derate stage for $corner against $base, to be sourced after the Liberty files\n"
    foreach cell [lsort [dict keys $factors]] {
        set cell_factors [dict get $factors $cell]
        foreach output {rise fall} {
            append text [format "# %s %s output below the %g ps floor: late uncovered %s, early uncovered %s\n" \
                $cell $output $floor_ps [shown_uncovered [dict get $cell_factors uncovered late $output]] \
                [shown_uncovered [dict get $cell_factors uncovered early $output]]]
        }
        foreach bound {late early} {
            foreach edge {rise fall} {
                append text [format "set_timing_derate -cell_delay -%s -%s %.4f \[get_lib_cells */%s\]\n" \
                    $bound $edge [dict get $cell_factors $edge $bound] $cell]
            }
        }
    }
    ::lagchar::write_atomic $path $text
}

proc ::lagchar::derate::write_cells {path factors} {
    variable cells_header
    set text "[join $cells_header ,]\n"
    foreach cell [lsort [dict keys $factors]] {
        set cell_factors [dict get $factors $cell]
        set uncovered {}
        foreach bound {late early} {
            foreach output {rise fall} {
                lappend uncovered [number_field [dict get $cell_factors uncovered $bound $output value] %.6f \
                    "$cell uncovered $bound $output" $path]
            }
        }
        foreach edge {rise fall} {
            set fields [list [text_field $cell cell $path] $edge]
            foreach bound {late early} {
                lappend fields [number_field [dict get $cell_factors $edge $bound] %.4f "$cell $bound $edge" $path] \
                    [text_field [row_name [dict get $cell_factors $edge ${bound}_row]] ${bound}_from $path]
            }
            append text [join [concat $fields $uncovered] ,] \n
        }
    }
    ::lagchar::write_atomic $path $text
}

# Cells file as cell -> rise and fall -> late, late_from, early, early_from,
# and uncovered -> late and early -> rise and fall
proc ::lagchar::derate::read_cells {path} {
    variable cells_header
    set result {}
    foreach {number fields} [csv_lines $path $cells_header] {
        set where "$path line $number"
        lassign $fields cell edge late late_from early early_from
        if {$cell eq ""} {
            ::lagchar::fail "derate: $where: empty cell"
        }
        if {$edge ni {rise fall}} {
            ::lagchar::fail "derate: $where: input edge \"$edge\" is neither rise nor fall"
        }
        if {[dict exists $result $cell $edge]} {
            ::lagchar::fail "derate: $where: $cell $edge is given twice"
        }
        foreach field {late_from early_from} {
            if {[set $field] eq ""} {
                ::lagchar::fail "derate: $where: empty $field"
            }
        }
        set late [read_number $late late $where]
        set early [read_number $early early $where]
        if {$early > $late} {
            ::lagchar::fail "derate: $where: early factor $early is above the late factor $late"
        }
        set uncovered {}
        foreach value [lrange $fields 6 end] {bound output} {late rise late fall early rise early fall} {
            set value [read_number $value "uncovered $bound $output" $where]
            if {$value < 0} {
                ::lagchar::fail "derate: $where: uncovered $bound $output difference $value ps is negative"
            }
            dict set uncovered $bound $output $value
        }
        if {[dict exists $result $cell uncovered] && [dict get $result $cell uncovered] ne $uncovered} {
            ::lagchar::fail "derate: $where: $cell uncovered differences disagree with its other line"
        }
        dict set result $cell $edge [dict create late $late late_from $late_from early $early early_from $early_from]
        dict set result $cell uncovered $uncovered
    }
    dict for {cell entry} $result {
        foreach edge {rise fall} {
            if {![dict exists $entry $edge]} {
                ::lagchar::fail "derate: $path: $cell has no $edge input line"
            }
        }
    }
    return $result
}

# Stage

# Cells that a corner's summary names as written
proc ::lagchar::derate::written_cells {build name} {
    set path [file join $build report $name.summary]
    if {![file exists $path]} {
        ::lagchar::fail "derate: no run summary $path (characterise $name first)"
    }
    return [dict get [::lagchar::read_text $path] cells_written]
}

# The cell of a path with the largest uncovered difference of a bound, on
# either output edge, and that difference; the first cell on a tie, and no
# cell when none leaves anything uncovered
proc ::lagchar::derate::culprit {cells factors left_out bound} {
    set chosen ""
    set largest 0.0
    foreach cell $cells {
        if {[dict exists $left_out $cell]} {
            continue
        }
        if {![dict exists $factors $cell uncovered $bound]} {
            ::lagchar::fail "derate: no uncovered $bound difference of $cell"
        }
        foreach output_edge {rise fall} {
            set uncovered [dict get $factors $cell uncovered $bound $output_edge value]
            if {![::lagchar::finite $uncovered]} {
                ::lagchar::fail "derate: uncovered $bound difference of $cell is \"$uncovered\""
            }
            if {$uncovered > $largest} {
                set largest $uncovered
                set chosen $cell
            }
        }
    }
    return [list $chosen $largest]
}

# Path checks of one corner. Each design is timed on the corner's library
# and on the base library with the factors of every cell that no path check
# has left out, so that the factors of a cell whose ratios missed are judged
# too. A path that breaks its bound leaves out the cell on it with the
# largest uncovered difference of that bound, and the check runs again,
# until every path passes or a path breaks its bound with no such cell.
proc ::lagchar::derate::path_checks {name base_lib corner_lib factors folder} {
    set left_out {}
    set designs [dict create \
        adder_mux [dict create netlist [dict get [::lagchar::mapping::map_check $base_lib \
            [file join $folder mapping]] netlist] top adder_mux] \
        chain_bus [dict create netlist [::lagchar::paths::chain_bus_netlist] top chain_bus]]
    set corner_runs {}
    dict for {design facts} $designs {
        dict set corner_runs $design [::lagchar::paths::run [list $corner_lib] "" [dict get $facts netlist] \
            [dict get $facts top] [::lagchar::paths::path_list $design] [file join $folder $design corner]]
    }

    set rounds 0
    while {1} {
        incr rounds
        set derate_path [file join $folder derate.tcl]
        write_tcl $derate_path $name [file rootname [file tail $base_lib]] [dict remove $factors {*}[dict keys $left_out]]
        set results {}
        set broken {}
        set warnings {}
        dict for {design facts} $designs {
            set derated [::lagchar::paths::run [list $base_lib] $derate_path [dict get $facts netlist] \
                [dict get $facts top] [::lagchar::paths::path_list $design] [file join $folder $design derated]]
            lappend warnings {*}[dict get $derated warnings_469]
            set compared [::lagchar::paths::compare $derated [dict get $corner_runs $design]]
            dict for {path edges} $compared {
                dict for {edge result} $edges {
                    set cells [lsort -unique [concat [::lagchar::paths::cells_on $derated $path $edge] \
                        [::lagchar::paths::cells_on [dict get $corner_runs $design] $path $edge]]]
                    set missing {}
                    foreach cell $cells {
                        if {[dict exists $left_out $cell] || ![dict exists $factors $cell]} {
                            lappend missing $cell
                        }
                    }
                    dict set result cells $cells
                    dict set result not_checked $missing
                    dict set results $design $path $edge $result
                    if {[llength $missing]} {
                        continue
                    }
                    foreach bound {late early} {
                        if {![dict get $result ${bound}_pass]} {
                            lappend broken [list $design $path $edge $bound $cells $result]
                        }
                    }
                }
            }
        }
        if {![llength $broken]} {
            return [dict create results $results left_out $left_out failures {} rounds $rounds warnings_469 $warnings]
        }

        # The cell with the largest uncovered difference on a broken path
        set failures {}
        set dropped 0
        foreach item $broken {
            lassign $item design path edge bound cells result
            lassign [culprit $cells $factors $left_out $bound] chosen largest
            if {$chosen eq ""} {
                lappend failures [list $design $path $edge $bound $result]
                continue
            }
            if {![dict exists $left_out $chosen]} {
                dict set left_out $chosen [format "its uncovered %s difference of %.2f ps below the floor broke the %s path %s %s (%s input): derated %.2f ps against %.2f ps on the corner's library" \
                    $bound $largest $bound $design $path $edge \
                    [dict get $result ${bound}_base] [dict get $result ${bound}_corner]]
                incr dropped
            }
        }
        if {!$dropped} {
            return [dict create results $results left_out $left_out failures $failures rounds $rounds warnings_469 $warnings]
        }
    }
}

# A written cell that this run does not judge takes the verdict that the
# corner records from the last run that judged every cell
proc ::lagchar::derate::recorded_left_out {settings cells judged} {
    set recorded [expr {[dict exists $settings derate_left_out] ? [dict get $settings derate_left_out] : {}}]
    if {[catch {dict size $recorded}]} {
        ::lagchar::fail "config: derate_left_out of corner [dict get $settings name] is not cell and reason pairs"
    }
    set left_out {}
    dict for {cell reason} $recorded {
        if {$cell in $cells && $cell ni $judged} {
            dict set left_out $cell $reason
        }
    }
    return $left_out
}

# Ratio file, ratio check, derate file and path checks of one aged or biased
# corner against its base, recorded in build/derate/record/CORNER.tcl. The ratio
# check judges the given cells that the corner writes.
proc ::lagchar::derate::corner {config name build ratio_cells} {
    set settings [::lagchar::characterise::corner_settings $config $name $build]
    set base [dict get $settings base]
    set folder [file join $build derate]
    ::lagchar::make_folder $folder
    set record_path [file join $folder record $name.tcl]
    foreach path [list $name.arcs.csv $name.tcl $name.cells.csv record/$name.tcl] {
        file delete [file join $folder $path]
    }
    set record [dict create corner $name base $base commit [::lagchar::commit_label] left_out_file "" \
        cells {} ratio_cells {} ratio_points 0 ratio_misses 0 ratio_unjudged 0 ratio_worst {} left_out {} \
        ratio_left_out {} factors_all {} factors {} paths {} path_failures {} path_rounds 0 warnings_469 {} \
        sourced_469 {}]

    # A derate follows its base corner, and its own library
    foreach which [list $base $name] {
        if {[dict exists $config corners $which left_out]} {
            dict set record left_out_file "$which is left out of the release: [dict get $config corners $which left_out]"
            ::lagchar::write_record $record_path "derate stage of $name" $record
            return $record
        }
    }
    set base_lib [file join $build lib $base.lib]
    set corner_lib [file join $build lib $name.lib]
    foreach path [list $base_lib $corner_lib] {
        if {![file exists $path]} {
            ::lagchar::fail "derate: $name: no library $path"
        }
    }
    set base_cells [written_cells $build $base]
    set cells {}
    foreach cell [written_cells $build $name] {
        if {$cell in $base_cells} {
            lappend cells $cell
        }
    }

    # Ratio file, read back as written
    set arcs_path [file join $folder $name.arcs.csv]
    write_arcs $arcs_path [arcs $base_lib $corner_lib $cells]
    set rows [read_arcs $arcs_path]
    set tables [ratio_tables $rows]

    # Ratios between grid points
    set judged {}
    foreach cell $ratio_cells {
        if {$cell in $cells} {
            lappend judged $cell
        }
    }
    set check [::lagchar::offgrid::ratio_check $config $name $base $build $judged $tables]

    set left_out [recorded_left_out $settings $cells $judged]
    set worst {}
    foreach cell $judged {
        set cell_points {}
        foreach point [dict get $check points] {
            if {[dict get $point cell] eq $cell} {
                lappend cell_points $point
            }
        }
        if {![llength $cell_points]} {
            ::lagchar::fail "derate: $name: no midpoint of $cell has a ratio to judge"
        }
        set found [::lagchar::offgrid::worst_ratio $cell_points]
        dict set worst $cell $found
        if {![dict get $found pass]} {
            dict set left_out $cell "the ratio check missed at [::lagchar::offgrid::shown_ratio $found]"
        }
    }

    # Factors and path checks. The file holds the cells that passed both.
    set factors [factors $rows]
    set work [file join $folder work $name]
    set paths [path_checks $name $base_lib $corner_lib $factors $work]
    set path_left_out [dict get $paths left_out]
    set kept [dict remove $factors {*}[dict keys $left_out] {*}[dict keys $path_left_out]]
    set derate_path [file join $folder $name.tcl]
    write_tcl $derate_path $name $base $kept
    write_cells [file join $folder $name.cells.csv] $kept

    # The file as written, sourced after our base library and after the
    # kit's shipped one
    set sourced {}
    foreach {label library} [list lagchar $base_lib kit [::lagchar::kit_file liberty $base]] {
        set run [::lagchar::paths::run [list $library] $derate_path [::lagchar::paths::chain_bus_netlist] \
            chain_bus [::lagchar::paths::path_list chain_bus] [file join $work sourced_$label]]
        dict set sourced $label [dict get $run warnings_469]
    }

    set misses 0
    foreach point [dict get $check points] {
        incr misses [expr {![dict get $point pass]}]
    }
    dict set record cells $cells
    dict set record ratio_cells $judged
    dict set record ratio_points [llength [dict get $check points]]
    dict set record ratio_misses $misses
    dict set record ratio_unjudged [dict get $check unjudged]
    dict set record ratio_worst $worst
    dict set record left_out [dict merge $left_out $path_left_out]
    dict set record ratio_left_out [dict keys $left_out]
    dict set record factors_all $factors
    dict set record factors $kept
    dict set record paths [dict get $paths results]
    dict set record path_failures [dict get $paths failures]
    dict set record path_rounds [dict get $paths rounds]
    dict set record warnings_469 [dict get $paths warnings_469]
    dict set record sourced_469 $sourced
    ::lagchar::write_record $record_path "derate stage of $name" $record
    return $record
}

# Path results of a record summed up: paths checked and not, bounds broken,
# and the least and largest late pessimism of the checked ones per design
proc ::lagchar::derate::path_summary {paths} {
    set summary [dict create checked 0 unchecked {} broken {} designs {}]
    dict for {design design_paths} $paths {
        set pessimism {}
        dict for {path edges} $design_paths {
            dict for {edge result} $edges {
                if {[llength [dict get $result not_checked]]} {
                    dict lappend summary unchecked "$design $path $edge"
                    continue
                }
                dict incr summary checked
                foreach bound {late early} {
                    if {![dict get $result ${bound}_pass]} {
                        dict lappend summary broken "$design $path $edge $bound"
                    }
                }
                lappend pessimism [dict get $result pessimism]
            }
        }
        if {[llength $pessimism]} {
            dict set summary designs $design [list [tcl::mathfunc::min {*}$pessimism] [tcl::mathfunc::max {*}$pessimism]]
        }
    }
    return $summary
}
