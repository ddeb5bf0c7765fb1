# Yosys and ABC checks of a written Liberty file
package require json

namespace eval ::lagchar::mapping {
    variable adder_mux [file join $::lagchar::root synth adder_mux.v]
    variable abc_script [file join $::lagchar::root synth abc.script]
    variable runs 0

    # Lines that ABC prints on a good read_lib. None of our cells is a
    # buffer, so the buffer warning is expected.
    variable abc_notes {
        "Warnings: genlib library reader cannot detect the buffer gate."
        "Some parts of the supergate-based technology mapper may not work correctly."
    }
    variable abc_summary {^Library "[^"]*" from "[^"]*" has (\d+) cells \((\d+) skipped: (\d+) seq; (\d+) tri-state; (\d+) no func; (\d+) dont_use; (\d+) with 2 outputs; (\d+) with 3\+ outputs\)\.\s+Time =\s+[0-9.]+ sec$}
    variable abc_multi_output {^Warning: Detected \d+ multi-output cells \(for example, "[^"]*"\)\.$}
}

# A line of tool output for a one-line message
proc ::lagchar::mapping::shown {line} {
    set line [regsub -all {\s+} [string trim $line] " "]
    if {[string length $line] > 160} {
        set line "[string range $line 0 156]..."
    }
    return "\"$line\""
}

# Both tools take paths in double quotes, and ABC splits commands on ";"
proc ::lagchar::mapping::usable_path {path what} {
    set path [file normalize $path]
    if {[regexp {[";\n\r]} $path]} {
        ::lagchar::fail "mapping: $what path $path holds a quote, semicolon or line break"
    }
    if {![file isfile $path] || ![file readable $path]} {
        ::lagchar::fail "mapping: cannot read $what $path"
    }
    return $path
}

proc ::lagchar::mapping::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        ::lagchar::fail "mapping: $name is not on the PATH"
    }
    return $path
}

proc ::lagchar::mapping::exit_reason {options} {
    set code [dict get $options -errorcode]
    switch -- [lindex $code 0] {
        CHILDSTATUS { return "exit code [lindex $code 2]" }
        CHILDKILLED { return "killed by [lindex $code 2]" }
        POSIX       { return [lindex $code end] }
        default     { return "exec failed" }
    }
}

# One JSON value and nothing else
proc ::lagchar::mapping::json_value {text label what} {
    if {[catch {::json::validate $text} valid] || !$valid
            || [catch {llength [::json::many-json2dict $text]} values] || $values != 1} {
        ::lagchar::fail "mapping: $label: $what is not one JSON value"
    }
    return [::json::json2dict $text]
}

proc ::lagchar::mapping::count {value} {
    return [expr {[string is entier -strict $value] && $value >= 0}]
}

# ABC read

# Summary of a read_lib run. Every line must be known, so that a message
# such as "Cannot open input file" or "Library with only 2 cell classes
# cannot be used", which ABC prints with exit code 0, fails the check.
proc ::lagchar::mapping::parse_abc_read {output label} {
    variable abc_notes
    variable abc_summary
    variable abc_multi_output

    set summary {}
    foreach line [split $output \n] {
        set line [string trimright $line]
        if {$line eq "" || [string match "======== ABC command line *" $line]} {
            continue
        }
        if {[regexp $abc_summary $line -> cells skipped sequential three_state no_function]} {
            if {[dict size $summary]} {
                ::lagchar::fail "mapping: $label: ABC printed two library summaries"
            }
            set summary [dict create cells $cells skipped $skipped sequential $sequential \
                three_state $three_state no_function $no_function]
            continue
        }
        if {$line in $abc_notes || [regexp $abc_multi_output $line]} {
            continue
        }
        ::lagchar::fail "mapping: $label: unexpected ABC line [shown $line]"
    }

    if {![dict size $summary]} {
        ::lagchar::fail "mapping: $label: no library summary from ABC"
    }
    if {[dict get $summary cells] == 0} {
        ::lagchar::fail "mapping: $label: ABC read no cell"
    }
    if {[dict get $summary no_function] > 0} {
        ::lagchar::fail "mapping: $label: ABC skipped [dict get $summary no_function] cells without a function"
    }
    return $summary
}

proc ::lagchar::mapping::abc_read {library} {
    set library [usable_path $library library]
    set abc [tool yosys-abc]
    set label "ABC cannot read $library"

    # A bad table stops ABC on an assertion with SIGABRT, before its
    # buffered standard output is written, so the last stderr line is the
    # reason. The size assertions of Scl_LibertyScanTable compare a table's
    # index with the one of the template that it names.
    if {[catch {exec {*}$abc -c "read_lib \"$library\"" < /dev/null 2>@1} output options]} {
        set reason "yosys-abc [exit_reason $options]"
        set lines [lsearch -all -inline -not -glob [split [string trim $output] \n] "child *"]
        if {[llength $lines]} {
            set last [lindex $lines end]
            regexp {Assertion .* failed\.?} $last last
            append reason ", [shown $last]"
            if {[regexp {Vec_FltSize\(vIndex[12]\) == Vec_FltSize\(vInd[12]\)} $last]} {
                set reason "a table index differs in length from its lu_table_template ($reason)"
            }
        }
        ::lagchar::fail "mapping: $label: $reason"
    }
    return [parse_abc_read $output $label]
}

# Yosys runs

proc ::lagchar::mapping::first_error {log} {
    if {![file readable $log]} {
        return ""
    }
    foreach line [split [::lagchar::read_text $log] \n] {
        if {[string match "ERROR: *" $line]} {
            return [string trim [string range $line 7 end]]
        }
    }
    return ""
}

# Fresh folder for TMPDIR. Yosys keeps a converted copy of each Liberty file
# there, found by path and trusted while it is no older than the file by
# whole seconds, so a library rewritten in place could be mapped from the
# previous copy. The path is kept short, because yosys-abc hung with a TMPDIR
# of 36 characters or more when TERM was unset (Yosys 0.69).
proc ::lagchar::mapping::temporary_folder {} {
    variable runs
    incr runs
    set path [file join /tmp lagchar-yosys-[pid]-$runs]
    if {[string length $path] > 35} {
        ::lagchar::fail "mapping: temporary folder $path is longer than yosys-abc takes"
    }
    file delete -force $path
    file mkdir $path
    return $path
}

# Run one Yosys script quietly with its own log. With -q, Yosys prints only
# warnings and errors, so any console line fails the step.
proc ::lagchar::mapping::run_yosys {label folder step script} {
    set yosys [tool yosys]
    set script_path [file join $folder $step.ys]
    set log [file join $folder $step.log]
    ::lagchar::write_atomic $script_path $script
    file delete -force $log
    set temporary [temporary_folder]

    set failed [catch {exec env TMPDIR=$temporary {*}$yosys -q -l $log -s $script_path < /dev/null 2>@1} \
        output options]
    file delete -force $temporary
    if {$failed} {
        set error [first_error $log]
        if {$error ne ""} {
            set error ": [shown $error]"
        }
        ::lagchar::fail "mapping: $label: yosys $step [exit_reason $options]$error, see $log"
    }
    set lines [lsearch -all -inline -not -exact [split [string trim $output] \n] ""]
    if {[llength $lines]} {
        ::lagchar::fail "mapping: $label: yosys $step printed [shown [lindex $lines 0]], see $log"
    }
    set ended 0
    foreach line [split [::lagchar::read_text $log] \n] {
        if {[string match "End of script.*" $line]} {
            set ended 1
        }
    }
    if {!$ended} {
        ::lagchar::fail "mapping: $label: yosys $step stopped before the end, see $log"
    }
}

# Cell names of a write_json dump after read_liberty -lib
proc ::lagchar::mapping::library_cells {text label} {
    set dump [json_value $text $label "library dump"]
    if {![dict exists $dump modules]} {
        ::lagchar::fail "mapping: $label: library dump has no modules"
    }
    set cells {}
    dict for {name module} [dict get $dump modules] {
        if {![dict exists $module attributes blackbox]} {
            ::lagchar::fail "mapping: $label: library module $name is not a black box"
        }
        lappend cells $name
    }
    if {![llength $cells]} {
        ::lagchar::fail "mapping: $label: Yosys read no cell from the library"
    }
    return [lsort $cells]
}

# Cell counts by type of the one module in a stat -json report
proc ::lagchar::mapping::stat_cells {text top label} {
    set stat [json_value $text $label stat]
    if {![dict exists $stat modules]} {
        ::lagchar::fail "mapping: $label: stat has no modules"
    }
    set modules [dict keys [dict get $stat modules]]
    if {$modules ne [list "\\$top"]} {
        ::lagchar::fail "mapping: $label: stat lists modules [join $modules {, }], not $top alone"
    }
    set module [dict get $stat modules "\\$top"]
    foreach field {num_cells num_cells_by_type} {
        if {![dict exists $module $field]} {
            ::lagchar::fail "mapping: $label: stat has no $field"
        }
    }
    set total [dict get $module num_cells]
    set by_type [dict get $module num_cells_by_type]
    if {![count $total] || [catch {dict size $by_type}]} {
        ::lagchar::fail "mapping: $label: stat cell counts are not numbers"
    }
    set sum 0
    dict for {type number} $by_type {
        if {![count $number]} {
            ::lagchar::fail "mapping: $label: stat count of $type is [shown $number]"
        }
        incr sum $number
    }
    if {$sum != $total} {
        ::lagchar::fail "mapping: $label: stat counts add up to $sum, not $total"
    }
    if {$total == 0} {
        ::lagchar::fail "mapping: $label: mapped netlist has no cell"
    }
    return [lsort -stride 2 $by_type]
}

# Fails on any cell type that the library does not hold, such as a
# $_DFF_P_ or $_AND_ left by Yosys
proc ::lagchar::mapping::check_mapped {counts library_cells label} {
    set unmapped {}
    dict for {type number} $counts {
        if {$type ni $library_cells} {
            lappend unmapped "$type ($number)"
        }
    }
    if {[llength $unmapped]} {
        ::lagchar::fail "mapping: $label: unmapped cells [join $unmapped {, }]"
    }
}

# Verdict of equiv_status as written by tee
proc ::lagchar::mapping::equiv_verdict {text label} {
    set found ""
    set proven ""
    set unproven ""
    set success 0
    foreach line [split $text \n] {
        set line [string trimright $line]
        if {$line eq "" || [regexp {^[0-9.]+ Executing EQUIV_STATUS pass\.$} $line]} {
            continue
        }
        if {$found eq "" && [regexp {^Found (\d+) \$equiv cells in \S+:$} $line -> found]} {
            continue
        }
        if {$proven eq "" && [regexp {^  Of those cells (\d+) are proven and (\d+) are unproven\.$} \
                $line -> proven unproven]} {
            continue
        }
        if {!$success && $line eq "  Equivalence successfully proven!"} {
            set success 1
            continue
        }
        ::lagchar::fail "mapping: $label: unexpected equiv_status line [shown $line]"
    }
    if {$found eq "" || $proven eq "" || !$success} {
        ::lagchar::fail "mapping: $label: equiv_status gave no verdict"
    }
    if {$found == 0 || $proven != $found || $unproven != 0} {
        ::lagchar::fail "mapping: $label: $proven of $found equivalence points proven"
    }
    return [dict create points $found verdict proven]
}

# Mapping with equivalence

proc ::lagchar::mapping::map_check {library folder {design ""}} {
    variable adder_mux
    variable abc_script
    if {$design eq ""} {
        set design $adder_mux
    }
    set library [usable_path $library library]
    set design [usable_path $design design]
    set script [usable_path $abc_script "ABC script"]
    set top [file rootname [file tail $design]]
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $top]} {
        ::lagchar::fail "mapping: design file $design does not name a module"
    }
    set label "$top on $library"
    set folder [file normalize $folder]
    if {[regexp {[";\n\r]} $folder]} {
        ::lagchar::fail "mapping: output folder $folder holds a quote, semicolon or line break"
    }
    file mkdir $folder
    set cells_path [file join $folder library.json]
    set stat_path [file join $folder stat.json]
    set netlist [file join $folder netlist.v]
    set verdict_path [file join $folder equiv.txt]
    file delete $cells_path $stat_path $netlist $verdict_path

    # Mapping
    run_yosys $label $folder map [join [list \
        "read_liberty -lib \"$library\"" \
        "write_json \"$cells_path\"" \
        "read_verilog \"$design\"" \
        "synth -flatten -top $top" \
        "abc -liberty \"$library\" -script \"$script\"" \
        "opt_clean" \
        "tee -q -o \"$stat_path\" stat -json" \
        "write_verilog -noattr \"$netlist\"" \
    ] \n]\n
    foreach path [list $cells_path $stat_path $netlist] {
        if {![file exists $path]} {
            ::lagchar::fail "mapping: $label: yosys map wrote no [file tail $path]"
        }
    }
    set library_cells [library_cells [::lagchar::read_text $cells_path] $label]
    set counts [stat_cells [::lagchar::read_text $stat_path] $top $label]
    check_mapped $counts $library_cells $label

    # Equivalence with the RTL. The whole library is read with its functions
    # and without -ignore_miss_func, so a cell written without a function
    # stops the check. ebufn_2 comes in as a $tribuf, which has no SAT model,
    # so a netlist using it would fail rather than pass. ABC skips
    # three-state cells and never places it. fa_1 comes in as a module with
    # two outputs and proves like any other cell.
    run_yosys $label $folder equiv [join [list \
        "read_verilog \"$design\"" \
        "hierarchy -top $top" \
        "proc" \
        "flatten" \
        "opt_clean" \
        "rename $top gold" \
        "design -stash gold" \
        "read_liberty \"$library\"" \
        "read_verilog \"$netlist\"" \
        "hierarchy -top $top" \
        "flatten" \
        "opt_clean" \
        "rename $top gate" \
        "design -stash gate" \
        "design -copy-from gold -as gold gold" \
        "design -copy-from gate -as gate gate" \
        "equiv_make gold gate equiv" \
        "hierarchy -top equiv" \
        "equiv_simple" \
        "equiv_induct" \
        "tee -q -o \"$verdict_path\" equiv_status -assert" \
    ] \n]\n
    if {![file exists $verdict_path]} {
        ::lagchar::fail "mapping: $label: yosys equiv wrote no verdict"
    }
    set verdict [equiv_verdict [::lagchar::read_text $verdict_path] $label]

    set total 0
    foreach number [dict values $counts] {
        incr total $number
    }
    return [dict merge $verdict [dict create library $library design $design netlist $netlist \
        cells $counts total $total]]
}
