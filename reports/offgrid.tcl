#!/usr/bin/env tclsh
# Writes reports/offgrid.md from the off-grid records of a build folder

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

proc stop {message} {
    puts stderr "offgrid report: $message"
    exit 1
}

proc read_record {path} {
    set fields {corner commit cells added left_out passes points}
    if {[catch {::lagchar::file_variables $path $fields} values]} {
        stop "$path: $values"
    }
    set record {}
    foreach field $fields value $values {
        dict set record $field $value
    }
    foreach point [dict get $record points] {
        foreach key {cell group kind slew load direct_ps table_ps error_ps error_pct allowed_ps ratio pass} {
            if {![dict exists $point $key]} {
                stop "$path: a point has no $key"
            }
        }
    }
    return $record
}

proc short {cell} {
    return [regsub {^sky130_fd_sc_hd__} $cell ""]
}

proc percent_text {point} {
    set percent [dict get $point error_pct]
    if {$percent eq ""} {
        return "-"
    }
    return [format %+.2f $percent]
}

proc point_text {point} {
    set group [regsub {^\S+ } [dict get $point group] ""]
    return [format "%s, %.4g ns, %.4g pF" $group [dict get $point slew] [dict get $point load]]
}

proc corner_lines {record} {
    set name [dict get $record corner]
    set lines [list "## $name" ""]
    set passes [dict get $record passes]
    set text "The check ran [llength $passes] [expr {[llength $passes] == 1 ? "time" : "times"}]."
    set index 1
    foreach pass $passes {
        append text [format " Pass %d judged %d values and missed %d" $index [dict get $pass points] [dict get $pass misses]]
        if {[llength [dict get $pass added]]} {
            append text ", so [llength [dict get $pass added]] grid [expr {[llength [dict get $pass added]] == 1 ? "point was" : "points were"}] added"
        }
        if {[llength [dict get $pass left_out]]} {
            append text ", and left out [join [lmap cell [dict get $pass left_out] {short $cell}] {, }]"
        }
        append text "."
        incr index
    }
    lappend lines $text ""

    lappend lines "| cell | table | values judged | worst error (ps) | worst error (%) | bound (ps) | at | passes |" \
        "|---|---|---|---|---|---|---|---|"
    foreach cell [dict get $record cells] {
        foreach kind {cell_rise rise_transition cell_fall fall_transition} {
            set points {}
            foreach point [dict get $record points] {
                if {[dict get $point cell] eq $cell && [dict get $point kind] eq $kind} {
                    lappend points $point
                }
            }
            if {![llength $points]} {
                continue
            }
            set worst [::lagchar::offgrid::worst $points]
            lappend lines [format "| %s | %s | %d | %+.2f | %s | %.2f | %s | %s |" [short $cell] $kind \
                [llength $points] [dict get $worst error_ps] [percent_text $worst] [dict get $worst allowed_ps] \
                [point_text $worst] [expr {[dict get $worst pass] ? "yes" : "no"}]]
        }
    }
    lappend lines ""

    if {[dict size [dict get $record added]]} {
        lappend lines "Grid points added by the check:" "" "| cell | output | related pin | axis | added |" "|---|---|---|---|---|"
        dict for {pair axes} [dict get $record added] {
            lassign $pair cell output related
            dict for {axis values} $axes {
                lappend lines [format "| %s | %s | %s | %s | %s |" [short $cell] $output $related \
                    [expr {$axis eq "index_1" ? "slew (ns)" : "load (pF)"}] [join [lmap value $values {format %.5g $value}] ", "]]
            }
        }
        lappend lines ""
    } else {
        lappend lines "No grid point was added." ""
    }
    dict for {cell point} [dict get $record left_out] {
        lappend lines "[short $cell] is left out of $name: its worst point missed by [format %+.2f [dict get $point error_ps]] ps\
            ([percent_text $point]%) at [point_text $point] ([dict get $point kind])." ""
    }
    return $lines
}

set build [file join $root build]
set output [file join $root reports offgrid.md]
foreach {name value} $argv {
    switch -- $name {
        -build  { set build [file normalize $value] }
        -output { set output [file normalize $value] }
        default { stop "unknown option $name" }
    }
}
set paths [lsort [glob -nocomplain -directory [file join $build offgrid] *.tcl]]
if {![llength $paths]} {
    stop "no off-grid record in [file join $build offgrid]"
}
set records [lmap path $paths {read_record $path}]
set commits [lsort -unique [lmap record $records {dict get $record commit}]]

set lines [list "# Aged tables between their grid points" ""]
lappend lines "Written by `reports/offgrid.tcl` on [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC\
    from the off-grid records of `bin/lagchar run` at commit [join $commits {, }]. For every arc of the judged cells\
    the check runs the arc's delay deck directly at the log midpoint of every grid interval in both axes, the last\
    interval included, and compares each delay and slew with the bilinear interpolation that OpenSTA makes from the\
    written table. A point passes within 5% of the direct value or 2 ps, whichever is larger. A when group is compared\
    with its own side state, and a default group with the slowest side state at each point. A miss adds a whole row\
    or column to its pin pair's grid at the midpoint that the most missed points of the pair share, at most two on each\
    axis, and the check runs again." ""
lappend lines "The error is the table's value less the direct one, at the point that used most of its bound." ""
foreach record $records {
    lappend lines {*}[corner_lines $record]
}
::lagchar::write_atomic $output [join $lines \n]
puts "offgrid report: wrote $output"
