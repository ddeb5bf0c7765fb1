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

file delete -force $pool_scratch
cleanupTests
