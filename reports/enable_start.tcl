#!/usr/bin/env tclsh
# Writes reports/enable_start.md from the enable check records of a build

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

proc shown {point} {
    return [format "%+.2f%% (%.2f) at %.4g ns, %.4g fF" [dict get $point error_pct] [dict get $point ratio] \
        [dict get $point slew] [expr {1e3 * [dict get $point load]}]]
}

try {
    set options [::lagchar::report_options $argv [file join $root reports enable_start.md]]
    set records [::lagchar::stage_records [dict get $options builds] enable {corner commit starts table_starts bound groups left_out}]
} trap {LAGCHAR} {message} {
    puts stderr "enable start report: $message"
    exit 1
}

set bound [dict get [lindex $records 0] bound]
set lines [list "# Enable tables against both starts" ""]
lappend lines "Written by `reports/enable_start.tcl` from the enable check records of the run of\
    [join [lsort -unique [lmap record $records {dict get $record commit}]] {, }]. Each enable table holds\
    the mean of its starts ([join [lsort -unique [lmap record $records {join [dict get $record table_starts] " and "}]] {; }]).\
    The check runs both starts, the bus turnaround (bus) and the DC state after a long hold (idle), at the log\
    midpoints of every table's grid and at its four corners, and allows\
    [format %g [expr {100 * [dict get $bound relative]}]]% or [format %g [dict get $bound absolute_ps]] ps.\
    Each entry gives the error of the table against that start and the share of the allowed error it uses,\
    and the spread is the DC state less the turnaround where they differ most. Loads are in fF." ""
lappend lines "| corner | table | against bus | against idle | spread |" "|---|---|---|---|---|"
foreach record $records {
    dict for {label facts} [dict get $record groups] {
        dict for {kind worst} [dict get $facts kinds] {
            set spread [dict get $facts spread $kind]
            lappend lines [format "| %s | %s %s | %s | %s | %+.2f ps (%+.1f%%) at %.4g ns, %.4g fF |" \
                [dict get $record corner] [::lagchar::short_name [dict get $facts cell]] $kind \
                [shown [dict get $worst bus]] [shown [dict get $worst idle]] [dict get $spread difference_ps] \
                [expr {100 * [dict get $spread share]}] [dict get $spread slew] [expr {1e3 * [dict get $spread load]}]]
        }
    }
}
set left_out [concat {*}[lmap record $records {
    lmap group [dict get $record left_out] {list [dict get $record corner] {*}$group}
}]]
lappend lines "" [expr {[llength $left_out] ? "Groups left out of the written libraries:" : "No group was left out."}]
foreach group $left_out {
    lassign $group corner cell output related timing_type reason
    lappend lines "" "- $corner [::lagchar::short_name $cell] $output from $related: $reason"
}
::lagchar::write_atomic [dict get $options output] "[join $lines \n]\n"
puts "enable start report: wrote [dict get $options output]"
