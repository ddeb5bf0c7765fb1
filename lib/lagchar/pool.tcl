# ngspice job pool with a result cache

namespace eval ::lagchar::pool {
    variable spiceinit "set num_threads=1\n"
    variable state
    # CPU and wall seconds of every deck that this process ran, by cache key
    variable ran {}
}

# Runs every job and returns a dict name -> {status ok|failed values {...}
# reason "..." cached 0|1 cpu_seconds N wall_seconds N}. A job is a dict
# with name, deck (the text) and parse, a command prefix that takes the
# ngspice output and returns a dict of values or fails with the reason. Only
# parsed results enter the cache. A cached result that this process ran
# earlier also carries this_run 1 and that run's run_cpu_seconds and
# run_wall_seconds.
#
# -tasks names commands that run beside the jobs, each in a coroutine of its
# own, started in turn, with the workers started on the queue after each. A
# pool run inside a task hands its jobs to this pool, at the front of the
# queue (or at its back with -queue back), and the task goes on once they
# have all ended, so that a chain of runs, a bisection say, leaves no
# worker idle. What a task returns is
# not kept; an error in a task stops the pool as any other error does.
proc ::lagchar::pool::run {jobs args} {
    variable state
    variable spiceinit
    set options [dict merge {-workers 2 -build build -stress {} -tasks {} -queue front} $args]
    if {[info coroutine] ne "" && [info exists state(tasks)] && [dict exists $state(tasks) [info coroutine]]} {
        if {[llength [dict get $options -tasks]]} {
            ::lagchar::fail "pool: a task cannot start tasks of its own"
        }
        return [yield [list batch $jobs [dict get $options -stress] [dict get $options -queue]]]
    }
    set build [dict get $options -build]

    array unset state
    set state(results) {}
    set state(queue) {}
    set state(running) 0
    set state(counts) {done 0 cached 0 failed 0 shared 0 this_run 0}
    set state(total) 0
    set state(tasks) {}
    set state(task_count) 0
    set state(waiting) {}
    set state(build) $build
    set state(cache_dir) [file join $build cache]
    set state(error) ""

    # A process that runs beside another on the same build folder names a
    # run folder of its own in LAGCHAR_RUN
    set runs [file join $build run]
    if {[info exists ::env(LAGCHAR_RUN)] && $::env(LAGCHAR_RUN) ne ""} {
        set runs [file join $runs $::env(LAGCHAR_RUN)]
    }
    for {set worker 0} {$worker < [dict get $options -workers]} {incr worker} {
        set folder [file normalize [file join $runs worker$worker]]
        ::lagchar::make_folder $folder
        ::lagchar::write_atomic [file join $folder .spiceinit] $spiceinit
        set state(idle,$worker) $folder
    }
    enqueue $jobs [dict get $options -stress] "" back
    foreach command [dict get $options -tasks] {
        guarded start_task $command
        guarded start_next
    }
    guarded start_next
    while {$state(running) > 0} {
        vwait ::lagchar::pool::state(running)
    }
    # A task still waiting has lost its jobs to an error
    foreach task [dict keys $state(tasks)] {
        if {[info commands $task] ne ""} {
            rename $task {}
        }
    }
    set state(tasks) {}
    if {$state(error) ne ""} {
        return -options [lindex $state(error) 1] [lindex $state(error) 0]
    }
    return $state(results)
}

# Queues the jobs of the run (owner "") or of a task's batch, after keying
# them and taking their cached results. Returns how many wait for a run,
# their own or that of the same deck queued before.
proc ::lagchar::pool::enqueue {jobs stress owner where} {
    variable state
    variable spiceinit
    variable ran
    set queued {}
    set attached 0
    incr state(total) [llength $jobs]
    foreach job $jobs {
        set name [dict get $job name]
        if {[catch {::lagchar::cache::key [dict get $job deck] $spiceinit $stress "" $state(build)} key]} {
            deliver $owner $name [dict create status failed cached 0 values {} reason $key cpu_seconds 0 wall_seconds 0]
            dict incr state(counts) failed
            progress $name "failed: $key"
            continue
        }
        dict set job key $key
        dict set job owner $owner
        set entry [::lagchar::cache::fetch $state(cache_dir) $key]
        if {$entry ne ""} {
            set result [dict create status ok cached 1 values [dict get $entry values] reason "" \
                cpu_seconds 0 wall_seconds 0]
            if {[dict exists $ran $key]} {
                dict incr state(counts) this_run
                dict set result this_run 1
                dict set result run_cpu_seconds [dict get $ran $key cpu_seconds]
                dict set result run_wall_seconds [dict get $ran $key wall_seconds]
            }
            deliver $owner $name $result
            dict incr state(counts) cached
            progress $name cached
            continue
        }
        # A deck already queued or running runs once, and its result goes to
        # every job that asked for it
        if {[dict exists $state(waiting) $key]} {
            dict lappend state(waiting) $key [list $owner $name]
            incr attached
            continue
        }
        dict set state(waiting) $key {}
        lappend queued $job
    }
    if {$where eq "front"} {
        set state(queue) [concat $queued $state(queue)]
    } else {
        lappend state(queue) {*}$queued
    }
    return [expr {[llength $queued] + $attached}]
}

proc ::lagchar::pool::deliver {owner name result} {
    variable state
    if {$owner eq ""} {
        dict set state(results) $name $result
    } else {
        dict set state(tasks) $owner results $name $result
    }
}

proc ::lagchar::pool::start_task {command} {
    variable state
    set task ::lagchar::pool::task[incr state(task_count)]
    dict set state(tasks) $task [dict create results {} waiting 0]
    step_task $task [coroutine $task ::lagchar::pool::task_body $command]
}

proc ::lagchar::pool::task_body {command} {
    uplevel #0 $command
    return [list done]
}

# A task has yielded a batch of jobs or ended. A batch whose jobs all come
# from the cache goes straight back to its task.
proc ::lagchar::pool::step_task {task reply} {
    variable state
    while {1} {
        if {[lindex $reply 0] eq "done" && [info commands $task] eq ""} {
            dict unset state(tasks) $task
            return
        }
        lassign $reply kind jobs stress where
        if {$kind ne "batch" || $where ni {front back}} {
            ::lagchar::fail "pool: task $task yielded \"$reply\", not a batch of jobs"
        }
        dict set state(tasks) $task results {}
        set queued [enqueue $jobs $stress $task $where]
        dict set state(tasks) $task waiting $queued
        if {$queued} {
            return
        }
        set reply [$task [dict get $state(tasks) $task results]]
    }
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

    set result [finish $job $output $exit_status $errors]
    set state(idle,$worker) $folder
    set key [dict get $job key]
    set owners [list [dict get $job owner]]
    foreach waiter [dict get $state(waiting) $key] {
        lassign $waiter owner name
        set copy $result
        if {[dict get $result status] eq "ok"} {
            set copy [dict merge $result [dict create cached 1 cpu_seconds 0 wall_seconds 0 this_run 1 \
                run_cpu_seconds [dict get $result cpu_seconds] run_wall_seconds [dict get $result wall_seconds]]]
            dict incr state(counts) cached
            dict incr state(counts) shared
            progress $name "cached, run once for [dict get $job name]"
        } else {
            dict incr state(counts) failed
            progress $name "failed: [dict get $result reason]"
        }
        deliver $owner $name $copy
        lappend owners $owner
    }
    dict unset state(waiting) $key
    foreach task $owners {
        if {$task ne "" && [dict exists $state(tasks) $task]} {
            set waiting [expr {[dict get $state(tasks) $task waiting] - 1}]
            dict set state(tasks) $task waiting $waiting
            if {$waiting == 0} {
                step_task $task [$task [dict get $state(tasks) $task results]]
            }
        }
    }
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
        variable ran
        dict set ran [dict get $job key] [dict create cpu_seconds $cpu wall_seconds $wall]
    }
    if {[dict get $result status] eq "ok"} {
        dict incr state(counts) done
        progress $name done
    } else {
        dict incr state(counts) failed
        progress $name "failed: [dict get $result reason]"
    }
    deliver [dict get $job owner] $name $result
    return $result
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
