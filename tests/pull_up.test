source [file join [file dirname [file normalize [info script]]] common.tcl]

set pull_up_nor2 sky130_fd_sc_hd__nor2_1
set pull_up_nor2_text [::lagchar::read_text [file join $::cases_dir nor2_1_extracted.spice]]
set pull_up_two [::lagchar::netlist::parse_subckt \
    [::lagchar::read_text [file join $::cases_dir two_output_cell.spice]] two_output_cell]

proc nor2_pull_up {state {text ""}} {
    if {$text eq ""} {
        set text $::pull_up_nor2_text
    }
    set parsed [::lagchar::netlist::parse_subckt $text $::pull_up_nor2]
    return [::lagchar::netlist::pull_up_devices $parsed $::pull_up_nor2 Y $state]
}

test pull_up-1 {nor2_1 with both inputs low pulls up through its two series pfets} -body {
    nor2_pull_up {A 0 B 0}
} -result {X0 X2}

test pull_up-2 {a pfet in series with one held off is on no path} -body {
    list [nor2_pull_up {A 0 B 1}] [nor2_pull_up {A 1 B 0}]
} -result {{} {}}

test pull_up-3 {a parallel pfet held off by the state is left out} -body {
    list [::lagchar::netlist::pull_up_devices $pull_up_two two_output_cell Y {A 0 B 1}] \
        [::lagchar::netlist::pull_up_devices $pull_up_two two_output_cell Y {A 0 B 0}]
} -result {X0 {X0 X1}}

test pull_up-4 {a pfet gated by a node of the cell follows that node's level} -body {
    list [::lagchar::netlist::pull_up_devices $pull_up_two two_output_cell Z {A 1 B 1}] \
        [::lagchar::netlist::pull_up_devices $pull_up_two two_output_cell Z {A 0 B 1}]
} -result {X4 {}}

test pull_up-5 {a pfet whose gate has no level counts as on} -body {
    ::lagchar::netlist::pull_up_devices $pull_up_two two_output_cell Y {A 0}
} -result {X0 X1}

test pull_up-6 {the instrumented netlist gives the same pull-up as the plain one} -body {
    nor2_pull_up {A 0 B 0} [::lagchar::netlist::instrument $pull_up_nor2_text $pull_up_nor2]
} -result {X0 X2}

test pull_up-7 {an output that is not a port fails} -body {
    error_of {::lagchar::netlist::pull_up_devices $pull_up_two two_output_cell Q {A 0 B 0}}
} -result {netlist: two_output_cell has no port Q}

test pull_up-8 {node levels of two_output_cell, a node tied to neither rail left without one} -body {
    set levels [::lagchar::netlist::node_levels $pull_up_two two_output_cell {A 1 B 0}]
    lmap node {y z mid} {expr {[dict exists $levels $node] ? [dict get $levels $node] : "none"}}
} -result {1 0 none}

cleanupTests
