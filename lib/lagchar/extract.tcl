# Layout extraction of kit cells with Magic
namespace eval ::lagchar::extract {
    variable script [file join $::lagchar::root magic extract.tcl]
}

proc ::lagchar::extract::run {cells outdir} {
    variable script

    # Inputs
    if {[llength $cells] == 0} {
        ::lagchar::fail "extract: no cells given"
    }
    foreach cell $cells {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            ::lagchar::fail "extract: $cell: not a cell name"
        }
    }
    set cells [lsort -unique $cells]
    set magic [auto_execok magic]
    if {$magic eq ""} {
        ::lagchar::fail "extract: magic is not on the PATH"
    }
    set gds [::lagchar::kit_file gds]
    set magicrc [::lagchar::kit_file magicrc]
    set kit_spice [::lagchar::kit_file spice]
    foreach path [list $gds $magicrc $kit_spice $script] {
        if {![file readable $path]} {
            ::lagchar::fail "extract: cannot read $path"
        }
    }

    # Magic run
    set outdir [file normalize $outdir]
    set run_dir [file join $outdir magic_run]
    file delete -force $run_dir
    file mkdir $run_dir
    set log [file join $run_dir magic.log]
    # the kit's magicrc finds its technology file through PDK_ROOT, so magic
    # gets the kit that we read even where PDK_ROOT is unset
    set saved [array get ::env LAGCHAR_*]
    set ::env(LAGCHAR_GDS) $gds
    set ::env(LAGCHAR_CELLS) [join $cells " "]
    set ::env(LAGCHAR_RUN_DIR) $run_dir
    try {
        set status [catch {
            exec env PDK_ROOT=[file dirname [::lagchar::kit_root]] \
                {*}$magic -dnull -noconsole -rcfile $magicrc $script < /dev/null >& $log
        } message]
    } finally {
        foreach name {LAGCHAR_GDS LAGCHAR_CELLS LAGCHAR_RUN_DIR} {
            unset -nocomplain ::env($name)
        }
        array set ::env $saved
    }
    if {$status != 0} {
        ::lagchar::fail "extract: [join $cells {, }]: magic failed ([last_error $log $message]), see $log"
    }
    if {![file exists [file join $run_dir done]]} {
        ::lagchar::fail "extract: [join $cells {, }]: magic stopped before the end, see $log"
    }

    # Netlists in kit port order
    set kit_text [::lagchar::read_text $kit_spice]
    set written {}
    foreach cell $cells {
        set raw [file join $run_dir $cell.spice]
        if {![file exists $raw]} {
            ::lagchar::fail "extract: $cell: magic wrote no netlist, see $log"
        }
        set path [file join $outdir $cell.spice]
        ::lagchar::write_atomic $path [reorder $cell [::lagchar::read_text $raw] $kit_text]
        dict set written $cell $path
    }
    return $written
}

# Last error line of the Magic log, or the exec message without one
proc ::lagchar::extract::last_error {log message} {
    set found [string trim $message]
    if {[file readable $log]} {
        foreach line [split [::lagchar::read_text $log] \n] {
            if {[string match "magic/extract.tcl: *" $line]} {
                set found [string range $line 19 end]
            }
        }
    }
    return $found
}

# Netlist error message without its stage and cell prefix
proc ::lagchar::extract::reason {cell message} {
    return [string map [list "netlist: $cell: " "" "netlist: " ""] $message]
}

# Magic writes the coupling capacitors in hash-table order, which changes from
# run to run. We sort them by node pair and number them again, so the same
# layout always gives the same text and the same cache keys.
proc ::lagchar::extract::canonical_capacitors {body} {
    set others {}
    set capacitors {}
    foreach line $body {
        if {[string match -nocase c* $line]} {
            if {[llength $line] != 4} {
                ::lagchar::fail "extract: capacitor line \"$line\" is not NAME NODE NODE VALUE"
            }
            lassign $line name first second value
            lappend capacitors [list {*}[lsort [list $first $second]] $value]
        } else {
            lappend others $line
        }
    }
    set index 0
    foreach capacitor [lsort -dictionary $capacitors] {
        lappend others "C$index [join $capacitor { }]"
        incr index
    }
    return $others
}

# Netlist text with the kit's port order and our header
proc ::lagchar::extract::reorder {cell raw kit_text} {
    if {[catch {::lagchar::netlist::parse_subckt $raw $cell} message]} {
        ::lagchar::fail "extract: $cell: [reason $cell $message]"
    }
    if {[catch {::lagchar::netlist::ports $kit_text $cell} kit_ports]} {
        ::lagchar::fail "extract: $cell: kit netlist: [reason $cell $kit_ports]"
    }
    set extracted_ports [::lagchar::netlist::ports $raw $cell]
    if {[lsort $extracted_ports] ne [lsort $kit_ports]} {
        set extra {}
        foreach port $extracted_ports {
            if {$port ni $kit_ports} {
                lappend extra $port
            }
        }
        set missing {}
        foreach port $kit_ports {
            if {$port ni $extracted_ports} {
                lappend missing $port
            }
        }
        ::lagchar::fail "extract: $cell: port set differs from the kit\
            (extra: [expr {$extra eq {} ? "none" : $extra}],\
            missing: [expr {$missing eq {} ? "none" : $missing}])"
    }
    set body [canonical_capacitors [lindex [::lagchar::netlist::subckt_lines $raw $cell] 1]]

    set lines [list \
        "* $cell generated by lagchar extraction with Magic from the kit GDS" \
        ".subckt $cell [join $kit_ports " "]"]
    lappend lines {*}$body ".ends" ""
    return [join $lines \n]
}
