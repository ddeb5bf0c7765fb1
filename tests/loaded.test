source [file join [file dirname [file normalize [info script]]] common.tcl]

set loaded_scratch [file join /tmp lagchar_loaded_test[pid]]
file delete -force $loaded_scratch
file mkdir $loaded_scratch
set loaded_cases [file join $::cases_dir loaded]
set loaded_cells [file join $loaded_cases cells]
set loaded_good [::lagchar::read_text [file join $loaded_cases output_good.txt]]

testConstraint kit [expr {![catch {::lagchar::kit_file liberty} loaded_kit_liberty]
    && [file readable $loaded_kit_liberty]}]

proc loaded_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc loaded_one_line {message} {
    expr {[string first \n $message] < 0 && [string match "loaded: *" $message]}
}

proc loaded_lines {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

# Instances of a cell whose ports name a node, by the node
proc loaded_count {lines pattern} {
    llength [lsearch -all -regexp $lines $pattern]
}

# Judgement

test loaded-error-1 {the bound is 10% either way of the transistor-level arrival} -body {
    set verdicts {}
    foreach sta {1100.1 1099.9 899.9 900.1} {
        set judged [::lagchar::loaded::path_error $sta 1000.0]
        lappend verdicts [format %.2f [dict get $judged error_pct]] [dict get $judged pass]
    }
    set verdicts
} -result {10.01 0 9.99 1 -10.01 0 -9.99 1}

test loaded-error-2 {the issue's tt figures: 6284.1 ps against 7017.2 ps is 10.45% short} -body {
    set judged [::lagchar::loaded::path_error 6284.1 7017.2]
    list [format %.2f [dict get $judged error_pct]] [dict get $judged pass]
} -result {-10.45 0}

test loaded-error-3 {an arrival that is no number, zero or negative fails} -body {
    set messages [list [loaded_stop {::lagchar::loaded::path_error 6284.1ps 7017.2}] \
        [loaded_stop {::lagchar::loaded::path_error 6284.1 0}] \
        [loaded_stop {::lagchar::loaded::path_error -1 7017.2}]]
    list {*}$messages [lsort -unique [lmap message $messages {loaded_one_line $message}]]
} -result {{loaded: OpenSTA arrival "6284.1ps" is not a positive number} {loaded: transistor-level arrival "0" is not a positive number} {loaded: OpenSTA arrival "-1" is not a positive number} 1}

# Tables

set loaded_table {index_1 {0.01 0.1 1.5} index_2 {0.0005 0.01 0.0860695}}

test loaded-table-1 {a slew just past the last index_1 point is outside, one on it inside} -body {
    set past [::lagchar::loaded::table_verdict 1.5000001 0.05 [list $loaded_table]]
    set on [::lagchar::loaded::table_verdict 1.5 0.05 [list $loaded_table]]
    list [dict get $past slew_inside] [dict get $past load_inside] [dict get $past inside] \
        [dict get $on slew_inside] [dict get $on inside] [dict get $on slew_limit]
} -result {0 1 0 1 1 1.5}

test loaded-table-2 {a load just past the last index_2 point is outside, one just inside it inside} -body {
    set past [::lagchar::loaded::table_verdict 0.5 0.0860696 [list $loaded_table]]
    set inside [::lagchar::loaded::table_verdict 0.5 0.0860694 [list $loaded_table]]
    list [dict get $past slew_inside] [dict get $past load_inside] [dict get $past inside] \
        [dict get $inside load_inside] [dict get $inside inside] [dict get $inside load_limit]
} -result {1 0 0 1 1 0.0860695}

test loaded-table-3 {of two tables the smaller last points bound the stage, in either order} -body {
    set short {index_1 {0.01 1.2} index_2 {0.0005 0.0686745}}
    set verdicts {}
    foreach tables [list [list $loaded_table $short] [list $short $loaded_table]] {
        set verdict [::lagchar::loaded::table_verdict 1.3 0.07 $tables]
        lappend verdicts [dict get $verdict slew_limit] [dict get $verdict load_limit] [dict get $verdict inside]
    }
    set verdicts
} -result {1.2 0.0686745 0 1.2 0.0686745 0}

test loaded-table-4 {no table, a table without an index, a garbled index and a garbled slew fail} -body {
    set messages [list [loaded_stop {::lagchar::loaded::table_verdict 0.5 0.01 {}}] \
        [loaded_stop {::lagchar::loaded::table_verdict 0.5 0.01 {{index_1 {0.01 1.5}}}}] \
        [loaded_stop {::lagchar::loaded::table_verdict 0.5 0.01 {{index_1 {0.01 1.5x} index_2 {0.001 0.1}}}}] \
        [loaded_stop {::lagchar::loaded::table_verdict 0.5ns 0.01 [list $loaded_table]}]]
    list {*}$messages [lsort -unique [lmap message $messages {loaded_one_line $message}]]
} -result {{loaded: no table to hold the stage} {loaded: a stage table has no index_2} {loaded: a stage table ends its index_1 at "1.5x"} {loaded: stage slew "0.5ns" is not a number of at least 0} 1}

test loaded-when-1 {a when holds where every pin has its level, and not where one differs} -body {
    set side {A1 0 S 0}
    list [::lagchar::loaded::when_holds "" $side] [::lagchar::loaded::when_holds "!A1&!S" $side] \
        [::lagchar::loaded::when_holds "A1&!S" $side] [::lagchar::loaded::when_holds "(!A1 & S)" $side]
} -result {1 1 0 0}

test loaded-when-2 {a when that is no product of pins, or names a pin with no level, fails} -body {
    list [loaded_stop {::lagchar::loaded::when_holds "A1|S" {A1 0 S 0}}] \
        [loaded_stop {::lagchar::loaded::when_holds "!A1&B" {A1 0 S 0}}]
} -result {{loaded: when "A1|S" is not a product of pins} {loaded: when "!A1&B" names B, which no side level holds}}

# Made-up groups of mux2i_1 Y from S, each table marked by its last slew
proc loaded_group {related sense when last} {
    set table [dict create index_1 [list 0.01 $last] index_2 {0.0005 0.0686745} values {{1 1} {1 1}}]
    dict create output Y related_pin $related timing_sense $sense timing_type combinational when $when \
        tables [dict create cell_rise $table rise_transition $table cell_fall $table fall_transition $table]
}

test loaded-groups-1 {the default groups and those whose when holds, of the sense of the stage's edges} -body {
    set stage {cell sky130_fd_sc_hd__mux2i_1 from S to Y side {A0 1 A1 0} spare {} fanout 2}
    set groups [list [loaded_group S positive_unate "" 1.1] [loaded_group S negative_unate "" 1.2] \
        [loaded_group S positive_unate "A0&!A1" 1.3] [loaded_group S negative_unate "!A0&A1" 1.4] \
        [loaded_group A0 positive_unate "" 1.5]]
    set rising [::lagchar::loaded::stage_tables $groups $stage rise rise]
    set falling [::lagchar::loaded::stage_tables $groups $stage rise fall]
    list [lmap table $rising {lindex [dict get $table index_1] end}] \
        [lmap table $falling {lindex [dict get $table index_1] end}] \
        [loaded_stop {::lagchar::loaded::stage_tables [lrange $groups 3 end] $stage rise rise}]
} -result {{1.1 1.1 1.3 1.3} {1.2 1.2} {loaded: sky130_fd_sc_hd__mux2i_1 Y from S has no table of a rise to rise at A0 1 A1 0}}

# Output

test loaded-parse-1 {every value of a run, the meas lines of ngspice passed over} -body {
    set values [::lagchar::loaded::parse [::lagchar::loaded::measure_names] $loaded_good]
    list [dict size $values] [dict get $values net0_half_rise] [dict get $values net8_half_rise] \
        [dict get $values net8_at_fall]
} -result {72 2.4166670000e-10 7.2589140000e-09 1.8000000000e+00}

test loaded-parse-2 {a garbled value, a line that does not read as name = number and a repeated value fail} -body {
    set names [::lagchar::loaded::measure_names]
    set messages [list \
        [loaded_stop {::lagchar::loaded::parse $names [string map {"net3_half_fall = 1.6951860000e-09" "net3_half_fall = 1.69518x0e-09"} $loaded_good]}] \
        [loaded_stop {::lagchar::loaded::parse $names [string map {"net3_half_fall = 1.6951860000e-09" "net3_half_fall = 1.6951860000e-09 s"} $loaded_good]}] \
        [loaded_stop {::lagchar::loaded::parse $names "$loaded_good\nnet3_half_fall = 1.7e-09"}]]
    list {*}$messages [lsort -unique [lmap message $messages {loaded_one_line $message}]]
} -result {{loaded: line "net3_half_fall = 1.69518x0e-09" does not read as net3_half_fall = number} {loaded: line "net3_half_fall = 1.6951860000e-09 s" does not read as net3_half_fall = number} {loaded: net3_half_fall printed twice} 1}

test loaded-parse-3 {a missing value and an empty output fail} -body {
    set names [::lagchar::loaded::measure_names]
    set cut [join [lsearch -all -inline -not -glob [split $loaded_good \n] "net5_low_fall = *"] \n]
    list [loaded_stop {::lagchar::loaded::parse $names $cut}] [loaded_stop {::lagchar::loaded::parse $names ""}]
} -result {{loaded: the run printed no net5_low_fall} {loaded: the run printed no net0_half_rise}}

set loaded_values [::lagchar::loaded::parse [::lagchar::loaded::measure_names] $loaded_good]

test loaded-timing-1 {arrivals, net edges and slews of both input edges} -body {
    set timing [::lagchar::loaded::spice_timing $loaded_values 20.2e-9 1.8 1.0]
    set edges {}
    foreach input {rise fall} {
        lappend edges [join [lmap index {1 2 3 4 5 6 7 8} {
            string index [dict get $timing $input nets $index edge] 0
        }] ""]
    }
    list [format %.4f [expr {[dict get $timing rise arrival] * 1e12}]] \
        [format %.4f [expr {[dict get $timing fall arrival] * 1e12}]] {*}$edges \
        [format %.2f [expr {[dict get $timing rise nets 2 slew] * 1e12}]] \
        [format %.2f [expr {[dict get $timing fall nets 0 slew] * 1e12}]]
} -result {7017.2473 4488.9700 frfrrrrr rfrfffff 1136.91 49.99}

test loaded-timing-2 {slews are the threshold span over the derate} -body {
    set whole [::lagchar::loaded::spice_timing $loaded_values 20.2e-9 1.8 1.0]
    set derated [::lagchar::loaded::spice_timing $loaded_values 20.2e-9 1.8 0.5]
    format %.6f [expr {[dict get $derated rise nets 4 slew] / [dict get $whole rise nets 4 slew]}]
} -result 2.000000

# The settled band is a tenth of 1.8 V, 0.18 V
test loaded-timing-3 {a net just past the settled band on either side of its rail fails, one just inside passes} -body {
    set results {}
    foreach {field level} {net8_at_fall 1.6199 net8_at_fall 1.6201 net8_at_fall 1.9801 net8_at_fall 1.9799
            net3_at_end 1.6199 net3_at_end 1.6201 net8_at_end 0.1801 net8_at_end 0.1799 net8_at_end -0.1801} {
        set message [loaded_stop {::lagchar::loaded::spice_timing [dict replace $loaded_values $field $level] 20.2e-9 1.8 1.0}]
        lappend results [expr {$message eq "no error" ? "pass" : [string match "loaded: net* stands at *" $message]}]
    }
    set results
} -result {1 pass 1 pass 1 pass 1 pass 1}

test loaded-timing-4 {a net that crosses twice before the input falls, or not at all, and thresholds on the other edge fail} -body {
    set messages [list \
        [loaded_stop {::lagchar::loaded::spice_timing [dict replace $loaded_values net4_half_fall 3e-9] 20.2e-9 1.8 1.0}] \
        [loaded_stop {::lagchar::loaded::spice_timing [dict replace $loaded_values net4_half_rise 21e-9] 20.2e-9 1.8 1.0}] \
        [loaded_stop {::lagchar::loaded::spice_timing [dict replace $loaded_values net6_low_fall 2e-9] 20.2e-9 1.8 1.0}] \
        [loaded_stop {::lagchar::loaded::spice_timing [dict replace $loaded_values net6_high_rise 4.4876e-9] 20.2e-9 1.8 1.0}]]
    list {*}$messages [lsort -unique [lmap message $messages {loaded_one_line $message}]]
} -result {{loaded: net4 crosses half the supply 2 times before the input falls, not once} {loaded: net4 crosses half the supply 0 times before the input falls, not once} {loaded: net6 crosses a slew threshold of its fall on the other input edge} {loaded: net6 passes its slew thresholds out of order on its rise} 1}

# Structural Verilog

set loaded_ports [::lagchar::loaded::cell_ports $loaded_cells]
set loaded_verilog [split [::lagchar::loaded::verilog loaded $loaded_ports] \n]

test loaded-verilog-1 {a port for the input, the path end and every side pin} -body {
    list [lindex $loaded_verilog 1] [loaded_lines [join $loaded_verilog \n] {^  output }]
} -result {{module loaded_path (net0, side2_B, side3_A1, side3_A2, side4_A1, side4_S, side5_B, side5_CIN, side6_TE_B, side7_A0, side7_A1, side8_A, side8_B, net8);} {{  output net8;}}}

test loaded-verilog-2 {each stage from the net before, with its side ports and open spare outputs} -body {
    loaded_lines [join $loaded_verilog \n] { stage[0-9] }
} -result {{  sky130_fd_sc_hd__clkinv_8 stage1 (.A(net0), .Y(net1));} {  sky130_fd_sc_hd__nor2_1 stage2 (.A(net1), .B(side2_B), .Y(net2));} {  sky130_fd_sc_hd__a21oi_2 stage3 (.A1(side3_A1), .A2(side3_A2), .B1(net2), .Y(net3));} {  sky130_fd_sc_hd__mux2i_1 stage4 (.Y(net4), .S(side4_S), .A1(side4_A1), .A0(net3));} {  sky130_fd_sc_hd__fa_1 stage5 (.A(net4), .B(side5_B), .CIN(side5_CIN), .COUT(spare5_COUT), .SUM(net5));} {  sky130_fd_sc_hd__ebufn_2 stage6 (.A(net5), .TE_B(side6_TE_B), .Z(net6));} {  sky130_fd_sc_hd__mux2i_1 stage7 (.Y(net7), .S(net6), .A1(side7_A1), .A0(side7_A0));} {  sky130_fd_sc_hd__fa_1 stage8 (.A(side8_A), .B(side8_B), .CIN(net7), .COUT(net8), .SUM(spare8_SUM));}}

test loaded-verilog-3 {four clkinv_8 loads on the nets of clkinv_8, a21oi_2, fa_1 and ebufn_2, two on nor2_1 and mux2i_1, their outputs open} -body {
    set loads [lsearch -all -inline -glob $loaded_verilog "  sky130_fd_sc_hd__clkinv_8 load*"]
    set fanouts [lmap index {1 2 3 4 5 6 7 8} {loaded_count $loads "\\(\\.A\\(net$index\\), \\.Y\\(load${index}_\[0-9\]+_Y\\)\\);$"}]
    list $fanouts [llength $loads] [loaded_count $loaded_verilog {\(load[0-9]+_[0-9]+_Y\)[,)]} ] \
        [llength [lsearch -all -glob $loaded_verilog "*(spare*"]]
} -result {{4 2 4 2 4 4 2 4} 26 26 2}

test loaded-verilog-4 {a cell whose ports differ from its roles fails on one line} -body {
    set ports [dict replace $loaded_ports sky130_fd_sc_hd__fa_1 {A B CIN VGND VNB VPB VPWR SUM}]
    set message [loaded_stop {::lagchar::loaded::verilog loaded $ports}]
    list $message [loaded_one_line $message]
} -result {{loaded: stage5: sky130_fd_sc_hd__fa_1 has the ports A B CIN VGND VNB VPB VPWR SUM, not A B CIN COUT SUM VGND VNB VPB VPWR} 1}

# The light case

set loaded_light [split [::lagchar::loaded::verilog light $loaded_ports] \n]

test loaded-light-1 {the light path's ports: the held pins of its loads among the stages' side pins} -body {
    lindex $loaded_light 1
} -result {module light_path (net0, load1_1_A, side2_B, side3_A1, side3_A2, load3_1_A, load3_1_B, side4_A1, side4_S, side5_B, side5_CIN, side6_TE_B, load6_1_A, load6_1_TE_B, side7_A0, side7_A1, side8_A, side8_B, net8);}

test loaded-light-2 {a nor2_1 B on the clkinv_8 net, an fa_1 CIN on the a21oi_2 net, a second ebufn_2 Z on the bus and a clkinv_8 at the end} -body {
    loaded_lines [join $loaded_light \n] {^  sky130_fd_sc_hd__[a-z0-9_]+ load}
} -result {{  sky130_fd_sc_hd__nor2_1 load1_1 (.A(load1_1_A), .B(net1), .Y(load1_1_Y));} {  sky130_fd_sc_hd__fa_1 load3_1 (.A(load3_1_A), .B(load3_1_B), .CIN(net3), .COUT(load3_1_COUT), .SUM(load3_1_SUM));} {  sky130_fd_sc_hd__ebufn_2 load6_1 (.A(load6_1_A), .TE_B(load6_1_TE_B), .Z(net6));} {  sky130_fd_sc_hd__clkinv_8 load8_1 (.A(net8), .Y(load8_1_Y));}}

test loaded-light-3 {the held pins' levels of both cases, the light one's loads among the stages' side pins} -body {
    list [lmap {port value} [::lagchar::loaded::held_levels light $loaded_ports] {string cat $port = $value}] \
        [::lagchar::loaded::held_levels loaded $loaded_ports]
} -result {{load1_1_A=0 side2_B=0 side3_A1=0 side3_A2=0 load3_1_A=0 load3_1_B=1 side4_A1=0 side4_S=0 side5_B=0 side5_CIN=0 side6_TE_B=0 load6_1_A=1 load6_1_TE_B=1 side7_A0=1 side7_A1=0 side8_A=1 side8_B=0} {side2_B 0 side3_A1 0 side3_A2 0 side4_A1 0 side4_S 0 side5_B 0 side5_CIN 0 side6_TE_B 0 side7_A0 1 side7_A1 0 side8_A 1 side8_B 0}}

# A case is changed in the namespace and set back after each test
proc loaded_with_case {case loads script} {
    set saved $::lagchar::loaded::cases
    dict set ::lagchar::loaded::cases $case $loads
    set result [uplevel 1 [list loaded_stop $script]]
    set ::lagchar::loaded::cases $saved
    return $result
}

test loaded-light-5 {an unknown case, a load that is not {count cell pin side}, a held pin the cell lacks, a level that is not 0 or 1 and a short case fail} -body {
    set light [dict get $::lagchar::loaded::cases light]
    set messages [list [loaded_stop {::lagchar::loaded::verilog heavy $loaded_ports}] \
        [loaded_with_case light [lreplace $light 1 1 {{0 sky130_fd_sc_hd__clkinv_8 A {}}}] \
            {::lagchar::loaded::verilog light $loaded_ports}] \
        [loaded_with_case light [lreplace $light 1 1 {{1 sky130_fd_sc_hd__clkinv_8 A}}] \
            {::lagchar::loaded::verilog light $loaded_ports}] \
        [loaded_with_case light [lreplace $light 1 1 {{1 sky130_fd_sc_hd__clkinv_8 A {B 0}}}] \
            {::lagchar::loaded::verilog light $loaded_ports}] \
        [loaded_with_case light [lreplace $light 0 0 {{1 sky130_fd_sc_hd__nor2_1 B {A x}}}] \
            {::lagchar::loaded::verilog light $loaded_ports}] \
        [loaded_with_case light [lrange $light 0 end-1] {::lagchar::loaded::verilog light $loaded_ports}]]
    list {*}$messages [lsort -unique [lmap message $messages {loaded_one_line $message}]]
} -result {{loaded: no path case "heavy", only loaded and light} {loaded: load "0 sky130_fd_sc_hd__clkinv_8 A {}" of stage 2 is not {count cell pin side}} {loaded: load "1 sky130_fd_sc_hd__clkinv_8 A" of stage 2 is not {count cell pin side}} {loaded: load2_1 holds B, which sky130_fd_sc_hd__clkinv_8 does not have} {loaded: load1_1 holds A at "x", not 0 or 1} {loaded: case light gives loads of 7 stages, not 8} 1}

# Deck

set loaded_template [dict create slew_derate_from_library 1.0 thresholds [dict create \
    slew_lower_threshold_pct_rise 20.0 slew_upper_threshold_pct_rise 80.0 \
    slew_lower_threshold_pct_fall 20.0 slew_upper_threshold_pct_fall 80.0]]
set loaded_corner [dict create name made_up process tt temp 25 vdd 1.8 vpb 1.8 vnb 0.0 \
    signoff_netlist_dir $loaded_cells ramp_factor [expr {1 / 0.6}]]
set loaded_deck [::lagchar::loaded::deck loaded $loaded_corner $loaded_template 0.05e-9]

test loaded-deck-1 {title first, every cell netlist included, the corner's temperature and supplies} -body {
    set lines [split $loaded_deck \n]
    list [lindex $lines 0] [llength [loaded_lines $loaded_deck "^\\.include \"[file join $loaded_cells sky130_fd_sc_hd__]\[a-z0-9_\]+\\.spice\"$"]] \
        {*}[loaded_lines $loaded_deck {^(\.temp|v(pwr|gnd|pb|nb) )}]
} -result {{* lagchar loaded path made_up tt 25C supply 1.800000e+00 slew 5.000000e-11 step 4.000000e-11} 6 {.temp 25} {vpwr VPWR 0 1.800000e+00} {vgnd VGND 0 0} {vpb VPB 0 1.800000e+00} {vnb VNB 0 0.000000e+00}}

test loaded-deck-2 {the input rises over slew/0.6 and falls 16 ns later, side pins at their levels} -body {
    loaded_lines $loaded_deck {^v(in|side)}
} -result {{vin net0 0 pwl(0 0 2.000000e-10 0 2.833333e-10 1.800000e+00 1.620000e-08 1.800000e+00 1.628333e-08 0)} {vside2_B side2_B 0 0.000000e+00} {vside3_A1 side3_A1 0 0.000000e+00} {vside3_A2 side3_A2 0 0.000000e+00} {vside4_A1 side4_A1 0 0.000000e+00} {vside4_S side4_S 0 0.000000e+00} {vside5_B side5_B 0 0.000000e+00} {vside5_CIN side5_CIN 0 0.000000e+00} {vside6_TE_B side6_TE_B 0 0.000000e+00} {vside7_A0 side7_A0 0 1.800000e+00} {vside7_A1 side7_A1 0 0.000000e+00} {vside8_A side8_A 0 1.800000e+00} {vside8_B side8_B 0 0.000000e+00}}

test loaded-deck-3 {stages in each subcircuit's own port order} -body {
    loaded_lines $loaded_deck {^xstage}
} -result {{xstage1 net0 VGND VNB VPB VPWR net1 sky130_fd_sc_hd__clkinv_8} {xstage2 net1 side2_B VGND VNB VPB VPWR net2 sky130_fd_sc_hd__nor2_1} {xstage3 side3_A1 side3_A2 net2 VGND VNB VPB VPWR net3 sky130_fd_sc_hd__a21oi_2} {xstage4 net4 VPWR side4_S VGND side4_A1 VPB net3 VNB sky130_fd_sc_hd__mux2i_1} {xstage5 net4 side5_B side5_CIN VGND VNB VPB VPWR spare5_COUT net5 sky130_fd_sc_hd__fa_1} {xstage6 net5 side6_TE_B VGND VNB VPB VPWR net6 sky130_fd_sc_hd__ebufn_2} {xstage7 net7 VPWR net6 VGND side7_A1 VPB side7_A0 VNB sky130_fd_sc_hd__mux2i_1} {xstage8 side8_A side8_B net7 VGND VNB VPB VPWR net8 spare8_SUM sky130_fd_sc_hd__fa_1}}

test loaded-deck-4 {the clkinv_8 loads of each net, their outputs open} -body {
    set loads [loaded_lines $loaded_deck {^xload}]
    list [lmap index {1 2 3 4 5 6 7 8} {loaded_count $loads "^xload${index}_\[0-9\]+ net$index VGND VNB VPB VPWR load${index}_\[0-9\]+_Y sky130_fd_sc_hd__clkinv_8$"}] \
        [llength $loads]
} -result {{4 2 4 2 4 4 2 4} 26}

test loaded-deck-5 {a 40 ps step, and every net measured and printed at half the supply and the slew thresholds} -body {
    set measures [loaded_lines $loaded_deck {^meas }]
    list [loaded_lines $loaded_deck {^tran }] [llength $measures] [llength [loaded_lines $loaded_deck {^print }]] \
        [lindex $measures 8] [lindex $measures 10] [lindex $measures 12] [lindex $measures 15] \
        [expr {[lsort [lmap line $measures {lindex $line 2}]] eq [lsort [::lagchar::loaded::measure_names]]}]
} -result {{{tran 4.000000e-11 3.228000e-08 0 4.000000e-11}} 72 72 {meas tran net1_half_rise when v(net1)=9.000000e-01 rise=1} {meas tran net1_high_rise when v(net1)=1.440000e+00 rise=1} {meas tran net1_low_fall when v(net1)=3.600000e-01 fall=1} {meas tran net1_at_end find v(net1) at=3.220000e-08} 1}

test loaded-deck-6 {a missing netlist, a cell with other ports, a slew that is no number and a ramp past the gap fail} -body {
    set folder [file join $loaded_scratch wrong_ports]
    file mkdir $folder
    foreach path [glob -directory $loaded_cells *.spice] {
        file copy -force $path $folder
    }
    ::lagchar::write_atomic [file join $folder sky130_fd_sc_hd__ebufn_2.spice] \
        ".subckt sky130_fd_sc_hd__ebufn_2 A VGND VNB VPB VPWR Z\n.ends\n"
    list [loaded_stop {::lagchar::loaded::deck loaded [dict replace $loaded_corner signoff_netlist_dir [file join $loaded_scratch absent]] \
            $loaded_template 0.05e-9}] \
        [loaded_stop {::lagchar::loaded::deck loaded [dict replace $loaded_corner signoff_netlist_dir $folder] $loaded_template 0.05e-9}] \
        [loaded_stop {::lagchar::loaded::deck loaded $loaded_corner $loaded_template 0.05ns}] \
        [loaded_stop {::lagchar::loaded::deck loaded $loaded_corner $loaded_template 10e-9}]
} -result [list "deck: netlist [file join $loaded_scratch absent sky130_fd_sc_hd__a21oi_2.spice] is missing" \
    {loaded: stage6: sky130_fd_sc_hd__ebufn_2 has the ports A VGND VNB VPB VPWR Z, not A TE_B VGND VNB VPB VPWR Z} \
    {loaded: input slew "0.05ns" is not a positive number} \
    {loaded: the input ramp of 1.667e-08 s does not end within the gap of 1.6e-08 s}]

test loaded-light-4 {the light deck holds the loads' pins and ties the second ebufn_2's Z to the bus} -body {
    set deck [::lagchar::loaded::deck light $loaded_corner $loaded_template 0.05e-9]
    list [lindex [split $deck \n] 0] {*}[loaded_lines $deck {^(vload|xload6)}]
} -result {{* lagchar light path made_up tt 25C supply 1.800000e+00 slew 5.000000e-11 step 5.000000e-12} {vload1_1_A load1_1_A 0 0.000000e+00} {vload3_1_A load3_1_A 0 0.000000e+00} {vload3_1_B load3_1_B 0 1.800000e+00} {vload6_1_A load6_1_A 0 1.800000e+00} {vload6_1_TE_B load6_1_TE_B 0 1.800000e+00} {xload6_1 load6_1_A load6_1_TE_B VGND VNB VPB VPWR net6 sky130_fd_sc_hd__ebufn_2}}

# OpenSTA record and log

test loaded-log-1 {an empty log passes, a warning, an error or any other line fails} -body {
    list [::lagchar::loaded::check_log "\n  \n" label sta.log] \
        [loaded_stop {::lagchar::loaded::check_log "Warning: a.v line 3, module x not found." label sta.log}] \
        [loaded_stop {::lagchar::loaded::check_log "Error: loaded_path.tcl, 12 bad" label sta.log}] \
        [loaded_stop {::lagchar::loaded::check_log "Startpoint: net0" label sta.log}]
} -result {{} {loaded: label: OpenSTA warned "Warning: a.v line 3, module x not found.", see sta.log} {loaded: label: OpenSTA stopped on "Error: loaded_path.tcl, 12 bad", see sta.log} {loaded: label: unexpected OpenSTA line "Startpoint: net0", see sta.log}}

proc loaded_record {paths} {
    set path [file join $::loaded_scratch record[incr ::loaded_records].tcl]
    ::lagchar::write_atomic $path [list paths $paths]
    return $path
}
set loaded_records 0
set loaded_stage {instance stage1 from_edge rise to_edge fall delay 90.1 input_slew 50 output_slew 84.9 load 91.0}

test loaded-record-1 {a record with too few stages, a stage with a garbled load or no edge, and no record fail} -body {
    set eight [lrepeat 8 $loaded_stage]
    set garbled [lreplace $eight 3 3 [dict replace $loaded_stage load 91fF]]
    set edgeless [lreplace $eight 5 5 [dict remove $loaded_stage to_edge]]
    set messages [list \
        [loaded_stop {::lagchar::loaded::read_result [loaded_record [dict create rise [dict create arrival 6284.1 stages [lrange $eight 1 end]] \
            fall [dict create arrival 4582.8 stages $eight]]] run}] \
        [loaded_stop {::lagchar::loaded::read_result [loaded_record [dict create rise [dict create arrival 6284.1 stages $eight] \
            fall [dict create arrival 4582.8 stages $garbled]]] run}] \
        [loaded_stop {::lagchar::loaded::read_result [loaded_record [dict create rise [dict create arrival 6284.1 stages $edgeless] \
            fall [dict create arrival 4582.8 stages $eight]]] run}] \
        [loaded_stop {::lagchar::loaded::read_result [file join $loaded_scratch absent.tcl] run}]]
    list {*}[lmap message $messages {string map [list $loaded_scratch/ SCRATCH/] $message}] \
        [lsort -unique [lmap message $messages {loaded_one_line $message}]]
} -result {{loaded: run: record SCRATCH/record1.tcl does not give 8 stages from a rise input} {loaded: load of run stage1 on a fall input is "91fF", not a number} {loaded: run: a rise input stage in SCRATCH/record3.tcl has no to_edge} {loaded: run: OpenSTA wrote no record SCRATCH/absent.tcl} 1}

# OpenSTA on the kit's tt library, whose clkinv_8 A pin takes 18.84 fF on a
# fall and 21.581 fF on a rise, and nor2_1 A 2.279 fF and 2.467 fF

if {[testConstraint kit]} {
    set loaded_kit_netlist [file join $loaded_scratch kit loaded_path.v]
    ::lagchar::write_atomic $loaded_kit_netlist [::lagchar::loaded::verilog loaded $loaded_ports]
    set loaded_kit_light [file join $loaded_scratch kit light_path.v]
    ::lagchar::write_atomic $loaded_kit_light [::lagchar::loaded::verilog light $loaded_ports]
}

test loaded-sta-1 {OpenSTA times both edges through the eight stages, each load that of its own edge} -constraints kit -body {
    set record [::lagchar::loaded::sta_run loaded $loaded_ports $loaded_kit_liberty $loaded_kit_netlist 0.05e-9 \
        [file join $loaded_scratch kit sta]]
    set rise [dict get $record paths rise]
    set fall [dict get $record paths fall]
    set sum 0.0
    foreach stage [dict get $rise stages] {
        set sum [expr {$sum + [dict get $stage delay]}]
    }
    list [join [lmap stage [dict get $rise stages] {string index [dict get $stage to_edge] 0}] ""] \
        [join [lmap stage [dict get $fall stages] {string index [dict get $stage to_edge] 0}] ""] \
        [format %.3f [dict get [lindex [dict get $rise stages] 0] load]] \
        [format %.3f [dict get [lindex [dict get $fall stages] 0] load]] \
        [format %.1f [dict get [lindex [dict get $rise stages] 0] input_slew]] \
        [expr {abs($sum - [dict get $rise arrival]) < 1e-6}]
} -result {frfrrrrr rfrfffff 77.639 88.791 50.0 1}

# On the bus OpenSTA counts the Z pin of the driving ebufn_2 beside the
# second one's and mux2i_1 S, 2 x 2.754 + 4.829 fF rising and
# 2 x 2.754 + 4.476 fF falling. The clkinv_8 net falls on a rising input
# and takes nor2_1 A and B at 2.279 + 2.206 fF, and 2.467 + 2.501 fF on a
# falling one.
test loaded-sta-2 {OpenSTA times the light path with each net's load of its own edge, the bus's both Z pins} -constraints kit -body {
    set record [::lagchar::loaded::sta_run light $loaded_ports $loaded_kit_liberty $loaded_kit_light 0.05e-9 \
        [file join $loaded_scratch kit light]]
    set loads {}
    foreach edge {rise fall} {
        set stages [dict get $record paths $edge stages]
        lappend loads [join [lmap stage $stages {string index [dict get $stage to_edge] 0}] ""] \
            [format %.3f [dict get [lindex $stages 0] load]] [format %.3f [dict get [lindex $stages 5] load]]
    }
    set loads
} -result {frfrrrrr 4.485 10.337 rfrfffff 4.968 9.984}

test loaded-run-slews {a run on a slew that is not the case's stops before any deck} -body {
    error_of {::lagchar::loaded::run loaded {} tt_025C_1v80 /nonexistent {0.05 0.5}}
} -result {loaded: input slew 0.5 ns is not one of the case's 0.05 and 1 ns}

cleanupTests
file delete -force $loaded_scratch
