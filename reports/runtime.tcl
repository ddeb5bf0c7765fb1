#!/usr/bin/env tclsh
# Writes reports/runtime.md from cold and warm runs in a scratch build folder

namespace eval ::runtime {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable load_runs 3
    variable workers 2
    variable time_format "lagchar_cpu %U %S %e"
}
lappend auto_path [file join $::runtime::root lib]
package require lagchar

proc ::runtime::stop {message} {
    return -code error -errorcode {RUNTIME} $message
}

proc ::runtime::median {values} {
    set sorted [lsort -real $values]
    set middle [expr {[llength $sorted] / 2}]
    if {[llength $sorted] % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

proc ::runtime::sum {values} {
    set total 0.0
    foreach value $values {
        set total [expr {$total + $value}]
    }
    return $total
}

# One bin/lagchar run, echoed line by line as it goes
proc ::runtime::lagchar_run {config build corner} {
    variable root
    set command [list [file join $root bin lagchar] run -build $build -corner $corner -config $config]
    set started [clock milliseconds]
    set channel [open |[list {*}$command 2>@1] r]
    set output {}
    while {[gets $channel line] >= 0} {
        puts $line
        flush stdout
        lappend output $line
    }
    if {[catch {close $channel}]} {
        set reason [lsearch -inline -regexp [lreverse $output] {^lagchar: }]
        if {$reason eq ""} {
            set reason [lindex [lsearch -all -inline -not -exact $output ""] end]
        }
        stop "bin/lagchar run -corner $corner failed: $reason"
    }
    set wall [expr {([clock milliseconds] - $started) / 1000.0}]

    set extraction ""
    foreach line $output {
        regexp {^extract: [0-9]+ cells in ([0-9.]+) s} $line -> extraction
    }
    if {$extraction eq ""} {
        stop "bin/lagchar run -corner $corner printed no extraction time"
    }

    set path [file join $build report $corner.summary]
    if {![file exists $path]} {
        stop "bin/lagchar run -corner $corner left no summary at $path"
    }
    set summary [::lagchar::read_text $path]
    if {[catch {dict size $summary}]} {
        stop "$path is not a summary dict"
    }
    foreach key {decks cache_hits cache_misses wall_seconds decks_per_cell cpu_seconds deck_wall_seconds} {
        if {![dict exists $summary $key]} {
            stop "$path has no $key"
        }
    }
    # The run's prefetch runs the corner's decks before its stage reads them
    set prefetch [file join $build report prefetch.summary]
    if {![file exists $prefetch] || [catch {dict get [::lagchar::read_text $prefetch] wall_seconds} prefetch_wall]} {
        stop "bin/lagchar run -corner $corner left no prefetch summary with a wall time at $prefetch"
    }
    dict set summary wall_seconds [expr {[dict get $summary wall_seconds] + $prefetch_wall}]
    return [dict create wall $wall extraction $extraction summary $summary]
}

# CPU seconds of ngspice loading the corner's models and one netlist. The deck
# has no instance and no analysis, so ngspice ends with "no simulations run"
# and exit status 1, which is the expected end here.
proc ::runtime::load_seconds {corner build} {
    variable load_runs
    variable time_format
    set cell [lindex [dict get $corner cells] 0]
    set netlist [file join [dict get $corner netlist_dir] $cell.spice]
    if {![file exists $netlist]} {
        stop "model loading: $netlist is missing"
    }
    set deck [join [list \
        "* lagchar model loading [dict get $corner name]" \
        [::lagchar::deck::model_lines [::lagchar::kit_file models] [dict get $corner process]] \
        ".temp [dict get $corner temp]" \
        ".include \"$netlist\"" \
        ".end"] \n]
    set folder [file join $build load [dict get $corner name]]
    file mkdir $folder
    ::lagchar::write_atomic [file join $folder .spiceinit] $::lagchar::pool::spiceinit
    ::lagchar::write_atomic [file join $folder deck.sp] "$deck\n"

    set seconds {}
    set here [pwd]
    cd $folder
    try {
        for {set run 0} {$run < $load_runs} {incr run} {
            set status [catch {exec env OMP_NUM_THREADS=1 /usr/bin/time -f $time_format ngspice -b deck.sp 2>@1} output]
            if {$status && (![string match "*no simulations run*" $output] || [string match "*fatal error*" $output])} {
                stop "model loading: ngspice failed on $folder/deck.sp: [lindex [split [string trim $output] \n] end]"
            }
            if {![regexp {lagchar_cpu ([0-9.]+) ([0-9.]+)} $output -> user system]} {
                stop "model loading: no CPU time from /usr/bin/time in $folder"
            }
            lappend seconds [expr {$user + $system}]
        }
    } finally {
        cd $here
    }
    return [dict create seconds [median $seconds] cell $cell]
}

proc ::runtime::corner_section {name cold warm load} {
    variable workers
    set summary [dict get $cold summary]
    set cells [dict keys [dict get $summary decks_per_cell]]
    if {![llength $cells]} {
        stop "$name: the cold run has no decks"
    }

    set lines [list "## $name" "" "| cell | decks | ngspice CPU s | deck wall s |" "|---|---|---|---|"]
    foreach cell $cells {
        set decks [dict get $summary decks_per_cell $cell]
        set cpu [dict get $summary cpu_seconds $cell]
        set wall [dict get $summary deck_wall_seconds $cell]
        if {$cpu <= 0 || $wall <= 0} {
            stop "$name: no ngspice time recorded for $cell (CPU $cpu s, wall $wall s)"
        }
        lappend lines [format "| %s | %d | %.1f | %.1f |" $cell $decks $cpu $wall]
    }
    set decks [sum [dict values [dict get $summary decks_per_cell]]]
    set cpu [sum [dict values [dict get $summary cpu_seconds]]]
    set wall [sum [dict values [dict get $summary deck_wall_seconds]]]
    lappend lines [format "| total | %d | %.1f | %.1f |" [expr {int($decks)}] $cpu $wall] ""

    set decks_run [dict get $summary cache_misses]
    set corner_wall [dict get $summary wall_seconds]
    if {$corner_wall <= 0} {
        stop "$name: the summary gives no wall time"
    }
    set use [expr {100.0 * $cpu / ($workers * $corner_wall)}]
    set load_share [expr {100.0 * [dict get $load seconds] * $decks_run / $cpu}]
    lappend lines "| run | command wall s | extraction s | characterisation wall s | decks run (cache misses) | cache hits |" \
        "|---|---|---|---|---|---|"
    foreach {label run} [list "cold, empty build folder" $cold "warm rerun" $warm] {
        set run_summary [dict get $run summary]
        lappend lines [format "| %s | %.1f | %.1f | %.1f | %d | %d |" $label [dict get $run wall] \
            [dict get $run extraction] [dict get $run_summary wall_seconds] \
            [dict get $run_summary cache_misses] [dict get $run_summary cache_hits]]
    }
    lappend lines "" "| figure | value |" "|---|---|" \
        [format "| use of the two workers, ngspice CPU over twice the characterisation wall | %.0f%% |" $use] \
        [format "| model loading, CPU s per deck | %.2f |" [dict get $load seconds]] \
        [format "| model loading for %d decks, share of ngspice CPU | %.1f%% |" $decks_run $load_share] ""
    return $lines
}

proc ::runtime::main {arguments} {
    variable root
    variable load_runs
    cd $root
    set options [dict create -config [file join $root config corners.tcl] -corner {} \
        -build [file join $root build bench] -out [file join $root reports runtime.md]]
    foreach {name value} $arguments {
        if {![dict exists $options $name] || $value eq ""} {
            stop "usage: runtime.tcl ?-corner NAME ...? ?-build DIR? ?-config FILE? ?-out FILE?"
        }
        if {$name eq "-corner"} {
            dict lappend options -corner $value
        } else {
            dict set options $name $value
        }
    }
    set config_path [file normalize [dict get $options -config]]
    set config [::lagchar::characterise::load_config $config_path]
    set names [dict get $options -corner]
    if {![llength $names]} {
        set names tt_025C_1v80
    }
    set build [file normalize [dict get $options -build]]
    set output [file normalize [dict get $options -out]]
    set corners {}
    foreach name $names {
        dict set corners $name [::lagchar::characterise::corner_settings $config $name $build]
    }

    # Run facts
    set commit [::lagchar::commit_label]
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set cores [exec nproc]

    # The scratch folder is deleted whole, so we refuse one that holds the work tree.
    if {[string first "$build/" "$root/"] == 0} {
        stop "$build holds the work tree and is not a scratch folder"
    }
    file delete -force $build
    file mkdir $build

    # Cold runs
    set cold {}
    foreach name $names {
        puts "runtime: $name, cold run in $build"
        dict set cold $name [lagchar_run $config_path $build $name]
        if {[dict get $cold $name summary cache_hits] != 0} {
            stop "$name: the cold run found [dict get $cold $name summary cache_hits] decks in the cache"
        }
    }

    # Warm reruns
    set warm {}
    foreach name $names {
        puts "runtime: $name, warm rerun"
        file delete -force [file join $build run]
        dict set warm $name [lagchar_run $config_path $build $name]
        set misses [dict get $warm $name summary cache_misses]
        set decks [llength [glob -nocomplain -directory [file join $build run] */deck.sp]]
        if {$misses != 0 || $decks != 0} {
            stop "$name: the warm rerun ran [expr {max($misses, $decks)}] decks, so a deck of the cold run did not reach the cache"
        }
    }

    # Model loading
    set load {}
    foreach name $names {
        puts "runtime: $name, model loading"
        dict set load $name [load_seconds [dict get $corners $name] $build]
    }

    # Report
    set command "tclsh reports/runtime.tcl"
    foreach name $names {
        append command " -corner $name"
    }
    append command " -build [string map [list $root/ {}] $build]"
    if {$config_path ne [file join $root config corners.tcl]} {
        append command " -config $config_path"
    }
    set lines [list "# Runtime" ""]
    lappend lines "Written by \`reports/runtime.tcl\` from a run of commit $commit on $date, on a machine\
        with $cores cores and two ngspice workers. The run was \`$command\`." ""
    lappend lines "Each corner was characterised with \`bin/lagchar run\`, extraction included, from an empty\
        build folder and cache, and the same command was then run again on the warm cache. The\
        characterisation wall is that of the run's prefetch, which runs the decks, and of the corner's stage\
        together. The times come from one run on one machine, and no limit applies to them." ""
    set loaded [lsort -unique [lmap name $names {dict get $load $name cell}]]
    lappend lines "Model loading is the median CPU time of $load_runs ngspice runs, on the pool's command line,\
        of a deck that holds only the corner's models and the [join $loaded {, }] netlist and solves nothing." ""
    set others {}
    foreach name [dict keys [dict get $config corners]] {
        if {$name ni $names} {
            lappend others "\`$name\`"
        }
    }
    if {[llength $others] == 1} {
        lappend lines "The config also has [lindex $others 0], which was not run." ""
    } elseif {[llength $others] > 1} {
        lappend lines "The config also has [join $others {, }], which were not run." ""
    }
    foreach name $names {
        lappend lines {*}[corner_section $name [dict get $cold $name] [dict get $warm $name] [dict get $load $name]]
    }
    ::lagchar::write_atomic $output "[string trimright [join $lines \n]]\n"
    puts "runtime: wrote $output"
}

if {[info script] eq $::argv0} {
    if {[catch {::runtime::main $argv} message]} {
        puts stderr "runtime: [lindex [split $message \n] 0]"
        exit 1
    }
}
