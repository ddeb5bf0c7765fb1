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

# Keys of the rows of signoff/pending
proc pending_keys {} {
    set rows {}
    foreach line [split [::lagchar::read_text [file join $::project_root signoff pending]] \n] {
        if {[regexp {^(\S+)} $line -> key] && ![string match #* $key]} {
            lappend rows $key
        }
    }
    return $rows
}

# Built corner of the flow tests: settings, template, plan and the cached
# results of the last characterisation in $LAGCHAR_BUILD
proc flow_corner {name} {
    if {![info exists ::env(LAGCHAR_BUILD)]} {
        error "LAGCHAR_BUILD is not set; run make lib first"
    }
    set build $::env(LAGCHAR_BUILD)
    set config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
    set corner [::lagchar::characterise::corner_settings $config $name $build]
    set template [::lagchar::characterise::template $corner]
    dict set corner ramp_factor [::lagchar::deck::ramp_factor $template]
    set corner [::lagchar::characterise::stress $corner $template $build]
    set sizing [dict get $config sizing]
    lassign [::lagchar::characterise::jobs $template $corner $sizing] jobs plan

    # A cell left out of the corner has no built decks to take from the cache,
    # and a test runs its own decks of it
    set skipped [::lagchar::characterise::cells_left_out $corner]
    set jobs [lmap job $jobs {
        expr {[dict exists $skipped [lindex [split [dict get $job name] /] 0]] ? [continue] : $job}
    }]
    set results [::lagchar::pool::run $jobs -build $build]
    return [dict create build $build corner $corner template $template sizing $sizing \
        jobs $jobs plan $plan results $results]
}
