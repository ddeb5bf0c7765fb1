# shared set-up for the tcltest files
package require tcltest 2.5
namespace import -force ::tcltest::*

set ::tests_dir [file dirname [file normalize [info script]]]
set ::cases_dir [file join $::tests_dir cases]
set ::fixtures_dir [file join $::tests_dir fixtures]
set ::project_root [file dirname $::tests_dir]
lappend ::auto_path [file join $::project_root lib]
package require lagchar

# Error message of a script, or "no error"
proc error_of {script} {
    if {[catch {uplevel 1 $script} message]} {
        return $message
    }
    return "no error"
}
