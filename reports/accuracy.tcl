#!/usr/bin/env tclsh
# Writes reports/accuracy.md from the signoff results that make test leaves in build/

package require json
package require csv
lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] lib]
package require lagchar

namespace eval ::accuracy {
    variable kit_edges {-20 -10 -5 -2 0 2 5 10 20}
    variable spice_edges {0.5 1 2 5}
    variable spice_listed_pct 2
    variable type_order {combinational three_state_enable three_state_disable}
    variable quantity_order {delay slew constraint}
    variable reference_header {cell arc timing_type table index own_ps kit_ps}
    variable disable_cell sky130_fd_sc_hd__ebufn_2
}

# Bins and statistics

# Index of the bin that holds value. A value on an edge goes to the bin above it.
proc ::accuracy::bin_of {value edges} {
    set index 0
    foreach edge $edges {
        if {$value < $edge} {
            return $index
        }
        incr index
    }
    return $index
}

proc ::accuracy::histogram {values edges} {
    set counts [lrepeat [expr {[llength $edges] + 1}] 0]
    foreach value $values {
        set bin [bin_of $value $edges]
        lset counts $bin [expr {[lindex $counts $bin] + 1}]
    }
    return $counts
}

proc ::accuracy::bin_labels {edges {floor ""}} {
    set labels [list [expr {$floor eq "" ? "< [lindex $edges 0]" : "\[$floor, [lindex $edges 0])"}]]
    foreach low [lrange $edges 0 end-1] high [lrange $edges 1 end] {
        lappend labels "\[$low, $high)"
    }
    lappend labels "≥ [lindex $edges end]"
    return $labels
}

proc ::accuracy::median {values} {
    if {![llength $values]} {
        error "median of no values"
    }
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ::accuracy::worst_index {values} {
    if {![llength $values]} {
        error "worst of no values"
    }
    set best 0
    set index 0
    foreach value $values {
        if {abs($value) > abs([lindex $values $best])} {
            set best $index
        }
        incr index
    }
    return $best
}

proc ::accuracy::worst {values} {
    return [lindex $values [worst_index $values]]
}

proc ::accuracy::absolute {values} {
    return [lmap value $values {expr {abs($value)}}]
}

# Errors

# We divide by |kit| with signoff's floor of 0.001 ps. The kit has negative
# delays, and the error should keep the sign of own - kit there too.
proc ::accuracy::kit_error {own kit} {
    return [expr {100.0 * ($own - $kit) / max(abs($kit), 1e-3)}]
}

# Error of a table value against the range that ngspice gave over side
# states: zero inside it, otherwise signed and taken to the nearer end.
# Returns ps and percent of that end.
proc ::accuracy::range_error {table measured} {
    if {![llength $measured]} {
        error "no ngspice value to compare with"
    }
    set low [tcl::mathfunc::min {*}$measured]
    set high [tcl::mathfunc::max {*}$measured]
    if {$table < $low} {
        set bound $low
    } elseif {$table > $high} {
        set bound $high
    } else {
        return {0.0 0.0}
    }
    set difference [expr {$table - $bound}]
    return [list $difference [expr {100.0 * $difference / max(abs($bound), 1e-3)}]]
}

# Classes

proc ::accuracy::table_class {table} {
    if {[regexp {^cell_(rise|fall)$} $table -> edge]} {
        return [list delay $edge]
    }
    if {[regexp {^(rise|fall)_transition$} $table -> edge]} {
        return [list slew $edge]
    }
    if {[regexp {^(rise|fall)_constraint$} $table -> edge]} {
        return [list constraint $edge]
    }
    error "unknown table \"$table\""
}

proc ::accuracy::class_key {type quantity edge} {
    variable type_order
    variable quantity_order
    set rank [lsearch $type_order $type]
    if {$rank < 0} {
        set rank [llength $type_order]
    }
    return [list $rank $type [lsearch $quantity_order $quantity] $quantity [expr {$edge eq "rise" ? 0 : 1}] $edge]
}

proc ::accuracy::class_label {key} {
    lassign $key -> type -> quantity -> edge
    return "$type $quantity $edge"
}

proc ::accuracy::sorted_classes {grouped} {
    return [lsort -dictionary [dict keys $grouped]]
}

proc ::accuracy::absent_classes {grouped} {
    variable type_order
    set present [lmap key [dict keys $grouped] {class_label $key}]
    set absent {}
    foreach type $type_order {
        set missing {}
        foreach quantity {delay slew} {
            foreach edge {rise fall} {
                if {"$type $quantity $edge" ni $present} {
                    lappend missing "$type $quantity $edge"
                }
            }
        }
        if {[llength $missing] == 4} {
            lappend absent $type
        } else {
            lappend absent {*}$missing
        }
    }
    return $absent
}

# Inputs

proc ::accuracy::read_text {path} {
    if {![file isfile $path]} {
        error "$path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::accuracy::read_reference {path} {
    variable reference_header
    set lines [split [string map {\r\n \n} [read_text $path]] \n]
    if {[lindex $lines end] eq ""} {
        set lines [lrange $lines 0 end-1]
    }
    if {[::csv::split [lindex $lines 0]] ne $reference_header} {
        error "$path line 1: the header is not [join $reference_header ,]"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[string trim $line] eq ""} {
            error "$path line $number is empty"
        }
        set fields [::csv::split $line]
        if {[llength $fields] != 7} {
            error "$path line $number: [llength $fields] fields where 7 were expected"
        }
        lassign $fields cell arc type table index own kit
        foreach name {cell arc type index} {
            if {[set $name] eq ""} {
                error "$path line $number: the $name field is empty"
            }
        }
        foreach name {own kit} {
            if {![string is double -strict [set $name]]} {
                error "$path line $number: $name value \"[set $name]\" is not a number"
            }
        }
        if {[catch {table_class $table} class]} {
            error "$path line $number: $class"
        }
        lassign $class quantity edge
        lappend rows [dict create cell $cell arc $arc type $type table $table index $index \
            quantity $quantity edge $edge own $own kit $kit error [kit_error $own $kit]]
    }
    return $rows
}

proc ::accuracy::parse_item_name {name} {
    set parts [split $name /]
    if {[llength $parts] ni {5 6}} {
        error "item name \"$name\" is not CELL/CORNER/delay|slew/ARC/rise|fall\[/POINT\]"
    }
    lassign $parts cell corner quantity arc edge point
    if {$cell eq "" || $corner eq "" || $arc eq "" || $quantity ni {delay slew} || $edge ni {rise fall}
            || ([llength $parts] == 6 && ![regexp {^(between|bend[0-9]+)$} $point])} {
        error "item name \"$name\" is not CELL/CORNER/delay|slew/ARC/rise|fall\[/POINT\]"
    }
    return [dict create cell $cell corner $corner quantity $quantity arc $arc edge $edge point $point]
}

proc ::accuracy::arc_types {rows} {
    set types {}
    foreach row $rows {
        if {[dict get $row quantity] in {delay slew}} {
            set key [list [dict get $row cell] [dict get $row arc]]
            if {![dict exists $types $key] || [dict get $row type] ni [dict get $types $key]} {
                dict lappend types $key [dict get $row type]
            }
        }
    }
    return $types
}

# Signoff adds ~neg or ~pos to an arc that shares its name with another timing
# group. The reference rows carry the bare name, so we drop the suffix to look
# up the timing type.
proc ::accuracy::item_type {types cell arc name} {
    set key [list $cell [regsub {~[a-z]+$} $arc ""]]
    if {![dict exists $types $key]} {
        error "no reference row has the arc [join $key { }], so the timing type of $name is unknown"
    }
    set found [dict get $types $key]
    if {[llength $found] > 1} {
        error "the arc [join $key { }] of $name has the timing types [join $found {, }]"
    }
    return [lindex $found 0]
}

proc ::accuracy::timing_items {report} {
    if {![dict exists $report checks arcs items]} {
        error "report.json has no checks.arcs.items"
    }
    set items {}
    foreach item [dict get $report checks arcs items] {
        if {![dict exists $item table_ps]} {
            continue
        }
        set name [dict get $item name]
        set table [dict get $item table_ps]
        set measured [expr {[dict exists $item ngspice_ps] ? [dict get $item ngspice_ps] : ""}]
        if {![string is double -strict $table]} {
            error "item $name: table_ps \"$table\" is not a number"
        }
        foreach value $measured {
            if {![string is double -strict $value]} {
                error "item $name: ngspice_ps \"$measured\" is not a list of numbers"
            }
        }
        lappend items [dict merge [parse_item_name $name] [dict create name $name \
            status [dict get $item status] table $table measured $measured]]
    }
    return $items
}

proc ::accuracy::item_corners {report} {
    set corners {}
    foreach item [dict get $report checks arcs items] {
        set parts [split [dict get $item name] /]
        if {[llength $parts] >= 2 && [lindex $parts 1] ni $corners} {
            lappend corners [lindex $parts 1]
        }
    }
    return $corners
}

# Markdown

proc ::accuracy::cell_text {text} {
    return [string map {| \\|} $text]
}

proc ::accuracy::table_lines {header rows} {
    set lines [list "| [join [lmap text $header {cell_text $text}] { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines "| [join [lmap text $row {cell_text $text}] { | }] |"
    }
    return $lines
}

proc ::accuracy::ps_range {values} {
    set low [format %.2f [tcl::mathfunc::min {*}$values]]
    set high [format %.2f [tcl::mathfunc::max {*}$values]]
    if {$low eq $high} {
        return $low
    }
    return "$low to $high"
}

proc ::accuracy::count_of {count noun} {
    return "$count $noun[expr {$count == 1 ? "" : "s"}]"
}

proc ::accuracy::join_words {words} {
    if {[llength $words] < 2} {
        return [join $words]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

# Sections

proc ::accuracy::kit_section {corner path rows figures} {
    variable kit_edges
    set lines [list "### Our tables against the kit's" ""]
    set file [file tail $path]
    if {$path eq ""} {
        lappend lines "Signoff wrote no \`reference.$corner.csv\`, so our tables were not compared with the kit's at this corner." ""
        return $lines
    }
    if {![llength $rows]} {
        lappend lines "\`$file\` holds a header and no rows, so no table was compared with the kit's at this corner." ""
        return $lines
    }

    # Per class
    set grouped {}
    foreach row $rows {
        dict lappend grouped [class_key [dict get $row type] [dict get $row quantity] [dict get $row edge]] $row
    }
    lappend lines "We read [count_of [llength $rows] row] from \`$file\`. The error is (own − kit) / |kit|, and the worst entry is the one of largest |error|, shown with its sign." ""

    set statistics {}
    set bins {}
    foreach key [sorted_classes $grouped] {
        set members [dict get $grouped $key]
        set errors [lmap row $members {dict get $row error}]
        set row [lindex $members [worst_index $errors]]
        set where "[dict get $row cell] [dict get $row arc] [dict get $row table] \[[dict get $row index]\]"
        lappend statistics [list [class_label $key] [llength $errors] \
            [format %.2f [median [absolute $errors]]] [format %+.2f [dict get $row error]] \
            [format "%s, %.4g against %.4g ps" $where [dict get $row own] [dict get $row kit]]]
        lappend bins [list [class_label $key] {*}[histogram $errors $kit_edges]]
    }
    lappend lines {*}[table_lines {class entries "median |error| (%)" "worst error (%)" "worst entry"} $statistics] ""
    lappend lines "Entries per bin of error in percent, a value on an edge counted in the bin above it:" ""
    lappend lines {*}[table_lines [list class {*}[bin_labels $kit_edges]] $bins] ""
    if {[llength [set absent [absent_classes $grouped]]]} {
        lappend lines "The file holds no rows of [join_words $absent]." ""
    }

    # Overall median beside signoff's
    set timing {}
    set constraints {}
    foreach row $rows {
        if {[dict get $row quantity] eq "constraint"} {
            lappend constraints [dict get $row error]
        } else {
            lappend timing [dict get $row error]
        }
    }
    set ours [expr {[llength $timing] ? [format %.3f [median [absolute $timing]]] : ""}]
    set ours_constraints [expr {[llength $constraints] ? [format %.3f [median [absolute $constraints]]] : ""}]
    if {$ours ne ""} {
        lappend lines "The median |error| of the delay and slew entries, [llength $timing] in all, is $ours%."
    }
    if {$ours_constraints ne ""} {
        lappend lines "The median |error| of the constraint entries, [llength $constraints] in all, is $ours_constraints%."
    }
    set named [lsort [lsearch -all -inline -glob [dict keys $figures] kit_median_error_${corner}_*_pct]]
    if {![llength $named]} {
        lappend lines "report.json has no \`kit_median_error_${corner}_*_pct\` figure to set beside it."
    }
    set differ 0
    foreach name $named {
        set theirs [format %.3f [dict get $figures $name]]
        lappend lines "Signoff's figure \`$name\` is $theirs%."
        set compared [expr {[string match *_constraints_pct $name] ? $ours_constraints : $ours}]
        if {$compared ne $theirs} {
            set differ 1
        }
    }
    if {$differ} {
        lappend lines "Signoff's figure differs from ours, which takes every row of the file."
    }
    lappend lines ""
    return $lines
}

proc ::accuracy::spice_section {corner items types} {
    variable spice_edges
    variable spice_listed_pct
    set lines [list "### Our tables against signoff's ngspice runs" ""]
    if {![llength $items]} {
        lappend lines "report.json has no \`arcs\` item with a table value at this corner, so our tables were not compared with ngspice here." ""
        return $lines
    }

    # Items by class
    set grouped {}
    set unmeasured {}
    set missing_counts {}
    foreach item $items {
        set type [item_type $types [dict get $item cell] [dict get $item arc] [dict get $item name]]
        set key [class_key $type [dict get $item quantity] [dict get $item edge]]
        if {![llength [dict get $item measured]]} {
            lappend unmeasured $item
            dict incr missing_counts $key
            if {![dict exists $grouped $key]} {
                dict set grouped $key {}
            }
            continue
        }
        lassign [range_error [dict get $item table] [dict get $item measured]] ps pct
        dict lappend grouped $key [dict merge $item [dict create ps $ps pct $pct]]
    }
    lappend lines "We read [count_of [llength $items] item] with a table value from the \`arcs\` check in report.json. The error is zero where the table value lies within the range that ngspice gave over side states, and otherwise the distance to the nearer end, in ps and in percent of that end." ""

    set statistics {}
    set bins {}
    set listed {}
    foreach key [sorted_classes $grouped] {
        set members [dict get $grouped $key]
        set missing [expr {[dict exists $missing_counts $key] ? [dict get $missing_counts $key] : 0}]
        if {![llength $members]} {
            lappend statistics [list [class_label $key] 0 $missing - -]
            lappend bins [list [class_label $key] {*}[lrepeat [expr {[llength $spice_edges] + 1}] 0]]
            continue
        }
        set percents [lmap item $members {dict get $item pct}]
        set picoseconds [lmap item $members {dict get $item ps}]
        lappend statistics [list [class_label $key] [llength $members] $missing \
            [format %+.2f [worst $percents]] [format %+.2f [worst $picoseconds]]]
        lappend bins [list [class_label $key] {*}[histogram [absolute $percents] $spice_edges]]
        foreach item $members {
            if {abs([dict get $item pct]) > $spice_listed_pct} {
                lappend listed [list [expr {abs([dict get $item pct])}] $item]
            }
        }
    }
    lappend lines {*}[table_lines {class items "not measured" "worst error (%)" "worst error (ps)"} $statistics] ""
    lappend lines "Items per bin of |error| in percent, a value on an edge counted in the bin above it:" ""
    lappend lines {*}[table_lines [list class {*}[bin_labels $spice_edges 0]] $bins] ""
    if {[llength [set absent [absent_classes $grouped]]]} {
        lappend lines "There are no items of [join_words $absent]." ""
    }

    # Items past the listing limit
    if {[llength $listed]} {
        set rows {}
        foreach entry [lsort -real -decreasing -index 0 $listed] {
            set item [lindex $entry 1]
            lappend rows [list "`[dict get $item name]`" [dict get $item status] [format %.2f [dict get $item table]] \
                [ps_range [dict get $item measured]] [format %+.2f [dict get $item ps]] [format %+.2f [dict get $item pct]]]
        }
        lappend lines "Items more than $spice_listed_pct% from ngspice:" ""
        lappend lines {*}[table_lines {item status "table (ps)" "ngspice (ps)" "error (ps)" "error (%)"} $rows] ""
    } else {
        lappend lines "No item is more than $spice_listed_pct% from ngspice." ""
    }
    # Items without a measurement
    if {[llength $unmeasured]} {
        lappend lines "ngspice gave no value for these items, so they are not in the figures above:" ""
        foreach item $unmeasured {
            lappend lines "- `[dict get $item name]` ([dict get $item status])"
        }
        lappend lines ""
    }
    return $lines
}

# Disable tables

# Signoff neither simulates three-state disable tables nor compares them with
# the kit's, so we read both Liberty files for them.

# Index of the brace that closes the one at open
proc ::accuracy::brace_end {text open} {
    set depth 0
    set length [string length $text]
    for {set index $open} {$index < $length} {incr index} {
        switch -- [string index $text $index] {
            "\{" { incr depth }
            "\}" {
                incr depth -1
                if {$depth == 0} {
                    return $index
                }
            }
        }
    }
    error "a group opened at character $open is never closed"
}

# Argument and body of every KIND (ARGUMENT) { ... } group in text
proc ::accuracy::groups {text kind} {
    set found {}
    foreach {match argument} [regexp -all -indices -inline "\\m$kind\\s*\\((\[^)\]*)\\)\\s*\\\{" $text] {
        set open [lindex $match 1]
        set close [brace_end $text $open]
        lappend found [string trim [string range $text {*}$argument] " \""] \
            [string range $text [expr {$open + 1}] [expr {$close - 1}]]
    }
    return $found
}

proc ::accuracy::quoted_numbers {text label} {
    set values {}
    foreach {all inside} [regexp -all -inline {"([^"]*)"} $text] {
        set row {}
        foreach field [split $inside ,] {
            set field [string trim $field]
            if {![string is double -strict $field]} {
                error "$label: \"$field\" is not a number"
            }
            lappend row $field
        }
        lappend values $row
    }
    return $values
}

# cell_rise and cell_fall of the one three_state_disable group of a cell, in ps
proc ::accuracy::disable_tables {text cell label} {
    if {![regexp {\mtime_unit\s*:\s*"([^"]*)"} $text -> unit] || $unit ne "1ns"} {
        error "$label: time_unit is not 1ns"
    }
    set cells {}
    foreach {name body} [groups $text cell] {
        if {$name eq $cell} {
            lappend cells $body
        }
    }
    if {[llength $cells] != 1} {
        error "$label: [llength $cells] cell groups of $cell"
    }
    set tables {}
    foreach {argument body} [groups [lindex $cells 0] timing] {
        if {![regexp {\mtiming_type\s*:\s*"three_state_disable"} $body]} {
            continue
        }
        foreach kind {cell_rise cell_fall} {
            foreach {template table} [groups $body $kind] {
                if {[dict exists $tables $kind]} {
                    error "$label: $cell has two three_state_disable $kind tables"
                }
                set entry {}
                foreach axis {index_1 index_2 values} {
                    if {![regexp "\\m$axis\\s*\\((\[^)\]*)\\)" $table -> inside]} {
                        error "$label: $cell three_state_disable $kind has no $axis"
                    }
                    dict set entry $axis [quoted_numbers $inside "$label $cell $kind $axis"]
                }
                set rows [dict get $entry values]
                set slews [lindex [dict get $entry index_1] 0]
                set loads [lindex [dict get $entry index_2] 0]
                if {[llength $rows] != [llength $slews]
                        || [llength [lsort -unique [lmap row $rows {llength $row}]]] != 1
                        || [llength [lindex $rows 0]] != [llength $loads]} {
                    error "$label: $cell three_state_disable $kind values are not [llength $slews] by [llength $loads]"
                }
                dict set tables $kind [dict create index_1 $slews index_2 $loads \
                    values [lmap row $rows {lmap value $row {expr {$value * 1000.0}}}]]
            }
        }
    }
    foreach kind {cell_rise cell_fall} {
        if {![dict exists $tables $kind]} {
            error "$label: $cell has no three_state_disable $kind table"
        }
    }
    return $tables
}

# One row per grid point and table, as read_reference gives them
proc ::accuracy::disable_rows {own kit cell} {
    set rows {}
    foreach kind {cell_rise cell_fall} {
        set ours [dict get $own $kind]
        set theirs [dict get $kit $kind]
        foreach axis {index_1 index_2} {
            if {[llength [dict get $ours $axis]] != [llength [dict get $theirs $axis]]} {
                error "$cell $kind: our $axis has [llength [dict get $ours $axis]] points and the kit's [llength [dict get $theirs $axis]]"
            }
            foreach a [dict get $ours $axis] b [dict get $theirs $axis] {
                if {abs($a - $b) > 1e-6 * max(abs($b), 1e-9)} {
                    error "$cell $kind: our $axis differs from the kit's ($a against $b)"
                }
            }
        }
        lassign [table_class $kind] quantity edge
        set row_index 0
        foreach own_row [dict get $ours values] kit_row [dict get $theirs values] {
            set column 0
            foreach own_value $own_row kit_value $kit_row {
                lappend rows [dict create cell $cell arc TE_B-Z type three_state_disable table $kind \
                    index "$row_index $column" quantity $quantity edge $edge \
                    own $own_value kit $kit_value error [kit_error $own_value $kit_value]]
                incr column
            }
            incr row_index
        }
    }
    return $rows
}

proc ::accuracy::disable_section {corner own_path kit_path cell} {
    variable kit_edges
    set lines [list "### Disable tables against the kit's" ""]
    if {$own_path eq ""} {
        lappend lines "Signoff judged no library of ours at this corner, so its disable tables were not compared." ""
        return $lines
    }
    set own [disable_tables [read_text $own_path] $cell [file tail $own_path]]
    set kit [disable_tables [read_text $kit_path] $cell [file tail $kit_path]]
    set rows [disable_rows $own $kit $cell]

    set statistics {}
    set bins {}
    foreach kind {cell_rise cell_fall} {
        set members [lmap row $rows {expr {[dict get $row table] eq $kind ? $row : [continue]}}]
        set errors [lmap row $members {dict get $row error}]
        set differences [lmap row $members {expr {[dict get $row own] - [dict get $row kit]}}]
        set row [lindex $members [worst_index $errors]]
        set label [class_label [class_key three_state_disable delay [dict get $row edge]]]
        lappend statistics [list $label [llength $errors] \
            [format %.2f [median [absolute $differences]]] [format %.2f [median [absolute $errors]]] \
            [format %+.2f [dict get $row error]] \
            [format "%s \[%s\], %.4g against %.4g ps" $kind [dict get $row index] [dict get $row own] [dict get $row kit]]]
        lappend bins [list $label {*}[histogram $errors $kit_edges]]
    }
    lappend lines "We read the three_state_disable tables of $cell from \`[file tail $own_path]\` and from the kit's \`[file tail $kit_path]\`, on the same grid. The error is (own − kit) / |kit|, and the worst entry is the one of largest |error|, shown with its sign." ""
    lappend lines {*}[table_lines {class entries "median |own − kit| (ps)" "median |error| (%)" "worst error (%)" "worst entry"} $statistics] ""
    lappend lines "Entries per bin of error in percent, a value on an edge counted in the bin above it:" ""
    lappend lines {*}[table_lines [list class {*}[bin_labels $kit_edges]] $bins] ""
    return $lines
}

# Our library of a corner among those signoff judged, under build/lib or
# build/left_out, as a path in the build folder
proc ::accuracy::judged_library {build judged corner} {
    foreach folder {lib left_out} {
        if {"build/$folder/$corner.lib" in $judged} {
            return [file join $build $folder $corner.lib]
        }
    }
    return ""
}

# The kit's Liberty of the corner's base
proc ::accuracy::kit_library {root corner} {
    set config [::lagchar::characterise::load_config [file join $root config corners.tcl]]
    set base $corner
    if {[dict exists $config corners $corner base]} {
        set base [dict get $config corners $corner base]
    }
    return [::lagchar::kit_file liberty $base]
}

# Report

proc ::accuracy::main {arguments} {
    variable disable_cell
    if {[llength $arguments] > 3} {
        error "usage: tclsh reports/accuracy.tcl ?BUILD? ?OUTPUT? ?NOTE?"
    }
    set note [expr {[llength $arguments] > 2 ? [lindex $arguments 2] : ""}]
    set root [file dirname [file dirname [file normalize [info script]]]]
    set build_label [expr {[llength $arguments] ? [lindex $arguments 0] : "build"}]
    set build [file normalize [expr {[llength $arguments] ? [lindex $arguments 0] : [file join $root build]}]]
    set output [file normalize [expr {[llength $arguments] > 1 ? [lindex $arguments 1] : [file join $root reports accuracy.md]}]]
    set folder [file join $build signoff lagchar]

    # Signoff report
    set report_path [file join $folder report.json]
    set report_text [read_text $report_path]
    if {[catch {::json::json2dict $report_text} report]} {
        error "$report_path: [lindex [split $report \n] 0]"
    }
    set figures [expr {[dict exists $report figures] ? [dict get $report figures] : {}}]

    # Reference tables
    set paths [lsort [glob -nocomplain -directory [file join $folder models] reference.*.csv]]
    if {![llength $paths]} {
        error "[file join $folder models] holds no reference.*.csv"
    }
    set references {}
    set all_rows {}
    foreach path $paths {
        regexp {^reference\.(.+)\.csv$} [file tail $path] -> corner
        set rows [read_reference $path]
        dict set references $corner [list $path $rows]
        lappend all_rows {*}$rows
    }
    set types [arc_types $all_rows]

    set items [timing_items $report]
    set corners [lsort -unique [concat [dict keys $references] [item_corners $report]]]

    # Verdict
    set signoff_out [file join $build test signoff.out]
    if {[file exists $signoff_out]} {
        set log [split [string trim [read_text $signoff_out]] \n]
        if {![llength $log]} {
            error "$signoff_out is empty"
        }
        set verdict "The signoff verdict, the last line of \`test/signoff.out\`, is \`[string trim [lindex $log end]]\`."
    } elseif {[dict exists $report verdict]} {
        set verdict "There is no \`test/signoff.out\`, so we take the verdict from report.json: \`[dict get $report verdict]\`."
    } else {
        error "neither $signoff_out nor a verdict in $report_path"
    }

    # Commit and date
    set commit [::lagchar::commit_label]
    set date [clock format [file mtime $report_path] -format "%Y-%m-%d %H:%M UTC" -gmt 1]

    # Corners
    set judged {}
    if {[dict exists $report inputs]} {
        foreach path [lsort [dict keys [dict get $report inputs]]] {
            if {[string match *.lib $path]} {
                lappend judged "\`$path\`"
            }
        }
    }
    if {![llength $judged]} {
        error "report.json names no Liberty file among its inputs"
    }
    set judged_paths [lmap path $judged {string trim $path "`"}]
    set lines {}
    lappend lines "# Accuracy of the timing tables"
    lappend lines ""
    lappend lines "Written by \`reports/accuracy.tcl\` from the signoff run of $date on commit $commit, reading \`signoff/lagchar\` in \`$build_label\`. That run judged [join_words $judged]."
    lappend lines ""
    if {$note ne ""} {
        lappend lines $note ""
    }
    lappend lines $verdict
    lappend lines ""
    lappend lines "We compare our tables with the kit's at every corner that has a \`reference.CORNER.csv\`, and with signoff's own ngspice runs at every corner named in the items of the \`arcs\` check. Corners: [join_words $corners]."
    lappend lines ""
    foreach corner $corners {
        lappend lines "## $corner" ""
        lassign [expr {[dict exists $references $corner] ? [dict get $references $corner] : {"" {}}}] path rows
        lappend lines {*}[kit_section $corner $path $rows $figures]
        lappend lines {*}[disable_section $corner [judged_library $build $judged_paths $corner] \
            [kit_library $root $corner] $disable_cell]
        set here {}
        foreach item $items {
            if {[dict get $item corner] eq $corner} {
                lappend here $item
            }
        }
        lappend lines {*}[spice_section $corner $here $types]
    }

    file mkdir [file dirname $output]
    set channel [open $output w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

if {[info script] eq $::argv0} {
    if {[catch {::accuracy::main $argv} message]} {
        puts stderr "accuracy: [lindex [split $message \n] 0]"
        exit 1
    }
}
