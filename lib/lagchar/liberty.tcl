# Liberty writer

namespace eval ::lagchar::liberty {
    variable kinds {cell_rise rise_transition cell_fall fall_transition}
}

proc ::lagchar::liberty::quote {text} {
    return "\"$text\""
}

proc ::lagchar::liberty::number {value} {
    set text [format %.6f $value]
    if {$text eq "-0.000000"} {
        set text 0.000000
    }
    return $text
}

proc ::lagchar::liberty::capacitance {value} {
    return [format %.7f $value]
}

proc ::lagchar::liberty::plain {value} {
    return [format %.10g $value]
}

proc ::lagchar::liberty::vector {values} {
    return [quote [join $values ", "]]
}

# One library file for one corner. `cells` is a dict cell -> {pins {PIN
# {rise R fall F}} groups {group ...}}, each group as from arcs::groups with
# a `tables` dict and the `grid` of every table kind added.
proc ::lagchar::liberty::write {path template corner cells} {
    set name [dict get $corner name]
    set lines {}
    lappend lines "/* lagchar_$name: written by lagchar from its own ngspice runs. Units, thresholds,"
    lappend lines "   the driver waveform, functions and index grids are read from the kit's $name Liberty"
    lappend lines "   headers ([dict get $template library]); no kit table value is used. */"
    lappend lines "library ([quote lagchar_$name]) \{"
    lassign [sized_templates $template $cells] cells templates
    lappend lines {*}[header $template $corner $templates]
    foreach cell [lsort [dict keys $cells]] {
        lappend lines {*}[cell_group $template $cell [dict get $cells $cell]]
    }
    lappend lines "\}"
    ::lagchar::write_atomic $path "[join $lines \n]\n"
}

proc ::lagchar::liberty::header {template corner templates} {
    set name [dict get $corner name]
    set units [dict get $template units]
    set lines {}
    lappend lines "    technology (\"cmos\");"
    lappend lines "    delay_model : \"table_lookup\";"
    foreach unit {time voltage current leakage_power pulling_resistance} {
        lappend lines "    ${unit}_unit : [quote [dict get $units $unit]];"
    }
    lassign [dict get $units capacitive_load] factor prefix
    lappend lines "    capacitive_load_unit ($factor, [quote $prefix]);"
    dict for {field value} [dict get $template thresholds] {
        lappend lines "    $field : [plain $value];"
    }
    lappend lines "    slew_derate_from_library : [plain [dict get $template slew_derate_from_library]];"
    set process [dict get $template operating_conditions process]
    lappend lines "    nom_process : [plain $process];"
    lappend lines "    nom_temperature : [plain [dict get $corner temp]];"
    lappend lines "    nom_voltage : [plain [dict get $corner vdd]];"
    lappend lines "    operating_conditions ([quote $name]) \{"
    lappend lines "        process : [plain $process];"
    lappend lines "        temperature : [plain [dict get $corner temp]];"
    lappend lines "        voltage : [plain [dict get $corner vdd]];"
    lappend lines "        tree_type : \"balanced_tree\";"
    lappend lines "    \}"
    lappend lines "    default_operating_conditions : [quote $name];"
    foreach {supply value} [list VPWR [dict get $corner vdd] VGND 0 VPB [dict get $corner vpb] VNB [dict get $corner vnb]] {
        lappend lines "    voltage_map ([quote $supply], [plain $value]);"
    }

    dict for {table_name table} $templates {
        lappend lines "    lu_table_template ([quote $table_name]) \{"
        foreach field {variable_1 variable_2 variable_3} {
            if {[dict exists $table $field]} {
                lappend lines "        $field : [quote [dict get $table $field]];"
            }
        }
        foreach field {index_1 index_2 index_3} {
            if {[dict exists $table $field]} {
                lappend lines "        $field ([vector [dict get $table $field]]);"
            }
        }
        lappend lines "    \}"
    }

    set waveform [dict get $template driver_waveform]
    lappend lines "    normalized_driver_waveform ([quote [dict get $waveform name]]) \{"
    lappend lines "        driver_waveform_name : [quote [dict get $waveform waveform_name]];"
    lappend lines "        index_1 ([vector [dict get $waveform index_1]]);"
    lappend lines "        index_2 ([vector [dict get $waveform index_2]]);"
    lappend lines {*}[values_lines [dict get $waveform values] "        " plain]
    lappend lines "    \}"
    return $lines
}

# Table templates of the written tables. A table whose grid has gained points
# names a template of its own size, because ABC stops on a table whose index
# is longer than its template's. The kit's templates keep their own indices,
# and a new one takes the indices of the first table that names it.
proc ::lagchar::liberty::sized_templates {template cells} {
    set kit [dict get $template lu_table_templates]
    set sized {}
    set waveform [dict get $template driver_waveform name]
    if {[dict exists $kit $waveform]} {
        dict set sized $waveform [dict get $kit $waveform]
    }
    set renamed {}
    foreach cell [lsort [dict keys $cells]] {
        set data [dict get $cells $cell]
        set groups {}
        foreach group [dict get $data groups] {
            dict for {kind grid} [dict get $group grid] {
                lassign [template_of_size $kit $grid] name entry
                if {![dict exists $sized $name]} {
                    dict set sized $name $entry
                }
                dict set group grid $kind template $name
            }
            lappend groups $group
        }
        dict set data groups $groups
        dict set renamed $cell $data
    }

    set ordered {}
    foreach name [dict keys $kit] {
        if {[dict exists $sized $name]} {
            dict set ordered $name [dict get $sized $name]
        }
    }
    foreach name [lsort [dict keys $sized]] {
        if {![dict exists $ordered $name]} {
            dict set ordered $name [dict get $sized $name]
        }
    }
    return [list $renamed $ordered]
}

# Name and contents of the template that fits one table grid
proc ::lagchar::liberty::template_of_size {kit grid} {
    set base [dict get $grid template]
    if {![dict exists $kit $base]} {
        ::lagchar::fail "liberty: table template $base is not in the kit library"
    }
    set entry [dict get $kit $base]
    set sizes {}
    set kit_sizes {}
    foreach axis {index_1 index_2 index_3} {
        if {[dict exists $grid $axis] != [dict exists $entry $axis]} {
            ::lagchar::fail "liberty: a table under $base has another number of axes than its template"
        }
        if {[dict exists $grid $axis]} {
            lappend sizes [llength [dict get $grid $axis]]
            lappend kit_sizes [llength [dict get $entry $axis]]
        }
    }
    if {$sizes eq $kit_sizes} {
        return [list $base $entry]
    }

    set stem $base
    set pattern "^(.*)_[join $kit_sizes _]\$"
    regexp $pattern $base -> stem
    set name ${stem}_[join $sizes _]
    foreach axis {index_1 index_2 index_3} {
        if {[dict exists $grid $axis]} {
            dict set entry $axis [dict get $grid $axis]
        }
    }
    if {[dict exists $kit $name]} {
        set other [dict get $kit $name]
        foreach axis {index_1 index_2 index_3} {
            if {[dict exists $other $axis] != [dict exists $entry $axis]
                    || ([dict exists $other $axis]
                        && [llength [dict get $other $axis]] != [llength [dict get $entry $axis]])} {
                ::lagchar::fail "liberty: the kit's table template $name is not of size [join $sizes x]"
            }
        }
        return [list $name $other]
    }
    return [list $name $entry]
}

proc ::lagchar::liberty::values_lines {rows indent format} {
    set quoted {}
    foreach row $rows {
        set items {}
        foreach value $row {
            lappend items [$format $value]
        }
        lappend quoted [vector $items]
    }
    set lines {}
    set last [expr {[llength $quoted] - 1}]
    set index 0
    foreach row $quoted {
        set prefix [expr {$index == 0 ? "${indent}values (" : "$indent    "}]
        set suffix [expr {$index == $last ? ");" : ", \\"}]
        lappend lines "$prefix$row$suffix"
        incr index
    }
    return $lines
}

proc ::lagchar::liberty::cell_group {template cell data} {
    variable kinds
    set facts [dict get $template cells $cell]
    set lines {}
    lappend lines "    cell ([quote $cell]) \{"
    lappend lines "        area : [plain [dict get $facts area]];"
    if {[dict exists $facts cell_footprint]} {
        lappend lines "        cell_footprint : [quote [dict get $facts cell_footprint]];"
    }
    foreach supply [lsort [dict keys [dict get $facts pg_pins]]] {
        set pg [dict get $facts pg_pins $supply]
        lappend lines "        pg_pin ([quote $supply]) \{"
        lappend lines "            pg_type : [quote [dict get $pg pg_type]];"
        lappend lines "            voltage_name : [quote [dict get $pg voltage_name]];"
        if {[dict exists $pg related_bias_pin]} {
            lappend lines "            related_bias_pin : [quote [dict get $pg related_bias_pin]];"
        }
        lappend lines "        \}"
    }

    set groups [dict get $data groups]
    foreach pin [dict get $facts pin_order] {
        set pin_facts [dict get $facts pins $pin]
        set direction [dict get $pin_facts direction]
        lappend lines "        pin ([quote $pin]) \{"
        lappend lines "            direction : [quote $direction];"
        lappend lines "            related_power_pin : \"VPWR\";"
        lappend lines "            related_ground_pin : \"VGND\";"
        if {[dict exists $data pins $pin]} {
            set rise [dict get $data pins $pin rise]
            set fall [dict get $data pins $pin fall]
            lappend lines "            capacitance : [capacitance [expr {($rise + $fall) / 2.0}]];"
            lappend lines "            rise_capacitance : [capacitance $rise];"
            lappend lines "            fall_capacitance : [capacitance $fall];"
        }
        if {$direction eq "input"} {
            set slews [axis_values $groups related $pin index_1]
            if {[llength $slews]} {
                lappend lines "            max_transition : [plain [tcl::mathfunc::max {*}$slews]];"
            }
        }
        if {[dict exists $pin_facts function]} {
            lappend lines "            function : [quote [dict get $pin_facts function]];"
            if {[dict exists $pin_facts three_state] && [dict get $pin_facts three_state] ne ""} {
                lappend lines "            three_state : [quote [dict get $pin_facts three_state]];"
            }
            set loads [axis_values $groups output $pin index_2]
            if {[llength $loads]} {
                lappend lines "            max_capacitance : [plain [tcl::mathfunc::max {*}$loads]];"
            }
        }
        foreach group $groups {
            if {[dict get $group output] eq $pin} {
                lappend lines {*}[timing_group $group]
            }
        }
        lappend lines "        \}"
    }
    lappend lines "    \}"
    return $lines
}

# Every index value on one axis of the groups where the pin plays a role
proc ::lagchar::liberty::axis_values {groups role pin axis} {
    set values {}
    foreach group $groups {
        if {[dict get $group $role] eq $pin} {
            dict for {kind grid} [dict get $group grid] {
                lappend values {*}[dict get $grid $axis]
            }
        }
    }
    return $values
}

proc ::lagchar::liberty::timing_group {group} {
    variable kinds
    set lines {}
    lappend lines "            timing () \{"
    lappend lines "                related_pin : [quote [dict get $group related]];"
    lappend lines "                timing_sense : [quote [dict get $group sense]];"
    lappend lines "                timing_type : [quote [dict get $group timing_type]];"
    if {[dict get $group when] ne ""} {
        lappend lines "                when : [quote [dict get $group when]];"
        lappend lines "                sdf_cond : [quote [dict get $group sdf_cond]];"
    }
    foreach kind $kinds {
        if {[dict get $group timing_type] eq "three_state_disable" && [string match *_transition $kind]
                && [dict exists $group tables cell_[lindex [split $kind _] 0]]} {
            # A disabled output floats, so it has no transition. OpenSTA asks for
            # the table all the same, and a scalar zero says there is none.
            lappend lines "                $kind (\"scalar\") \{"
            lappend lines "                    values (\"0\");"
            lappend lines "                \}"
            continue
        }
        if {![dict exists $group tables $kind]} {
            continue
        }
        set grid [dict get $group grid $kind]
        lappend lines "                $kind ([quote [dict get $grid template]]) \{"
        lappend lines "                    index_1 ([vector [dict get $grid index_1]]);"
        lappend lines "                    index_2 ([vector [dict get $grid index_2]]);"
        lappend lines {*}[values_lines [dict get $group tables $kind] "                    " number]
        lappend lines "                \}"
    }
    lappend lines "            \}"
    return $lines
}
