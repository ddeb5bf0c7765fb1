# enable tables against direct runs from both bus starts

# The two starts differ by up to 15% in the ebufn_2 rise slew (the aged ss
# corner at 5 ns and 3.1 fF), so no one table lies within the specification's 5% or
# 2 ps of both. The enable class takes twice that bound, the widest that
# the specification allows for a class of arcs.
namespace eval ::lagchar::enable {
    variable starts {bus idle}
    variable relative 0.10
    variable absolute_ps 4.0
}

# Points of the check: the log midpoints of the grid in both axes, and
# its four corners
proc ::lagchar::enable::point_grids {grid} {
    foreach axis {index_1 index_2} {
        if {[llength [dict get $grid $axis]] < 2} {
            ::lagchar::fail "enable: $axis [list [dict get $grid $axis]] has no interval"
        }
    }
    return [dict create \
        middle [dict create index_1 [::lagchar::offgrid::midpoints [dict get $grid index_1]] \
            index_2 [::lagchar::offgrid::midpoints [dict get $grid index_2]]] \
        corners [dict create index_1 [lmap at {0 end} {lindex [dict get $grid index_1] $at}] \
            index_2 [lmap at {0 end} {lindex [dict get $grid index_2] $at}]]]
}

# One point in ps against the class bound
proc ::lagchar::enable::judge {direct table} {
    variable relative
    variable absolute_ps
    return [::lagchar::offgrid::judge $direct $table $relative $absolute_ps]
}

# Direct runs of every enable arc of the cells, each point set from each start
proc ::lagchar::enable::jobs {template corner sizing cells} {
    variable starts
    set jobs {}
    set plan {}
    foreach cell $cells {
        set arcs [::lagchar::arcs::enumerate $cell [dict get $template cells $cell pins]]
        foreach arc $arcs {
            if {[dict get $arc timing_type] ne "three_state_enable"} {
                continue
            }
            set grid [::lagchar::characterise::arc_grid $template $corner $arc]
            set arc_sizing [::lagchar::characterise::drive_sizing $corner $sizing [list $arc]]
            dict set arc_sizing enable_starts $starts
            dict for {set points} [point_grids $grid] {
                foreach {start job} [::lagchar::characterise::arc_jobs $template $corner $arc $points $arc_sizing \
                        "enable/$cell/[dict get $arc id]/$set"] {
                    lappend jobs $job
                    dict set plan $cell arcs [dict get $arc id] $set $start [dict get $job name]
                }
                dict set plan $cell arcs [dict get $arc id] points $set $points
            }
        }
        if {[dict exists $plan $cell]} {
            dict set plan $cell groups [lmap group [::lagchar::arcs::groups $arcs] {
                expr {[dict get $group timing_type] eq "three_state_enable" ? $group : [continue]}
            }]
        }
    }
    return [list $jobs $plan]
}

# Every point of one written enable group against each start
proc ::lagchar::enable::judge_group {template cell cell_plan results group written} {
    variable starts
    set time_scale [::lagchar::deck::time_scale $template]
    set picoseconds [expr {$time_scale * 1e12}]
    set derate [dict get $template slew_derate_from_library]
    set label [::lagchar::offgrid::group_label $cell $group]
    set points {}
    foreach id [dict get $group arc_ids] {
        set arc_plan [dict get $cell_plan arcs $id]
        dict for {set grid} [dict get $arc_plan points] {
            set rows [llength [dict get $grid index_1]]
            set columns [llength [dict get $grid index_2]]
            foreach start $starts {
                set direct [::lagchar::characterise::arc_tables $results \
                    [list $start [dict get $arc_plan $set $start]] $rows $columns $time_scale $derate]
                dict for {kind values} $direct {
                    if {![dict exists $written tables $kind]} {
                        ::lagchar::fail "enable: $label has no written $kind"
                    }
                    set table [dict get $written tables $kind]
                    set row 0
                    foreach slew [dict get $grid index_1] {
                        set column 0
                        foreach load [dict get $grid index_2] {
                            set interpolated [::lagchar::offgrid::interpolate [dict get $table index_1] \
                                [dict get $table index_2] [dict get $table values] $slew $load]
                            set point [judge [expr {[lindex $values $row $column] * $picoseconds}] \
                                [expr {$interpolated * $picoseconds}]]
                            lappend points [dict merge $point [dict create cell $cell group $label kind $kind \
                                start $start set $set slew $slew load $load]]
                            incr column
                        }
                        incr row
                    }
                }
            }
        }
    }
    return $points
}

# The written enable group of a planned one
proc ::lagchar::enable::written_group {written cell group} {
    set found {}
    foreach candidate $written {
        if {[dict get $candidate output] eq [dict get $group output]
                && [dict get $candidate related_pin] eq [dict get $group related]
                && [dict get $candidate timing_type] eq "three_state_enable"} {
            lappend found $candidate
        }
    }
    if {[llength $found] > 1} {
        ::lagchar::fail "enable: [::lagchar::offgrid::group_label $cell $group] has [llength $found] written timing groups"
    }
    return [lindex $found 0]
}

# The point of one start that uses most of its bound; the first on a tie
proc ::lagchar::enable::worst {points start} {
    set own [lmap point $points {expr {[dict get $point start] eq $start ? $point : [continue]}}]
    if {![llength $own]} {
        ::lagchar::fail "enable: no point judged from the $start start"
    }
    return [::lagchar::offgrid::worst $own]
}

proc ::lagchar::enable::shown_point {point} {
    set percent [dict get $point error_pct]
    return [format "%s %s from the %s start at %.4g ns and %.4g pF: table %.2f ps, ngspice %.2f ps (%+.2f ps, %s, %.2f of the allowed %.2f ps)" \
        [dict get $point group] [dict get $point kind] [dict get $point start] [dict get $point slew] \
        [dict get $point load] [dict get $point table_ps] [dict get $point direct_ps] [dict get $point error_ps] \
        [expr {$percent eq "" ? "no percent" : [format %+.2f%% $percent]}] [dict get $point ratio] \
        [dict get $point allowed_ps]]
}

# Every written enable group of a library judged from both starts, on the
# runs given (the plan and results of jobs) or on its own. Returns
# the judged groups, each with its point counts and worst point per start,
# and the groups that missed as {cell output related timing_type reason}.
proc ::lagchar::enable::check {template corner sizing cells library build {ran ""}} {
    variable starts
    if {$ran eq ""} {
        lassign [jobs $template $corner $sizing $cells] jobs plan
        set results [::lagchar::pool::run $jobs -build $build]
    } else {
        set plan [dict get $ran plan]
        set results [dict get $ran results]
    }
    set groups {}
    set left_out {}
    dict for {cell cell_plan} $plan {
        if {$cell ni $cells} {
            continue
        }
        set written [::lagchar::offgrid::written_groups $library $cell]
        foreach group [dict get $cell_plan groups] {
            set found [written_group $written $cell $group]
            if {$found eq ""} {
                continue
            }
            set points [judge_group $template $cell $cell_plan $results $group $found]
            set label [::lagchar::offgrid::group_label $cell $group]
            set missed [llength [lmap point $points {expr {[dict get $point pass] ? [continue] : 1}}]]
            set facts [dict create cell $cell output [dict get $group output] related [dict get $group related] \
                points [llength $points] misses $missed worst {} spread [largest_spread $points]]
            foreach start $starts {
                dict set facts worst $start [worst $points $start]
                foreach kind [lsort -unique [lmap point $points {dict get $point kind}]] {
                    dict set facts kinds $kind $start \
                        [worst [lmap point $points {expr {[dict get $point kind] eq $kind ? $point : [continue]}}] $start]
                }
            }
            dict set groups $label $facts
            if {$missed} {
                set worst [::lagchar::offgrid::worst $points]
                lappend left_out [list $cell [dict get $group output] [dict get $group related] three_state_enable \
                    "the enable check missed at [shown_point $worst], $missed of [llength $points] values"]
            }
        }
    }
    return [dict create groups $groups left_out $left_out]
}

# Largest difference between the two starts' direct values at one point
# of a table kind, the DC state less the turnaround, per kind
proc ::lagchar::enable::largest_spread {points} {
    set values {}
    foreach point $points {
        dict set values [list [dict get $point kind] [dict get $point set] [dict get $point slew] \
            [dict get $point load]] [dict get $point start] [dict get $point direct_ps]
    }
    set result {}
    dict for {key by_start} $values {
        if {![dict exists $by_start bus] || ![dict exists $by_start idle]} {
            ::lagchar::fail "enable: the point [list $key] was not run from both starts"
        }
        lassign $key kind set slew load
        set bus [dict get $by_start bus]
        set difference [expr {[dict get $by_start idle] - $bus}]
        if {![dict exists $result $kind] || abs($difference) > abs([dict get $result $kind difference_ps])} {
            dict set result $kind [dict create slew $slew load $load bus_ps $bus idle_ps [dict get $by_start idle] \
                difference_ps $difference share [expr {$bus != 0 ? $difference / abs($bus) : ""}]]
        }
    }
    return $result
}

proc ::lagchar::enable::record_path {build name} {
    return [file join $build enable $name.tcl]
}

# The check of one corner's written library, recorded in build/enable
proc ::lagchar::enable::corner {template corner sizing cells library build {ran ""}} {
    variable starts
    variable relative
    variable absolute_ps
    set name [dict get $corner name]
    set check [check $template $corner $sizing $cells $library $build $ran]
    set record [dict create corner $name commit [::lagchar::commit_label] starts $starts \
        table_starts [::lagchar::characterise::enable_starts $sizing] \
        bound [dict create relative $relative absolute_ps $absolute_ps] \
        groups [dict get $check groups] left_out [dict get $check left_out]]
    ::lagchar::write_record [record_path $build $name] "enable check of $name" $record
    return $record
}
