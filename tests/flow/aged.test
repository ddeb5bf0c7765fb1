source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Stress records of the aged tt corner
set flow [flow_corner tt_025C_1v80_nbti10y]
set corner [dict get $flow corner]
set build [dict get $flow build]

proc aged_record {build corner cell} {
    set path [file join $build stress [dict get $corner name] $cell.tcl]
    if {![file exists $path]} {
        error "no stress record $path"
    }
    return [lindex [::lagchar::file_variables $path devices] 0]
}

# The pfet between VPWR and an output
proc aged_output_pfet {build cell output} {
    set parsed [::lagchar::netlist::parse_subckt [::lagchar::read_text [file join $build netlists $cell.spice]] $cell]
    set found {}
    foreach device [dict get $parsed devices] {
        if {[string match *pfet* [dict get $device model]]
                && [lsort [list [dict get $device d] [dict get $device s]]] eq [lsort [list VPWR $output]]} {
            lappend found [dict get $device name]
        }
    }
    if {[llength $found] != 1} {
        error "$cell has [llength $found] pfets between VPWR and $output"
    }
    return [lindex $found 0]
}

foreach cell [dict get $corner cells] {
    test aged-record-$cell "$cell: some pfet stressed, every nfet unshifted" -body {
        set record [aged_record $build $corner $cell]
        set stressed 0
        set nfet_shifts {}
        dict for {name entry} $record {
            if {[string match *nfet* [dict get $entry model]]} {
                lappend nfet_shifts [dict get $entry dvt]
            } elseif {[dict get $entry stressed]} {
                incr stressed
            }
        }
        list [expr {$stressed > 0}] [lsort -unique $nfet_shifts]
    } -result {1 0.0}
}

# With every input low the fa_1 output pfets are off, yet a cell resting
# with A and B high stresses the COUT pfet, so the library record shifts it
test aged-fa_1-cout {the fa_1 COUT pfet is shifted in the library record and unstressed with every input low} -body {
    set cell sky130_fd_sc_hd__fa_1
    set pfet [aged_output_pfet $build $cell COUT]
    set entry [dict get [aged_record $build $corner $cell] $pfet]

    set low [dict replace $corner name [dict get $corner name]_all_low cells [list $cell]]
    set profile [::lagchar::stress::load_profile [file join $::project_root [dict get $corner stress]]]
    dict set profile state [list $cell {A 0 B 0 CIN 0}]
    set all_low [dict get [::lagchar::stress::records $low $profile [dict get $flow template] $build] $cell $pfet]
    puts [format "fa_1 COUT pfet %s: %.2f mV from state %s, stressed %d with every input low" \
        $pfet [expr {[dict get $entry dvt] * 1e3}] [dict get $entry state] [dict get $all_low stressed]]
    list [dict get $entry stressed] [expr {[dict get $entry dvt] > 0.04}] \
        [expr {[dict get $entry state] ne {A 0 B 0 CIN 0}}] [dict get $all_low stressed]
} -result {1 1 1 0}

cleanupTests
