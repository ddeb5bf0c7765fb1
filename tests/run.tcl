# make test: unit tests, a clean characterisation, the flow tests and signoff

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set build [file normalize build]
foreach {name value} $argv {
    if {$name eq "-build"} {
        set build [file normalize $value]
    }
}
set env(LAGCHAR_BUILD) $build

# The build folder's lock is taken before the clean stage deletes the folder,
# and every bin/lagchar that the stages start runs under it
lappend auto_path [file join $root lib]
package require lagchar
if {[catch {::lagchar::lock::acquire $build} said]} {
    puts stderr "make test: $said"
    exit 1
}
if {$said ne ""} {
    puts "make test: $said"
}
set results [file join $build test]
set passed 0
set failed {}

proc stage {name script} {
    set started [clock milliseconds]
    puts "== stage $name"
    flush stdout
    uplevel 1 $script
    puts [format "== stage %s: %.1f s" $name [expr {([clock milliseconds] - $started) / 1000.0}]]
    flush stdout
}

proc check {name ok {detail ""}} {
    if {$ok} {
        incr ::passed
        puts "pass $name"
    } else {
        lappend ::failed $name
        puts "FAIL $name $detail"
    }
}

proc run_command {name args} {
    if {[catch {exec {*}$args >@stdout 2>@stderr} message]} {
        check $name 0 [lindex [split $message \n] end]
        return 0
    }
    check $name 1
    return 1
}

proc read_counts {name path} {
    if {![file exists $path]} {
        check $name 0 "no result file"
        return
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        switch -- [lindex $line 0] {
            failed { lappend ::failed [lindex $line 1] }
            counts { incr ::passed [lindex $line 1] }
        }
    }
    close $channel
}

proc read_file {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

# Every Liberty file a run writes: release corners, corners left out and the
# committed sample
proc built_libraries {build} {
    set found {}
    foreach folder {lib left_out liberty} {
        foreach path [lsort [glob -nocomplain -directory [file join $build $folder] *.lib]] {
            lappend found $folder/[file tail $path]
        }
    }
    return $found
}

# A child started with sh -c on a script of steps, each a name and a
# command, that prints a stage line with the time of each step to its log
proc start_beside {steps log stage} {
    set script {}
    foreach {name command} $steps {
        append script "started=\$(date +%s); echo '== stage $name (beside $stage)'; " \
            "[join [lmap word $command {format '%s' $word}]] 2>&1; " \
            "echo \"== stage $name (beside $stage): \$((\$(date +%s) - started)) s\"; "
    }
    return [open |[list sh -c $script > $log 2>@1] w]
}

# The child's output, once it has ended
proc end_beside {channel log name} {
    if {[catch {close $channel} message]} {
        check $name 0 [lindex [split $message \n] end]
    }
    puts [string trimright [read_file $log] \n]
}

stage clean {
    file delete -force $build
    file mkdir $results
}

# The unit tests, and the flow tests that keep a build folder of their own,
# need nothing that the characterisation makes, so they run beside it in a
# child of their own, one file after another
set beside_flow {aged_profile.test run_control.test}
set beside_log [file join $results beside.log]
set beside [start_beside [list \
    unit [list tclsh tests/unit.tcl [file join $results unit.result]] \
    flow_beside [list tclsh tests/unit.tcl [file join $results flow_beside.result] "{[join $beside_flow ,]}" tests/flow]] \
    $beside_log lib_cold]

stage lib_cold {
    set built [run_command make_lib bin/lagchar run -build $build -ci yes]
    foreach name [built_libraries $build] {
        file mkdir [file join $results cold [file dirname $name]]
        file copy -force [file join $build $name] [file join $results cold $name]
    }
    foreach path [glob -nocomplain -directory [file join $build report] *.summary] {
        file copy -force $path [file join $results cold]
    }
}

end_beside $beside $beside_log beside_lib_cold
read_counts unit [file join $results unit.result]
read_counts flow_beside [file join $results flow_beside.result]

# The flow tests that read only the cache, the netlists and the libraries
# of the cold run run beside the warm run, which runs no deck and writes
# the same files again, each one at once. They run in a run folder of their
# own (LAGCHAR_RUN), as the flow tests after the warm run share the build.
set warm_flow {body_effect.test convergence.test instrument.test loaded_path.test pincap.test ring.test
    shift_method.test three_state.test}
set warm_flow_log [file join $results flow_warm.log]
set warm_flow_child [start_beside [list flow_warm [list env LAGCHAR_RUN=flow_warm tclsh tests/unit.tcl \
    [file join $results flow_warm.result] "{[join $warm_flow ,]}" tests/flow]] $warm_flow_log lib_warm]

stage lib_warm {
    run_command make_lib_warm bin/lagchar run -build $build -ci yes
    set misses 0
    foreach path [glob -nocomplain -directory [file join $build report] *.summary] {
        switch -- [file tail $path] {
            extract.summary {}
            prefetch.summary { incr misses [dict get [read_file $path] decks_run] }
            default { incr misses [dict get [read_file $path] cache_misses] }
        }
    }
    check warm_cache_runs_no_ngspice [expr {$misses == 0}] "$misses decks ran"
    set extraction [file join $build report extract.summary]
    set extracted [expr {[file exists $extraction] ? [dict get [read_file $extraction] extracted] : "no record"}]
    check warm_cache_runs_no_magic [expr {$extracted eq "0"}] "extracted: $extracted"
    set names [built_libraries $build]
    set same [expr {[llength $names] > 0}]
    foreach name $names {
        set cold [file join $results cold $name]
        if {![file exists $cold] || [read_file $cold] ne [read_file [file join $build $name]]} {
            set same 0
        }
    }
    check warm_cache_liberty_identical $same
}

# Signoff judges what the cold and warm runs wrote, which no flow test
# writes again, so the three configurations run one after another beside
# the rest of the flow tests, each into its own log
set signoff_logs {lagchar.toml signoff.out constant_speed.toml signoff_constant_speed.out ring.toml signoff_ring.out}
set signoff_steps {}
foreach {config log} $signoff_logs {
    lappend signoff_steps signoff_[file rootname $config] \
        [list sh -c "signoff run signoff/$config > [file join $results $log] 2>&1; cat [file join $results $log]"]
}
set signoff_child [start_beside $signoff_steps [file join $results signoff_beside.log] flow_tests]

stage flow_tests {
    catch {exec tclsh tests/unit.tcl [file join $results flow.result] *.test tests/flow \
        [concat $beside_flow $warm_flow] 2>@stderr | tee [file join $results flow.out] >@stdout}
    read_counts flow [file join $results flow.result]
}
end_beside $warm_flow_child $warm_flow_log flow_beside_lib_warm
read_counts flow_warm [file join $results flow_warm.result]

# Each configuration must pass, or be open on rows of the pending list alone
end_beside $signoff_child [file join $results signoff_beside.log] signoff_beside_flow_tests
foreach {config log} $signoff_logs {
    set log [file join $results $log]
    set verdict ""
    if {[file exists $log]} {
        set lines [split [string trim [read_file $log]] \n]
        set verdict [lindex $lines end]
    }
    check signoff_verdict_[file rootname $config] [regexp {^SIGNOFF (PASS|OPEN)} $verdict] $verdict
}

# Failing cases listed as misses in signoff/pending do not fail the run
set listed {}
foreach line [split [read_file signoff/pending] \n] {
    if {[regexp {^miss:(\S+)} $line -> name]} {
        lappend listed $name
    }
}
set unlisted {}
set misses {}
foreach name $failed {
    if {$name in $listed} {
        lappend misses $name
    } else {
        lappend unlisted $name
    }
}
if {[llength $misses]} {
    puts "listed misses, not counted as failures: [join $misses {, }]"
}
if {[llength $unlisted]} {
    puts "failed: [join $unlisted {, }]"
}
puts "$passed passed, [llength $unlisted] failed"
::lagchar::lock::release
exit [expr {[llength $unlisted] ? 1 : 0}]
