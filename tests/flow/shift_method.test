source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# Threshold shift study on one pfet at tt: series source against delvto
if {![info exists ::env(LAGCHAR_BUILD)]} {
    error "LAGCHAR_BUILD is not set; run make lib first"
}
set build $::env(LAGCHAR_BUILD)
set config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
set corner [::lagchar::characterise::corner_settings $config tt_025C_1v80 $build]
set study [::lagchar::shift::study $corner $build]

proc shift_line {row} {
    return [format "%-6s dVt %3.0f mV |Vds| %.2f V: worst Id error %+.4g%% at Vgs %.3f V, threshold error %+.4g mV, %s" \
        [dict get $row way] [expr {1000.0 * [dict get $row shift]}] [dict get $row drain] \
        [dict get $row current_error] [dict get $row current_vgs] [dict get $row threshold_error] \
        [expr {[dict get $row pass] ? "pass" : "fail"}]]
}

test shift_method-chosen {the chosen way passes at every shift and drain voltage} -body {
    foreach row [dict get $study rows] {
        puts [shift_line $row]
    }
    set chosen [dict get $study chosen]
    set facts [dict get $study ways $chosen]
    puts [format "chosen %s: worst Id error %+.4g%%, worst threshold error %+.4g mV, %.4g of its limit" \
        $chosen [dict get $facts current_error] [dict get $facts threshold_error] [dict get $facts share]]
    expr {[dict get $study pass] ? "passes" : "$chosen misses"}
} -result passes

# The netlists carry the series source, so the study must keep choosing it
test shift_method-series {the series source is the chosen way} -body {
    dict get $study chosen
} -result series

test shift_method-rows {every way is judged at 0, 50, 150 and 200 mV and at both drain voltages} -body {
    set seen {}
    foreach row [dict get $study rows] {
        lappend seen [list [dict get $row way] [dict get $row shift] [dict get $row drain]]
    }
    lsort $seen
} -result {{delvto 0 0.05} {delvto 0 1.8} {delvto 0.05 0.05} {delvto 0.05 1.8} {delvto 0.15 0.05} {delvto 0.15 1.8}\
    {delvto 0.2 0.05} {delvto 0.2 1.8}\
    {series 0 0.05} {series 0 1.8} {series 0.05 0.05} {series 0.05 1.8} {series 0.15 0.05} {series 0.15 1.8}\
    {series 0.2 0.05} {series 0.2 1.8}}

# The stress stage takes its bound from the study's largest shift
test shift_method-bound {the study compares up to the bound of the stress stage, 200 mV} -body {
    list [::lagchar::shift::largest_compared] \
        [tcl::mathfunc::max {*}[lmap row [dict get $study rows] {dict get $row shift}]]
} -result {0.2 0.2}

# Lowering delvto must make the pfet's threshold more negative, so every
# shift moves it by more than half of dVt in the right direction
test shift_method-delvto-sign {the delvto runs move the threshold the way that dVt does} -body {
    set wrong {}
    foreach row [dict get $study rows] {
        set shift [dict get $row shift]
        if {[dict get $row way] ne "delvto" || $shift == 0} {
            continue
        }
        set move [expr {[dict get $row fresh_threshold] - [dict get $row threshold]}]
        if {$move < 0.5 * $shift} {
            lappend wrong [format "%.0f mV at |Vds| %.2f V moved %.2f mV" [expr {1000.0 * $shift}] \
                [dict get $row drain] [expr {1000.0 * $move}]]
        }
    }
    set wrong
} -result {}

cleanupTests
