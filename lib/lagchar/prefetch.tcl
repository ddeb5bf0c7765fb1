# Every deck that the stages of a run will ask for, in one pool run ahead
# of them, so that no worker waits while a stage ends or a bisection runs.
# It judges nothing. A deck it does not foresee runs in its stage, and one
# that fails here runs there again and fails with that stage's message.
namespace eval ::lagchar::prefetch {
    # Decks this process had run when the prefetch ended
    variable ran_at_end 0
}

# Every job is named by its corner as well, as names are unique only within
# a stage's own pool run
proc ::lagchar::prefetch::named {prefix jobs} {
    return [lmap job $jobs {dict set job name "$prefix/[dict get $job name]"}]
}

# Decks of one corner: its characterisation and enable check, and the
# first pass of its off-grid check where it has one. Returns the corner's
# plan with the jobs under "prefetch".
proc ::lagchar::prefetch::corner_jobs {config name build} {
    set added [::lagchar::offgrid::recorded $build $name]
    set planned [::lagchar::characterise::corner_plan $config $name $build $added]
    dict set ::lagchar::characterise::prefetched \
        [::lagchar::characterise::plan_key $config $name $build $added] $planned
    set corner [dict get $planned corner]
    set jobs [concat [dict get $planned enable_jobs] [dict get $planned jobs]]
    if {[dict exists $corner offgrid]} {
        set judged {}
        foreach cell [dict get $corner offgrid] {
            if {$cell in [dict get $corner cells] && ![dict exists $added left_out $cell]} {
                lappend judged $cell
            }
        }
        if {[llength $judged]} {
            lassign [::lagchar::offgrid::jobs [dict get $planned template] $corner [dict get $config sizing] \
                $judged] offgrid_jobs
            lappend jobs {*}$offgrid_jobs
        }
    }
    dict set planned prefetch [named $name $jobs]
    return $planned
}

# Direct runs at the midpoints of a corner's ratio_check cells, for the
# corner and its base, as the derate stage asks for them. None where the
# corner or its base is left out of the release, which writes no derate.
proc ::lagchar::prefetch::ratio_jobs {config name build planned} {
    set settings [dict get $config corners $name]
    set base [dict get $settings base]
    if {![dict exists $settings ratio_check] || [dict exists $settings left_out]
            || ![dict exists $config corners $base] || [dict exists $config corners $base left_out]} {
        return {}
    }
    foreach which [list $base $name] {
        if {![dict exists $planned $which]} {
            return {}
        }
    }
    set jobs {}
    set cells {}
    foreach cell [dict get $settings ratio_check] {
        if {$cell in [dict get $planned $base corner cells] && $cell in [dict get $planned $name corner cells]} {
            lappend cells $cell
        }
    }
    if {![llength $cells]} {
        return {}
    }
    foreach which [list $base $name] {
        lassign [::lagchar::offgrid::jobs [dict get $planned $which template] [dict get $planned $which corner] \
            [dict get $config sizing] $cells] ratio
        lappend jobs {*}[named ratio/$which $ratio]
    }
    return $jobs
}

# A corner's plan, made once in a prefetch
proc ::lagchar::prefetch::planned {config name build} {
    variable planned
    if {![dict exists $planned $name]} {
        dict set planned $name [corner_jobs $config $name $build]
    }
    return [dict get $planned $name]
}

# One task per corner of the run: its plan, which for a constant-speed
# corner waits for the bisection of its supply, and its decks with those of
# its ratio check, queued behind the decks already there. A task starts the
# workers on its decks while the next one plans.
proc ::lagchar::prefetch::corner_task {config name build} {
    set jobs [dict get [planned $config $name $build] prefetch]
    set base [dict get $config corners $name base]
    if {[dict exists $config corners $name ratio_check] && [dict exists $config corners $base]} {
        planned $config $base $build
        variable planned
        lappend jobs {*}[ratio_jobs $config $name $build $planned]
    }
    ::lagchar::pool::run $jobs -build $build -queue back
}

# The ring's stage runs at the corners it compares, from their plans
proc ::lagchar::prefetch::ring_task {config build} {
    set jobs {}
    dict for {comparison facts} [::lagchar::ring::setting comparisons] {
        set corner [dict get [planned $config [dict get $facts corner] $build] corner]
        lappend jobs [::lagchar::ring::stage_job $corner [dict get $corner vdd] [dict get $corner rbb]]
    }
    ::lagchar::pool::run $jobs -build $build -queue back
}

# Tasks of a run over the named corners. study says whether the run goes on
# to the ring's comparisons and the degradation study.
proc ::lagchar::prefetch::plan {config corners build study} {
    set tasks {}
    foreach name $corners {
        lappend tasks [list ::lagchar::prefetch::corner_task $config $name $build]
    }
    if {$study} {
        lappend tasks [list ::lagchar::prefetch::ring_task $config $build] \
            [list ::lagchar::study::run $config $build reduced]
    }
    return $tasks
}

# One pool run of the plan. Returns a summary, also written to
# build/report/prefetch.summary: decks run and found in the cache, their
# ngspice CPU seconds and the wall time. An error stops the prefetch and is
# given under "stopped"; the stages go on without it.
proc ::lagchar::prefetch::run {config corners build study} {
    variable planned {}
    set ::lagchar::characterise::prefetched {}
    set started [clock milliseconds]
    set stopped ""
    set tasks {}
    set ran_before [dict size $::lagchar::pool::ran]
    if {[catch {
        set tasks [plan $config $corners $build $study]
        ::lagchar::pool::run {} -build $build -tasks $tasks
    } message]} {
        set stopped [lindex [split $message \n] 0]
    }
    set planned {}
    set cpu 0.0
    set ran 0
    dict for {key facts} $::lagchar::pool::ran {
        incr ran
        if {$ran > $ran_before} {
            set cpu [expr {$cpu + [dict get $facts cpu_seconds]}]
        }
    }
    # The cache hits are decks that an earlier run left in the cache; a deck
    # asked for twice, or run by an earlier batch of this one, is not one
    set counts $::lagchar::pool::state(counts)
    set hits [expr {[dict get $counts cached] - [dict get $counts shared] - [dict get $counts this_run]}]
    set summary [dict create corners $corners tasks [llength $tasks] jobs $::lagchar::pool::state(total) \
        decks_run [expr {$ran - $ran_before}] cache_hits $hits \
        cpu_seconds [format %.2f $cpu] wall_seconds [expr {([clock milliseconds] - $started) / 1000.0}] \
        stopped $stopped]
    ::lagchar::write_atomic [file join $build report prefetch.summary] $summary
    variable ran_at_end [dict size $::lagchar::pool::ran]
    return $summary
}

# After the stages: the decks that they ran besides the prefetch's, added
# to its summary as decks_after
proc ::lagchar::prefetch::finish {build} {
    variable ran_at_end
    set path [file join $build report prefetch.summary]
    set summary [::lagchar::read_text $path]
    dict set summary decks_after [expr {[dict size $::lagchar::pool::ran] - $ran_at_end}]
    ::lagchar::write_atomic $path $summary
    return $summary
}
