source [file join [file dirname [file normalize [info script]]] common.tcl]

set pool_scratch [file join /tmp lagchar_pool_test[pid]]
file delete -force $pool_scratch
file mkdir $pool_scratch

# RC decks with no kit models, each runs in about 10 ms
proc pool_deck {resistance {target 0.5} {extra ""}} {
    return [string map [list @R@ $resistance @TARGET@ $target @EXTRA@ $extra] {* rc
vin in 0 pwl(0 0 10p 0 20p 1)
r1 in out @R@
c1 out 0 10f
@EXTRA@
.control
set noaskquit
set numdgt=10
tran 1p 100p
meas tran t_delay trig v(in) val=0.5 rise=1 targ v(out) val=@TARGET@ rise=1
print t_delay
.endc
.end
}]
}

proc pool_job {name deck {parse ::lagchar::measure::printed}} {
    return [dict create name $name deck $deck parse $parse]
}

proc pool_require {names output} {
    set values [::lagchar::measure::printed $output]
    foreach name $names {
        if {![dict exists $values $name]} {
            ::lagchar::fail "no value $name"
        }
    }
    return $values
}

proc pool_build {name} {
    set build [file join $::pool_scratch $name]
    file delete -force $build
    file mkdir $build
    return $build
}

# The pool prints progress on stderr. We hold it back in ::pool_stderr so the
# unit output stays readable and the lines can be checked.
proc pool_capture {command channel args} {
    switch -- $command {
        initialize { return {initialize finalize write} }
        finalize { return }
        write {
            append ::pool_stderr [lindex $args 0]
            return ""
        }
    }
}

proc pool_run {jobs build} {
    set ::pool_stderr ""
    chan push stderr pool_capture
    try {
        return [::lagchar::pool::run $jobs -build $build]
    } finally {
        chan pop stderr
    }
}

proc pool_progress {} {
    return [split [string trimright $::pool_stderr \n] \n]
}

proc pool_entry_exists {build deck} {
    set key [::lagchar::cache::key $deck $::lagchar::pool::spiceinit {}]
    return [file exists [::lagchar::cache::path [file join $build cache] $key]]
}

proc pool_cache_files {build} {
    return [glob -nocomplain -type f -directory [file join $build cache] */*]
}

proc pool_worker_decks {build} {
    return [lsort [glob -nocomplain -tails -directory $build run/*/deck.sp]]
}

proc pool_delete_worker_decks {build} {
    foreach path [glob -nocomplain -directory $build run/*/deck.sp] {
        file delete $path
    }
}

set pool_passing [list \
    [pool_job rc_1k [pool_deck 1k]] \
    [pool_job rc_2k [pool_deck 2k]]]

# Passing decks

test pool-pass-1 {two passing decks come back ok with values} -body {
    set results [pool_run $pool_passing [pool_build pass_1]]
    set one [dict get $results rc_1k]
    set two [dict get $results rc_2k]
    list [lsort [dict keys $results]] \
        [dict get $one status] [dict get $one cached] [dict keys [dict get $one values]] \
        [dict get $two status] [dict get $two cached] [dict keys [dict get $two values]] \
        [expr {[dict get $one values t_delay] > 0}] \
        [expr {[dict get $two values t_delay] > [dict get $one values t_delay]}]
} -result {{rc_1k rc_2k} ok 0 t_delay ok 0 t_delay 1 1}

test pool-pass-2 {a cache entry for each passing deck} -body {
    set build [pool_build pass_2]
    pool_run $pool_passing $build
    list [pool_entry_exists $build [pool_deck 1k]] [pool_entry_exists $build [pool_deck 2k]] \
        [llength [pool_cache_files $build]]
} -result {1 1 2}

test pool-pass-3 {second run is cached with equal values and runs no ngspice} -body {
    set build [pool_build pass_3]
    set first [pool_run $pool_passing $build]
    pool_delete_worker_decks $build
    set second [pool_run $pool_passing $build]
    set rows {}
    foreach name {rc_1k rc_2k} {
        lappend rows [dict get $second $name status] [dict get $second $name cached] \
            [expr {[dict get $second $name values] eq [dict get $first $name values]}] \
            [dict get $second $name cpu_seconds]
    }
    list $rows [pool_worker_decks $build] [lindex [pool_progress] end]
} -match glob -result {{ok 1 1 0 ok 1 1 0} {} {pool: done 0 cached 2 running 0 failed 0 total 2 *cached}}

# Failing decks

test pool-fail-1 {measure that fails gives no cache entry and runs again} -body {
    set build [pool_build fail_1]
    set jobs [list [pool_job never [pool_deck 1k 5] [list pool_require t_delay]]]
    set first [dict get [pool_run $jobs $build] never]
    set files [llength [pool_cache_files $build]]
    pool_delete_worker_decks $build
    set second [dict get [pool_run $jobs $build] never]
    list [dict get $first status] [dict get $first cached] [dict get $first reason] $files \
        [dict get $second status] [dict get $second cached] [llength [pool_worker_decks $build]]
} -result {failed 0 {no value t_delay} 0 failed 0 1}

test pool-fail-2 {unclosed brace stops ngspice and the reason names it} -body {
    set deck [string map [list "r1 in out 1k" "r1 in out \{1k"] [pool_deck 1k]]
    set result [dict get [pool_run [list [pool_job brace $deck]] [pool_build fail_2]] brace]
    return "[dict get $result status]: [dict get $result reason]"
} -match glob -result {failed: ngspice exited with an error: *Closing "\}" not found*}

test pool-fail-3 {unknown parameter stops ngspice and the reason names it} -body {
    set deck [string map [list "r1 in out 1k" "r1 in out abc"] [pool_deck 1k]]
    set result [dict get [pool_run [list [pool_job parameter $deck]] [pool_build fail_3]] parameter]
    return "[dict get $result status]: [dict get $result reason]"
} -match glob -result {failed: ngspice exited with an error: *unknown parameter (abc)*}

# ngspice warns that it ignores a bad instance line and runs on with exit
# status 0, so the measure still passes.
test pool-fail-4 {instance line ngspice ignores fails the deck} -body {
    set build [pool_build fail_4]
    set deck [pool_deck 1k 0.5 "r2 out"]
    set result [dict get [pool_run [list [pool_job ignored $deck]] $build] ignored]
    return "[llength [pool_cache_files $build]] [dict get $result status]: [dict get $result reason]"
} -match glob -result {0 failed: *'r2 out' is not a valid resistor instance line*}

test pool-fail-5 {parse with no values gives no cache entry and no garbled count} -body {
    set build [pool_build fail_5]
    set deck [string map [list "print t_delay" ""] [pool_deck 1k]]
    set jobs [list [pool_job silent $deck]]
    pool_run $jobs $build
    set files [llength [pool_cache_files $build]]
    set garbled [dict get $::lagchar::cache::counts garbled]
    pool_run $jobs $build
    list $files [expr {[dict get $::lagchar::cache::counts garbled] - $garbled}]
} -result {0 0}

test pool-streams-1 {the parse reads stdout alone, and the stderr file is cleared} -body {
    set build [pool_build streams_1]
    proc pool_stdout_only {output} {
        if {[string match *lagchar_cpu* $output]} {
            ::lagchar::fail "stderr reached the parse"
        }
        return [::lagchar::measure::printed $output]
    }
    set result [dict get [pool_run [list [pool_job streams [pool_deck 1k] pool_stdout_only]] $build] streams]
    list [dict get $result status] [dict get $result reason] [file exists [file join $build run worker0 stderr.txt]]
} -result {ok {} 0}

# Progress

test pool-progress-1 {one line per finished deck with the counts} -body {
    set jobs [list {*}$pool_passing [pool_job never [pool_deck 1k 5] [list pool_require t_delay]]]
    pool_run $jobs [pool_build progress_1]
    set lines [pool_progress]
    set names {}
    foreach line $lines {
        regexp {total 3  (\S+)} $line -> name
        lappend names $name
    }
    list [llength $lines] [lsort $names] \
        [string match "pool: done 2 cached 0 running 0 failed 1 total 3 *" [lindex $lines end]] \
        [llength [lsearch -all $lines "*never failed: no value t_delay"]]
} -result {3 {never rc_1k rc_2k} 1 1}

test pool-progress-2 {progress lines reach stderr of a child run} -body {
    set build [pool_build progress_2]
    set script [file join $pool_scratch progress_2.tcl]
    ::lagchar::write_atomic $script [string map [list @LIB@ [list [file join $::project_root lib]] \
        @BUILD@ [list $build] @JOBS@ [list $pool_passing]] {
lappend auto_path @LIB@
package require lagchar
::lagchar::pool::run @JOBS@ -build @BUILD@
}]
    set stderr_path [file join $pool_scratch progress_2.err]
    set stdout_text [exec [info nameofexecutable] $script 2>$stderr_path]
    set lines [split [string trim [::lagchar::read_text $stderr_path]] \n]
    list [llength $lines] [llength [lsearch -all $lines "pool: done * rc_*k done"]] $stdout_text
} -result {2 2 {}}

# Workers

test pool-workers-1 {two worker folders with their own single thread spiceinit} -body {
    set build [pool_build workers_1]
    set jobs [list {*}$pool_passing [pool_job rc_3k [pool_deck 3k]] [pool_job rc_4k [pool_deck 4k]]]
    pool_run $jobs $build
    set folders [lsort [glob -nocomplain -tails -directory [file join $build run] *]]
    set inits {}
    foreach folder $folders {
        lappend inits [string match "*set num_threads=1*" \
            [::lagchar::read_text [file join $build run $folder .spiceinit]]]
    }
    list $folders $inits [pool_worker_decks $build]
} -result {{worker0 worker1} {1 1} {run/worker0/deck.sp run/worker1/deck.sp}}

test pool-same-deck-1 {one deck asked for twice in one run runs once, and both jobs get its values} -body {
    set build [pool_build same_deck_1]
    set results [pool_run [list [pool_job first [pool_deck 1k]] [pool_job second [pool_deck 1k]]] $build]
    set first [dict get $results first]
    set second [dict get $results second]
    list [dict get $first status] [dict get $first cached] [dict get $second status] [dict get $second cached] \
        [dict get $second this_run] [expr {[dict get $second values] eq [dict get $first values]}] \
        [llength [pool_worker_decks $build]] [lindex [pool_progress] end]
} -match glob -result {ok 0 ok 1 1 1 1 {pool: done 1 cached 1 running 0 failed 0 total 2  second cached, run once for first}}

test pool-same-deck-2 {a failed deck asked for twice fails both jobs with its reason} -body {
    set build [pool_build same_deck_2]
    set deck [pool_deck 1k 5]
    set results [pool_run [list [pool_job first $deck [list pool_require t_delay]] \
        [pool_job second $deck [list pool_require t_delay]]] $build]
    list [dict get $results first status] [dict get $results second status] [dict get $results second reason] \
        [lindex [pool_progress] end]
} -match glob -result {failed failed {no value t_delay} {pool: done 0 cached 0 running 0 failed 2 total 2 *}}

test pool-run-folder-1 {a process that names LAGCHAR_RUN runs its decks in worker folders of its own} -body {
    set build [pool_build run_folder_1]
    set ::env(LAGCHAR_RUN) beside
    try {
        pool_run [list [pool_job rc_1k [pool_deck 1k]]] $build
    } finally {
        unset ::env(LAGCHAR_RUN)
    }
    lsort [glob -nocomplain -tails -directory $build run/*/*/deck.sp run/*/deck.sp]
} -result {run/beside/worker0/deck.sp}

# Tasks: commands beside the jobs whose own pool runs go to this pool

proc pool_run_tasks {jobs tasks build} {
    set ::pool_stderr ""
    chan push stderr pool_capture
    try {
        return [::lagchar::pool::run $jobs -build $build -tasks $tasks]
    } finally {
        chan pop stderr
    }
}

# A chain of two runs, the second made from the first one's value, as a
# bisection makes its next point
proc pool_chain {build} {
    set first [dict get [::lagchar::pool::run [list [pool_job chain_1 [pool_deck 1k]]] -build $build] chain_1]
    set delay [dict get $first values t_delay]
    set resistance [expr {$delay > 0 ? "3k" : "1k"}]
    set second [dict get [::lagchar::pool::run [list [pool_job chain_2 [pool_deck $resistance]]] -build $build] chain_2]
    lappend ::pool_chained [dict get $first status] [dict get $second status] \
        [expr {[dict get $second values t_delay] > $delay}]
}

test pool-task-1 {a task's two runs, one after the other, go beside the jobs} -body {
    set build [pool_build task_1]
    set ::pool_chained {}
    set results [pool_run_tasks $pool_passing [list [list pool_chain $build]] $build]
    set names {}
    foreach line [pool_progress] {
        if {[regexp {  (\S+) (done|cached, run once for \S+)$} $line -> name what]} {
            lappend names "$name $what"
        }
    }
    # chain_1 is the deck of rc_1k, queued while rc_1k waits to run, so it
    # runs once for both
    list [lsort [dict keys $results]] $::pool_chained [lsort $names] [llength [pool_cache_files $build]] \
        [lindex [pool_progress] end] [info commands {::lagchar::pool::task[0-9]*}]
} -match glob -result {{rc_1k rc_2k} {ok ok 1} {{chain_1 cached, run once for rc_1k} {chain_2 done} {rc_1k done} {rc_2k done}} 3 {pool: done 3 cached 1 running 0 failed 0 total 4 *} {}}

test pool-task-2 {a task whose batch is all in the cache goes on at once} -body {
    set build [pool_build task_2]
    pool_run [list [pool_job chain_1 [pool_deck 1k]] [pool_job chain_2 [pool_deck 3k]]] $build
    set ::pool_chained {}
    set results [pool_run_tasks {} [list [list pool_chain $build]] $build]
    list $results $::pool_chained [lindex [pool_progress] end]
} -match glob -result {{} {ok ok 1} {pool: done 0 cached 2 running 0 failed 0 total 2 *cached}}

test pool-task-3 {an error in a task stops the pool with that error and leaves no task} -body {
    set build [pool_build task_3]
    proc pool_failing_task {build} {
        ::lagchar::pool::run [list [pool_job before [pool_deck 1k]]] -build $build
        ::lagchar::fail "task: stopped on purpose"
    }
    set status [catch {pool_run_tasks $pool_passing [list [list pool_failing_task $build]] $build} message]
    list $status $message [info commands {::lagchar::pool::task[0-9]*}]
} -result {1 {task: stopped on purpose} {}}

test pool-task-4 {a task cannot start tasks of its own} -body {
    set build [pool_build task_4]
    proc pool_nesting_task {build} {
        ::lagchar::pool::run {} -build $build -tasks [list [list pool_chain $build]]
    }
    set status [catch {pool_run_tasks {} [list [list pool_nesting_task $build]] $build} message]
    list $status $message [info commands {::lagchar::pool::task[0-9]*}]
} -result {1 {pool: a task cannot start tasks of its own} {}}

test pool-task-5 {a task's failed deck comes back failed, and the task goes on} -body {
    set build [pool_build task_5]
    proc pool_failed_deck_task {build} {
        set result [::lagchar::pool::run [list [pool_job never [pool_deck 1k 5] [list pool_require t_delay]]] \
            -build $build]
        set ::pool_task_saw [list [dict get $result never status] [dict get $result never reason]]
    }
    set ::pool_task_saw {}
    pool_run_tasks {} [list [list pool_failed_deck_task $build]] $build
    return $::pool_task_saw
} -result {failed {no value t_delay}}

# A deck that this process ran comes back from the cache with that run's
# times; one that another process ran comes back without them
test pool-this-run-1 {a cached deck of this process carries its CPU time, one of an earlier process none} -body {
    set build [pool_build this_run_1]
    set first [dict get [pool_run [list [pool_job rc_1k [pool_deck 1k]]] $build] rc_1k]
    set second [dict get [pool_run [list [pool_job rc_1k [pool_deck 1k]]] $build] rc_1k]
    set saved $::lagchar::pool::ran
    set ::lagchar::pool::ran {}
    try {
        set third [dict get [pool_run [list [pool_job rc_1k [pool_deck 1k]]] $build] rc_1k]
    } finally {
        set ::lagchar::pool::ran [dict merge $saved $::lagchar::pool::ran]
    }
    list [dict get $first cached] [dict get $second cached] [dict get $second this_run] \
        [expr {[dict get $second run_cpu_seconds] == [dict get $first cpu_seconds]}] \
        [expr {[dict get $second run_wall_seconds] == [dict get $first wall_seconds]}] [dict get $second cpu_seconds] \
        [dict get $third cached] [dict exists $third this_run]
} -result {0 1 1 1 1 0 1 0}

file delete -force $pool_scratch
cleanupTests
