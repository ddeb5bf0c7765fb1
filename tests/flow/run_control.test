source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# How a run stops and what it leaves: nor2_1 at tt_025C_1v80, with the
# project's sizing and grid, in a build folder of its own
if {![info exists ::env(LAGCHAR_BUILD)]} {
    error "LAGCHAR_BUILD is not set; run make lib first"
}
set control_root [file join $::env(LAGCHAR_BUILD) run_control]
set control_build [file join $control_root build]
set control_script [file join $::project_root bin lagchar]
file delete -force $control_root
file mkdir $control_root

# A config of the project's corners for the given cells, tt_025C_1v80 alone
# by default. The aged corner runs without its off-grid check and its derate
# stage, whose path checks need more cells than these runs build.
proc control_config {name cells {names tt_025C_1v80}} {
    set config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
    set corners {}
    foreach corner_name $names {
        set corner [dict get $config corners $corner_name]
        dict set corner cells $cells
        dict unset corner sample
        dict unset corner offgrid
        dict unset corner ratio_check
        dict unset corner derate_left_out
        dict set corners $corner_name $corner
    }
    set path [file join $::control_root $name]
    ::lagchar::write_atomic $path "set sizing [list [dict get $config sizing]]\nset corners [list $corners]\n"
    return $path
}
set control_config [control_config nor2_1.tcl sky130_fd_sc_hd__nor2_1]

# Two runs overlap for sure only when each holds the folder for a while, so
# the tests of two runs build the aged corner too, from an empty result cache
set control_long [control_config nor2_1_aged.tcl sky130_fd_sc_hd__nor2_1 {tt_025C_1v80 tt_025C_1v80_nbti10y}]
set control_library [file join $control_build lib tt_025C_1v80.lib]
set control_count 0

# A run in the background, as a channel whose close gives its end
proc control_start {args} {
    set errors [file join $::control_root stderr[incr ::control_count].txt]
    set channel [open |[list [info nameofexecutable] $::control_script run -config $::control_config \
        -build $::control_build {*}$args 2> $errors] r]
    return [list $channel $errors]
}

# Exit status (a signal's name for a killed run), stderr lines other than
# the pool's progress, and stdout
proc control_end {run} {
    lassign $run channel errors
    set status 0
    set output ""
    catch {set output [read $channel]}
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS { set status [lindex $code 2] }
            CHILDKILLED { set status [lindex $code 2] }
            default     { set status "not run: $message" }
        }
    }
    set lines {}
    foreach line [split [string trimright [::lagchar::read_text $errors] \n] \n] {
        if {![string match "pool: *" $line]} {
            lappend lines $line
        }
    }
    return [list $status $lines $output]
}

proc control_run {args} {
    return [control_end [control_start {*}$args]]
}

proc control_summary {} {
    return [::lagchar::read_text [file join $::control_build report tt_025C_1v80.summary]]
}

proc control_entries {} {
    return [llength [glob -nocomplain -directory [file join $::control_build cache] ??/*.tcl]]
}

# ngspice processes whose working folder lies in the build folder
proc control_simulators {} {
    set found {}
    foreach folder [glob -nocomplain -directory /proc {[0-9]*}] {
        if {[catch {file readlink [file join $folder cwd]} cwd] || ![string match "$::control_build/*" $cwd]} {
            continue
        }
        if {![catch {::lagchar::read_text [file join $folder comm]} name] && [string trim $name] eq "ngspice"} {
            lappend found [file tail $folder]
        }
    }
    return $found
}

# Waits a counted number of short steps for a condition
proc control_wait {condition steps} {
    for {set step 0} {$step < $steps} {incr step} {
        if {[uplevel 1 [list expr $condition]]} {
            return 1
        }
        after 50
    }
    return 0
}

# Cold and warm runs

test run-control-cold {a cold run writes the library and exits 0} -body {
    lassign [control_run] status lines
    list $status $lines [file exists $control_library]
} -result {0 {} 1}
set control_cold [::lagchar::read_text $control_library]

test run-control-warm {a warm rerun starts no ngspice and no Magic and writes the same library} -body {
    lassign [control_run] status lines output
    list $status $lines [dict get [control_summary] cache_misses] \
        [regexp {extract: 1 cells in [0-9.]+ s, 1 from the cache} $output] \
        [expr {[::lagchar::read_text $control_library] eq $control_cold}]
} -result {0 {} 0 1 1}

# Inputs

test run-control-no-ngspice {without ngspice on the PATH a warm build keeps its library and cache} -body {
    set folder [file join $control_root tools]
    file mkdir $folder
    foreach tool {magic setpriv sha256sum env} {
        file link -symbolic [file join $folder $tool] [lindex [auto_execok $tool] 0]
    }
    set before [file mtime $control_library]
    set entries [control_entries]
    set saved $::env(PATH)
    set ::env(PATH) $folder
    try {
        lassign [control_run] status lines
    } finally {
        set ::env(PATH) $saved
    }
    list $status $lines [expr {[file mtime $control_library] == $before}] \
        [expr {[::lagchar::read_text $control_library] eq $control_cold}] [expr {[control_entries] == $entries}]
} -result {1 {{lagchar: tools: ngspice is not on the PATH}} 1 1 1}

# Stopped runs. The run is stopped once a deck has been cached and another
# is still simulating.
proc control_stop {signal} {
    file delete -force {*}[glob -nocomplain -directory [file join $::control_build cache] ??]
    set run [control_start]
    set halfway [control_wait {[control_entries] >= 1 && [llength [control_simulators]] >= 1} 2000]
    set cached [control_entries]
    exec kill -$signal [pid [lindex $run 0]]
    lassign [control_end $run] status
    set gone [control_wait {![llength [control_simulators]]} 100]
    set entries [control_entries]

    lassign [control_run] again lines
    set summary [control_summary]
    return [list $halfway $status $gone [expr {$entries >= $cached}] $again \
        [string map [list $::control_build BUILD] $lines] \
        [expr {[dict get $summary cache_hits] == $entries && $entries < [dict get $summary decks]}] \
        [expr {[::lagchar::read_text $::control_library] eq $::control_cold}]]
}

test run-control-term {TERM halfway leaves no ngspice, and the rerun resumes from the complete entries} -body {
    lassign [control_stop TERM] halfway status gone kept again lines resumed same
    list $halfway $status $gone $kept $again [regexp {^\{?lagchar: took over the lock BUILD.lock of process [0-9]+ since [^,]+, which has ended\}?$} $lines] $resumed $same
} -result {1 SIGTERM 1 1 0 1 1 1}

test run-control-kill {KILL halfway leaves no ngspice, and the rerun resumes from the complete entries} -body {
    lassign [control_stop KILL] halfway status gone kept again lines resumed same
    list $halfway $status $gone $kept $again [regexp {^\{?lagchar: took over the lock BUILD.lock of process [0-9]+ since [^,]+, which has ended\}?$} $lines] $resumed $same
} -result {1 SIGKILL 1 1 0 1 1 1}

# Two runs on one folder

test run-control-second {a run started while a cold one works stops with one line, and the first ends well} -body {
    file delete -force {*}[glob -nocomplain -directory [file join $control_build cache] ??]
    set first [control_start -config $control_long]
    set first_pid [pid [lindex $first 0]]
    set working [control_wait {[llength [control_simulators]] >= 1} 2000]
    lassign [control_run -config $control_long] second_status second_lines
    lassign [control_end $first] first_status first_lines
    list $working $first_status $first_lines $second_status \
        [regexp "^lagchar: build folder $control_build is in use by process $first_pid since \[^(\]+\\(lock $control_build.lock\\)\$" \
            [join $second_lines]] [llength $second_lines] \
        [expr {[::lagchar::read_text $control_library] eq $control_cold}]
} -result {1 0 {} 1 1 1 1}

test run-control-same-moment {of two runs started at the same moment one runs and the other stops} -body {
    file delete -force {*}[glob -nocomplain -directory [file join $control_build cache] ??]
    set one [control_start -config $control_long]
    set two [control_start -config $control_long]
    set ends [list [control_end $one] [control_end $two]]
    set statuses [lsort [lmap end $ends {lindex $end 0}]]
    set refused [lsearch -inline -index 0 $ends 1]
    list $statuses [llength [lindex $refused 1]] [string match "lagchar: build folder * is in use by process *" \
        [lindex $refused 1 0]] [expr {[::lagchar::read_text $control_library] eq $control_cold}]
} -result {{0 1} 1 1 1}

# A failed deck: the other cell is written, the run exits 1, and each
# failure is printed once
test run-control-failed-deck {a deck on a missing model fails the run after the passing cell is written} -body {
    set config [control_config two_cells.tcl {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__clkinv_8}]
    set netlist [file join $control_build netlists sky130_fd_sc_hd__clkinv_8.spice]
    set errors [file join $control_root stderr_failed.txt]
    catch {exec [info nameofexecutable] $control_script extract -config $config -build $control_build 2> $errors}
    ::lagchar::write_atomic $netlist [string map {sky130_fd_pr__pfet_01v8_hvt sky130_fd_pr__pfet_nokit} \
        [::lagchar::read_text $netlist]]
    set status 0
    if {[catch {exec [info nameofexecutable] $control_script characterise -config $config -build $control_build \
            2> $errors} output options]} {
        set status [lindex [dict get $options -errorcode] 2]
    }
    set lines [split [string trim [::lagchar::read_text $errors]] \n]
    set failures [lsearch -all -inline -glob $lines "pool: *sky130_fd_sc_hd__clkinv_8/* failed: *"]
    set names [lsort -unique [lmap line $failures {lindex [regexp -inline {(sky130_fd_sc_hd__clkinv_8/\S+) failed} $line] 1}]]
    set written [::lagchar::offgrid::written_groups $control_library sky130_fd_sc_hd__nor2_1]
    list $status [llength $failures] [llength $names] [lindex $lines end] \
        [regexp {left out sky130_fd_sc_hd__clkinv_8: failed sky130_fd_sc_hd__clkinv_8/} $output] \
        [llength $written] [catch {::lagchar::template::cell_body $control_library sky130_fd_sc_hd__clkinv_8}]
} -result {1 2 2 {lagchar: 2 decks failed; the libraries hold the cells whose decks all passed} 1 2 1}

# A read-only build folder, and a cache that turns read-only while decks run

proc control_read_only {folder script} {
    exec mount --bind $folder $folder
    try {
        exec mount -o remount,bind,ro $folder
        uplevel 1 $script
    } finally {
        exec umount $folder
    }
}

test run-control-read-only {a read-only build folder gives one line naming the file, the trace beside it} -body {
    file delete -force [file join $control_build log]
    control_read_only $control_build {
        lassign [control_run] status lines
    }
    set logs [glob -nocomplain -directory $control_root lagchar-*.log]
    list $status [llength $lines] [regexp "^lagchar: extract: cannot write $control_build/\[^:\]+: read-only file system; trace in $control_root/lagchar-\[0-9-\]+.log\$" [lindex $lines 0]] \
        [llength $logs]
} -result {1 1 1 1}

test run-control-cache-read-only {a file-system error while characterising gives one line and a logged trace} -body {
    set cache [file join $control_build cache]
    file delete -force {*}[glob -nocomplain -directory $cache ??]
    control_read_only $cache {
        lassign [control_run] status lines
    }
    set logs [glob -nocomplain -directory [file join $control_build log] lagchar-*.log]
    list $status [llength $lines] [regexp "^lagchar: characterise tt_025C_1v80: cannot write $cache/\[^:\]+: read-only file system; trace in $control_build/log/lagchar-\[0-9-\]+.log\$" [lindex $lines 0]] \
        [llength $logs] [llength [control_simulators]]
} -result {1 1 1 1 0}

file delete -force $control_root
cleanupTests
