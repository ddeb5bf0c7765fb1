source [file join [file dirname [file normalize [info script]]] common.tcl]

set paths_scratch [file join /tmp lagchar_paths_test[pid]]
file delete -force $paths_scratch
file mkdir $paths_scratch
set paths_sample [file join $::project_root liberty tt_025C_1v80.lib]
set paths_chain [::lagchar::paths::chain_bus_netlist]
set paths_chain_list [::lagchar::paths::path_list chain_bus]
set paths_adder_list [::lagchar::paths::path_list adder_mux]
set paths_runs 0

testConstraint kit [expr {![catch {::lagchar::kit_file liberty} paths_kit_liberty]
    && [file readable $paths_kit_liberty]}]

proc paths_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc paths_folder {} {
    incr ::paths_runs
    return [file join $::paths_scratch run$::paths_runs]
}

# Libraries

# The kit's tt Liberty cut to some cells, header included. The committed
# sample holds only nor2_1 and ebufn_2, so fa_1 and the cells that ABC maps
# come from the kit.
proc paths_kit_cut {path cells} {
    set text [::lagchar::read_text $::paths_kit_liberty]
    set starts [lmap match [regexp -all -inline -indices -line {^\s*cell \("[^"]+"\)} $text] {
        lindex $match 0
    }]
    set cut [string range $text 0 [lindex $starts 0]-1]
    set found {}
    foreach start $starts end [concat [lrange $starts 1 end] [string length $text]] {
        regexp {cell \("([^"]+)"\)} [string range $text $start $start+200] -> name
        if {$name in $cells} {
            append cut [string range $text $start $end-1]
            lappend found $name
        }
    }
    if {[lsort $found] ne [lsort $cells]} {
        error "the kit Liberty holds [lsort $found] of [lsort $cells]"
    }
    ::lagchar::write_atomic $path "$cut\}\n"
    return $path
}

# A copy with every cell_rise and cell_fall value times a factor
proc paths_scaled {source target factor} {
    set lines {}
    set table 0
    set values 0
    set scaled 0
    foreach line [split [::lagchar::read_text $source] \n] {
        if {[regexp {^\s*(cell_rise|cell_fall)\s*\(} $line]} {
            set table 1
        }
        if {$table && [regexp {^\s*values\s*\(} $line]} {
            set values 1
            incr scaled
        }
        if {$values} {
            set parts [split $line \"]
            for {set index 1} {$index < [llength $parts]} {incr index 2} {
                set numbers [lmap number [split [lindex $parts $index] ,] {
                    format %.10g [expr {[string trim $number] * $factor}]
                }]
                lset parts $index [join $numbers ", "]
            }
            set line [join $parts \"]
            if {[string match "*);*" $line]} {
                set values 0
                set table 0
            }
        }
        lappend lines $line
    }
    if {!$scaled} {
        error "no delay table in $source"
    }
    ::lagchar::write_atomic $target [join $lines \n]
    return $target
}

# A derate file from rows of cell, bound, edge and factor
proc paths_derate {name rows} {
    set text "# derates of a test\n"
    foreach row $rows {
        lassign $row cell bound edge factor
        append text "set_timing_derate -cell_delay -$bound -$edge $factor \[get_lib_cells */sky130_fd_sc_hd__$cell\]\n"
    }
    set path [file join $::paths_scratch $name.tcl]
    ::lagchar::write_atomic $path $text
    return $path
}

# Factors of one bound for hand_delay, 1 for a cell or edge the rows leave out
proc paths_factors {rows bound cells} {
    set factors {}
    foreach cell $cells {
        dict set factors sky130_fd_sc_hd__$cell {rise 1.0 fall 1.0}
    }
    foreach row $rows {
        lassign $row cell row_bound edge factor
        if {$row_bound eq $bound} {
            dict set factors sky130_fd_sc_hd__$cell $edge $factor
        }
    }
    return $factors
}

# Records

# A record with one path per item of name, late and early arrival (both
# edges alike), as run returns it
proc paths_record {items} {
    set paths {}
    foreach {name late early} $items {
        set timed [dict create from a to y case {}]
        foreach edge {rise fall} {
            dict set timed $edge late [dict create arrival $late end_edge rise stages {}]
            dict set timed $edge early [dict create arrival $early end_edge rise stages {}]
        }
        dict set paths $name $timed
    }
    return [dict create design test paths $paths warnings_469 {}]
}

proc paths_verdicts {comparison} {
    set verdicts {}
    dict for {name edges} $comparison {
        lappend verdicts $name [dict get $edges rise late_pass] [dict get $edges rise early_pass]
    }
    return $verdicts
}

test paths-compare-1 {a late derated path must not be shorter, an early one not longer, with no tolerance} -body {
    set derated [paths_record {longer 101.0 99.0 shorter 99.0 101.0 equal 100.0 100.0 hair 99.999999 100.000001}]
    set corner [paths_record {longer 100.0 100.0 shorter 100.0 100.0 equal 100.0 100.0 hair 100.0 100.0}]
    paths_verdicts [::lagchar::paths::compare $derated $corner]
} -result {longer 1 1 shorter 0 0 equal 1 1 hair 0 0}

test paths-compare-2 {the verdicts turn over when the records swap} -body {
    set derated [paths_record {longer 100.0 100.0 shorter 100.0 100.0 equal 100.0 100.0}]
    set corner [paths_record {longer 101.0 99.0 shorter 99.0 101.0 equal 100.0 100.0}]
    paths_verdicts [::lagchar::paths::compare $derated $corner]
} -result {longer 0 0 shorter 1 1 equal 1 1}

test paths-compare-3 {pessimism is the late derated path over the corner's, less one} -body {
    set comparison [::lagchar::paths::compare [paths_record {one 110.0 90.0}] [paths_record {one 100.0 95.0}]]
    set row [dict get $comparison one fall]
    list [format %.6f [dict get $row pessimism]] [dict get $row late_base] [dict get $row late_corner] \
        [dict get $row early_base] [dict get $row early_corner]
} -result {0.100000 110.0 100.0 90.0 95.0}

test paths-compare-4 {records of other paths are not compared} -body {
    paths_stop {::lagchar::paths::compare [paths_record {one 1.0 1.0}] [paths_record {two 1.0 1.0}]}
} -result {paths: the derated and corner records time different paths}

test paths-compare-5 {a corner path that is not positive has no pessimism} -body {
    paths_stop {::lagchar::paths::compare [paths_record {one 1.0 -2.0}] [paths_record {one -1.0 -2.0}]}
} -result {paths: one rise: the corner's late arrival is -1.0 ps, so its pessimism is not defined}

test paths-hand-1 {hand_delay takes each cell's factor for its input edge} -body {
    set stages {
        {instance u1 cell inv from A to Y from_edge rise to_edge fall delay 10.0}
        {instance u2 cell nor from B to Y from_edge fall to_edge rise delay 20.0}
    }
    list [::lagchar::paths::hand_delay $stages {inv {rise 1.5 fall 3.0} nor {rise 7.0 fall 2.0}}] \
        [paths_stop {::lagchar::paths::hand_delay $stages {inv {rise 1.5 fall 3.0}}}]
} -result {55.0 {paths: no fall factor for nor}}

test paths-list-1 {a path list entry that is not name, from, to and case fails} -body {
    set bad [file join $paths_scratch bad_list.tcl]
    set messages {}
    foreach list {
        {{one a y}}
        {{one a y {sel}}}
        {{one a y {sel 2}}}
        {{one a y {sel 1 sel 0}}}
        {{one a y {}} {one b y {}}}
        {{one {a b} y {}}}
    } {
        ::lagchar::write_atomic $bad "set paths [list $list]\n"
        lappend messages [string map [list $bad LIST] [paths_stop {::lagchar::paths::read_list $bad}]]
    }
    join $messages \n
} -result {paths: path list LIST: {one a y} is not name, from, to and case
paths: path list LIST: case of one is not pins and values, each pin once
paths: path list LIST: case of one holds "2", not 0 or 1
paths: path list LIST: case of one is not pins and values, each pin once
paths: path list LIST: path name "one" is not a new word
paths: path list LIST: one names "a b", which is not a port or pin}

# OpenSTA runs on the chain and bus netlist: the sample for ebufn_2 and the
# kit's fa_1, as base, derated base and corner

if {[testConstraint kit]} {
    set paths_fa [paths_kit_cut [file join $paths_scratch kit_fa_1.lib] sky130_fd_sc_hd__fa_1]
    set paths_base [list $paths_sample $paths_fa]
    set paths_corner [list [paths_scaled $paths_sample [file join $paths_scratch sample_scaled.lib] 1.05] \
        [paths_scaled $paths_fa [file join $paths_scratch kit_fa_1_scaled.lib] 1.05]]
    set paths_rows {
        {fa_1 late rise 1.10} {fa_1 late fall 1.20} {fa_1 early rise 0.95} {fa_1 early fall 0.90}
        {ebufn_2 late rise 1.15} {ebufn_2 late fall 1.06} {ebufn_2 early rise 0.92} {ebufn_2 early fall 0.97}
    }
    set paths_derated_file [paths_derate chain_derate $paths_rows]
}

proc paths_chain {libraries derate {list ""}} {
    if {$list eq ""} {
        set list $::paths_chain_list
    }
    return [::lagchar::paths::run $libraries $derate $::paths_chain chain_bus $list [paths_folder]]
}

test paths-chain-1 {every chain_bus path is timed on both edges, late and early, through fa_1 and ebufn_2} -constraints kit -body {
    set ::paths_chain_base [paths_chain $paths_base ""]
    set cells {}
    set missing {}
    dict for {name timed} [dict get $::paths_chain_base paths] {
        foreach edge {rise fall} {
            lappend cells {*}[::lagchar::paths::cells_on $::paths_chain_base $name $edge]
            foreach kind {late early} {
                if {[dict get $timed $edge $kind arrival] <= 0} {
                    lappend missing "$name $edge $kind"
                }
            }
        }
    }
    list [dict keys [dict get $::paths_chain_base paths]] [lsort -unique $cells] $missing \
        [dict get $::paths_chain_base warnings_469]
} -result {{carry_ripple sum_direct sum_inverted sum_through_carry bus_data bus_enable} {sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__fa_1} {} {}}

test paths-chain-2 {the stages of the carry and bus paths are the sensitised arcs} -constraints kit -body {
    set stages {}
    foreach {name edge} {carry_ripple rise sum_inverted rise bus_data fall bus_enable fall} {
        lappend stages $name [lmap stage [dict get $::paths_chain_base paths $name $edge late stages] {
            string cat [dict get $stage instance] / [dict get $stage from] - [dict get $stage to] \
                " " [dict get $stage from_edge] - [dict get $stage to_edge]
        }]
    }
    set stages
} -result {carry_ripple {{bit0/CIN-COUT rise-rise} {bit1/CIN-COUT rise-rise} {bit2/CIN-COUT rise-rise} {bit3/CIN-COUT rise-rise}} sum_inverted {{bit1/A-SUM rise-fall}} bus_data {{drive0/A-Z fall-fall}} bus_enable {{drive0/TE_B-Z fall-rise}}}

test paths-chain-3 {derated paths equal the hand sum of their stages times the factors, within 0.01 ps} -constraints kit -body {
    set ::paths_chain_derated [paths_chain $paths_base $paths_derated_file]
    set misses {}
    set count 0
    foreach kind {late early} {
        set factors [paths_factors $paths_rows $kind {fa_1 ebufn_2}]
        dict for {name timed} [dict get $::paths_chain_base paths] {
            foreach edge {rise fall} {
                set hand [::lagchar::paths::hand_delay [dict get $timed $edge $kind stages] $factors]
                set derated [dict get $::paths_chain_derated paths $name $edge $kind arrival]
                if {abs($hand - $derated) > 0.01} {
                    lappend misses [format "%s %s %s: hand %.4f, OpenSTA %.4f" $name $edge $kind $hand $derated]
                }
                incr count
            }
        }
    }
    list $count $misses
} -result {24 {}}

test paths-chain-4 {the hand check shows a doubled factor and a swapped edge} -constraints kit -body {
    set stages [dict get $::paths_chain_base paths sum_inverted rise late stages]
    set derated [dict get $::paths_chain_derated paths sum_inverted rise late arrival]
    set factors [paths_factors $paths_rows late {fa_1 ebufn_2}]
    set doubled $factors
    dict set doubled sky130_fd_sc_hd__fa_1 rise 2.2
    set swapped $factors
    dict set swapped sky130_fd_sc_hd__fa_1 {rise 1.20 fall 1.10}
    lmap table [list $factors $doubled $swapped] {
        expr {abs([::lagchar::paths::hand_delay $stages $table] - $derated) <= 0.01}
    }
} -result {1 0 0}

test paths-chain-5 {derates above the scaled corner pass every late and early check, with their pessimism} -constraints kit -body {
    set ::paths_chain_scaled [paths_chain $paths_corner ""]
    set comparison [::lagchar::paths::compare $::paths_chain_derated $::paths_chain_scaled]
    set failed {}
    dict for {name edges} $comparison {
        dict for {edge row} $edges {
            if {![dict get $row late_pass] || ![dict get $row early_pass]} {
                lappend failed "$name $edge"
            }
        }
    }
    # one fa_1 arc rising at the input: 1.10 derate over a 1.05 corner
    list $failed [format %.6f [dict get $comparison sum_direct rise pessimism]]
} -result [list {} [format %.6f [expr {1.10 / 1.05 - 1}]]]

test paths-chain-6 {derates below the corner fail the late check, and above it the early check} -constraints kit -body {
    set rows {{fa_1 late rise 1.04} {fa_1 late fall 1.04} {fa_1 early rise 1.06} {fa_1 early fall 1.06}
        {ebufn_2 late rise 1.04} {ebufn_2 late fall 1.04} {ebufn_2 early rise 1.06} {ebufn_2 early fall 1.06}}
    set derated [paths_chain $paths_base [paths_derate chain_short $rows]]
    set verdicts {}
    dict for {name edges} [::lagchar::paths::compare $derated $::paths_chain_scaled] {
        dict for {edge row} $edges {
            lappend verdicts [dict get $row late_pass][dict get $row early_pass]
        }
    }
    lsort -unique $verdicts
} -result {00}

test paths-edge-1 {a derate of 2.0 on -rise doubles rising inputs only, whichever way the output goes} -constraints kit -body {
    set derated [paths_chain $paths_base [paths_derate chain_rise {{fa_1 late rise 2.0}}]]
    set ratios {}
    foreach name {sum_direct sum_inverted} {
        foreach edge {rise fall} {
            lappend ratios $name $edge [format %.6f [expr {[dict get $derated paths $name $edge late arrival]
                / [dict get $::paths_chain_base paths $name $edge late arrival]}]]
        }
    }
    list $ratios [dict get $derated warnings_469]
} -result {{sum_direct rise 2.000000 sum_direct fall 1.000000 sum_inverted rise 2.000000 sum_inverted fall 1.000000} {}}

test paths-warning-1 {a factor above 2 is recorded as Warning 469 and timed, not a failure} -constraints kit -body {
    set derate [paths_derate chain_over {{fa_1 late rise 2.5} {fa_1 late fall 1.0}}]
    set derated [paths_chain $paths_base $derate]
    set warnings [dict get $derated warnings_469]
    list [llength $warnings] [string match "Warning 469: *derating factor greater than 2.0*" [lindex $warnings 0]] \
        [format %.6f [expr {[dict get $derated paths sum_direct rise late arrival]
            / [dict get $::paths_chain_base paths sum_direct rise late arrival]}]]
} -result {1 1 2.500000}

test paths-derate-1 {a misspelled command in a derate file fails with one line} -constraints kit -body {
    set derate [file join $paths_scratch misspelled.tcl]
    ::lagchar::write_atomic $derate "set_timing_derat -cell_delay -late -rise 1.1 \[get_lib_cells */sky130_fd_sc_hd__fa_1\]\n"
    set message [paths_stop {paths_chain $paths_base $derate}]
    list [string match {paths: chain_bus on *: OpenSTA stopped on "Error: *unknown command "set_timing_derat"*", see */sta.log} $message] \
        [llength [split $message \n]]
} -result {1 1}

test paths-derate-2 {a garbled derate line, a bad factor and an unknown cell each fail} -constraints kit -body {
    set results {}
    foreach {name text} {
        bracket {set_timing_derate -cell_delay -late -rise 1.1 [get_lib_cells */sky130_fd_sc_hd__fa_1}
        factor {set_timing_derate -cell_delay -late -rise 1.1.2 [get_lib_cells */sky130_fd_sc_hd__fa_1]}
        cell {set_timing_derate -cell_delay -late -rise 1.1 [get_lib_cells */sky130_fd_sc_hd__fa_9]}
    } {
        set derate [file join $paths_scratch derate_$name.tcl]
        ::lagchar::write_atomic $derate "$text\n"
        set message [paths_stop {paths_chain $paths_base $derate}]
        lappend results $name [regexp {^paths: chain_bus on .*: OpenSTA (stopped on "Error|warned "Warning 354)} $message] \
            [llength [split $message \n]]
    }
    set results
} -result {bracket 1 1 factor 1 1 cell 1 1}

test paths-input-1 {a missing library, netlist, derate file or path list fails with one line} -body {
    set none [file join $paths_scratch none]
    list [paths_stop {::lagchar::paths::run [list $none.lib] "" $paths_chain chain_bus $paths_chain_list [paths_folder]}] \
        [paths_stop {::lagchar::paths::run [list $paths_sample] "" $none.v chain_bus $paths_chain_list [paths_folder]}] \
        [paths_stop {::lagchar::paths::run [list $paths_sample] $none.tcl $paths_chain chain_bus $paths_chain_list [paths_folder]}] \
        [paths_stop {::lagchar::paths::run [list $paths_sample] "" $paths_chain chain_bus $none.tcl [paths_folder]}] \
        [paths_stop {::lagchar::paths::run {} "" $paths_chain chain_bus $paths_chain_list [paths_folder]}]
} -match glob -result {{paths: cannot read library */none.lib} {paths: cannot read netlist */none.v} {paths: cannot read derate file */none.tcl} {paths: cannot read path list */none.tcl} {paths: no library to read}}

test paths-input-2 {a netlist cell that no library holds fails} -body {
    set message [paths_stop {::lagchar::paths::run [list $paths_sample] "" $paths_chain chain_bus $paths_chain_list [paths_folder]}]
    list [string match {paths: chain_bus on tt_025C_1v80.lib: OpenSTA * see */sta.log} $message] [llength [split $message \n]]
} -result {1 1}

test paths-port-1 {a path list naming a port that is not there fails} -constraints kit -body {
    set list [file join $paths_scratch no_port.tcl]
    ::lagchar::write_atomic $list "set paths {{carry carry_in cout {}}}\n"
    paths_stop {paths_chain $paths_base "" $list}
} -match glob -result {paths: chain_bus on tt_025C_1v80.lib, kit_fa_1.lib: OpenSTA stopped on "Error: * paths: chain_bus path carry: carry_in is not one port or pin of the design", see */sta.log}

test paths-absent-1 {a path held constant by its own case has no path and fails} -constraints kit -body {
    set list [file join $paths_scratch held.tcl]
    ::lagchar::write_atomic $list "set paths {{held a\[0\] sum\[0\] {a\[0\] 1}}}\n"
    paths_stop {paths_chain $paths_base "" $list}
} -match glob -result {paths: chain_bus on *: OpenSTA stopped on "Error: * paths: chain_bus path held rise late: OpenSTA found 0 constrained paths, not one", see */sta.log}

# The adder and mux as Yosys maps it with the kit's six cells

if {[testConstraint kit]} {
    set paths_six [paths_kit_cut [file join $paths_scratch kit_six.lib] {
        sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__mux2i_1
        sky130_fd_sc_hd__fa_1 sky130_fd_sc_hd__ebufn_2 sky130_fd_sc_hd__clkinv_8}]
}

test paths-adder-1 {the adder_mux paths reach every mapped cell kind on both edges, and the derated paths pass} -constraints kit -body {
    set mapped [::lagchar::mapping::map_check $paths_six [file join $paths_scratch mapping]]
    set netlist [dict get $mapped netlist]
    set base [::lagchar::paths::run [list $paths_six] "" $netlist adder_mux $paths_adder_list [paths_folder]]
    set rows {
        {nor2_1 late rise 1.08} {nor2_1 late fall 1.07} {nor2_1 early rise 0.97} {nor2_1 early fall 0.96}
        {clkinv_8 late rise 1.06} {clkinv_8 late fall 1.09} {clkinv_8 early rise 0.98} {clkinv_8 early fall 0.95}
        {a21oi_2 late rise 1.11} {a21oi_2 late fall 1.05} {a21oi_2 early rise 0.93} {a21oi_2 early fall 0.99}
        {mux2i_1 late rise 1.07} {mux2i_1 late fall 1.12} {mux2i_1 early rise 0.96} {mux2i_1 early fall 0.94}
    }
    set derated [::lagchar::paths::run [list $paths_six] [paths_derate adder_derate $rows] $netlist adder_mux \
        $paths_adder_list [paths_folder]]
    set scaled [paths_scaled $paths_six [file join $paths_scratch kit_six_scaled.lib] 1.05]
    set corner [::lagchar::paths::run [list $scaled] "" $netlist adder_mux $paths_adder_list [paths_folder]]

    # every edge of the list reaches every mapped cell kind
    set reached {}
    foreach edge {rise fall} {
        set cells {}
        foreach name [dict keys [dict get $base paths]] {
            lappend cells {*}[::lagchar::paths::cells_on $base $name $edge]
        }
        lappend reached $edge [expr {[lsort -unique $cells] eq [dict keys [dict get $mapped cells]]}]
    }

    set misses {}
    foreach kind {late early} {
        set factors [paths_factors $rows $kind {nor2_1 clkinv_8 a21oi_2 mux2i_1}]
        dict for {name timed} [dict get $base paths] {
            foreach edge {rise fall} {
                set hand [::lagchar::paths::hand_delay [dict get $timed $edge $kind stages] $factors]
                if {abs($hand - [dict get $derated paths $name $edge $kind arrival]) > 0.01} {
                    lappend misses "$name $edge $kind"
                }
            }
        }
    }
    set verdicts {}
    dict for {name edges} [::lagchar::paths::compare $derated $corner] {
        dict for {edge row} $edges {
            lappend verdicts [dict get $row late_pass][dict get $row early_pass]
        }
    }
    list [dict keys [dict get $mapped cells]] $reached $misses [lsort -unique $verdicts]
} -result {{sky130_fd_sc_hd__a21oi_2 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__mux2i_1 sky130_fd_sc_hd__nor2_1} {rise 1 fall 1} {} 11}

file delete -force $paths_scratch
cleanupTests
