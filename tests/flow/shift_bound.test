source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The stress stage at a corner of nor2_1 whose profile is the example with
# Ea = 0. The run takes the extracted netlist of $LAGCHAR_BUILD into a build
# folder of its own, so its cache holds only what this run simulated.
if {![info exists ::env(LAGCHAR_BUILD)]} {
    error "LAGCHAR_BUILD is not set; run make lib first"
}
set bound_cell sky130_fd_sc_hd__nor2_1
set bound_corner tt_025C_1v80_ea_zero
set bound_profile tests/cases/stress_ea_zero_profile.tcl
set bound_scratch [file join /tmp lagchar_shift_bound[pid]]
set bound_build [file join $bound_scratch build]
file delete -force $bound_scratch
file mkdir [file join $bound_build netlists]
file copy [file join $::env(LAGCHAR_BUILD) netlists $bound_cell.spice] [file join $bound_build netlists]

# The project's tt corner and sizing, so that the decks would follow the
# stress stage if it let the corner through
set bound_project [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
set bound_settings [dict remove [dict get $bound_project corners tt_025C_1v80] refine sample]
dict set bound_settings cells [list $bound_cell]
dict set bound_settings stress $bound_profile
set bound_config [file join $bound_scratch corners.tcl]
set channel [open $bound_config w]
puts $channel [list set sizing [dict get $bound_project sizing]]
puts $channel [list set corners [dict create $bound_corner $bound_settings]]
close $channel

set bound_errors [file join $bound_scratch stderr.txt]
set bound_status 0
if {[catch {exec [info nameofexecutable] [file join $::project_root bin lagchar] characterise \
        -config $bound_config -corner $bound_corner -build $bound_build 2> $bound_errors} message options]} {
    set code [dict get $options -errorcode]
    set bound_status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run: $message"}]
}
set bound_pool {}
set bound_lines {}
foreach line [split [string trimright [::lagchar::read_text $bound_errors] \n] \n] {
    if {[string match "pool: *" $line]} {
        lappend bound_pool $line
    } else {
        lappend bound_lines $line
    }
}

# The command line puts the stage and corner before the message and the
# trace file after it
test shift_bound-stop {the run stops with one line naming the profile, cell, pfet, shift and bound} -body {
    set pattern "^lagchar: (.*: )?stress profile [string map {. \\.} $bound_profile]: $bound_cell (X\[0-9\]+)\
        shifted by (\[0-9.\]+) mV, past the 200 mV that the shift-method study compared(;.*)?\$"
    set line [lindex $bound_lines 0]
    set device ""
    set millivolts ""
    regexp $pattern $line -> - device millivolts
    set parsed [::lagchar::netlist::parse_subckt \
        [::lagchar::read_text [file join $bound_build netlists $bound_cell.spice]] $bound_cell]
    set model ""
    foreach candidate [dict get $parsed devices] {
        if {[dict get $candidate name] eq $device} {
            set model [dict get $candidate model]
        }
    }
    list $bound_status [llength $bound_lines] [expr {$device ne ""}] [string match *pfet* $model] $millivolts
} -result {1 1 1 1 2845.6}

test shift_bound-decks {only the stress operating point ran, and nothing was written} -body {
    set names [lsort -unique [lmap line $bound_pool {regsub {^pool: .* total [0-9]+ +(\S+) .*$} $line {\1}}]]
    set entries [glob -nocomplain -directory [file join $bound_build cache] */*.tcl]
    set fields {}
    foreach entry $entries {
        foreach key [dict keys [dict get [::lagchar::read_text $entry] values]] {
            lappend fields [regsub {^[0-9]+,x[0-9]+,} $key {}]
        }
    }
    list $names [llength $entries] [lsort -unique $fields] \
        [file exists [file join $bound_build lib $bound_corner.lib]] \
        [file exists [file join $bound_build stress $bound_corner $bound_cell.tcl]]
} -result [list sky130_fd_sc_hd__nor2_1/stress 1 {vbs vds vgs vth} 0 0]

file delete -force $bound_scratch
cleanupTests
