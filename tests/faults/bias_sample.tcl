# Build of the forward_bias fault: tt_025C_1v80_rbb0v60 for two cells

# The planted bias turns every deck of the corner, so the whole corner would
# run again. Two cells, one of each drive strength at the extremes, are
# enough for signoff's arcs check to see the values, and keep the rebuild
# inside the CI budget.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
package require lagchar

set corner tt_025C_1v80_rbb0v60
set cells {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__clkinv_8}
try {
    set config [::lagchar::characterise::load_config [file join $root config corners.tcl]]
    dict set config corners $corner cells $cells
    set summary [::lagchar::characterise::corner $config $corner [file join $root build]]
    puts "bias fault build: $corner with [join [dict get $summary cells_written] { }],\
        [dict get $summary decks] decks, [dict get $summary cache_hits] cached"
} trap {LAGCHAR} {message} {
    puts stderr "bias fault build: $message"
    exit 1
}
