source [file join [file dirname [file normalize [info script]]] common.tcl]

set nor2 sky130_fd_sc_hd__nor2_1

# Scratch folder named after this process, so two test runs in the same
# tree do not delete each other's Magic runs.
proc scratch {name} {
    return [makeDirectory ${name}_[pid]]
}

proc case_text {name} {
    return [::lagchar::read_text [file join $::cases_dir $name]]
}

# Model, W and L of each device, sorted, W and L rounded to six digits
proc device_sizes {parsed} {
    set sizes {}
    foreach device [dict get $parsed devices] {
        lappend sizes [list [dict get $device model] \
            [format %.6g [dict get $device w]] [format %.6g [dict get $device l]]]
    }
    return [lsort $sizes]
}

proc fet {name d g s b w l {model sky130_fd_pr__nfet_01v8}} {
    return [dict create name $name model $model d $d g $g s $s b $b w $w l $l]
}

proc one_line_netlist {line} {
    return ".subckt cell A Y VGND VNB\n$line\n.ends\n"
}

# Instrumented netlists

test extract-instrument-1 {every gate behind its own source, a pfet raised and an nfet lowered} -body {
    set text [::lagchar::netlist::instrument [case_text nor2_1_extracted.spice] $nor2 {X0 0.05 X2 0.15}]
    lsearch -all -inline -regexp [split $text \n] {^(\.subckt|X0 |VX0 |X1 |VX1 |VX2 )}
} -result [list \
    ".subckt $nor2 A B VGND VNB VPB VPWR Y dvt_X0=5.000000e-02 dvt_X1=0 dvt_X2=1.500000e-01 dvt_X3=0" \
    "X0 VPWR X0_g a_109_297# VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.105 ps=1.21 w=1 l=0.15" \
    "VX0 X0_g A {dvt_X0}" \
    "X1 VGND X1_g Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15" \
    "VX1 X1_g A {-dvt_X1}" \
    "VX2 X2_g B {dvt_X2}"]

test extract-instrument-2 {the instrumented cell parses back to the plain devices, each with its shift} -body {
    set plain [::lagchar::netlist::parse_subckt [case_text nor2_1_extracted.spice] $nor2]
    set text [::lagchar::netlist::instrument [case_text nor2_1_extracted.spice] $nor2]
    set parsed [::lagchar::netlist::parse_subckt $text $nor2]
    set shifts {}
    set stripped {}
    foreach device [dict get $parsed devices] {
        lappend shifts [dict get $device name] [dict get $device shift]
        lappend stripped [dict remove $device shift]
    }
    list [expr {$stripped eq [dict get $plain devices]}] [dict get $parsed ports] [dict get $parsed parameters] $shifts
} -result [list 1 {A B VGND VNB VPB VPWR Y} {dvt_X0 0.0 dvt_X1 0.0 dvt_X2 0.0 dvt_X3 0.0} \
    {X0 {parameter dvt_X0 sign 1} X1 {parameter dvt_X1 sign -1} X2 {parameter dvt_X2 sign 1} X3 {parameter dvt_X3 sign -1}}]

test extract-instrument-3 {drive of the instrumented cell equals the plain one} -body {
    set text [case_text nor2_1_extracted.spice]
    set instrumented [::lagchar::netlist::instrument $text $nor2 {X0 0.05}]
    expr {[::lagchar::netlist::output_drive $instrumented $nor2 Y {B 0}] eq [::lagchar::netlist::output_drive $text $nor2 Y {B 0}]}
} -result 1

test extract-instrument-4 {an unknown device, a garbled shift and a second instrumentation stop} -body {
    set text [case_text nor2_1_extracted.spice]
    list [error_of {::lagchar::netlist::instrument $text $nor2 {X9 0.05}}] \
        [error_of {::lagchar::netlist::instrument $text $nor2 {X0 5Omv}}] \
        [error_of {::lagchar::netlist::instrument [::lagchar::netlist::instrument $text $nor2] $nor2}]
} -result [list "netlist: $nor2 has no device X9 to shift" "netlist: $nor2: shift of X0 is not a number: 5Omv" \
    "netlist: $nor2 is instrumented already"]

test extract-instrument-5 {a node that the inner gate name would take stops} -body {
    error_of {::lagchar::netlist::instrument \
        ".subckt cell A Y VGND VNB\nX0 Y A X0_g VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n.ends\n" cell}
} -result {netlist: cell already has a node X0_g}

test extract-instrument-6 {a device that is neither an nfet nor a pfet stops} -body {
    error_of {::lagchar::netlist::instrument \
        ".subckt cell A Y VGND VNB\nX0 Y A VGND VNB sky130_fd_pr__res_generic w=0.65 l=0.15\n.ends\n" cell}
} -result {netlist: cell: X0 is neither an nfet nor a pfet (sky130_fd_pr__res_generic)}

test extract-instrument-7 {shift sources that do not fit their devices stop} -body {
    set device "X0 Y X0_g VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15"
    list \
        [error_of {::lagchar::netlist::parse_subckt ".subckt cell A Y dvt_X0=0\n$device\nVX0 X0_g A {dvt_X1}\n.ends\n" cell}] \
        [error_of {::lagchar::netlist::parse_subckt ".subckt cell A Y dvt_X0=0\n$device\nVX0 X0_g A {dvt_X0}\nVX1 X0_g A {dvt_X0}\n.ends\n" cell}] \
        [error_of {::lagchar::netlist::parse_subckt ".subckt cell A Y dvt_X0=0\n$device\nVX0 X9_g A {dvt_X0}\n.ends\n" cell}] \
        [error_of {::lagchar::netlist::parse_subckt ".subckt cell A Y dvt_X0=0\n$device\nVX0 X0_g A 0.1\n.ends\n" cell}] \
        [error_of {::lagchar::netlist::parse_subckt ".subckt cell A Y w=1\n$device\n.ends\n" cell}] \
        [error_of {::lagchar::netlist::parse_subckt ".subckt cell A dvt_X0=0 Y\n$device\n.ends\n" cell}] \
        [error_of {::lagchar::netlist::parse_subckt ".subckt cell A Y dvt_X0=fifty\n$device\n.ends\n" cell}]
} -result [list \
    {netlist: cell: dvt_X1 has no default on the .subckt line} \
    {netlist: cell: two shift sources drive X0_g} \
    {netlist: cell: shift source VX0 drives no gate} \
    {netlist: cell: cannot parse shift source line: VX0 X0_g A 0.1} \
    {netlist: cell has the parameter w=1 on its .subckt line} \
    {netlist: cell has a port after its parameters} \
    {netlist: cell: parameter dvt_X0 is not a number: fifty}]

# Parsing
test extract-parse-1 {kit and Magic units give the same metres} -body {
    set kit [::lagchar::netlist::parse_subckt [one_line_netlist \
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u"] cell]
    set magic [::lagchar::netlist::parse_subckt [one_line_netlist \
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15"] cell]
    set device_kit [lindex [dict get $kit devices] 0]
    set device_magic [lindex [dict get $magic devices] 0]
    list [format %.6g [dict get $device_kit w]] [format %.6g [dict get $device_kit l]] \
        [::lagchar::netlist::close_enough [dict get $device_kit w] [dict get $device_magic w]] \
        [::lagchar::netlist::close_enough [dict get $device_kit l] [dict get $device_magic l]]
} -result {6.5e-07 1.5e-07 1 1}

test extract-parse-2 {kit nor2_1 and its extraction have the same device sizes} -body {
    set kit [::lagchar::netlist::parse_subckt \
        [::lagchar::read_text [file join $::fixtures_dir nor2_1_kit.spice]] $nor2]
    set magic [::lagchar::netlist::parse_subckt [case_text nor2_1_extracted.spice] $nor2]
    list [expr {[device_sizes $kit] eq [device_sizes $magic]}] [device_sizes $kit]
} -result {1 {{sky130_fd_pr__nfet_01v8 6.5e-07 1.5e-07} {sky130_fd_pr__nfet_01v8 6.5e-07 1.5e-07} {sky130_fd_pr__pfet_01v8_hvt 1e-06 1.5e-07} {sky130_fd_pr__pfet_01v8_hvt 1e-06 1.5e-07}}}

test extract-parse-3 {continuation lines, upper case and M devices} -body {
    set text ".SUBCKT CELL A\n+ Y VGND VNB\n* comment\nM1 Y A VGND VNB\n+ sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 \$ tail\n.ENDS\n"
    set parsed [::lagchar::netlist::parse_subckt $text cell]
    set device [lindex [dict get $parsed devices] 0]
    list [dict get $parsed ports] [dict get $device name] [dict get $device d] \
        [dict get $device b] [format %.6g [dict get $device w]]
} -result {{A Y VGND VNB} M1 Y VNB 4.2e-07}

test extract-parse-4 {capacitors in farads} -body {
    set parsed [::lagchar::netlist::parse_subckt [case_text nor2_1_extracted.spice] $nor2]
    set first [lindex [dict get $parsed capacitors] 0]
    list [llength [dict get $parsed capacitors]] [dict get $first node1] \
        [dict get $first node2] [format %.6g [dict get $first value]]
} -result {24 VPWR A 5.789e-17}

test extract-parse-5 {scale suffixes} -body {
    lmap text {1meg 1m 1M 1MEG 1e+06u 650000u 0.5fF 2mil 3} {
        format %.6g [::lagchar::netlist::number $text]
    }
} -result {1e+06 0.001 0.001 1e+06 1 0.65 5e-16 5.08e-05 3}

# Garbled input
test extract-garbled-1 {device line with no model fails} -body {
    error_of {::lagchar::netlist::parse_subckt [case_text nor2_1_garbled.spice] $nor2}
} -result "netlist: $nor2: cannot parse device line (not four nodes and a model): X2 a_109_297# B Y VPB w=1 l=0.15"

test extract-garbled-2 {device with no l fails} -body {
    error_of {::lagchar::netlist::parse_subckt [one_line_netlist \
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65"] cell}
} -result {netlist: cell: device has no w or l: X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65}

test extract-garbled-3 {width that is not a number fails} -body {
    error_of {::lagchar::netlist::parse_subckt [one_line_netlist \
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15"] cell}
} -result {netlist: cell: cannot parse device line: X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=wide l=0.15}

test extract-garbled-4 {multiplier parameter fails} -body {
    error_of {::lagchar::netlist::parse_subckt [one_line_netlist \
        "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2"] cell}
} -result {netlist: cell: unknown device parameter m in: X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 m=2}

test extract-garbled-5 {resistor line fails} -body {
    error_of {::lagchar::netlist::parse_subckt [one_line_netlist "R0 A Y 100"] cell}
} -result {netlist: cell: cannot parse line: R0 A Y 100}

test extract-garbled-6 {capacitor with no value fails} -body {
    error_of {::lagchar::netlist::parse_subckt [one_line_netlist "C0 A Y"] cell}
} -result {netlist: cell: cannot parse capacitor line: C0 A Y}

test extract-garbled-7 {missing .ends fails} -body {
    error_of {::lagchar::netlist::parse_subckt ".subckt cell A Y\nC0 A Y 1f\n" cell}
} -result {netlist: cell has no .ends}

test extract-garbled-8 {missing cell fails} -body {
    error_of {::lagchar::netlist::parse_subckt [case_text nor2_1_extracted.spice] sky130_fd_sc_hd__nor2_2}
} -result {netlist: no .subckt sky130_fd_sc_hd__nor2_2}

test extract-garbled-9 {cell defined twice fails} -body {
    set text [case_text nor2_1_extracted.spice]
    error_of {::lagchar::netlist::parse_subckt "$text$text" $nor2}
} -result "netlist: $nor2 is defined twice"

test extract-garbled-10 {missing netlist file fails} -body {
    error_of {::lagchar::netlist::check_cell $nor2 [file join $::cases_dir no_such_file.spice]}
} -result "netlist: cannot read [file join $::cases_dir no_such_file.spice]"

# Finger merging
test extract-merge-1 {parallel fingers merge with drain and source swapped} -body {
    set merged [::lagchar::netlist::merge_fingers [list \
        [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
        [fet X1 VGND A Y VNB 0.42e-6 0.15e-6]]]
    set device [lindex $merged 0]
    list [llength $merged] [format %.6g [dict get $device w]] \
        [dict get $device fingers] [dict get $device names]
} -result {1 8.4e-07 2 {X0 X1}}

test extract-merge-2 {devices with different gates do not merge} -body {
    llength [::lagchar::netlist::merge_fingers [list \
        [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
        [fet X1 Y B VGND VNB 0.42e-6 0.15e-6]]]
} -result 2

test extract-merge-3 {devices with different lengths do not merge} -body {
    llength [::lagchar::netlist::merge_fingers [list \
        [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
        [fet X1 Y A VGND VNB 0.42e-6 0.18e-6]]]
} -result 2

test extract-merge-4 {lengths just past the tolerance do not merge, in both orders} -body {
    list \
        [llength [::lagchar::netlist::merge_fingers [list \
            [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
            [fet X1 Y A VGND VNB 0.42e-6 [expr {0.15e-6 * (1 + 2e-6)}]]]]] \
        [llength [::lagchar::netlist::merge_fingers [list \
            [fet X0 Y A VGND VNB 0.42e-6 [expr {0.15e-6 * (1 + 2e-6)}]] \
            [fet X1 Y A VGND VNB 0.42e-6 0.15e-6]]]]
} -result {2 2}

test extract-merge-5 {lengths within the tolerance merge} -body {
    llength [::lagchar::netlist::merge_fingers [list \
        [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
        [fet X1 Y A VGND VNB 0.42e-6 [expr {0.15e-6 * (1 + 5e-7)}]]]]
} -result 1

test extract-merge-6 {devices with different bulk, model or channel do not merge} -body {
    list \
        [llength [::lagchar::netlist::merge_fingers [list \
            [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
            [fet X1 Y A VGND VPB 0.42e-6 0.15e-6]]]] \
        [llength [::lagchar::netlist::merge_fingers [list \
            [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
            [fet X1 Y A VGND VNB 0.42e-6 0.15e-6 sky130_fd_pr__special_nfet_01v8]]]] \
        [llength [::lagchar::netlist::merge_fingers [list \
            [fet X0 Y A VGND VNB 0.42e-6 0.15e-6] \
            [fet X1 Y A a_1# VNB 0.42e-6 0.15e-6]]]]
} -result {2 2 2}

# Comparison
test extract-compare-1 {right netlist has no difference} -body {
    ::lagchar::netlist::check_cell $nor2 [file join $::cases_dir nor2_1_extracted.spice]
} -result {}

test extract-compare-2 {one changed width is reported} -body {
    ::lagchar::netlist::check_cell $nor2 [file join $::cases_dir nor2_1_wrong_width.spice]
} -result {{sky130_fd_pr__nfet_01v8 W=0.55u L=0.15u: 1 in extraction, 0 in schematic} {sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u: 1 in extraction, 2 in schematic}}

test extract-compare-3 {missing device is reported as a count difference} -body {
    ::lagchar::netlist::check_cell $nor2 [file join $::cases_dir nor2_1_missing_device.spice]
} -result {{merged devices: 3 in extraction, 4 in schematic} {sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u: 1 in extraction, 2 in schematic}}

test extract-compare-4 {extra device is reported in the other order} -body {
    set kit [::lagchar::netlist::parse_subckt \
        [::lagchar::read_text [file join $::fixtures_dir nor2_1_kit.spice]] $nor2]
    set missing [::lagchar::netlist::parse_subckt [case_text nor2_1_missing_device.spice] $nor2]
    ::lagchar::netlist::compare $kit $missing
} -result {{merged devices: 4 in extraction, 3 in schematic} {sky130_fd_pr__nfet_01v8 W=0.65u L=0.15u: 2 in extraction, 1 in schematic}}

test extract-compare-5 {port order and port set differences} -body {
    set kit [::lagchar::netlist::parse_subckt \
        [::lagchar::read_text [file join $::fixtures_dir nor2_1_kit.spice]] $nor2]
    set reordered [dict replace $kit ports {B A VGND VNB VPB VPWR Y}]
    set renamed [dict replace $kit ports {A B VGND VNB VPB VPWR Z}]
    list [::lagchar::netlist::compare $reordered $kit] [::lagchar::netlist::compare $kit $renamed]
} -result {{{port order: B A VGND VNB VPB VPWR Y in extraction, A B VGND VNB VPB VPWR Y in schematic}} {{ports: A B VGND VNB VPB VPWR Y in extraction, A B VGND VNB VPB VPWR Z in schematic}}}

test extract-compare-6 {widths just past the tolerance differ, within it they match} -body {
    set schematic [dict create ports {A Y} capacitors {} \
        devices [list [fet X0 Y A VGND VNB 0.42e-6 0.15e-6]]]
    set past [dict replace $schematic devices \
        [list [fet X0 Y A VGND VNB [expr {0.42e-6 * (1 + 2e-6)}] 0.15e-6]]]
    set within [dict replace $schematic devices \
        [list [fet X0 Y A VGND VNB [expr {0.42e-6 * (1 + 5e-7)}] 0.15e-6]]]
    list [llength [::lagchar::netlist::compare $past $schematic]] \
        [llength [::lagchar::netlist::compare $schematic $past]] \
        [::lagchar::netlist::compare $within $schematic]
} -result {2 2 {}}

# Port reordering
test extract-ports-1 {extracted port set that differs from the kit fails} -body {
    set raw [string map {"VPB VNB VGND VPWR A B Y" "VPB VNB VGND VPWR A B Y VSUBS"} \
        [::lagchar::read_text [file join $::fixtures_dir nor2_1_magic_raw.spice]]]
    set kit_text [::lagchar::read_text [file join $::fixtures_dir nor2_1_kit.spice]]
    error_of {::lagchar::extract::reorder $nor2 $raw $kit_text}
} -result "extract: $nor2: port set differs from the kit (extra: VSUBS, missing: none)"

test extract-ports-2 {Magic port order becomes the kit order} -body {
    set raw [::lagchar::read_text [file join $::fixtures_dir nor2_1_magic_raw.spice]]
    set kit_text [::lagchar::read_text [file join $::fixtures_dir nor2_1_kit.spice]]
    set text [::lagchar::extract::reorder $nor2 $raw $kit_text]
    list [::lagchar::netlist::ports $raw $nor2] [::lagchar::netlist::ports $text $nor2] \
        [expr {[device_sizes [::lagchar::netlist::parse_subckt $raw $nor2]]
            eq [device_sizes [::lagchar::netlist::parse_subckt $text $nor2]]}]
} -result {{VPB VNB VGND VPWR A B Y} {A B VGND VNB VPB VPWR Y} 1}

# Magic runs that go wrong

# Stand-in for Magic that prints the version in FOLDER/version and runs
# body for anything else
proc fake_magic {folder body} {
    set version [file join $folder version]
    if {![file exists $version]} {
        ::lagchar::write_atomic $version "8.3.629\n"
    }
    set path [file join $folder magic]
    set channel [open $path w]
    puts $channel "#!/bin/sh\ncase \"\$1\" in --version) cat '$version'; exit 0;; esac\n$body"
    close $channel
    file attributes $path -permissions 0755
}

proc with_path {value script} {
    set saved_path $::env(PATH)
    set ::env(PATH) $value
    unset -nocomplain ::auto_execs(magic)
    try {
        uplevel 1 $script
    } finally {
        set ::env(PATH) $saved_path
        unset -nocomplain ::auto_execs(magic)
    }
}

test extract-run-1 {Magic that exits with an error fails} -body {
    set folder [scratch fake_magic_error]
    fake_magic $folder "echo 'magic/extract.tcl: broken layout' >&2\nexit 1"
    with_path $folder:$::env(PATH) {
        error_of {::lagchar::extract::run [list $nor2] [scratch run_error]}
    }
} -match glob -result "extract: $nor2: magic failed (broken layout), see *magic.log"

test extract-run-2 {Magic that writes nothing fails} -body {
    set folder [scratch fake_magic_silent]
    fake_magic $folder "exit 0"
    with_path $folder:$::env(PATH) {
        error_of {::lagchar::extract::run [list $nor2] [scratch run_silent]}
    }
} -match glob -result "extract: $nor2: magic stopped before the end, see *magic.log"

test extract-run-3 {Magic missing from the path fails} -body {
    set outdir [scratch run_no_magic]
    with_path [scratch empty_path] {
        error_of {::lagchar::extract::run [list $nor2] $outdir}
    }
} -result {extract: magic is not on the PATH}

test extract-run-4 {cell that is not in the layout fails} -body {
    error_of {::lagchar::extract::run {sky130_fd_sc_hd__nocell_1} [scratch run_nocell]}
} -match glob -result "extract: sky130_fd_sc_hd__nocell_1: magic failed (sky130_fd_sc_hd__nocell_1 is not in *sky130_fd_sc_hd.gds), see *magic.log"

# Extraction cache

# Scratch build with copies of the files in the cache key and a stand-in
# Magic that logs the cells of each layout run to runs.log and writes
# nor2_1's raw netlist, renamed, for each of them. The layout file is read
# for its hash only.
proc cache_setup {name} {
    set folder [scratch $name]
    set tools [file join $folder tools]
    file mkdir $tools
    fake_magic $tools [string map [list @LOG@ [file join $folder runs.log] \
        @RAW@ [file join $::fixtures_dir nor2_1_magic_raw.spice]] {
echo "$LAGCHAR_CELLS" >> '@LOG@'
for cell in $LAGCHAR_CELLS; do
    sed "s/sky130_fd_sc_hd__nor2_1/$cell/g" '@RAW@' > "$LAGCHAR_RUN_DIR/$cell.spice"
done
echo "$LAGCHAR_CELLS" > "$LAGCHAR_RUN_DIR/done"}]

    file copy [::lagchar::kit_file magicrc] [file join $folder sky130A.magicrc]
    file copy $::lagchar::extract::script [file join $folder extract.tcl]
    ::lagchar::write_atomic [file join $folder layout.gds] "stand-in layout\n"
    set kit [::lagchar::read_text [file join $::fixtures_dir nor2_1_kit.spice]]
    ::lagchar::write_atomic [file join $folder kit.spice] \
        "$kit[string map {sky130_fd_sc_hd__nor2_1 nor2_copy} $kit]"
    return $folder
}

proc cache_run {folder cells} {
    with_path [file join $folder tools]:$::env(PATH) {
        ::lagchar::extract::run $cells [file join $folder build netlists] \
            -gds [file join $folder layout.gds] \
            -magicrc [file join $folder sky130A.magicrc] \
            -script [file join $folder extract.tcl] \
            -spice [file join $folder kit.spice]
    }
}

# Cells of each layout run of the stand-in so far
proc magic_runs {folder} {
    set path [file join $folder runs.log]
    if {![file exists $path]} {
        return {}
    }
    return [split [string trim [::lagchar::read_text $path]] \n]
}

proc netlist_texts {written} {
    dict map {cell path} $written {::lagchar::read_text $path}
}

proc append_text {path text} {
    ::lagchar::write_atomic $path "[::lagchar::read_text $path]$text"
}

proc cache_entry {folder cell} {
    return [glob -directory [file join $folder build cache extract] $cell.*.tcl]
}

test extract-cache-1 {a second run starts no Magic and writes the same bytes} -body {
    set folder [cache_setup cache_warm]
    set first [netlist_texts [cache_run $folder [list $nor2]]]
    set first_counts $::lagchar::extract::counts
    set marker [file join $folder build netlists magic_run marker]
    ::lagchar::write_atomic $marker ""
    set second [netlist_texts [cache_run $folder [list $nor2]]]
    list [magic_runs $folder] $first_counts $::lagchar::extract::counts \
        [expr {$first eq $second}] [file exists $marker] [llength [cache_entry $folder $nor2]] \
        [expr {[::lagchar::netlist::ports [dict get $second $nor2] $nor2] eq {A B VGND VNB VPB VPWR Y}}]
} -result [list [list $nor2] {cached 0 extracted 1 garbled 0} {cached 1 extracted 0 garbled 0} 1 1 1 1]

test extract-cache-2 {only the cell without an entry goes to Magic} -body {
    set folder [cache_setup cache_partial]
    cache_run $folder [list $nor2]
    set written [cache_run $folder [list nor2_copy $nor2]]
    list [magic_runs $folder] $::lagchar::extract::counts [lsort [dict keys $written]]
} -result [list [list $nor2 nor2_copy] {cached 1 extracted 1 garbled 0} [list nor2_copy $nor2]]

test extract-cache-3 {a changed Magic script extracts again} -body {
    set folder [cache_setup cache_script]
    set first [netlist_texts [cache_run $folder [list $nor2]]]
    append_text [file join $folder extract.tcl] "# one more line\n"
    set second [netlist_texts [cache_run $folder [list $nor2]]]
    list [llength [magic_runs $folder]] $::lagchar::extract::counts [expr {$first eq $second}]
} -result {2 {cached 0 extracted 1 garbled 0} 1}

test extract-cache-4 {a changed Magic version extracts again} -body {
    set folder [cache_setup cache_version]
    cache_run $folder [list $nor2]
    ::lagchar::write_atomic [file join $folder tools version] "8.3.630\n"
    cache_run $folder [list $nor2]
    list [llength [magic_runs $folder]] $::lagchar::extract::counts
} -result {2 {cached 0 extracted 1 garbled 0}}

test extract-cache-5 {a changed layout file extracts again} -body {
    set folder [cache_setup cache_gds]
    cache_run $folder [list $nor2]
    append_text [file join $folder layout.gds] x
    cache_run $folder [list $nor2]
    list [llength [magic_runs $folder]] $::lagchar::extract::counts
} -result {2 {cached 0 extracted 1 garbled 0}}

test extract-cache-6 {a changed magicrc extracts again} -body {
    set folder [cache_setup cache_magicrc]
    cache_run $folder [list $nor2]
    append_text [file join $folder sky130A.magicrc] "\n"
    cache_run $folder [list $nor2]
    list [llength [magic_runs $folder]] $::lagchar::extract::counts
} -result {2 {cached 0 extracted 1 garbled 0}}

test extract-cache-7 {a truncated entry is named, deleted and extracted again} -body {
    set folder [cache_setup cache_truncated]
    set first [netlist_texts [cache_run $folder [list $nor2]]]
    set entry [cache_entry $folder $nor2]
    set text [::lagchar::read_text $entry]
    ::lagchar::write_atomic $entry [string range $text 0 [expr {[string length $text] - 40}]]
    set second [netlist_texts [cache_run $folder [list $nor2]]]
    set repaired_counts $::lagchar::extract::counts
    cache_run $folder [list $nor2]
    list [llength [magic_runs $folder]] $repaired_counts [expr {$first eq $second}] $::lagchar::extract::counts
} -match glob -result {2 {cached 0 extracted 1 garbled 1} 1 {cached 1 extracted 0 garbled 0}} \
  -errorOutput "extract: $nor2: damaged cache entry */build/cache/extract/$nor2.*.tcl deleted, extracting again\n"

test extract-cache-8 {an edited netlist in an entry fails its checksum} -body {
    set folder [cache_setup cache_edited]
    cache_run $folder [list $nor2]
    set entry [cache_entry $folder $nor2]
    ::lagchar::write_atomic $entry [string map {w=0.65 w=0.66} [::lagchar::read_text $entry]]
    set written [cache_run $folder [list $nor2]]
    list [llength [magic_runs $folder]] $::lagchar::extract::counts \
        [string match *w=0.66* [::lagchar::read_text [dict get $written $nor2]]]
} -match glob -result {2 {cached 0 extracted 1 garbled 1} 0} -errorOutput "extract: $nor2: damaged cache entry * deleted, extracting again\n"

test extract-cache-9 {a warm cache without magic on the path fails} -body {
    set folder [cache_setup cache_no_magic]
    cache_run $folder [list $nor2]
    with_path [scratch empty_path_warm] {
        error_of {::lagchar::extract::run [list $nor2] [file join $folder build netlists] \
            -spice [file join $folder kit.spice]}
    }
} -result {extract: magic is not on the PATH}

test extract-cache-10 {a version line that is not a number, and a failing one} -body {
    set folder [cache_setup cache_bad_version]
    ::lagchar::write_atomic [file join $folder tools version] "8.3.629x\n"
    set garbled [error_of {cache_run $folder [list $nor2]}]
    ::lagchar::write_atomic [file join $folder tools version] "8.3\n"
    set short [error_of {cache_run $folder [list $nor2]}]
    file delete [file join $folder tools version]
    list $garbled $short [error_of {cache_run $folder [list $nor2]}] [magic_runs $folder]
} -match glob -result [list {extract: magic --version printed no version number: 8.3.629x} {no error} \
    {extract: magic --version failed: cat: *version*} [list $nor2]]

test extract-cache-11 {unknown option and option without a value} -body {
    set outdir [file join [scratch cache_options] netlists]
    list [error_of {::lagchar::extract::run [list $nor2] $outdir -cahce x}] \
        [error_of {::lagchar::extract::run [list $nor2] $outdir -cache}]
} -result {{extract: unknown option -cahce} {extract: option without a value: -cache}}

test extract-cache-12 {a missing input file fails before Magic} -body {
    set folder [cache_setup cache_missing_input]
    file delete [file join $folder layout.gds]
    list [error_of {cache_run $folder [list $nor2]}] [magic_runs $folder]
} -match glob -result {{extract: cannot read */layout.gds} {}}

# Real extraction
test extract-real-1 {three cells extract equal to the kit schematic} -body {
    set cells {sky130_fd_sc_hd__nor2_1 sky130_fd_sc_hd__clkinv_8 sky130_fd_sc_hd__a21oi_2}
    set ::real_build [scratch real]
    set written [::lagchar::extract::run $cells [file join $::real_build netlists]]
    set ::real_written $written
    set kit_text [::lagchar::read_text [::lagchar::kit_file spice]]
    set report {}
    foreach cell $cells {
        set path [dict get $written $cell]
        set text [::lagchar::read_text $path]
        lappend report $cell \
            [::lagchar::netlist::check_cell $cell $path] \
            [expr {[::lagchar::netlist::ports $text $cell] eq [::lagchar::netlist::ports $kit_text $cell]}] \
            [string match "* $cell generated by lagchar extraction with Magic*" [lindex [split $text \n] 0]] \
            [expr {[llength [dict get [::lagchar::netlist::parse_subckt $text $cell] capacitors]] > 0}]
    }
    set report
} -result {sky130_fd_sc_hd__nor2_1 {} 1 1 1 sky130_fd_sc_hd__clkinv_8 {} 1 1 1 sky130_fd_sc_hd__a21oi_2 {} 1 1 1}

test extract-real-2 {clkinv_8 fingers merge to one device per type} -body {
    set path [dict get $::real_written sky130_fd_sc_hd__clkinv_8]
    set parsed [::lagchar::netlist::parse_subckt [::lagchar::read_text $path] sky130_fd_sc_hd__clkinv_8]
    lsort [lmap device [::lagchar::netlist::merge_fingers [dict get $parsed devices]] {
        list [dict get $device model] [dict get $device fingers] [format %.6g [dict get $device w]]
    }]
} -result {{sky130_fd_pr__nfet_01v8 8 3.36e-06} {sky130_fd_pr__pfet_01v8_hvt 12 1.2e-05}}

test extract-real-3 {the same cells again come from the cache and start no Magic} -body {
    set marker [file join $::real_build netlists magic_run marker]
    ::lagchar::write_atomic $marker ""
    set before [netlist_texts $::real_written]
    set written [::lagchar::extract::run [dict keys $::real_written] [file join $::real_build netlists]]
    list $::lagchar::extract::counts [expr {[netlist_texts $written] eq $before}] [file exists $marker]
} -result {{cached 3 extracted 0 garbled 0} 1 1}

test extract-canonical-1 {coupling capacitors in either order give the same text} -body {
    set first {{X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {C0 Y A 0.04707f} {C1 VPB B 0.0367f}}
    set second {{X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15} {C0 B VPB 0.0367f} {C1 A Y 0.04707f}}
    set one [::lagchar::extract::canonical_capacitors $first]
    set two [::lagchar::extract::canonical_capacitors $second]
    list [expr {$one eq $two}] [lrange $one 1 end]
} -result {1 {{C0 A Y 0.04707f} {C1 B VPB 0.0367f}}}

test extract-canonical-2 {a capacitor line with a missing field fails} -body {
    ::lagchar::extract::canonical_capacitors {{C0 Y 0.04707f}}
} -returnCodes error -match glob -result {extract: capacitor line "C0 Y 0.04707f"*}

# Output drive

# Squares of output_drive rounded to six digits
proc drive {text cell output {state {}}} {
    set squares [::lagchar::netlist::output_drive $text $cell $output $state]
    dict map {kind value} $squares {format %.6g $value}
}

# Made-up cell from {kind drain gate source squares} devices, each with
# L = 1 so that W is its squares
proc drive_cell {devices {ports {A B Y VGND VNB VPB VPWR}}} {
    set lines {}
    foreach device $devices {
        lassign $device kind drain gate source squares
        set bulk [dict get {nfet VNB pfet VPB} $kind]
        set model [dict get {nfet sky130_fd_pr__nfet_01v8 pfet sky130_fd_pr__pfet_01v8_hvt} $kind]
        lappend lines "X[llength $lines] $drain $gate $source $bulk $model w=$squares l=1"
    }
    return ".subckt cell $ports\n[join $lines \n]\n.ends\n"
}

proc cell_drive {devices {state {}}} {
    drive [drive_cell $devices] cell Y $state
}

# nor2_1 Y: nfets X1 and X2 in parallel, 2 * 0.65 / 0.15 = 8.66667. pfets
# X3 and X0 in series, 1 / 0.15 = 6.66667 each, 6.66667 / 2 = 3.33333.
# With B at 0 the nfet X2 is off, 0.65 / 0.15 = 4.33333, and X3 stays on.
test extract-drive-1 {nor2_1 Y from the kit and from the extraction} -body {
    set kit [::lagchar::read_text [::lagchar::kit_file spice]]
    set magic [case_text nor2_1_extracted.spice]
    list [drive $kit $nor2 Y] [drive $magic $nor2 Y] [drive $kit $nor2 Y {B 0}] [drive $magic $nor2 Y {B 0}]
} -result {{nfet 8.66667 pfet 3.33333} {nfet 8.66667 pfet 3.33333} {nfet 4.33333 pfet 3.33333} {nfet 4.33333 pfet 3.33333}}

# nor2_1 with B at 1 turns X3 off, with A and B at 0 both nfets
test extract-drive-2 {nor2_1 Y with a side input off either network} -body {
    set kit [::lagchar::read_text [::lagchar::kit_file spice]]
    list [drive $kit $nor2 Y {B 1}] [drive $kit $nor2 Y {A 0 B 0}] [drive $kit $nor2 Y {A 1 B 1}]
} -result {{nfet 8.66667 pfet 0} {nfet 0 pfet 3.33333} {nfet 8.66667 pfet 0}}

# Y: pfets X0 and X1 in parallel, 2 * 0.9 / 0.15 = 12. nfets X2 and X3 in
# series, 0.6 / 0.15 = 4 each, 4 / 2 = 2. Z: pfet 1.5 / 0.15 = 10, nfet
# 1.8 / 0.3 = 6. The gates of X4 and X5 on Y do not count.
test extract-drive-3 {made-up cell with two outputs} -body {
    set text [case_text two_output_cell.spice]
    list [drive $text two_output_cell Y] [drive $text two_output_cell Z]
} -result {{nfet 2 pfet 12} {nfet 6 pfet 10}}

# nfet bridge: Y-a 1, Y-b 2, a-VGND 2, b-VGND 1, a-b 1. At a, 4 Va - Vb = 1,
# at b, 4 Vb - Va = 2, so Va = 0.4, Vb = 0.6 and the current out of Y is
# 1 * 0.6 + 2 * 0.4 = 1.4. Without a-b the two arms give 2/3 each, 1.33333.
# pfets: series pairs 4 and 4 (2) and 2 and 6 (1.5) in parallel, 3.5.
test extract-drive-4 {bridge and two series pairs in parallel} -body {
    set arms {
        {nfet Y A a 1} {nfet Y A b 2} {nfet a A VGND 2} {nfet b A VGND 1}
        {pfet Y A p 4} {pfet p A VPWR 4} {pfet Y B q 2} {pfet q B VPWR 6}
    }
    list [cell_drive [list {*}$arms {nfet a B b 1}]] [cell_drive $arms]
} -result {{nfet 1.4 pfet 3.5} {nfet 1.33333 pfet 3.5}}

# Y-m 4 and m-VGND 4 give 2 in every case
test extract-drive-5 {dead-end branches add nothing} -body {
    set pair {{nfet Y A m 4} {nfet m A VGND 4}}
    list [cell_drive [list {*}$pair {nfet Y A dead 3}]] \
        [cell_drive [list {*}$pair {nfet m B dead 5}]] \
        [cell_drive [list {*}$pair {nfet Y A d1 3} {nfet d1 A d2 3}]]
} -result {{nfet 2 pfet 0} {nfet 2 pfet 0} {nfet 2 pfet 0}}

test extract-drive-6 {floating nodes do not change the answer} -body {
    set pair {{nfet Y A m 4} {nfet m A VGND 4}}
    list [cell_drive [list {nfet f1 A f2 3} {nfet f2 B f3 2} {*}$pair]] \
        [cell_drive [list {*}$pair {nfet VGND A f4 5}]] \
        [cell_drive [list {*}$pair {pfet f5 A m 7}]]
} -result {{nfet 2 pfet 0} {nfet 2 pfet 0} {nfet 2 pfet 0}}

test extract-drive-7 {device with drain equal to source is ignored} -body {
    set pair {{nfet Y A m 4} {nfet m A VGND 4}}
    list [cell_drive [list {nfet Y A Y 5} {*}$pair {nfet m B m 5} {nfet VGND A VGND 5}]] \
        [cell_drive {{nfet Y A Y 5} {pfet Y A VPWR 2}}]
} -result {{nfet 2 pfet 0} {nfet 0 pfet 2}}

# direct 3 in parallel with a series pair of 4 and 4 (2) gives 5
test extract-drive-8 {unequal parallel branches in either order} -body {
    list [cell_drive {{nfet Y A VGND 3} {nfet Y B m 4} {nfet m B VGND 4}}] \
        [cell_drive {{nfet Y B m 4} {nfet m B VGND 4} {nfet Y A VGND 3}}]
} -result {{nfet 5 pfet 0} {nfet 5 pfet 0}}

test extract-drive-9 {missing output or rail port} -body {
    set inverter {{nfet Y A VGND 2} {pfet Y A VPWR 3}}
    list [error_of {drive [case_text two_output_cell.spice] two_output_cell Q}] \
        [error_of {drive [drive_cell $inverter {A Y VNB VPB VPWR}] cell Y}] \
        [error_of {drive [drive_cell $inverter {A Y VGND VNB VPB}] cell Y}]
} -result {{netlist: two_output_cell has no port Q} {netlist: cell has no port VGND} {netlist: cell has no port VPWR}}

test extract-drive-10 {device that is neither an nfet nor a pfet} -body {
    error_of {drive ".subckt cell A Y VGND VNB VPB VPWR\nX0 Y A VGND VNB nokit w=0.65 l=0.15\n.ends\n" cell Y}
} -result {netlist: cell: device X0 is neither an nfet nor a pfet (nokit)}

# One kind missing gives 0 for it, both missing fail. The nfet from VPWR
# to n1 does not reach Y.
test extract-drive-11 {one kind missing, and neither} -body {
    list [cell_drive {{nfet Y A VGND 2}}] [cell_drive {{pfet Y A VPWR 3}}] \
        [cell_drive {{pfet Y A VPWR 3} {nfet VPWR A n1 2}}] \
        [error_of {cell_drive {{nfet VPWR A n1 2} {nfet Y A dead 2}}}]
} -result {{nfet 2 pfet 0} {nfet 0 pfet 3} {nfet 0 pfet 3} {netlist: cell: nothing drives Y}}

# A disabled driver: nfet gate A and pfet gate B both off fails, and either
# one turned back on drives
test extract-drive-12 {side state that turns both networks off} -body {
    set driver {{nfet Y A VGND 2} {pfet Y B VPWR 3}}
    list [error_of {cell_drive $driver {A 0 B 1}}] [cell_drive $driver {A 1 B 1}] \
        [cell_drive $driver {A 0 B 0}] [error_of {cell_drive $driver {B}}]
} -result {{netlist: cell: nothing drives Y} {nfet 2 pfet 0} {nfet 0 pfet 3} {missing value to go with key}}

cleanupTests
