source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The prefetch of make test's cold and warm runs: in the cold run it ran
# every deck that the stages asked for, and in the warm run it found all of
# them in the cache. The cold summary is the copy that tests/run.tcl keeps.
if {![info exists ::env(LAGCHAR_BUILD)]} {
    error "LAGCHAR_BUILD is not set; run make test"
}
set prefetch_build $::env(LAGCHAR_BUILD)

proc prefetch_summary {path} {
    if {![file exists $path]} {
        error "no prefetch summary at $path"
    }
    set summary [::lagchar::read_text $path]
    foreach key {jobs tasks decks_run cache_hits cpu_seconds wall_seconds stopped decks_after} {
        if {![dict exists $summary $key]} {
            error "$path has no $key"
        }
    }
    puts [format "prefetch %s: %d jobs, %d tasks, %d decks run, %d from the cache, %.1f CPU s in %.1f s,\
        %d decks after it" [file tail [file dirname $path]] [dict get $summary jobs] [dict get $summary tasks] \
        [dict get $summary decks_run] [dict get $summary cache_hits] [dict get $summary cpu_seconds] \
        [dict get $summary wall_seconds] [dict get $summary decks_after]]
    return $summary
}

test prefetch-cold {the cold run's stages ran no deck that its prefetch did not run} -body {
    set summary [prefetch_summary [file join $prefetch_build test cold prefetch.summary]]
    list [dict get $summary stopped] [expr {[dict get $summary decks_run] > 0}] [dict get $summary cache_hits] \
        [dict get $summary decks_after]
} -result {{} 1 0 0}

test prefetch-warm {the warm run's prefetch found every deck in the cache} -body {
    set summary [prefetch_summary [file join $prefetch_build report prefetch.summary]]
    list [dict get $summary stopped] [dict get $summary decks_run] \
        [expr {[dict get $summary cache_hits] == [dict get $summary jobs]}] [dict get $summary decks_after]
} -result {{} 0 1 0}

cleanupTests
