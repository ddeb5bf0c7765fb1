# off-grid check of written tables against direct runs between grid points

namespace eval ::lagchar::offgrid {
    variable kinds {cell_rise rise_transition cell_fall fall_transition}
    variable relative 0.05
    variable absolute_ps 2.0
    variable most_added 2
}

# Interpolation

proc ::lagchar::offgrid::midpoints {index} {
    if {[llength $index] < 2} {
        ::lagchar::fail "offgrid: an index of [llength $index] points has no interval"
    }
    set result {}
    foreach low [lrange $index 0 end-1] high [lrange $index 1 end] {
        if {![::lagchar::finite $low] || ![::lagchar::finite $high] || $low <= 0 || $high <= $low} {
            ::lagchar::fail "offgrid: index [list $index] is not positive and increasing"
        }
        lappend result [expr {sqrt($low * $high)}]
    }
    return $result
}

# Interval of an index that holds x, and the fraction of the way across it
proc ::lagchar::offgrid::locate {index x label} {
    set count [llength $index]
    if {$count < 2} {
        ::lagchar::fail "offgrid: $label index has [llength $index] points"
    }
    if {![::lagchar::finite $x] || $x < [lindex $index 0] || $x > [lindex $index end]} {
        ::lagchar::fail "offgrid: $label $x lies outside [lindex $index 0] to [lindex $index end]"
    }
    set interval 0
    while {$interval < $count - 2 && $x >= [lindex $index [expr {$interval + 1}]]} {
        incr interval
    }
    set low [lindex $index $interval]
    set high [lindex $index [expr {$interval + 1}]]
    return [list $interval [expr {(double($x) - $low) / ($high - $low)}]]
}

# Bilinear interpolation in the index values themselves, as OpenSTA does
# for a two-axis table inside its grid
proc ::lagchar::offgrid::interpolate {index_1 index_2 values x_1 x_2} {
    if {[llength $values] != [llength $index_1]} {
        ::lagchar::fail "offgrid: table has [llength $values] rows for [llength $index_1] index_1 points"
    }
    foreach row $values {
        if {[llength $row] != [llength $index_2]} {
            ::lagchar::fail "offgrid: table row has [llength $row] values for [llength $index_2] index_2 points"
        }
    }
    lassign [locate $index_1 $x_1 index_1] row fraction_1
    lassign [locate $index_2 $x_2 index_2] column fraction_2
    set corners {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            set value [lindex $values $r $c]
            if {![::lagchar::finite $value]} {
                ::lagchar::fail "offgrid: table value \"$value\" is not a number"
            }
            lappend corners $value
        }
    }
    lassign $corners low_low low_high high_low high_high
    return [expr {(1 - $fraction_1) * (1 - $fraction_2) * $low_low + (1 - $fraction_1) * $fraction_2 * $low_high
        + $fraction_1 * (1 - $fraction_2) * $high_low + $fraction_1 * $fraction_2 * $high_high}]
}

# Judgement

# One point, both values in ps. The bound is 5% of the direct value or 2 ps,
# whichever is larger, unless a class of arcs gives its own.
proc ::lagchar::offgrid::judge {direct table {relative ""} {absolute_ps ""}} {
    if {$relative eq ""} {
        set relative $::lagchar::offgrid::relative
    }
    if {$absolute_ps eq ""} {
        set absolute_ps $::lagchar::offgrid::absolute_ps
    }
    foreach {name value} [list direct $direct table $table] {
        if {![::lagchar::finite $value]} {
            ::lagchar::fail "offgrid: $name value \"$value\" is not a number"
        }
    }
    set error [expr {double($table) - $direct}]
    set allowed [expr {max($relative * abs($direct), $absolute_ps)}]
    set percent [expr {$direct != 0 ? 100.0 * $error / abs($direct) : ""}]
    return [dict create direct_ps [expr {double($direct)}] table_ps [expr {double($table)}] \
        error_ps $error error_pct $percent allowed_ps $allowed ratio [expr {abs($error) / $allowed}] \
        pass [expr {abs($error) <= $allowed}]]
}

# The point that uses most of its bound; the first one on a tie
proc ::lagchar::offgrid::worst {points} {
    if {![llength $points]} {
        ::lagchar::fail "offgrid: no points to judge"
    }
    set found [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {[dict get $point ratio] > [dict get $found ratio]} {
            set found $point
        }
    }
    return $found
}

# Written library

proc ::lagchar::offgrid::number_list {arguments label} {
    set numbers [regexp -all -inline {[^,\s]+} [join $arguments " "]]
    foreach number $numbers {
        if {![::lagchar::finite $number]} {
            ::lagchar::fail "offgrid: $label holds \"$number\""
        }
    }
    return $numbers
}

# Timing groups of one cell in a written library, each with its tables of
# the given kinds
proc ::lagchar::offgrid::written_groups {liberty_path cell {table_kinds ""}} {
    variable kinds
    if {$table_kinds eq ""} {
        set table_kinds $kinds
    }
    set body [::lagchar::template::cell_body $liberty_path $cell]
    set result {}
    foreach pin_group [::lagchar::template::groups $body pin] {
        lassign $pin_group kind type arguments pin_body
        set output [lindex $arguments 0]
        foreach timing [::lagchar::template::groups $pin_body timing] {
            set timing_body [lindex $timing 3]
            lassign [::lagchar::template::simple_attributes $timing_body] attributes
            set group [dict create output $output when ""]
            foreach field {related_pin timing_sense timing_type} {
                if {![dict exists $attributes $field]} {
                    ::lagchar::fail "offgrid: $cell $output timing group has no $field"
                }
                dict set group $field [dict get $attributes $field]
            }
            if {[dict exists $attributes when]} {
                dict set group when [dict get $attributes when]
            }
            set label "$cell $output from [dict get $group related_pin]"
            set tables {}
            foreach table_kind $table_kinds {
                set found [::lagchar::template::groups $timing_body $table_kind]
                if {![llength $found]} {
                    continue
                }
                set table_body [lindex $found 0 3]

                # A scalar table has no point between its points
                if {![llength [::lagchar::template::complex_arguments $table_body index_1]]
                        && ![llength [::lagchar::template::complex_arguments $table_body index_2]]} {
                    continue
                }
                set table [dict create]
                foreach axis {index_1 index_2} {
                    set arguments [::lagchar::template::complex_arguments $table_body $axis]
                    if {[llength $arguments] != 1} {
                        ::lagchar::fail "offgrid: $label $table_kind has no single $axis"
                    }
                    dict set table $axis [number_list [lindex $arguments 0] "$label $table_kind $axis"]
                }
                set arguments [::lagchar::template::complex_arguments $table_body values]
                if {[llength $arguments] != 1} {
                    ::lagchar::fail "offgrid: $label $table_kind has no values"
                }
                set rows {}
                foreach row [lindex $arguments 0] {
                    lappend rows [number_list [list $row] "$label $table_kind values"]
                }
                dict set table values $rows
                dict set tables $table_kind $table
            }
            dict set group tables $tables
            lappend result $group
        }
    }
    return $result
}

# Direct runs

# Pin pair of an arc, which added grid points follow
proc ::lagchar::offgrid::pair {arc} {
    return [list [dict get $arc cell] [dict get $arc output] [dict get $arc related]]
}

# One deck per arc of the judged cells, the arc's own deck on the grid of
# the log midpoints of its grid
proc ::lagchar::offgrid::jobs {template corner sizing cells} {
    set jobs {}
    set plan {}
    foreach cell $cells {
        set arcs [::lagchar::arcs::enumerate $cell [dict get $template cells $cell pins]]
        foreach arc $arcs {
            set grid [::lagchar::characterise::arc_grid $template $corner $arc]
            set middle [dict create \
                index_1 [midpoints [dict get $grid index_1]] index_2 [midpoints [dict get $grid index_2]]]
            set arc_sizing [::lagchar::characterise::drive_sizing $corner $sizing [list $arc]]
            set runs {}
            foreach {start job} [::lagchar::characterise::arc_jobs $template $corner $arc $middle $arc_sizing \
                    "offgrid/$cell/[dict get $arc id]"] {
                lappend jobs $job
                lappend runs $start [dict get $job name]
            }
            dict set plan $cell arcs [dict get $arc id] [dict create arc $arc job [lindex $runs 1] runs $runs \
                grid $grid middle $middle]
        }
        dict set plan $cell groups [::lagchar::arcs::groups $arcs]
    }
    return [list $jobs $plan]
}

# Tables of one arc at its midpoints, in library units, as the arc's table
# is made: the mean of the enable starts for an enable
proc ::lagchar::offgrid::direct_tables {template arc_plan results} {
    set runs [expr {[dict exists $arc_plan runs] ? [dict get $arc_plan runs] : [list "" [dict get $arc_plan job]]}]
    set middle [dict get $arc_plan middle]
    return [::lagchar::characterise::arc_tables $results $runs \
        [llength [dict get $middle index_1]] [llength [dict get $middle index_2]] \
        [::lagchar::deck::time_scale $template] [dict get $template slew_derate_from_library] offgrid "direct run"]
}

proc ::lagchar::offgrid::same_index {written planned} {
    if {[llength $written] != [llength $planned]} {
        return 0
    }
    foreach a $written b $planned {
        if {abs($a - $b) > 1e-9 * max(abs($a), abs($b))} {
            return 0
        }
    }
    return 1
}

proc ::lagchar::offgrid::group_label {cell group} {
    set label "$cell [dict get $group output] from [dict get $group related]"
    if {[dict get $group timing_type] ne "combinational"} {
        append label " [dict get $group timing_type]"
    }
    if {[dict get $group when] ne ""} {
        append label " when [dict get $group when]"
    } elseif {[dict get $group kind] eq "default"} {
        append label " (default)"
    }
    return $label
}

# Tables of one written group at the midpoints, from the direct runs of its
# arcs as the group was written: the slowest side state at each point for a
# default group, the two edges together for an edge group
proc ::lagchar::offgrid::group_direct {template cell_plan results group} {
    set members {}
    foreach id [dict get $group arc_ids] {
        lappend members [direct_tables $template [dict get $cell_plan arcs $id] $results]
    }
    set kind [dict get $group kind]
    if {$kind eq "default"} {
        return [::lagchar::arcs::merge_default $members]
    }
    if {$kind eq "edges"} {
        return [dict merge {*}$members]
    }
    return [lindex $members 0]
}

# Every midpoint of every table of one cell, judged against the written
# library. A when group is compared with its own side state, and a default
# group with the slowest side state at each point, as it was written.
proc ::lagchar::offgrid::judge_cell {template cell cell_plan results written} {
    variable kinds
    set picoseconds [expr {[::lagchar::deck::time_scale $template] * 1e12}]
    set points {}
    set matched {}
    foreach group [dict get $cell_plan groups] {
        set key [list [dict get $group output] [dict get $group related] [dict get $group timing_type] \
            [dict get $group sense] [dict get $group when]]
        set label [group_label $cell $group]
        set found {}
        foreach candidate $written {
            if {[list [dict get $candidate output] [dict get $candidate related_pin] [dict get $candidate timing_type] \
                    [dict get $candidate timing_sense] [dict get $candidate when]] eq $key} {
                lappend found $candidate
            }
        }
        if {[llength $found] != 1} {
            ::lagchar::fail "offgrid: $label has [llength $found] written timing groups"
        }
        set found [lindex $found 0]
        lappend matched $key

        set direct [group_direct $template $cell_plan $results $group]
        set arc_plan [dict get $cell_plan arcs [lindex [dict get $group arc_ids] 0]]
        set grid [dict get $arc_plan grid]
        set middle [dict get $arc_plan middle]
        set pair [pair [dict get $arc_plan arc]]

        foreach kind $kinds {
            if {![dict exists $direct $kind]} {
                continue
            }
            if {![dict exists $found tables $kind]} {
                ::lagchar::fail "offgrid: $label has no written $kind"
            }
            set table [dict get $found tables $kind]
            foreach axis {index_1 index_2} {
                if {![same_index [dict get $table $axis] [dict get $grid $axis]]} {
                    ::lagchar::fail "offgrid: $label $kind $axis [list [dict get $table $axis]] is not the characterised grid"
                }
            }
            set row 0
            foreach slew [dict get $middle index_1] {
                set column 0
                foreach load [dict get $middle index_2] {
                    set value [lindex [dict get $direct $kind] $row $column]
                    set interpolated [interpolate [dict get $table index_1] [dict get $table index_2] \
                        [dict get $table values] $slew $load]
                    set point [judge [expr {$value * $picoseconds}] [expr {$interpolated * $picoseconds}]]
                    lappend points [dict merge $point [dict create cell $cell group $label kind $kind \
                        pair $pair slew $slew load $load row $row column $column]]
                    incr column
                }
                incr row
            }
        }
    }
    foreach candidate $written {
        set key [list [dict get $candidate output] [dict get $candidate related_pin] [dict get $candidate timing_type] \
            [dict get $candidate timing_sense] [dict get $candidate when]]
        if {$key ni $matched} {
            ::lagchar::fail "offgrid: $cell has a written timing group that no arc made: $key"
        }
    }
    return $points
}

# Ratios between grid points

# The corner's and its base's direct runs at the midpoints of the judged
# cells, where the base delay is at least the ratio floor, against the ratio
# interpolated from the ratio file's tables. A midpoint with a grid point
# below the floor around it has no interpolated ratio and is counted apart.
proc ::lagchar::offgrid::ratio_check {config name base build cells tables} {
    set sizing [dict get $config sizing]
    set runs {}
    foreach which [list $base $name] {
        lassign [::lagchar::characterise::prepare $config $which $build [recorded $build $which]] corner template
        lassign [jobs $template $corner $sizing $cells] jobs plan
        dict set runs $which [list $template $plan [::lagchar::pool::run $jobs -build $build]]
    }
    lassign [dict get $runs $base] base_template base_plan base_results
    lassign [dict get $runs $name] template plan results
    set picoseconds [expr {[::lagchar::deck::time_scale $template] * 1e12}]
    set floor $::lagchar::derate::floor_ps
    set points {}
    set unjudged 0
    foreach cell $cells {
        foreach group [dict get $plan $cell groups] {
            set label [group_label $cell $group]
            set direct [group_direct $template [dict get $plan $cell] $results $group]
            set base_direct [group_direct $base_template [dict get $base_plan $cell] $base_results $group]
            set middle [dict get $plan $cell arcs [lindex [dict get $group arc_ids] 0] middle]
            foreach kind {cell_rise cell_fall} {
                if {![dict exists $direct $kind]} {
                    continue
                }
                set key [list $cell [dict get $group related] [dict get $group output] [dict get $group when] \
                    [dict get $group timing_type] [dict get $group sense] $kind]
                if {![dict exists $tables $key]} {
                    ::lagchar::fail "offgrid: $label $kind has no table in the ratio file"
                }
                set table [dict get $tables $key]
                set row 0
                foreach slew [dict get $middle index_1] {
                    set column 0
                    foreach load [dict get $middle index_2] {
                        set base_ps [expr {[lindex [dict get $base_direct $kind] $row $column] * $picoseconds}]
                        set corner_ps [expr {[lindex [dict get $direct $kind] $row $column] * $picoseconds}]
                        incr column
                        if {$base_ps < $floor} {
                            continue
                        }
                        set interpolated [::lagchar::derate::interpolated_ratio $table $slew $load]
                        if {$interpolated eq ""} {
                            incr unjudged
                            continue
                        }
                        set point [::lagchar::derate::judge_ratio [expr {$corner_ps / $base_ps}] $interpolated]
                        lappend points [dict merge $point [dict create cell $cell group $label kind $kind \
                            slew $slew load $load base_ps $base_ps corner_ps $corner_ps]]
                    }
                    incr row
                }
            }
        }
    }
    return [dict create points $points unjudged $unjudged]
}

# The point whose ratio lies furthest from its interpolation; the first one
# on a tie
proc ::lagchar::offgrid::worst_ratio {points} {
    if {![llength $points]} {
        ::lagchar::fail "offgrid: no ratio points to judge"
    }
    set found [lindex $points 0]
    foreach point [lrange $points 1 end] {
        if {abs([dict get $point error]) > abs([dict get $found error])} {
            set found $point
        }
    }
    return $found
}

proc ::lagchar::offgrid::shown_ratio {point} {
    return [format "%s %s at %.4g ns and %.4g pF: ratio %.4f against %.4f interpolated (%+.4f; base %.2f ps, corner %.2f ps)" \
        [dict get $point group] [dict get $point kind] [dict get $point slew] [dict get $point load] \
        [dict get $point direct] [dict get $point interpolated] [dict get $point error] \
        [dict get $point base_ps] [dict get $point corner_ps]]
}

# Single points

# The arc of a cell with the given output, related pin, timing type and side
# state, and the deck that runs it at one point
proc ::lagchar::offgrid::point_job {template corner sizing cell output related timing_type side slew load name} {
    if {![dict exists $template cells $cell]} {
        ::lagchar::fail "offgrid: $cell is not in the template"
    }
    set found {}
    foreach arc [::lagchar::arcs::enumerate $cell [dict get $template cells $cell pins]] {
        if {[dict get $arc output] ne $output || [dict get $arc related] ne $related
                || [dict get $arc timing_type] ne $timing_type
                || [dict size [dict get $arc side]] != [dict size $side]} {
            continue
        }
        set same 1
        dict for {pin level} $side {
            if {![dict exists $arc side $pin] || [dict get $arc side $pin] != $level} {
                set same 0
            }
        }
        if {$same} {
            lappend found $arc
        }
    }
    if {[llength $found] != 1} {
        ::lagchar::fail "offgrid: $cell $output from $related ($timing_type) has [llength $found] arcs\
            with side state [list $side]"
    }
    set arc [lindex $found 0]
    set grid [::lagchar::characterise::arc_grid $template $corner $arc]
    foreach axis {index_1 index_2} value [list $slew $load] {
        locate [dict get $grid $axis] $value $axis
    }
    set point [dict create index_1 [list $slew] index_2 [list $load]]
    set arc_sizing [::lagchar::characterise::drive_sizing $corner $sizing [list $arc]]
    set runs {}
    set jobs {}
    foreach {start job} [::lagchar::characterise::arc_jobs $template $corner $arc $point $arc_sizing $name] {
        lappend jobs $job
        lappend runs $start [dict get $job name]
    }
    return [dict create arc $arc jobs $jobs runs $runs grid $grid middle $point]
}

# The written group of a point's arc, read at the point and judged against
# its direct run. A when group or a pair's only group is judged; a default
# group takes the slowest of several side states and is not.
proc ::lagchar::offgrid::judge_point {template point_plan results library kind} {
    set arc [dict get $point_plan arc]
    set cell [dict get $arc cell]
    set arcs [::lagchar::arcs::enumerate $cell [dict get $template cells $cell pins]]
    set group ""
    foreach candidate [::lagchar::arcs::groups $arcs] {
        if {[dict get $arc id] in [dict get $candidate arc_ids] && [dict get $candidate kind] ne "default"} {
            set group $candidate
        }
    }
    set key [list [dict get $arc output] [dict get $arc related] [dict get $arc timing_type] \
        [dict get $group sense] [dict get $group when]]
    set written {}
    foreach candidate [written_groups $library $cell] {
        if {[list [dict get $candidate output] [dict get $candidate related_pin] [dict get $candidate timing_type] \
                [dict get $candidate timing_sense] [dict get $candidate when]] eq $key} {
            lappend written $candidate
        }
    }
    if {[llength $written] != 1} {
        ::lagchar::fail "offgrid: $cell [dict get $arc id] has [llength $written] written timing groups"
    }
    set direct [direct_tables $template $point_plan $results]
    if {![dict exists $direct $kind] || ![dict exists [lindex $written 0] tables $kind]} {
        ::lagchar::fail "offgrid: $cell [dict get $arc id] has no $kind to judge"
    }
    set table [dict get [lindex $written 0] tables $kind]
    set slew [lindex [dict get $point_plan middle index_1] 0]
    set load [lindex [dict get $point_plan middle index_2] 0]
    set picoseconds [expr {[::lagchar::deck::time_scale $template] * 1e12}]
    set interpolated [interpolate [dict get $table index_1] [dict get $table index_2] [dict get $table values] $slew $load]
    set point [judge [expr {[lindex [dict get $direct $kind] 0 0] * $picoseconds}] [expr {$interpolated * $picoseconds}]]
    return [dict merge $point [dict create cell $cell group "$cell [dict get $arc id]" kind $kind \
        pair [pair $arc] slew $slew load $load row 0 column 0]]
}

# Direct runs of the judged cells and every point judged against the library
proc ::lagchar::offgrid::check {template corner sizing cells library build} {
    lassign [jobs $template $corner $sizing $cells] jobs plan
    set results [::lagchar::pool::run $jobs -build $build]
    set points {}
    foreach cell $cells {
        lappend points {*}[judge_cell $template $cell [dict get $plan $cell] $results \
            [written_groups $library $cell]]
    }
    return $points
}

# The written library of a corner judged again with the grid points of its
# last record, for the cells that the record did not leave out
proc ::lagchar::offgrid::judge_written {config name build library} {
    set record [read_record $build $name]
    lassign [::lagchar::characterise::prepare $config $name $build [recorded $build $name]] corner template
    if {![dict exists $corner offgrid]} {
        ::lagchar::fail "offgrid: corner $name names no cells to check"
    }
    set cells {}
    foreach cell [dict get $corner offgrid] {
        if {![dict exists $record left_out $cell]} {
            lappend cells $cell
        }
    }
    return [check $template $corner [dict get $config sizing] $cells $library $build]
}

# Refinement

# Points to add after one check. Each pin pair with a miss gets one row or
# column at a missed midpoint: the slew or load that the most missed points
# of the pair share, on an axis that has fewer than most_added added points.
# A tie goes to the candidate whose worst point used more of its bound, and
# then to the slew. A pair with both axes full leaves its cell out. Returns
# {additions left_out}: additions as {cell output related axis value},
# left_out as cell -> worst point.
proc ::lagchar::offgrid::additions {points added} {
    variable most_added
    set misses {}
    foreach point $points {
        if {![dict get $point pass]} {
            dict lappend misses [dict get $point pair] $point
        }
    }
    set result {}
    set left_out {}
    dict for {pair missed} $misses {
        set candidates {}
        foreach point $missed {
            foreach axis {index_1 index_2} key {slew load} {
                set count [expr {[dict exists $added $pair $axis] ? [llength [dict get $added $pair $axis]] : 0}]
                if {$count >= $most_added} {
                    continue
                }
                set value [format %.10f [dict get $point $key]]
                set candidate [list $axis $value]
                if {![dict exists $candidates $candidate]} {
                    dict set candidates $candidate {count 0 ratio 0.0}
                }
                dict set candidates $candidate count [expr {[dict get $candidates $candidate count] + 1}]
                dict set candidates $candidate ratio \
                    [expr {max([dict get $candidates $candidate ratio], [dict get $point ratio])}]
            }
        }
        if {![dict size $candidates]} {
            set cell [lindex $pair 0]
            set point [worst $missed]
            if {![dict exists $left_out $cell] || [dict get $point ratio] > [dict get $left_out $cell ratio]} {
                dict set left_out $cell $point
            }
            continue
        }
        set best ""
        dict for {candidate score} $candidates {
            if {$best eq ""} {
                set best $candidate
                continue
            }
            set held [dict get $candidates $best]
            set count [dict get $score count]
            set ratio [dict get $score ratio]
            if {$count > [dict get $held count] || ($count == [dict get $held count]
                    && ($ratio > [dict get $held ratio] || ($ratio == [dict get $held ratio]
                    && [lindex $candidate 0] eq "index_1" && [lindex $best 0] eq "index_2")))} {
                set best $candidate
            }
        }
        lappend result [list {*}$pair {*}$best]
    }
    return [list $result $left_out]
}

# Corner

proc ::lagchar::offgrid::record_path {build name} {
    return [file join $build offgrid $name.tcl]
}

# Points added and cells left out by the last check of a corner, or empty
proc ::lagchar::offgrid::read_record {build name} {
    set path [record_path $build $name]
    if {![file exists $path]} {
        return [dict create added {} left_out {}]
    }
    return [::lagchar::read_record $path {added left_out}]
}

# What a characterisation takes from the last record: refinements in the
# corner's form and the reasons of the cells left out
proc ::lagchar::offgrid::recorded {build name} {
    set record [read_record $build $name]
    return [dict create refine [refinements [dict get $record added]] left_out [reasons [dict get $record left_out]]]
}

# Refinements in the corner's form, from added points by pin pair
proc ::lagchar::offgrid::refinements {added} {
    set result {}
    dict for {pair axes} $added {
        dict for {axis values} $axes {
            lappend result [list {*}$pair $axis $values "added by the off-grid check" recorded]
        }
    }
    return $result
}

proc ::lagchar::offgrid::shown_point {point} {
    set percent [dict get $point error_pct]
    return [format "%s %s at %.4g ns and %.4g pF: table %.2f ps, ngspice %.2f ps (%+.2f ps, %s, allowed %.2f ps)" \
        [dict get $point group] [dict get $point kind] [dict get $point slew] [dict get $point load] \
        [dict get $point table_ps] [dict get $point direct_ps] [dict get $point error_ps] \
        [expr {$percent eq "" ? "no percent" : [format %+.2f%% $percent]}] [dict get $point allowed_ps]]
}

proc ::lagchar::offgrid::reasons {left_out} {
    set reasons {}
    dict for {cell point} $left_out {
        dict set reasons $cell "the off-grid check missed at [shown_point $point]"
    }
    return $reasons
}

# Whole check of one corner: characterise, judge the written library, add
# points and characterise again until every judged cell passes or is left
# out. Starts from the points an earlier check of the corner added. The
# judged cells are the corner's offgrid list, or every cell it builds when
# the sweep asks for all.
proc ::lagchar::offgrid::corner {config name build {which list}} {
    set settings [::lagchar::characterise::corner_settings $config $name $build]
    switch -- $which {
        all {
            set cells [dict get $settings cells]
        }
        list {
            if {![dict exists $settings offgrid]} {
                ::lagchar::fail "offgrid: corner $name names no cells to check"
            }
            set cells [dict get $settings offgrid]
        }
        default {
            ::lagchar::fail "offgrid: judged cells \"$which\" are neither all nor list"
        }
    }
    foreach cell $cells {
        if {$cell ni [dict get $settings cells]} {
            ::lagchar::fail "offgrid: corner $name does not build $cell"
        }
    }
    set record [read_record $build $name]
    set added [dict get $record added]
    set left_out [dict get $record left_out]
    set passes {}

    while {1} {
        set summary [::lagchar::characterise::corner $config $name $build \
            [dict create refine [refinements $added] left_out [reasons $left_out]]]
        set library [dict get $summary library]
        set corner [dict get $summary settings]
        set template [dict get $summary template]

        set judged {}
        foreach cell $cells {
            if {![dict exists $left_out $cell] && ![dict exists [::lagchar::characterise::cells_left_out $corner] $cell]} {
                lappend judged $cell
            }
        }
        set points {}
        if {[llength $judged]} {
            set points [check $template $corner [dict get $config sizing] $judged $library $build]
        }
        lassign [additions $points $added] new_points new_left_out
        set missed 0
        foreach point $points {
            incr missed [expr {![dict get $point pass]}]
        }
        lappend passes [dict create points [llength $points] misses $missed \
            added $new_points left_out [dict keys $new_left_out]]
        if {![llength $new_points] && ![dict size $new_left_out]} {
            break
        }
        foreach addition $new_points {
            lassign $addition cell output related axis value
            set pair [list $cell $output $related]
            set values [expr {[dict exists $added $pair $axis] ? [dict get $added $pair $axis] : {}}]
            dict set added $pair $axis [list {*}$values $value]
        }
        set left_out [dict merge $left_out $new_left_out]
    }

    set record [dict create corner $name commit [::lagchar::commit_label] cells $cells \
        added $added left_out $left_out passes $passes points $points]
    ::lagchar::write_record [record_path $build $name] "off-grid check of $name" $record
    return $record
}
