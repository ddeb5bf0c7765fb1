source [file join [file dirname [file normalize [info script]]] common.tcl]

# Liberty writer: table templates by size

proc liberty_tiny {} {
    return [::lagchar::template::read [file join $::cases_dir template_good.lib] {tiny__inv_1}]
}

proc liberty_corner {} {
    return [dict create name tt_025C_1v80 temp 25 vdd 1.8 vpb 1.8 vnb 0]
}

# One inverter group whose fall tables have gained a slew; every table of a
# kind gets values of its own, so a swapped or resized table shows
proc liberty_cells {slews_fall} {
    set loads {0.0005 0.005 0.05}
    set group [dict create output Y related A sense negative_unate timing_type combinational \
        when "" sdf_cond "" kind single]
    set tables {}
    set grids {}
    set base 0.01
    foreach kind {cell_rise rise_transition cell_fall fall_transition} {
        set slews [expr {[string match *fall* $kind] ? $slews_fall : {0.01 0.1 1.5}}]
        set rows {}
        foreach slew $slews {
            set row {}
            foreach load $loads {
                lappend row [expr {$base + $slew + 10 * $load}]
            }
            lappend rows $row
        }
        dict set tables $kind $rows
        dict set grids $kind [dict create template del_1_3_3 index_1 $slews index_2 $loads]
        set base [expr {$base + 0.01}]
    }
    dict set group tables $tables
    dict set group grid $grids
    return [dict create tiny__inv_1 [dict create \
        pins {A {rise 0.0021 fall 0.0022}} groups [list $group]]]
}

proc liberty_text {cells} {
    set path [file join [::tcltest::temporaryDirectory] liberty_sized.lib]
    ::lagchar::liberty::write $path [liberty_tiny] [liberty_corner] $cells
    set channel [open $path]
    set text [read $channel]
    close $channel
    file delete $path
    return $text
}

# Templates declared in the header, each with its index lengths
proc liberty_templates {text} {
    set found {}
    foreach {all name body} [regexp -all -inline {lu_table_template \("([^"]+)"\) \{([^\}]*)\}} $text] {
        set lengths {}
        foreach {match values} [regexp -all -inline {index_\d \("([^"]*)"\)} $body] {
            lappend lengths [llength [split $values ,]]
        }
        dict set found $name $lengths
    }
    return $found
}

# Template named by each table kind of the timing group
proc liberty_named {text} {
    set found {}
    foreach {all kind name} [regexp -all -inline {(cell_rise|cell_fall|rise_transition|fall_transition) \("([^"]+)"\)} $text] {
        dict set found $kind $name
    }
    return $found
}

test liberty-1.1 {a table with an added slew names a template of its own size} -body {
    set text [liberty_text [liberty_cells {0.01 0.1 0.5 1.5}]]
    list [liberty_templates $text] [liberty_named $text]
} -result {{del_1_3_3 {3 3} driver_waveform_template {2 2} del_1_4_3 {4 3}} {cell_rise del_1_3_3 rise_transition del_1_3_3 cell_fall del_1_4_3 fall_transition del_1_4_3}}

test liberty-1.2 {the new template takes the table's own indices and the kit's variables} -body {
    set text [liberty_text [liberty_cells {0.01 0.1 0.5 1.5}]]
    regexp {lu_table_template \("del_1_4_3"\) \{([^\}]*)\}} $text -> body
    string map {"\n" "|"} [string trim [regsub -all {\n\s+} $body "\n"]]
} -result {variable_1 : "input_net_transition";|variable_2 : "total_output_net_capacitance";|index_1 ("0.01, 0.1, 0.5, 1.5");|index_2 ("0.0005, 0.005, 0.05");}

test liberty-1.3 {tables of the kit's size keep the kit's template alone} -body {
    set text [liberty_text [liberty_cells {0.01 0.1 1.5}]]
    list [liberty_templates $text] [lsort -unique [dict values [liberty_named $text]]]
} -result {{del_1_3_3 {3 3} driver_waveform_template {2 2}} del_1_3_3}

test liberty-1.4 {a table that lost a slew also gets a template of its own size} -body {
    set text [liberty_text [liberty_cells {0.01 1.5}]]
    dict get [liberty_named $text] cell_fall
} -result del_1_2_3

test liberty-1.5 {a derived name that the kit holds at another size stops} -body {
    set kit {del {index_1 {1 2} index_2 {1 2}} del_3_2 {index_1 {1 2} index_2 {1 2}}}
    error_of {::lagchar::liberty::template_of_size $kit {template del index_1 {1 2 3} index_2 {1 2}}}
} -result {liberty: the kit's table template del_3_2 is not of size 3x2}

test liberty-1.6 {a derived name that the kit holds at the right size is the kit's} -body {
    set kit {del_1_2_2 {variable_1 a index_1 {1 2} index_2 {1 2}}
             del_1_3_2 {variable_1 a index_1 {7 8 9} index_2 {1 2}}}
    ::lagchar::liberty::template_of_size $kit {template del_1_2_2 index_1 {1 2 3} index_2 {1 2}}
} -result {del_1_3_2 {variable_1 a index_1 {7 8 9} index_2 {1 2}}}

test liberty-1.7 {a template that the kit lacks stops} -body {
    error_of {::lagchar::liberty::template_of_size {} {template nokit_1_3_3 index_1 {1 2 3} index_2 {1 2 3}}}
} -result {liberty: table template nokit_1_3_3 is not in the kit library}

test liberty-1.8 {a table with another number of axes than its template stops} -body {
    set kit {del_1_3_3 {index_1 {1 2 3} index_2 {1 2 3}}}
    error_of {::lagchar::liberty::template_of_size $kit {template del_1_3_3 index_1 {1 2 3}}}
} -result {liberty: a table under del_1_3_3 has another number of axes than its template}

cleanupTests
