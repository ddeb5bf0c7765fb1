source [file join [file dirname [file normalize [info script]]] common.tcl]

# An aged deck differs from its fresh twin only by the shifts on its X line,
# so the cache must tell them apart: the aged deck run straight after the
# fresh one through one cache must give what it gives through an empty one.
set aged_scratch [file join /tmp lagchar_aged_cache[pid]]
file delete -force $aged_scratch
set aged_cell sky130_fd_sc_hd__nor2_1

proc aged_cache_setup {scratch cell} {
    set config [::lagchar::characterise::load_config [file join $::project_root config corners.tcl]]
    set corner [::lagchar::characterise::corner_settings $config tt_025C_1v80 $scratch]
    dict set corner cells [list $cell]
    file mkdir [dict get $corner netlist_dir]
    ::lagchar::write_atomic [file join [dict get $corner netlist_dir] $cell.spice] \
        [::lagchar::netlist::instrument [::lagchar::read_text [file join $::cases_dir nor2_1_extracted.spice]] $cell]
    set template [::lagchar::characterise::template $corner]
    dict set corner ramp_factor [::lagchar::deck::ramp_factor $template]
    lassign [::lagchar::characterise::jobs $template $corner [dict get $config sizing]] jobs plan
    set arc_plan [dict get $plan $cell arcs Y_A_B0]
    return [list $corner $template [dict get $config sizing] [dict get $arc_plan arc]]
}

# One point of nor2_1 A to Y with B low, fresh and with both pfets 150 mV up
proc aged_cache_jobs {corner template sizing arc} {
    set grid [::lagchar::characterise::arc_grid $template $corner $arc]
    set point [dict create index_1 [lrange [dict get $grid index_1] 0 0] index_2 [lrange [dict get $grid index_2] end end]]
    set arc_sizing [::lagchar::characterise::drive_sizing $corner $sizing [list $arc]]
    set parse [list ::lagchar::measure::deck_values 1 1 [::lagchar::measure::deck_spec $arc] \
        [dict get $corner vdd] [::lagchar::measure::limits $arc_sizing]]
    set aged [dict replace $corner shifts [list [dict get $arc cell] {X0 0.15 X2 0.15}]]
    set jobs {}
    foreach {label settings} [list fresh $corner aged $aged] {
        lappend jobs [dict create name $label parse $parse \
            deck [::lagchar::characterise::arc_deck $template $settings $arc $point $arc_sizing]]
    }
    return $jobs
}

proc aged_cache_value {results name} {
    set result [dict get $results $name]
    if {[dict get $result status] ne "ok"} {
        error "$name deck failed: [dict get $result reason]"
    }
    return [dict get $result values p0_0_delay_rise]
}

test aged-cache-1 {an aged deck after its fresh twin equals a direct uncached run} -body {
    lassign [aged_cache_setup $aged_scratch $aged_cell] corner template sizing arc
    lassign [aged_cache_jobs $corner $template $sizing $arc] fresh aged
    set shared [file join $aged_scratch shared]
    set empty [file join $aged_scratch empty]
    set first [::lagchar::pool::run [list $fresh] -build $shared]
    set second [::lagchar::pool::run [list $aged] -build $shared]
    set direct [::lagchar::pool::run [list $aged] -build $empty]
    set fresh_delay [aged_cache_value $first fresh]
    set aged_delay [aged_cache_value $second aged]
    set direct_delay [aged_cache_value $direct aged]
    puts [format "aged cache: fresh %.3f ps, aged after fresh %.3f ps, aged uncached %.3f ps" \
        [expr {$fresh_delay * 1e12}] [expr {$aged_delay * 1e12}] [expr {$direct_delay * 1e12}]]
    list [expr {$aged_delay == $direct_delay ? "equal" : "aged deck served [expr {$aged_delay * 1e12}] ps"}] \
        [dict get $second aged cached] [dict get $direct aged cached] [expr {$direct_delay > 1.02 * $fresh_delay}]
} -cleanup {
    file delete -force $aged_scratch
} -result {equal 0 0 1}

cleanupTests
