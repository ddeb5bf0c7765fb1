source [file join [file dirname [file normalize [info script]]] common.tcl]

# The prefetch's own choices; tests/flow/prefetch.test checks on make test's
# runs that it foresees every deck of the stages

test prefetch-named-1 {each job is named by its corner as well} -body {
    ::lagchar::prefetch::named tt_025C_1v80 [list [dict create name a/b deck x] [dict create name c deck y]]
} -result {{name tt_025C_1v80/a/b deck x} {name tt_025C_1v80/c deck y}}

# A config of two corners; planned holds what corner_jobs would give, here
# only the cells, which ratio_jobs reads before it needs a template
proc prefetch_config {corner_extra base_extra} {
    dict create sizing {} corners [dict create \
        base_corner [dict merge {base base_corner cells {a b}} $base_extra] \
        aged_corner [dict merge {base base_corner cells {a b} ratio_check {a}} $corner_extra]]
}
set prefetch_planned [dict create base_corner {corner {cells {a b}}} aged_corner {corner {cells {a b}}}]

test prefetch-ratio-1 {no ratio decks where the base is left out of the release} -body {
    ::lagchar::prefetch::ratio_jobs [prefetch_config {} {left_out "kit median"}] aged_corner build $prefetch_planned
} -result {}

test prefetch-ratio-2 {no ratio decks where the corner itself is left out} -body {
    ::lagchar::prefetch::ratio_jobs [prefetch_config {left_out "kit median"} {}] aged_corner build $prefetch_planned
} -result {}

test prefetch-ratio-3 {no ratio decks for a corner without a ratio_check list} -body {
    set config [prefetch_config {} {}]
    dict unset config corners aged_corner ratio_check
    ::lagchar::prefetch::ratio_jobs $config aged_corner build $prefetch_planned
} -result {}

test prefetch-ratio-4 {no ratio decks when the base has no plan} -body {
    ::lagchar::prefetch::ratio_jobs [prefetch_config {} {}] aged_corner build [dict remove $prefetch_planned base_corner]
} -result {}

test prefetch-ratio-5 {no ratio decks when no ratio_check cell is built at both} -body {
    set planned [dict set prefetch_planned base_corner corner cells {b}]
    ::lagchar::prefetch::ratio_jobs [prefetch_config {} {}] aged_corner build $planned
} -result {}

test prefetch-plan-once-1 {a corner's stage takes the plan that the prefetch made once, and then plans anew} -body {
    set config [prefetch_config {} {}]
    set key [::lagchar::characterise::plan_key $config aged_corner build {refine {} left_out {}}]
    dict set ::lagchar::characterise::prefetched $key {made by the prefetch}
    set first [::lagchar::characterise::prefetched_plan $config aged_corner build {refine {} left_out {}}]
    set again [catch {::lagchar::characterise::prefetched_plan $config aged_corner build {refine {} left_out {}}}]
    list $first [dict exists $::lagchar::characterise::prefetched $key] $again
} -result {{made by the prefetch} 0 1}

test prefetch-plan-once-2 {a plan made for other added points is not taken} -body {
    set config [prefetch_config {} {}]
    set key [::lagchar::characterise::plan_key $config aged_corner build {refine {} left_out {}}]
    set ::lagchar::characterise::prefetched [dict create $key {made by the prefetch}]
    set status [catch {::lagchar::characterise::prefetched_plan $config aged_corner build {refine {x} left_out {}}}]
    set ::lagchar::characterise::prefetched {}
    set status
} -result 1

cleanupTests
