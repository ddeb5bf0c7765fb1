# Layout extraction of kit cells with Magic
namespace eval ::lagchar::extract {
    variable script [file join $::lagchar::root magic extract.tcl]
    # cells of the last run, by where their netlist came from
    variable counts {cached 0 extracted 0 garbled 0}
}

# Writes OUTDIR/CELL.spice for every cell and returns the dict cell -> path.
# The raw Magic netlist of each cell is cached, by default in
# BUILD/cache/extract when OUTDIR is BUILD/netlists, and Magic runs once for
# the cells that have no valid entry. Options -cache, -gds, -magicrc,
# -script and -spice replace the cache folder and the input files.
proc ::lagchar::extract::run {cells outdir args} {
    variable script
    variable counts
    set counts {cached 0 extracted 0 garbled 0}

    # Cells and options
    if {[llength $cells] == 0} {
        ::lagchar::fail "extract: no cells given"
    }
    foreach cell $cells {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            ::lagchar::fail "extract: $cell: not a cell name"
        }
    }
    set cells [lsort -unique $cells]
    set outdir [file normalize $outdir]
    set options [dict create \
        -cache [file join [file dirname $outdir] cache extract] \
        -gds [::lagchar::kit_file gds] \
        -magicrc [::lagchar::kit_file magicrc] \
        -script $script \
        -spice [::lagchar::kit_file spice]]
    if {[llength $args] % 2 != 0} {
        ::lagchar::fail "extract: option without a value: [lindex $args end]"
    }
    foreach {name value} $args {
        if {![dict exists $options $name]} {
            ::lagchar::fail "extract: unknown option $name"
        }
        dict set options $name [file normalize $value]
    }
    set cache [dict get $options -cache]
    set gds [dict get $options -gds]
    set magicrc [dict get $options -magicrc]
    set magic_script [dict get $options -script]
    set kit_spice [dict get $options -spice]

    # Inputs
    set magic [auto_execok magic]
    if {$magic eq ""} {
        ::lagchar::fail "extract: magic is not on the PATH"
    }
    # the kit's magicrc loads this technology file through PDK_ROOT, which we
    # point at the kit, and the file holds the extraction rules
    set tech [file join [::lagchar::kit_root] libs.tech magic sky130A.tech]
    foreach path [list $gds $magicrc $tech $kit_spice $magic_script] {
        if {![file readable $path]} {
            ::lagchar::fail "extract: cannot read $path"
        }
    }

    # Cache lookup
    set shared [list gds [::lagchar::cache::file_hash $gds] script [::lagchar::read_text $magic_script] \
        magicrc [::lagchar::read_text $magicrc] tech [::lagchar::cache::file_hash $tech] \
        version [magic_version $magic]]
    set keys {}
    set raw {}
    set missing {}
    foreach cell $cells {
        set key [::lagchar::sha256 [list {*}$shared cell $cell]]
        dict set keys $cell $key
        set found [fetch $cache $cell $key]
        if {[llength $found]} {
            dict set raw $cell [lindex $found 0]
            dict incr counts cached
        } else {
            lappend missing $cell
        }
    }

    # Magic for the rest
    if {[llength $missing]} {
        set raw [dict merge $raw [magic_run $magic $missing $outdir $gds $magicrc $magic_script]]
        dict set counts extracted [llength $missing]
    }

    # Netlists in kit port order
    set kit_text [::lagchar::read_text $kit_spice]
    set written {}
    foreach cell $cells {
        set text [dict get $raw $cell]
        set path [file join $outdir $cell.spice]
        ::lagchar::write_atomic $path [reorder $cell $text $kit_text]
        if {$cell in $missing} {
            store $cache $cell [dict get $keys $cell] $text
        }
        dict set written $cell $path
    }
    return $written
}

# The wrapper script runs the Magic binary for --version, which prints the
# number and exits without reading an rcfile, a technology or a layout.
proc ::lagchar::extract::magic_version {magic} {
    if {[catch {exec {*}$magic --version < /dev/null} output]} {
        ::lagchar::fail "extract: magic --version failed: [lindex [split [string trim $output] \n] 0]"
    }
    set output [string trim $output]
    if {![regexp {^[0-9]+(\.[0-9]+)+$} $output]} {
        ::lagchar::fail "extract: magic --version printed no version number: [lindex [split $output \n] 0]"
    }
    return $output
}

proc ::lagchar::extract::entry_path {cache cell key} {
    return [file join $cache $cell.$key.tcl]
}

# The cached raw netlist as a one-element list, or an empty list on a miss.
# A damaged entry is deleted and named, so the cell extracts again.
proc ::lagchar::extract::fetch {cache cell key} {
    variable counts
    set path [entry_path $cache $cell $key]
    if {![file exists $path]} {
        return {}
    }
    set entry [::lagchar::read_text $path]
    if {[catch {
        expr {[lsort [dict keys $entry]] eq {cell checksum key netlist}
            && [dict get $entry cell] eq $cell && [dict get $entry key] eq $key
            && [::lagchar::sha256 [dict get $entry netlist]] eq [dict get $entry checksum]}
    } valid] || !$valid} {
        file delete $path
        dict incr counts garbled
        puts stderr "extract: $cell: damaged cache entry $path deleted, extracting again"
        return {}
    }
    return [list [dict get $entry netlist]]
}

proc ::lagchar::extract::store {cache cell key text} {
    set entry [dict create cell $cell key $key checksum [::lagchar::sha256 $text] netlist $text]
    ::lagchar::write_atomic [entry_path $cache $cell $key] $entry
}

# One Magic run over the cells, returning the dict cell -> raw netlist
proc ::lagchar::extract::magic_run {magic cells outdir gds magicrc script} {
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

    # Raw netlists
    set raw {}
    foreach cell $cells {
        set path [file join $run_dir $cell.spice]
        if {![file exists $path]} {
            ::lagchar::fail "extract: $cell: magic wrote no netlist, see $log"
        }
        dict set raw $cell [::lagchar::read_text $path]
    }
    return $raw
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
