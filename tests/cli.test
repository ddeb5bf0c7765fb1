source [file join [file dirname [file normalize [info script]]] common.tcl]

set cli_script [file join $::project_root bin lagchar]
set cli_folder [makeDirectory cli_[pid]]
testConstraint kit [expr {![catch {::lagchar::kit_file spice} kit_spice] && [file readable $kit_spice]}]

proc cli_config {name cells} {
    return [makeFile [string map [list CELLS $cells] {
set sizing {tstart 20e-12}
set corners {
    made_up {
        process tt vdd 1.8 temp 25 rbb 0
        base tt_025C_1v80
        window_resistance 20e3
        cells {CELLS}
    }
}
}] $name $::cli_folder]
}

# Exit status, stderr lines and what the run left in its build folder. The
# build folder is new for every run, so anything in it means a stage started.
proc cli_run {args} {
    set build [file join $::cli_folder build]
    file delete -force $build
    file mkdir $build
    set errors [file join $::cli_folder stderr.txt]
    set status 0
    set arguments [linsert $args 1 -build $build]
    if {[catch {exec [info nameofexecutable] $::cli_script {*}$arguments 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run: $message"}]
    }
    set lines [split [string trimright [::lagchar::read_text $errors] \n] \n]
    return [list $status $lines [glob -nocomplain -tails -directory $build *]]
}

set cli_known [cli_config known.tcl sky130_fd_sc_hd__nor2_1]
set cli_nokit [cli_config nokit.tcl "sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nokit_1"]
set cli_unclosed [makeFile "set sizing {}\nset corners \{\n    made_up \{cells {}\n" unclosed.tcl $cli_folder]
set cli_odd [makeFile "set sizing {}\nset corners {made_up cells sky130_fd_sc_hd__nor2_1}\n" odd.tcl $cli_folder]
set cli_usage "usage: lagchar extract|characterise|offgrid|enable_start|run ?-corner NAME ...? ?-build DIR? ?-config FILE? ?-ci yes|no?"

# Corners
test cli-corner-1 {an unknown corner stops with one line naming it and the known ones} -body {
    cli_run run -corner nosuch -config $cli_known
} -result [list 1 [list "lagchar: no corner nosuch in $cli_known; known: made_up"] {}]

test cli-corner-2 {the project config is named by its path in the project} -body {
    lassign [cli_run characterise -corner nosuch] status lines built
    list $status [llength $lines] [string match "lagchar: no corner nosuch in config/corners.tcl; known: ?*" \
        [lindex $lines 0]] $built
} -result {1 1 1 {}}

# Cells
test cli-cell-1 {a cell the kit does not have stops with one line naming it} -constraints kit -body {
    lassign [cli_run run -corner made_up -config $cli_nokit] status lines built
    list $status [string map [list [::lagchar::kit_file spice] KIT] $lines] $built
} -result {1 {{lagchar: corner made_up: no cell sky130_fd_sc_hd__nokit_1 in KIT}} {}}

# Config file
test cli-config-1 {a config with an unclosed brace gives one line} -body {
    cli_run run -config $cli_unclosed
} -result [list 1 [list "lagchar: config: $cli_unclosed: missing close-brace"] {}]

test cli-config-2 {a corner table that is not a dict gives one line} -body {
    cli_run run -config $cli_odd
} -result [list 1 [list "lagchar: config: $cli_odd: corners is not a dict"] {}]

test cli-config-3 {a missing config gives one line} -body {
    cli_run run -config [file join $cli_folder none.tcl]
} -result [list 1 [list "lagchar: config: [file join $cli_folder none.tcl] is missing"] {}]

# Options
test cli-usage-1 {a known corner with an unknown option gives the usage line} -body {
    cli_run run -corner made_up -config $cli_known -colour red
} -result [list 2 [list $cli_usage] {}]

test cli-usage-2 {an option without its value gives the usage line} -body {
    cli_run run -config $cli_known -corner
} -result [list 2 [list $cli_usage] {}]

test cli-usage-3 {a -ci value other than yes or no gives the usage line} -body {
    cli_run run -config $cli_known -ci maybe
} -result [list 2 [list $cli_usage] {}]

removeDirectory cli_[pid]
cleanupTests
