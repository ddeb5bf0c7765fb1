source [file join [file dirname [file normalize [info script]]] common.tcl]

set mapping_scratch [file join /tmp lagchar_mapping_test[pid]]
file delete -force $mapping_scratch
file mkdir $mapping_scratch
set good_library [file join $cases_dir mapping_good.lib]
set label "adder_mux on sample.lib"

proc mapping_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

# Samples as the tools print them

set abc_good {======== ABC command line "read_lib /build/lib/tt_025C_1v80.lib"
Library "lagchar_tt_025C_1v80" from "/build/lib/tt_025C_1v80.lib" has 5 cells (1 skipped: 0 seq; 1 tri-state; 0 no func; 0 dont_use; 0 with 2 outputs; 0 with 3+ outputs).  Time =     0.01 sec
Warnings: genlib library reader cannot detect the buffer gate.
Some parts of the supergate-based technology mapper may not work correctly.
Warning: Detected 1 multi-output cells (for example, "sky130_fd_sc_hd__fa_1").
}

proc stat_json {by_type {total ""} {module "\\\\adder_mux"}} {
    if {$total eq ""} {
        set total 0
        foreach number [dict values $by_type] {
            incr total $number
        }
    }
    set counts {}
    dict for {type number} $by_type {
        lappend counts "\"$type\": $number"
    }
    return [format {{
   "creator": "Yosys",
   "invocation": "stat -json ",
   "modules": {
      "%s": {
         "num_wires": 49,
         "num_cells": %s,
         "num_cells_by_type": {
            %s
         }
      }
   }
}
} $module $total [join $counts ",\n            "]]
}

set stat_good [stat_json {sky130_fd_sc_hd__a21oi_2 3 sky130_fd_sc_hd__clkinv_8 18 sky130_fd_sc_hd__nor2_1 27}]

set library_good {{"creator": "Yosys", "modules": {
  "sky130_fd_sc_hd__nor2_1": {"attributes": {"blackbox": "00000000000000000000000000000001"}, "ports": {}},
  "sky130_fd_sc_hd__clkinv_8": {"attributes": {"blackbox": "00000000000000000000000000000001"}, "ports": {}}
}}}

set equiv_good {
14. Executing EQUIV_STATUS pass.
Found 5 $equiv cells in equiv:
  Of those cells 5 are proven and 0 are unproven.
  Equivalence successfully proven!
}

# ABC read summary

test mapping-abc-parse-1 {good read_lib output} -body {
    ::lagchar::mapping::parse_abc_read $abc_good "ABC cannot read x.lib"
} -result {cells 5 skipped 1 sequential 0 three_state 1 no_function 0}

test mapping-abc-parse-2 {missing file is reported with exit code 0} -body {
    mapping_stop {::lagchar::mapping::parse_abc_read \
        "======== ABC command line \"read_lib /nowhere.lib\"\nCannot open input file \"/nowhere.lib\". " \
        "ABC cannot read /nowhere.lib"}
} -result {mapping: ABC cannot read /nowhere.lib: unexpected ABC line "Cannot open input file "/nowhere.lib"."}

test mapping-abc-parse-3 {no output or no summary} -body {
    list [mapping_stop {::lagchar::mapping::parse_abc_read "" x.lib}] \
        [mapping_stop {::lagchar::mapping::parse_abc_read "======== ABC command line \"read_lib x.lib\"\n" x.lib}]
} -result {{mapping: x.lib: no library summary from ABC} {mapping: x.lib: no library summary from ABC}}

test mapping-abc-parse-4 {library that ABC cannot use for mapping} -body {
    mapping_stop {::lagchar::mapping::parse_abc_read \
        "[string map {"has 5 cells (1" "has 2 cells (1"} $abc_good]Library with only 2 cell classes cannot be used.\n" x.lib}
} -result {mapping: x.lib: unexpected ABC line "Library with only 2 cell classes cannot be used."}

test mapping-abc-parse-5 {cells without a function, none read, two summaries} -body {
    set summary [lindex [split $abc_good \n] 1]
    list [mapping_stop {::lagchar::mapping::parse_abc_read [string map {"0 no func" "2 no func"} $abc_good] x.lib}] \
        [mapping_stop {::lagchar::mapping::parse_abc_read [string map {"has 5 cells" "has 0 cells"} $abc_good] x.lib}] \
        [mapping_stop {::lagchar::mapping::parse_abc_read "$abc_good$summary\n" x.lib}]
} -result {{mapping: x.lib: ABC skipped 2 cells without a function} {mapping: x.lib: ABC read no cell} {mapping: x.lib: ABC printed two library summaries}}

test mapping-abc-parse-6 {garbled summary line} -body {
    mapping_stop {::lagchar::mapping::parse_abc_read [string map {"tri-state;" "tristate;"} $abc_good] x.lib}
} -match glob -result {mapping: x.lib: unexpected ABC line "Library "lagchar_tt_025C_1v80" from *}

# Stat and library cell lists

test mapping-stat-1 {good stat} -body {
    ::lagchar::mapping::stat_cells $stat_good adder_mux $label
} -result {sky130_fd_sc_hd__a21oi_2 3 sky130_fd_sc_hd__clkinv_8 18 sky130_fd_sc_hd__nor2_1 27}

test mapping-stat-2 {missing, garbled or trailing text} -body {
    list [mapping_stop {::lagchar::mapping::stat_cells "" adder_mux $label}] \
        [mapping_stop {::lagchar::mapping::stat_cells [string range $stat_good 0 200] adder_mux $label}] \
        [mapping_stop {::lagchar::mapping::stat_cells "$stat_good\nERROR: out of memory" adder_mux $label}] \
        [mapping_stop {::lagchar::mapping::stat_cells "$stat_good$stat_good" adder_mux $label}]
} -result [lrepeat 4 {mapping: adder_mux on sample.lib: stat is not one JSON value}]

test mapping-stat-3 {counts that do not add up, or are not numbers} -body {
    list [mapping_stop {::lagchar::mapping::stat_cells [stat_json {sky130_fd_sc_hd__nor2_1 27} 28] adder_mux $label}] \
        [mapping_stop {::lagchar::mapping::stat_cells [stat_json {sky130_fd_sc_hd__nor2_1 {"27 1"}} 27] adder_mux $label}] \
        [mapping_stop {::lagchar::mapping::stat_cells [stat_json {} 0] adder_mux $label}]
} -result {{mapping: adder_mux on sample.lib: stat counts add up to 27, not 28} {mapping: adder_mux on sample.lib: stat count of sky130_fd_sc_hd__nor2_1 is "27 1"} {mapping: adder_mux on sample.lib: mapped netlist has no cell}}

test mapping-stat-4 {another module than the top} -body {
    mapping_stop {::lagchar::mapping::stat_cells [stat_json {sky130_fd_sc_hd__nor2_1 2} "" "\\\\other"] adder_mux $label}
} -result {mapping: adder_mux on sample.lib: stat lists modules \other, not adder_mux alone}

test mapping-library-1 {cell names of the library dump} -body {
    ::lagchar::mapping::library_cells $library_good $label
} -result {sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__nor2_1}

test mapping-library-2 {empty or garbled dump} -body {
    list [mapping_stop {::lagchar::mapping::library_cells {{"creator": "Yosys", "modules": {}}} $label}] \
        [mapping_stop {::lagchar::mapping::library_cells "\{\"modules\": " $label}]
} -result {{mapping: adder_mux on sample.lib: Yosys read no cell from the library} {mapping: adder_mux on sample.lib: library dump is not one JSON value}}

test mapping-unmapped-1 {internal cells left by Yosys} -body {
    set mapped [::lagchar::mapping::stat_cells \
        [stat_json {$_AND_ 2 $_DFF_P_ 4 sky130_fd_sc_hd__nor2_1 6}] adder_mux $label]
    mapping_stop {::lagchar::mapping::check_mapped $mapped \
        [::lagchar::mapping::library_cells $library_good $label] $label}
} -result {mapping: adder_mux on sample.lib: unmapped cells $_AND_ (2), $_DFF_P_ (4)}

test mapping-unmapped-2 {every cell in the library} -body {
    mapping_stop {::lagchar::mapping::check_mapped {sky130_fd_sc_hd__nor2_1 6} \
        [::lagchar::mapping::library_cells $library_good $label] $label}
} -result {no error}

# Equivalence verdict

test mapping-equiv-1 {proven} -body {
    ::lagchar::mapping::equiv_verdict $equiv_good $label
} -result {points 5 verdict proven}

test mapping-equiv-2 {unproven points, no points, missing verdict, extra line} -body {
    list [mapping_stop {::lagchar::mapping::equiv_verdict \
            [string map {"5 are proven and 0" "3 are proven and 2"} $equiv_good] $label}] \
        [mapping_stop {::lagchar::mapping::equiv_verdict \
            [string map {"Found 5" "Found 0" "cells 5" "cells 0"} $equiv_good] $label}] \
        [mapping_stop {::lagchar::mapping::equiv_verdict "" $label}] \
        [mapping_stop {::lagchar::mapping::equiv_verdict "$equiv_good  Unproven \$equiv y\n" $label}]
} -result {{mapping: adder_mux on sample.lib: 3 of 5 equivalence points proven} {mapping: adder_mux on sample.lib: 0 of 0 equivalence points proven} {mapping: adder_mux on sample.lib: equiv_status gave no verdict} {mapping: adder_mux on sample.lib: unexpected equiv_status line "Unproven $equiv y"}}

# Tool runs on the test libraries

test mapping-read-1 {ABC reads the library with a template of each size} -body {
    ::lagchar::mapping::abc_read $good_library
} -result {cells 3 skipped 0 sequential 0 three_state 0 no_function 0}

test mapping-read-2 {nine slews under a 7x7 template stop ABC} -body {
    mapping_stop {::lagchar::mapping::abc_read [file join $cases_dir mapping_template_size.lib]}
} -match glob -result {mapping: ABC cannot read */mapping_template_size.lib: a table index differs in length from its lu_table_template (yosys-abc killed by SIGABRT, "Assertion `*' failed.")}

test mapping-read-3 {missing library} -body {
    mapping_stop {::lagchar::mapping::abc_read [file join $mapping_scratch none.lib]}
} -match glob -result {mapping: cannot read library */none.lib}

test mapping-read-4 {missing tool} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) $mapping_scratch
    unset -nocomplain ::auto_execs(yosys-abc)
} -body {
    mapping_stop {::lagchar::mapping::abc_read $good_library}
} -cleanup {
    set ::env(PATH) $saved_path
    unset -nocomplain ::auto_execs(yosys-abc)
} -result {mapping: yosys-abc is not on the PATH}

test mapping-temporary-1 {each Yosys run gets a fresh TMPDIR short enough for yosys-abc} -body {
    set first [::lagchar::mapping::temporary_folder]
    close [open [file join $first stale] w]
    set second [::lagchar::mapping::temporary_folder]
    set result [list [expr {$first ne $second}] [expr {[string length $second] <= 35}] \
        [llength [glob -nocomplain -directory $second *]] [file isdirectory $second]]
    file delete -force $first $second
    set result
} -result {1 1 0 1}

test mapping-map-1 {adder and mux mapped and proven equal} -body {
    set result [::lagchar::mapping::map_check $good_library [file join $mapping_scratch good]]
    list [dict get $result verdict] [dict get $result points] [lsort [dict keys [dict get $result cells]]] \
        [expr {[dict get $result total] > 0}] [file exists [dict get $result netlist]]
} -result {proven 5 {inv_1 nand2_1 nor2_1} 1 1}

test mapping-map-2 {a register needs a flip-flop the library lacks} -body {
    mapping_stop {::lagchar::mapping::map_check $good_library [file join $mapping_scratch register] \
        [file join $cases_dir mapping_register.v]}
} -match glob -result {mapping: mapping_register on */mapping_good.lib: unmapped cells $_DFF_P_ (4)}

test mapping-map-3 {a library that ABC cannot read stops the mapping} -body {
    mapping_stop {::lagchar::mapping::map_check [file join $cases_dir mapping_template_size.lib] \
        [file join $mapping_scratch template_size]}
} -match glob -result {mapping: adder_mux on */mapping_template_size.lib: yosys map exit code 1: "ABC failed with status 6", see *}

test mapping-map-4 {a Yosys warning on the console fails the step} -body {
    mapping_stop {::lagchar::mapping::map_check [file join $cases_dir mapping_template_size.lib] \
        [file join $mapping_scratch register] [file join $cases_dir mapping_register.v]}
} -match glob -result {mapping: mapping_register on */mapping_template_size.lib: yosys map printed "Warning: ABC: merged SCL conversion failed, *", see *}

test mapping-map-5 {missing tool} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) $mapping_scratch
    unset -nocomplain ::auto_execs(yosys)
} -body {
    mapping_stop {::lagchar::mapping::map_check $good_library [file join $mapping_scratch no_tool]}
} -cleanup {
    set ::env(PATH) $saved_path
    unset -nocomplain ::auto_execs(yosys)
} -result {mapping: yosys is not on the PATH}

file delete -force $mapping_scratch
cleanupTests
