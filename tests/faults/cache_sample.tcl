# Build of the shift_not_in_cache_key_arcs fault: two cells at tt, fresh then aged

# The fresh decks run first, or come from the copied cache, so that the aged
# decks that follow find their fresh twins there. Their library is not
# written again. Two cells keep the rebuild small even where the copy has
# no cache.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require lagchar

set cells {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a21oi_2}
set build [file join $root build]
try {
    set config [::lagchar::characterise::load_config [file join $root config corners.tcl]]
    foreach name {tt_025C_1v80 tt_025C_1v80_nbti10y} {
        dict set config corners $name cells $cells
    }

    # fresh twin
    set fresh tt_025C_1v80
    lassign [::lagchar::characterise::prepare $config $fresh $build [::lagchar::offgrid::recorded $build $fresh]] \
        corner template
    lassign [::lagchar::characterise::jobs $template $corner [dict get $config sizing]] jobs
    set results [::lagchar::pool::run $jobs -build $build]
    set cached 0
    dict for {name result} $results {
        incr cached [dict get $result cached]
    }
    puts "cache fault build: $fresh, [llength $jobs] decks, $cached cached"

    # aged corner
    set summary [::lagchar::characterise::corner $config tt_025C_1v80_nbti10y $build]
    puts "cache fault build: tt_025C_1v80_nbti10y with [join [dict get $summary cells_written] { }],\
        [dict get $summary decks] decks, [dict get $summary cache_hits] cached"
} trap {LAGCHAR} {message} {
    puts stderr "cache fault build: $message"
    exit 1
}
