#!/usr/bin/env tclsh
# Writes reports/derate.md from the derate records of one or more build folders

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

proc percent {value} {
    return [format %.1f%% [expr {100.0 * $value}]]
}

proc corner_lines {record} {
    set name [dict get $record corner]
    set lines [list "## $name against [dict get $record base]" ""]
    if {[dict get $record left_out_file] ne ""} {
        return [concat $lines [list "No derate file: [dict get $record left_out_file]." ""]]
    }

    # Factors and what they leave uncovered
    lappend lines "| cell | late rise | late fall | early rise | early fall | uncovered late (ps) | uncovered early (ps) | in the file |" \
        "|---|---|---|---|---|---|---|---|"
    dict for {cell factors} [dict get $record factors_all] {
        set row "| [::lagchar::short_name $cell] |"
        foreach bound {late early} {
            foreach edge {rise fall} {
                append row [format " %.4f |" [dict get $factors $edge $bound]]
            }
        }
        foreach bound {late early} {
            append row [format " %.2f rise, %.2f fall |" [dict get $factors uncovered $bound rise value] \
                [dict get $factors uncovered $bound fall value]]
        }
        append row [expr {[dict exists $record left_out $cell] ? " no |" : " yes |"}]
        lappend lines $row
    }
    lappend lines "" "Factors are per input edge. The uncovered figures are the largest amounts by which a point below\
        the 20 ps floor lies outside its delay times the factor, per output edge." ""
    dict for {cell reason} [dict get $record left_out] {
        if {![dict exists $record ratio_worst $cell]} {
            lappend lines "[::lagchar::short_name $cell] is left out of the file: $reason." ""
        }
    }

    # Ratios between grid points
    lappend lines "Ratios between grid points: [dict get $record ratio_misses] of [dict get $record ratio_points] midpoints\
        of [join [lmap cell [dict get $record ratio_cells] {::lagchar::short_name $cell}] {, }] missed 0.01, and\
        [dict get $record ratio_unjudged] midpoints with a grid point below the floor around them were not judged." ""
    dict for {cell point} [dict get $record ratio_worst] {
        lappend lines "- [::lagchar::offgrid::shown_ratio $point][expr {[dict get $point pass] ? "" : ", left out"}]"
    }
    lappend lines ""

    # Path checks
    set summary [::lagchar::derate::path_summary [dict get $record paths]]
    lappend lines "Path checks in [dict get $record path_rounds] [expr {[dict get $record path_rounds] == 1 ? "round" : "rounds"}]:\
        [dict get $summary checked] paths and edges checked, [llength [dict get $summary broken]] broken,\
        [llength [dict get $summary unchecked]] not checked, [llength [dict get $record path_failures]] failures." ""
    lappend lines "| design | late pessimism |" "|---|---|"
    dict for {design range} [dict get $summary designs] {
        lappend lines "| $design | [percent [lindex $range 0]] to [percent [lindex $range 1]] |"
    }
    lappend lines ""
    set findings [concat {*}[dict values [dict get $record sourced_469]] [dict get $record warnings_469]]
    if {[llength $findings]} {
        lappend lines "OpenSTA findings (Warning 469, a factor above 2.0):" ""
        foreach line [lsort -unique $findings] {
            lappend lines "- `$line`"
        }
    } else {
        lappend lines "OpenSTA sourced the file after our base library and after the kit's with no warning."
    }
    lappend lines ""
    return $lines
}

try {
    set options [::lagchar::report_options $argv [file join $root reports derate.md]]
    set records [::lagchar::stage_records [dict get $options builds] derate/record {corner base commit left_out_file
        factors_all left_out ratio_cells ratio_points ratio_misses ratio_unjudged ratio_worst paths path_rounds
        path_failures sourced_469 warnings_469}]
} trap {LAGCHAR} {message} {
    puts stderr "derate report: $message"
    exit 1
}

set lines [list "# Ratio and derate files" ""]
lappend lines "Written by `reports/derate.tcl` from the derate records of `bin/lagchar` at commit\
    [join [lsort -unique [lmap record $records {dict get $record commit}]] {, }]. For each aged and biased corner\
    the stage writes the ratio of every table point to its base corner's (where the base delay is at least 20 ps) and\
    an OpenSTA file of late and early factors per cell and input edge, from the points at or above that floor. The\
    ratios of the judged cells are interpolated at the log midpoints of their grids and compared with direct runs of\
    both corners there, within 0.01. Each design is then timed on the corner's own library and on the base library\
    with the factors: the late derated path must never be shorter and the early one never longer. `bin/lagchar run`\
    judges the ratios of each corner's `ratio_check` list (nor2_1 and clkinv_8) and `bin/lagchar derate` those of\
    every cell the corner writes, and a cell that misses is left out of the file." ""
foreach record $records {
    lappend lines {*}[corner_lines $record]
}
::lagchar::write_atomic [dict get $options output] [join $lines \n]
puts "derate report: wrote [dict get $options output]"
