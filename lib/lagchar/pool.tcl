# ngspice job pool with a result cache

namespace eval ::lagchar::pool {
    variable spiceinit "set num_threads=1\n"
    variable state
}

# Runs every job and returns a dict name -> {status ok|failed values {...}
# reason "..." cached 0|1 cpu_seconds N wall_seconds N}. A job is a dict
# with name, deck (the text) and parse, a command prefix that takes the
# ngspice output and returns a dict of values or fails with the reason. Only
# parsed results enter the cache.
proc ::lagchar::pool::run {jobs args} {
    variable state
    variable spiceinit
    set options [dict merge {-workers 2 -build build -stress {}} $args]
    set build [dict get $options -build]
    set cache_dir [file join $build cache]

    array unset state
    set state(results) {}
    set state(queue) {}
    set state(running) 0
    set state(counts) {done 0 cached 0 failed 0}
    set state(total) [llength $jobs]

    foreach job $jobs {
        set name [dict get $job name]
        if {[catch {::lagchar::cache::key [dict get $job deck] $spiceinit [dict get $options -stress] "" $build} key]} {
            dict set state(results) $name [dict create status failed cached 0 values {} reason $key cpu_seconds 0 wall_seconds 0]
            dict incr state(counts) failed
            progress $name "failed: $key"
            continue
        }
        dict set job key $key
        set entry [::lagchar::cache::fetch $cache_dir $key]
        if {$entry ne ""} {
            dict set state(results) $name [dict create status ok cached 1 \
                values [dict get $entry values] reason "" cpu_seconds 0 wall_seconds 0]
            dict incr state(counts) cached
            progress $name cached
            continue
        }
        lappend state(queue) $job
    }

    for {set worker 0} {$worker < [dict get $options -workers]} {incr worker} {
        set folder [file normalize [file join $build run worker$worker]]
        ::lagchar::make_folder $folder
        ::lagchar::write_atomic [file join $folder .spiceinit] $spiceinit
        set state(idle,$worker) $folder
    }
    set state(cache_dir) $cache_dir
    set state(error) ""
    guarded start_next
    while {$state(running) > 0} {
        vwait ::lagchar::pool::state(running)
    }
    if {$state(error) ne ""} {
        return -options [lindex $state(error) 1] [lindex $state(error) 0]
    }
    return $state(results)
}

# An error inside a file event would go to bgerror and leave the pool waiting
# for ever, so it stops the pool instead: no new deck starts, the running
# ones finish, and run raises the first error.
proc ::lagchar::pool::guarded {args} {
    variable state
    if {[catch {uplevel 1 $args} message options] && $state(error) eq ""} {
        set state(error) [list $message $options]
        set state(queue) {}
    }
}

proc ::lagchar::pool::start_next {} {
    variable state
    foreach slot [array names state idle,*] {
        if {![llength $state(queue)]} {
            return
        }
        set folder $state($slot)
        unset state($slot)
        set state(queue) [lassign $state(queue) job]
        launch $job [lindex [split $slot ,] 1] $folder
    }
}

proc ::lagchar::pool::launch {job worker folder} {
    variable state
    set deck [file join $folder deck.sp]
    ::lagchar::write_atomic $deck [dict get $job deck]

    # setpriv ends time and ngspice with the run, even a killed one, so
    # that no simulator outlives it
    set command [list setpriv --pdeathsig KILL env OMP_NUM_THREADS=1 \
        /usr/bin/time -f "lagchar_cpu %U %S %e" setpriv --pdeathsig KILL ngspice -b deck.sp]

    # The child inherits the working folder at fork time, so we step into the
    # worker's folder only for the open.
    set here [pwd]
    cd $folder
    try {
        # stderr goes to a file of its own, because ngspice writes model warnings
        # there while a print is half written to stdout, which would split a line
        set channel [open |[list {*}$command 2> [file join $folder stderr.txt]] r]
    } finally {
        cd $here
    }

    fconfigure $channel -blocking 0 -translation auto
    set state(output,$channel) ""
    set state(job,$channel) $job
    set state(worker,$channel) [list $worker $folder]
    incr state(running)
    fileevent $channel readable [list ::lagchar::pool::guarded ::lagchar::pool::readable $channel]
}

proc ::lagchar::pool::readable {channel} {
    variable state
    append state(output,$channel) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set exit_status 0
    if {[catch {close $channel} message options]} {
        set exit_status 1
    }
    incr state(running) -1
    set output $state(output,$channel)
    set job $state(job,$channel)
    lassign $state(worker,$channel) worker folder
    unset state(output,$channel) state(job,$channel) state(worker,$channel)
    set errors ""
    set stderr_path [file join $folder stderr.txt]
    if {[file exists $stderr_path]} {
        set errors [::lagchar::read_text $stderr_path]
        file delete $stderr_path
    }

    finish $job $output $exit_status $errors
    set state(idle,$worker) $folder
    start_next
}

# The deck's parse reads stdout alone. Errors, warnings and the CPU time
# line are looked for in both streams.
proc ::lagchar::pool::finish {job output exit_status {errors ""}} {
    variable state
    set name [dict get $job name]
    set cpu 0
    set wall 0
    set both "$output\n$errors"
    if {[regexp {lagchar_cpu ([0-9.]+) ([0-9.]+)(?: ([0-9.]+))?} $both -> user system elapsed]} {
        set cpu [expr {$user + $system}]
        if {$elapsed ne ""} {
            set wall $elapsed
        }
    }
    set result [dict create status failed cached 0 values {} reason "" cpu_seconds $cpu wall_seconds $wall]
    # ngspice skips a line it cannot read and carries on, so such a run
    # simulated another circuit than the deck describes.
    if {$exit_status} {
        dict set result reason "ngspice exited with an error: [error_line $both]"
    } elseif {[regexp -line {^\s*Warning: (.*ignored.*)$} $both -> ignored]} {
        dict set result reason "ngspice ignored a line: [string trim $ignored]"
    } elseif {[catch {{*}[dict get $job parse] $output} values]} {
        dict set result reason $values
    } elseif {![dict size $values]} {
        dict set result reason "no values in the ngspice output"
    } else {
        dict set result status ok
        dict set result values $values
        ::lagchar::cache::store $state(cache_dir) [dict get $job key] $values [log_tail $both]
    }
    if {[dict get $result status] eq "ok"} {
        dict incr state(counts) done
        progress $name done
    } else {
        dict incr state(counts) failed
        progress $name "failed: [dict get $result reason]"
    }
    dict set state(results) $name $result
}

# The first error with a line of context before and two after, leaving out
# ngspice's own closing lines, which name no cause
proc ::lagchar::pool::error_line {output} {
    set lines {}
    foreach line [split $output \n] {
        set line [string trim $line]
        if {$line eq "" || [regexp {^(Note:|Circuit:|Command exited|lagchar_cpu)} $line]
                || [regexp {fatal error in ngspice|Simulation interrupted} $line]} {
            continue
        }
        lappend lines $line
    }
    set index [lsearch -regexp -nocase $lines {error|fatal|abort|not found}]
    if {$index < 0} {
        return [lindex $lines end]
    }
    return [join [lrange $lines [expr {max(0, $index - 1)}] [expr {$index + 2}]] " / "]
}

proc ::lagchar::pool::log_tail {output} {
    return [join [lrange [split [string trim $output] \n] end-5 end] \n]
}

proc ::lagchar::pool::progress {name what} {
    variable state
    set counts $state(counts)
    puts stderr [format "pool: done %d cached %d running %d failed %d total %d  %s %s" \
        [dict get $counts done] [dict get $counts cached] $state(running) \
        [dict get $counts failed] $state(total) $name $what]
}
