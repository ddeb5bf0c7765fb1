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

# The same on a build folder that is kept as it is
proc cli_run_kept {build args} {
    set errors [file join $::cli_folder stderr.txt]
    set status 0
    set arguments [linsert $args 1 -build $build]
    if {[catch {exec [info nameofexecutable] $::cli_script {*}$arguments 2> $errors} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "not run: $message"}]
    }
    return [list $status [split [string trimright [::lagchar::read_text $errors] \n] \n]]
}

set cli_known [cli_config known.tcl sky130_fd_sc_hd__nor2_1]
set cli_nokit [cli_config nokit.tcl "sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__nokit_1"]
set cli_unclosed [makeFile "set sizing {}\nset corners \{\n    made_up \{cells {}\n" unclosed.tcl $cli_folder]
set cli_odd [makeFile "set sizing {}\nset corners {made_up cells sky130_fd_sc_hd__nor2_1}\n" odd.tcl $cli_folder]
set cli_usage "usage: lagchar extract|characterise|offgrid|derate|study|constant_speed|run ?-corner NAME ...? ?-build DIR? ?-config FILE? ?-ci yes|no?"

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

# Kit and process
proc cli_corner_config {name corner_lines} {
    return [makeFile [string map [list CORNER $corner_lines] {
set sizing {tstart 20e-12}
set corners {
    made_up {
        CORNER
        base tt_025C_1v80
        window_resistance 20e3
        cells {sky130_fd_sc_hd__nor2_1}
    }
}
}] $name $::cli_folder]
}

test cli-kit-1 {a process the kit's models lack stops before the build folder is touched} -constraints kit -body {
    set config [cli_corner_config nokit_process.tcl {process nokit vdd 1.8 temp 25 rbb 0}]
    lassign [cli_run run -config $config] status lines built
    list $status [string map [list [::lagchar::kit_file models] MODELS] $lines] $built
} -result {1 {{lagchar: deck: model library MODELS has no section nokit}} {}}

test cli-kit-2 {a corner whose supply differs from its base's kit library stops with one line} -constraints kit -body {
    set config [cli_corner_config wrong_supply.tcl {process tt vdd 1.6 temp 25 rbb 0}]
    cli_run run -config $config
} -result {1 {{lagchar: corner made_up: kit tt_025C_1v80 voltage 1.8 differs from the corner's 1.6}} {}}

test cli-kit-3 {an empty PDK_ROOT stops with one line} -body {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) ""
    try {
        cli_run run -config $cli_known
    } finally {
        set ::env(PDK_ROOT) $saved
    }
} -result {1 {{lagchar: kit: sky130A is not a folder (set PDK_ROOT)}} {}}

test cli-config-4 {a config that is not Tcl at all gives one line} -body {
    set config [makeFile "\x00\x01 lagchar \"\n\}\}" binary.tcl $cli_folder]
    lassign [cli_run run -config $config] status lines built
    list $status [llength $lines] [string match "lagchar: config: $config: *" [lindex $lines 0]] $built
} -result {1 1 1 {}}

# Tools. PATH holds links to every tool but the one left out.
proc cli_tools_without {missing} {
    set folder [file join $::cli_folder tools_without_$missing]
    file delete -force $folder
    file mkdir $folder
    foreach tool {ngspice magic setpriv sha256sum env sta yosys yosys-abc} {
        if {$tool ne $missing} {
            file link -symbolic [file join $folder $tool] [lindex [auto_execok $tool] 0]
        }
    }
    return $folder
}

proc cli_run_path {path args} {
    set saved $::env(PATH)
    set ::env(PATH) $path
    try {
        return [cli_run {*}$args]
    } finally {
        set ::env(PATH) $saved
    }
}

test cli-tools-1 {a run without ngspice on the PATH stops with one line before the build folder is touched} -constraints kit -body {
    cli_run_path [cli_tools_without ngspice] run -config $cli_known
} -result {1 {{lagchar: tools: ngspice is not on the PATH}} {}}

test cli-tools-2 {a run without Magic on the PATH stops with one line} -constraints kit -body {
    cli_run_path [cli_tools_without magic] run -config $cli_known
} -result {1 {{lagchar: tools: magic is not on the PATH}} {}}

test cli-tools-sta {a run without OpenSTA, which the derate stage needs, stops with one line} -constraints kit -body {
    cli_run_path [cli_tools_without sta] run -config $cli_known
} -result {1 {{lagchar: tools: sta is not on the PATH}} {}}

test cli-tools-3 {characterising needs no Magic, so it gets past the tool check} -constraints kit -body {
    lassign [cli_run_path [cli_tools_without magic] characterise -config $cli_known] status lines
    list $status [llength $lines] [string match "*tools:*" [lindex $lines end]]
} -result {1 1 0}

# Stress profiles, each checked before extraction
proc cli_profile_config {profile} {
    set config [makeFile [string map [list PROFILE [file join $::cases_dir profiles $profile.tcl]] {
set sizing {tstart 20e-12}
set corners {
    made_up_aged {
        process tt vdd 1.8 temp 25 rbb 0
        base tt_025C_1v80
        window_resistance 20e3
        stress PROFILE
        cells {sky130_fd_sc_hd__nor2_1}
    }
}
}] profile_$profile.tcl $::cli_folder]
    lassign [cli_run run -config $config] status lines built
    return [list $status [string map [list [file join $::cases_dir profiles]/ ""] $lines] $built]
}

test cli-profile-1 {a value of A that is not a number} -constraints kit -body {
    cli_profile_config a_not_number
} -result {1 {{lagchar: stress profile a_not_number.tcl: A is not a number (0.0l87)}} {}}

test cli-profile-2 {a negative stress time} -constraints kit -body {
    cli_profile_config negative_time
} -result {1 {{lagchar: stress profile negative_time.tcl: negative stress time (time_years -10)}} {}}

test cli-profile-3 {a missing key} -constraints kit -body {
    cli_profile_config missing_key
} -result {1 {{lagchar: stress profile missing_key.tcl: missing key gamma}} {}}

test cli-profile-4 {an unknown key} -constraints kit -body {
    cli_profile_config unknown_key
} -result {1 {{lagchar: stress profile unknown_key.tcl: unknown key duty}} {}}

test cli-profile-5 {a stress state on a pin that the cell lacks} -constraints kit -body {
    cli_profile_config unknown_pin
} -result {1 {{lagchar: stress profile unknown_pin.tcl: stress state of sky130_fd_sc_hd__nor2_1: unknown pin C (inputs A B)}} {}}

test cli-profile-6 {a missing profile} -constraints kit -body {
    cli_profile_config none
} -result {1 {{lagchar: stress profile: none.tcl is missing}} {}}

# Build-folder lock. A sleeping child stands for a run that holds the lock.
proc cli_holder {} {
    return [open "|sleep 60" r]
}

proc cli_holder_lock {build channel} {
    set pid [pid $channel]
    set started [dict get [::lagchar::lock::process $pid] started]
    ::lagchar::write_atomic [::lagchar::lock::path $build] \
        [dict create pid $pid started $started command sleep since "2026-12-21 08:00:00 UTC"]
    return $pid
}

proc cli_end_holder {channel} {
    catch {exec kill [pid $channel]}
    catch {close $channel}
}

test cli-lock-1 {a second run on a held build folder stops with one line naming the holder} -constraints kit -body {
    set build [file join $cli_folder build]
    set holder [cli_holder]
    try {
        set pid [cli_holder_lock $build $holder]
        set marker [makeFile "" marker [file join $cli_folder build]]
        lassign [cli_run_kept $build run -config $cli_known] status lines
        list $status [string map [list $pid PID $build BUILD] $lines] [file exists $marker] \
            [file exists [::lagchar::lock::path $build]]
    } finally {
        cli_end_holder $holder
        file delete [::lagchar::lock::path $build]
    }
} -result {1 {{lagchar: build folder BUILD is in use by process PID since 2026-12-21 08:00:00 UTC (lock BUILD.lock)}} 1 1}

test cli-lock-2 {a lock whose process has ended is taken over with a line that says so} -constraints kit -body {
    set build [file join $cli_folder build]
    set holder [cli_holder]
    set pid [cli_holder_lock $build $holder]
    cli_end_holder $holder
    lassign [cli_run_kept $build characterise -config $cli_known] status lines
    list $status [string map [list $pid PID $build BUILD] [lindex $lines 0]] \
        [file exists [::lagchar::lock::path $build]]
} -result {1 {lagchar: took over the lock BUILD.lock of process PID since 2026-12-21 08:00:00 UTC, which has ended} 0}

test cli-lock-3 {a lock that names no process is taken over} -constraints kit -body {
    set build [file join $cli_folder build]
    ::lagchar::write_atomic [::lagchar::lock::path $build] "\{garbled"
    lassign [cli_run_kept $build characterise -config $cli_known] status lines
    list $status [string map [list $build BUILD] [lindex $lines 0]]
} -result {1 {lagchar: took over the lock BUILD.lock, which named no process}}

test cli-lock-4 {a run started by the holder runs under its lock and leaves it} -constraints kit -body {
    set build [file join $cli_folder build]
    ::lagchar::lock::acquire $build
    try {
        lassign [cli_run_kept $build characterise -config $cli_known] status lines
        list $status [llength $lines] [string match "*in use*" $lines] [file exists [::lagchar::lock::path $build]]
    } finally {
        ::lagchar::lock::release
    }
} -result {1 1 0 1}

test cli-lock-5 {make test stops at a held lock before its clean stage deletes the folder} -body {
    set build [file join $cli_folder build_make_test]
    file mkdir $build
    set marker [makeFile "" marker $build]
    set holder [cli_holder]
    try {
        set pid [cli_holder_lock $build $holder]
        set status 0
        if {[catch {exec [info nameofexecutable] [file join $::project_root tests run.tcl] -build $build} message options]} {
            set status [lindex [dict get $options -errorcode] 2]
        }
        list $status [string map [list $pid PID $build BUILD] [lindex [split [string trim $message] \n] 0]] \
            [file exists $marker]
    } finally {
        cli_end_holder $holder
        file delete [::lagchar::lock::path $build]
    }
} -result {1 {make test: build folder BUILD is in use by process PID since 2026-12-21 08:00:00 UTC (lock BUILD.lock)} 1}

# Processes that take one lock at the same moment: each holds it for a while
# and says whether it got it. The lock file must never be read half written,
# which once let two runs take it as a lock that named no process.
test cli-lock-6 {of six processes taking one lock at once, exactly one gets it} -body {
    set build [file join $cli_folder build_race]
    set script [makeFile [string map [list ROOT [file join $::project_root lib]] {
lappend auto_path ROOT
package require lagchar
set start [lindex $argv 1]
while {[clock milliseconds] < $start} {}
if {[catch {::lagchar::lock::acquire [lindex $argv 0]} said]} {
    puts refused
} else {
    puts "taken $said"
    after 1500
    ::lagchar::lock::release
}
}] race.tcl $cli_folder]
    set start [expr {[clock milliseconds] + 1000}]
    set channels {}
    for {set index 0} {$index < 6} {incr index} {
        lappend channels [open |[list [info nameofexecutable] $script $build $start] r]
    }
    set answers [lsort [lmap channel $channels {string trim [read $channel][close $channel]}]]
    list $answers [glob -nocomplain -tails -directory $cli_folder build_race.lock*]
} -result {{refused refused refused refused refused taken} {}}

# Errors past the input checks: one line naming the operation and the file,
# the trace in a log file of the build folder
test cli-error-1 {a file in the way of the netlist folder gives one line naming it, and a logged trace} -constraints kit -body {
    set build [file join $cli_folder build]
    file delete -force $build
    file mkdir $build
    ::lagchar::write_atomic [file join $build netlists] "not a folder\n"
    lassign [cli_run_kept $build extract -config $cli_known] status lines
    set logs [glob -nocomplain -directory [file join $build log] lagchar-*.log]
    list $status [llength $lines] \
        [string match "lagchar: extract: *$build/netlists*; trace in $build/log/lagchar-*.log" [lindex $lines 0]] \
        [llength $logs] [expr {[llength $logs] && [string match "*while executing*" [::lagchar::read_text [lindex $logs 0]]]}]
} -result {1 1 1 1 1}

removeDirectory cli_[pid]
cleanupTests
