# Writes mapping_good.lib and mapping_template_size.lib: tclsh mapping_libs.tcl good|template_size OUTPUT
lassign $argv kind output
set slews7 {0.0100 0.0230 0.0531 0.1225 0.2823 0.6507 1.5000}
set slews9 {0.0100 0.0230 0.0531 0.1225 0.2823 0.4665 0.6507 1.0754 1.5000}
set loads  {0.0005 0.0013 0.0035 0.0094 0.0254 0.0686 0.1852}

proc vec {values} { return "\"[join $values {, }]\"" }
proc table {indent kind template slews loads base slope resistance} {
    set pad [string repeat " " $indent]
    set rows {}
    foreach s $slews {
        set row {}
        foreach c $loads {
            lappend row [format %.4f [expr {$base + $slope * $s + $resistance * $c + 0.02 * sqrt($s * $c * 100)}]]
        }
        lappend rows "\"[join $row {, }]\""
    }
    set text "$pad$kind (\"$template\") \{\n"
    append text "$pad    index_1 ([vec $slews]);\n"
    append text "$pad    index_2 ([vec $loads]);\n"
    append text "$pad    values ([join $rows ", \\\n$pad            "]);\n"
    append text "$pad\}\n"
    return $text
}
proc timing {related sense template slews rise fall} {
    global loads
    lassign $rise rd rs rr
    lassign $fall fd fs fr
    set text "            timing () \{\n"
    append text "                related_pin : \"$related\";\n"
    append text "                timing_sense : \"$sense\";\n"
    append text "                timing_type : \"combinational\";\n"
    append text [table 16 cell_rise $template $slews $loads $rd $rs $rr]
    append text [table 16 rise_transition $template $slews $loads [expr {$rd * 0.8}] [expr {$rs * 0.4}] [expr {$rr * 2.1}]]
    append text [table 16 cell_fall $template $slews $loads $fd $fs $fr]
    append text [table 16 fall_transition $template $slews $loads [expr {$fd * 0.7}] [expr {$fs * 0.3}] [expr {$fr * 1.9}]]
    append text "            \}\n"
    return $text
}
set long_template [expr {$kind eq "good" ? "delay_9x7" : "delay_7x7"}]
set out "/* Written by tests/cases/mapping_libs.tcl. Made-up tables for the mapping tests, no value is measured. */\n"
append out "library (\"mapping_$kind\") \{\n"
append out "    technology (\"cmos\");\n    delay_model : \"table_lookup\";\n"
append out "    time_unit : \"1ns\";\n    voltage_unit : \"1V\";\n    current_unit : \"1mA\";\n"
append out "    leakage_power_unit : \"1nW\";\n    pulling_resistance_unit : \"1kohm\";\n"
append out "    capacitive_load_unit (1, \"pf\");\n"
foreach name {input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall} {
    append out "    $name : 50;\n"
}
append out "    slew_lower_threshold_pct_rise : 20;\n    slew_lower_threshold_pct_fall : 20;\n"
append out "    slew_upper_threshold_pct_rise : 80;\n    slew_upper_threshold_pct_fall : 80;\n"
append out "    nom_process : 1;\n    nom_temperature : 25;\n    nom_voltage : 1.8;\n"
set templates {delay_7x7 7}
if {$kind eq "good"} { lappend templates delay_9x7 9 }
foreach {name rows} $templates {
    set index {}
    for {set i 1} {$i <= $rows} {incr i} { lappend index $i }
    append out "    lu_table_template (\"$name\") \{\n"
    append out "        variable_1 : \"input_net_transition\";\n"
    append out "        variable_2 : \"total_output_net_capacitance\";\n"
    append out "        index_1 ([vec $index]);\n"
    append out "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");\n    \}\n"
}
# inverter
append out "    cell (\"inv_1\") \{\n        area : 3.7536;\n"
append out "        pin (\"A\") \{\n            direction : \"input\";\n            capacitance : 0.0024;\n        \}\n"
append out "        pin (\"Y\") \{\n            direction : \"output\";\n            function : \"(!A)\";\n            max_capacitance : 0.1852;\n"
append out [timing A negative_unate delay_7x7 $slews7 {0.018 0.11 4.6} {0.012 0.08 2.9}]
append out "        \}\n    \}\n"
# nand2
append out "    cell (\"nand2_1\") \{\n        area : 3.7536;\n"
foreach pin {A B} cap {0.0024 0.0023} {
    append out "        pin (\"$pin\") \{\n            direction : \"input\";\n            capacitance : $cap;\n        \}\n"
}
append out "        pin (\"Y\") \{\n            direction : \"output\";\n            function : \"(!A|!B)\";\n            max_capacitance : 0.1031;\n"
append out [timing A negative_unate delay_7x7 $slews7 {0.021 0.12 5.1} {0.019 0.10 4.4}]
append out [timing B negative_unate delay_7x7 $slews7 {0.019 0.11 5.0} {0.017 0.09 4.2}]
append out "        \}\n    \}\n"
# nor2, B with the longer slew axis
append out "    cell (\"nor2_1\") \{\n        area : 3.7536;\n"
foreach pin {A B} cap {0.0023 0.0024} {
    append out "        pin (\"$pin\") \{\n            direction : \"input\";\n            capacitance : $cap;\n        \}\n"
}
append out "        pin (\"Y\") \{\n            direction : \"output\";\n            function : \"(!A&!B)\";\n            max_capacitance : 0.0720;\n"
append out [timing A negative_unate delay_7x7 $slews7 {0.032 0.16 9.8} {0.014 0.07 2.6}]
append out [timing B negative_unate $long_template $slews9 {0.027 0.14 9.6} {0.011 0.06 2.4}]
append out "        \}\n    \}\n\}\n"
set channel [open $output w]; puts -nonewline $channel $out; close $channel
