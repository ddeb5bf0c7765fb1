#!/usr/bin/env tclsh
# Writes signoff/constant_speed.toml from the bisection record of a build:
# tclsh signoff/constant_speed.tcl ?BUILD?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require lagchar

set build [file normalize [expr {[llength $argv] ? [lindex $argv 0] : [file join $root build]}]]
set path [file join $build constant_speed tt_025C_rbb0v60_cs.tcl]
if {[catch {
    set record [::lagchar::read_record $path {corner commit process temp rbb supply}]
    ::lagchar::write_atomic [file join $root signoff constant_speed.toml] \
        [::lagchar::characterise::constant_speed_config $record]
} message]} {
    puts stderr "constant_speed.tcl: $message"
    exit 1
}
