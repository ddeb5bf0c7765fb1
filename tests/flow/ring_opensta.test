source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The ring against OpenSTA: the stopped ring's stress record, its own
# library, and the period predicted from the open chain against the ring

set opensta_build $::env(LAGCHAR_BUILD)
set opensta_corner ring_tt_025C_1v80_nbti10y
set opensta_cell sky130_fd_sc_hd__nor2_1

proc opensta_record {} {
    return [::lagchar::read_record [file join $::opensta_build ring record.tcl] {commit comparisons}]
}

test ring-opensta-stress-state {the stopped ring stresses the pfet on A at |Vgs| = vdd and leaves the pfet on B off} -body {
    set path [file join $opensta_build stress $opensta_corner $opensta_cell.tcl]
    lassign [::lagchar::file_variables $path {profile devices}] profile devices
    set x0 [dict get $devices X0]
    set x2 [dict get $devices X2]
    puts [format "ring stress: X0 at %.4f V, %.2f mV; X2 stressed %s" [dict get $x0 vgs] \
        [expr {1000 * [dict get $x0 dvt]}] [dict get $x2 stressed]]
    list [dict get $profile state] [dict get $x0 stressed] [expr {abs([dict get $x0 vgs] - 1.8) < 1e-3}] \
        [expr {[dict get $x0 dvt] > 0}] [dict get $x2 stressed] [dict get $x2 dvt] \
        [dict get $devices X1 dvt] [dict get $devices X3 dvt]
} -result [list [list $opensta_cell {A 0 B 1}] 1 1 1 0 0.0 0.0 0.0]

test ring-opensta-library {the ring's library holds nor2_1 alone, aged with the ring's own shifts} -body {
    set path [file join $opensta_build lib $opensta_corner.lib]
    set cells [regexp -all -inline {cell \("([^"]+)"\)} [::lagchar::read_text $path]]
    set netlist [::lagchar::read_text [file join $opensta_build netlists $opensta_corner $opensta_cell.spice]]
    list [lmap {match cell} $cells {set cell}] [regexp {dvt_X0=[0-9.e+-]*[1-9]} $netlist] [regexp {dvt_X2=0(\.0*)?(e[+-]?0+)?\M} $netlist]
} -result [list $opensta_cell 1 1]

foreach {name bounded} {fresh 1 own_state 1 every_pfet 0 bias 0} {
    test ring-opensta-$name "ring $name: the period predicted by OpenSTA[expr {$bounded ? " within 10%" : ", reported"}]" -body {
        set comparison [dict get [opensta_record] comparisons $name]
        set judged [dict get $comparison judged]
        puts [format "ring %s: %.6f ns simulated, %.6f ns predicted from %s (%+.2f%%)" $name \
            [expr {[dict get $comparison ring period] * 1e9}] [expr {[dict get $judged predicted] / 1e3}] \
            [file tail [dict get $comparison library]] [dict get $judged error_pct]]
        list [dict get $comparison bound] [expr {[dict get $comparison bound] ? [dict get $judged pass] : "no bound"}]
    } -result [list $bounded [expr {$bounded ? 1 : "no bound"}]]
}

test ring-opensta-stages {each stage delay of the ring waveform lies within 10% of OpenSTA's for its input edge} -body {
    set comparison [dict get [opensta_record] comparisons fresh]
    set far {}
    foreach start {rise fall} {
        set index 0
        foreach stage [dict get $comparison chain paths $start stages] {
            incr index
            set ring_stage [dict get $comparison ring stages $index]
            set ring_delay [expr {[dict get $ring_stage delay_[dict get $stage from_edge]] * 1e12}]
            if {abs([dict get $stage delay] / $ring_delay - 1.0) > 0.10} {
                lappend far "stage $index from a $start start"
            }
        }
    }
    set far
} -result {}

test ring-opensta-hand-stage {the last stage's delay in the own-state chain against its table at the recorded slew and load} -body {
    set comparison [dict get [opensta_record] comparisons own_state]
    set chain [dict get $comparison chain]
    set stage [lindex [dict get $chain paths rise stages] end]
    set table [expr {[dict get $stage to_edge] eq "rise" ? "cell_rise" : "cell_fall"}]
    set slew [expr {[dict get $stage input_slew] / 1000.0}]
    set load [expr {[dict get $chain load] / 1000.0}]
    set worked [expr {1000.0 * [::lagchar::chain::table_delay [dict get $comparison library] $opensta_cell A Y $table $slew $load]}]
    puts [format "ring hand: stage 11 %s at %.3f ps and %.4f fF: %.3f ps from the table, %.3f ps from OpenSTA" \
        $table [dict get $stage input_slew] [dict get $chain load] $worked [dict get $stage delay]]
    expr {abs($worked - [dict get $stage delay]) < 0.01}
} -result 1
