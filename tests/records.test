source [file join [file dirname [file normalize [info script]]] common.tcl]

# Stage records and report options

set records_folder [makeDirectory records]

test records-1 {a record written reads back field by field} -body {
    set path [file join $records_folder offgrid one.tcl]
    ::lagchar::write_record $path "a test record" [dict create corner tt commit abc points {{a 1} {b 2}}]
    list [string range [::lagchar::read_text $path] 0 29] [::lagchar::read_record $path {corner points}]
} -result {{# a test record, written by la} {corner tt points {{a 1} {b 2}}}}

test records-2 {a missing record or field stops with one line} -body {
    list [error_of {::lagchar::read_record [file join $records_folder none.tcl] corner}] \
        [string match "record * can't read \"cells\"*" \
            [error_of {::lagchar::read_record [file join $records_folder offgrid one.tcl] {corner cells}}]]
} -result [list "record [file join $records_folder none.tcl] is missing" 1]

test records-3 {records of a stage from two folders, and none} -body {
    set other [makeDirectory records_other]
    ::lagchar::write_record [file join $other offgrid two.tcl] "another" [dict create corner ss]
    list [lmap record [::lagchar::stage_records [list $records_folder $other] offgrid corner] {dict get $record corner}] \
        [error_of {::lagchar::stage_records [list $other] enable_start corner}]
} -result [list {tt ss} "no record in [file join [file dirname $records_folder] records_other enable_start]"]

test records-4 {report options: folders in order, an unknown option or a lone name stops} -body {
    list [dict get [::lagchar::report_options {-build /a -build /b -output /c.md} /d.md] builds] \
        [dict get [::lagchar::report_options {} /d.md] output] \
        [error_of {::lagchar::report_options {-seed 1} /d.md}] [error_of {::lagchar::report_options {-build} /d.md}]
} -result {{/a /b} /d.md {unknown option -seed} {options -build are not names and values}}

cleanupTests

test records-short-name-1 {a cell name without the library prefix, and a name without one kept} -body {
    list [::lagchar::short_name sky130_fd_sc_hd__nor2_1] [::lagchar::short_name nokit_cell]
} -result {nor2_1 nokit_cell}
