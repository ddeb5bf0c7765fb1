source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# The constant-speed corner against its own bisection record
if {![info exists ::env(LAGCHAR_BUILD)]} {
    error "LAGCHAR_BUILD is not set; run make lib first"
}
set speed_build $::env(LAGCHAR_BUILD)
set speed_name tt_025C_rbb0v60_cs
set speed_record [::lagchar::read_record [file join $speed_build constant_speed $speed_name.tcl] \
    {corner process temp vdd rbb target supply period steps history tolerance}]

# Fields of the committed signoff configuration, as written
proc speed_config_fields {} {
    set fields {}
    foreach line [split [::lagchar::read_text [file join $::project_root signoff constant_speed.toml]] \n] {
        if {[regexp {^(name|process|vdd|temp|params|lib) = (.*)$} $line -> field value]} {
            dict set fields $field $value
        }
    }
    return $fields
}

# Attribute values of the written library's header
proc speed_header {} {
    set text [::lagchar::read_text [file join $::speed_build lib $::speed_name.lib]]
    set header {}
    foreach field {nom_voltage nom_temperature} {
        if {[regexp "\n\\s*$field : (\[^;\]+);" $text -> value]} {
            dict set header $field $value
        }
    }
    if {[regexp {operating_conditions \([^)]*\) \{[^\}]*voltage : ([^;]+);} $text -> value]} {
        dict set header voltage $value
    }
    foreach supply {VPWR VGND VPB VNB} {
        if {[regexp "voltage_map \\(\"$supply\", (\[^)\]+)\\);" $text -> value]} {
            dict set header $supply $value
        }
    }
    return $header
}

test constant_speed-record {the bisection met its tolerance within its step limit} -body {
    puts [format "constant speed: %s V at RBB %s V in %d steps, period %.6f ns against %.6f ns" \
        [dict get $speed_record supply] [dict get $speed_record rbb] [dict get $speed_record steps] \
        [expr {1e9 * [dict get $speed_record period]}] [expr {1e9 * [dict get $speed_record target]}]]
    set error [expr {abs([dict get $speed_record period] - [dict get $speed_record target]) / [dict get $speed_record target]}]
    list [expr {$error <= [dict get $speed_record tolerance]}] [expr {[dict get $speed_record steps] <= 30}] \
        [expr {[dict get $speed_record supply] > [dict get $speed_record vdd]}]
} -result {1 1 1}

# The committed configuration must carry what this build's bisection found
test constant_speed-config {signoff/constant_speed.toml gives the record's supply, bias, temperature and process} -body {
    set fields [speed_config_fields]
    list [dict get $fields name] [dict get $fields process] \
        [expr {[dict get $fields vdd] eq [::lagchar::liberty::plain [dict get $speed_record supply]]}] \
        [expr {[dict get $fields temp] == [dict get $speed_record temp]}] \
        [expr {[dict get $fields params] eq "{rbb = [::lagchar::liberty::plain [dict get $speed_record rbb]]}"}] \
        [dict get $fields lib]
} -result [list \"tt_025C_rbb0v60_cs\" \"tt\" 1 1 1 {["build/lib/tt_025C_rbb0v60_cs.lib"]}]

test constant_speed-header {the library's conditions and voltage map carry the bisected supply and the bias} -body {
    set header [speed_header]
    set supply [dict get $speed_record supply]
    set rbb [dict get $speed_record rbb]
    list [expr {abs([dict get $header nom_voltage] - $supply) < 1e-9}] \
        [expr {abs([dict get $header voltage] - $supply) < 1e-9}] \
        [expr {abs([dict get $header VPWR] - $supply) < 1e-9}] [dict get $header VGND] \
        [expr {abs([dict get $header VPB] - $supply - $rbb) < 1e-9}] \
        [expr {abs([dict get $header VNB] + $rbb) < 1e-9}] [dict get $header nom_temperature]
} -result {1 1 1 0 1 1 25}

cleanupTests
