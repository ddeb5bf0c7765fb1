source [file join [file dirname [file normalize [info script]]] common.tcl]

set cache_scratch [file join /tmp lagchar_cache_test[pid]]
file delete -force $cache_scratch
file mkdir $cache_scratch
set cache_init "set num_threads=1\n"

proc cache_write {name text} {
    set path [file join $::cache_scratch $name]
    ::lagchar::write_atomic $path $text
    return $path
}

proc cache_key {deck {spiceinit ""} {stress {}}} {
    if {$spiceinit eq ""} {
        set spiceinit $::cache_init
    }
    return [::lagchar::cache::key $deck $spiceinit $stress $::cache_scratch]
}

# Key before and after a script, and the key again with nothing changed
proc cache_change {deck script} {
    set before [cache_key $deck]
    set again [cache_key $deck]
    uplevel 1 $script
    set after [cache_key $deck]
    return [list [expr {$before eq $again}] [expr {$before ne $after}]]
}

proc cache_stop {script} {
    if {![catch {uplevel 1 $script} message options]} {
        return "no error"
    }
    if {[dict get $options -errorcode] ne "LAGCHAR"} {
        return "not a LAGCHAR error: $message"
    }
    return $message
}

proc cache_count {name} {
    return [dict get $::lagchar::cache::counts $name]
}

# Parts of the key

test cache-key-1 {deck text} -body {
    set before [cache_key "* deck\nr1 a 0 1k\n.end\n"]
    list [expr {$before eq [cache_key "* deck\nr1 a 0 1k\n.end\n"]}] \
        [expr {$before ne [cache_key "* deck\nr1 a 0 2k\n.end\n"]}] [string length $before]
} -result {1 1 64}

test cache-key-2 {content of an included file} -body {
    cache_write top.sp "r1 a 0 1k\n"
    cache_change ".include \"top.sp\"\n.end\n" {
        cache_write top.sp "r1 a 0 10k\n"
    }
} -result {1 1}

test cache-key-3 {content of a file included from an included file} -body {
    cache_write nested_top.sp ".include \"sub/inner.sp\"\n"
    cache_write sub/inner.sp ".include \"leaf.sp\"\n"
    cache_write sub/leaf.sp "c1 a 0 1f\n"
    cache_write leaf.sp "c1 a 0 1f\n"
    set deck ".include \"nested_top.sp\"\n.end\n"

    # A leaf.sp beside the deck is not the one the inner file names
    set decoy [cache_change $deck {
        cache_write leaf.sp "c1 a 0 100f\n"
    }]
    set leaf [cache_change $deck {
        cache_write sub/leaf.sp "c1 a 0 100f\n"
    }]
    list $decoy $leaf
} -result {{1 0} {1 1}}

test cache-key-4 {content of a .lib section file} -body {
    cache_write models.lib ".lib tt\n.param corner=0\n.endl tt\n"
    cache_change ".lib \"models.lib\" tt\n.end\n" {
        cache_write models.lib ".lib tt\n.param corner=10\n.endl tt\n"
    }
} -result {1 1}

test cache-key-5 {spiceinit text} -body {
    set deck "* deck\n.end\n"
    list [expr {[cache_key $deck "set num_threads=1\n"] eq [cache_key $deck "set num_threads=1\n"]}] \
        [expr {[cache_key $deck "set num_threads=1\n"] ne [cache_key $deck "set num_threads=2\n"]}]
} -result {1 1}

test cache-key-6 {ngspice version line} -setup {
    set saved [::lagchar::cache::ngspice_version]
} -body {
    set deck "* deck\n.end\n"
    set before [cache_key $deck]
    set ::lagchar::cache::version_line "ngspice-0 : made-up version"
    set after [cache_key $deck]
    expr {$before ne $after}
} -cleanup {
    set ::lagchar::cache::version_line $saved
} -result 1

test cache-key-7 {stress record} -body {
    set deck "* deck\n.end\n"
    set none [cache_key $deck "" {}]
    set small [cache_key $deck "" {vth_shift 0.01}]
    set large [cache_key $deck "" {vth_shift 0.02}]
    list [expr {$none ne $small}] [expr {$small ne $large}] [expr {$none ne $large}]
} -result {1 1 1}

test cache-key-8 {stress record keys in another order give the same key} -body {
    set deck "* deck\n.end\n"
    set first [cache_key $deck "" {hours 1000 shift {nfet 0.01 pfet 0.02} temp 125}]
    set second [cache_key $deck "" {temp 125 shift {pfet 0.02 nfet 0.01} hours 1000}]
    set other [cache_key $deck "" {temp 125 shift {pfet 0.01 nfet 0.02} hours 1000}]
    list [expr {$first eq $second}] [expr {$first ne $other}]
} -result {1 1}

test cache-key-9 {missing included file} -body {
    cache_stop {cache_key ".include \"absent.sp\"\n.end\n"}
} -match glob -result "cache: included file */absent.sp is missing"

test cache-key-10 {missing file included from an included file} -body {
    cache_write broken_top.sp ".include \"absent_inner.sp\"\n"
    cache_stop {cache_key ".include \"broken_top.sp\"\n.end\n"}
} -match glob -result "cache: included file */absent_inner.sp is missing"

# File hash memo

test cache-key-11 {a build folder copied elsewhere keeps its keys, while file contents still count} -body {
    set keys {}
    foreach {folder content} {one "r1 a b 1k" two "r1 a b 1k" three "r1 a b 2k"} {
        set build [file join $::cache_scratch relocate $folder]
        file mkdir [file join $build netlists]
        set netlist [file join $build netlists cell.spice]
        ::lagchar::write_atomic $netlist "$content\n"
        set deck "* deck\n.include \"$netlist\"\n.end\n"
        lappend keys [::lagchar::cache::key $deck $::cache_init {} "" $build] \
            [::lagchar::cache::key $deck $::cache_init {} ""]
    }
    lassign $keys one one_absolute two two_absolute three three_absolute
    list [expr {$one eq $two}] [expr {$one ne $three}] [expr {$one_absolute ne $two_absolute}]
} -result {1 1 1}

test cache-key-12 {a threshold shift on the X line changes the key} -body {
    set deck "* deck\nxdut a b cell\n.end\n"
    expr {[cache_key $deck] ne [cache_key [string map {"cell\n" "cell dvt_X0=5.000000e-02\n"} $deck]]}
} -result 1

test cache-memo-1 {new size and mtime in one process} -body {
    set path [cache_write memo_size.sp "r1 a 0 1k\n"]
    file mtime $path [expr {[clock seconds] - 100}]
    cache_change ".include \"memo_size.sp\"\n.end\n" {
        cache_write memo_size.sp "r1 a 0 100k\n"
        file mtime $path [expr {[clock seconds] - 50}]
    }
} -result {1 1}

test cache-memo-2 {same size with a new mtime} -body {
    set path [cache_write memo_mtime.sp "r1 a 0 1k\n"]
    file mtime $path [expr {[clock seconds] - 100}]
    cache_change ".include \"memo_mtime.sp\"\n.end\n" {
        cache_write memo_mtime.sp "r1 a 0 2k\n"
        file mtime $path [expr {[clock seconds] - 50}]
    }
} -result {1 1}

# An edit of the same size in the second the file was hashed keeps size and
# mtime. We pin the mtime to that second so the case does not depend on when
# the clock ticks.
test cache-memo-3 {same size written in the second it was hashed} -body {
    set path [cache_write memo_racy.sp "r1 a 0 1k\n"]
    set second [clock seconds]
    file mtime $path $second
    cache_change ".include \"memo_racy.sp\"\n.end\n" {
        cache_write memo_racy.sp "r1 a 0 2k\n"
        file mtime $path $second
    }
} -result {1 1}

# Stored and faulty entries

set cache_entries [file join $cache_scratch entries]
set cache_entry_key [string repeat 5a 32]
set cache_entry_values {p0_0_delay_rise 18.11e-12 p0_0_slew_rise 22.4e-12}
set cache_entry_path [::lagchar::cache::path $cache_entries $cache_entry_key]

# Lines the cache printed while a script ran, and the script's result
proc cache_said {script} {
    set ::cache_lines {}
    rename ::lagchar::cache::say cache_say_saved
    proc ::lagchar::cache::say {line} {
        lappend ::cache_lines $line
    }
    try {
        set result [uplevel 1 $script]
    } finally {
        rename ::lagchar::cache::say ""
        rename cache_say_saved ::lagchar::cache::say
    }
    return [list $result $::cache_lines]
}

# Entry text with a checksum that matches its own key and values
proc cache_entry_text {key values args} {
    return [dict merge [dict create key $key values $values log "log line" \
        checksum [::lagchar::cache::checksum $key $values]] $args]
}

proc cache_stored_text {} {
    ::lagchar::cache::store $::cache_entries $::cache_entry_key $::cache_entry_values "log line"
    return [::lagchar::read_text $::cache_entry_path]
}

# Served, file left, garbled and misses counted, and the printed lines
proc cache_garbled {text} {
    cache_stored_text
    ::lagchar::write_atomic $::cache_entry_path $text
    set garbled [cache_count garbled]
    set misses [cache_count misses]
    lassign [cache_said {
        ::lagchar::cache::fetch $::cache_entries $::cache_entry_key
    }] entry lines
    return [list [expr {$entry ne ""}] [file exists $::cache_entry_path] \
        [expr {[cache_count garbled] - $garbled}] [expr {[cache_count misses] - $misses}] $lines]
}

proc cache_refused {fault} {
    return [list 0 0 1 1 [list "cache: entry $::cache_entry_path $fault, deleted and run again"]]
}

test cache-entry-1 {stored entry comes back as a hit with its values and prints nothing} -body {
    ::lagchar::cache::store $cache_entries $cache_entry_key $cache_entry_values "log line"
    set hits [cache_count hits]
    set garbled [cache_count garbled]
    lassign [cache_said {
        ::lagchar::cache::fetch $cache_entries $cache_entry_key
    }] entry lines
    list [dict get $entry values] [dict get $entry log] [dict get $entry key] \
        [expr {[cache_count hits] - $hits}] [expr {[cache_count garbled] - $garbled}] $lines
} -result [list $cache_entry_values "log line" $cache_entry_key 1 0 {}]

test cache-entry-2 {entry is where path says} -body {
    ::lagchar::cache::store $cache_entries $cache_entry_key $cache_entry_values "log line"
    file exists [file join $cache_entries 5a $cache_entry_key.tcl]
} -result 1

test cache-entry-3 {absent entry is a plain miss} -body {
    set key [string repeat 0b 32]
    set misses [cache_count misses]
    set garbled [cache_count garbled]
    lassign [cache_said {
        ::lagchar::cache::fetch $cache_entries $key
    }] entry lines
    list $entry [expr {[cache_count misses] - $misses}] [expr {[cache_count garbled] - $garbled}] $lines
} -result {{} 1 0 {}}

test cache-entry-4 {unbalanced text} -body {
    cache_garbled "\{unbalanced"
} -result [cache_refused "does not parse"]

test cache-entry-5 {checksum of its own key and values, under another key} -body {
    cache_garbled [cache_entry_text [string repeat 6b 32] $cache_entry_values]
} -result [cache_refused "holds the result of another key"]

test cache-entry-6 {value that is not a number} -body {
    cache_garbled [cache_entry_text $cache_entry_key {p0_0_delay_rise 18.11e-12 p0_0_slew_rise abc}]
} -result [cache_refused "holds a value that is not a number"]

test cache-entry-7 {no values} -body {
    cache_garbled [cache_entry_text $cache_entry_key {}]
} -result [cache_refused "holds no values"]

test cache-entry-8 {log field missing} -body {
    cache_garbled [dict remove [cache_entry_text $cache_entry_key $cache_entry_values] log]
} -result [cache_refused "has no log field"]

test cache-entry-9 {fetch after a garbled entry is a plain miss} -body {
    cache_garbled "\{unbalanced"
    set garbled [cache_count garbled]
    lassign [cache_said {
        ::lagchar::cache::fetch $cache_entries $cache_entry_key
    }] entry lines
    list $entry [expr {[cache_count garbled] - $garbled}] $lines
} -result {{} 0 {}}

# Checksum

test cache-checksum-1 {stored checksum is the SHA-256 of the key and values} -body {
    set text [cache_stored_text]
    expr {[dict get $text checksum] eq [lindex [exec sha256sum << [list $cache_entry_key $cache_entry_values]] 0]}
} -result 1

test cache-checksum-2 {value edited in the file with the checksum left alone} -body {
    set text [cache_stored_text]
    set edited [string map {18.11e-12 999.9e-12} $text]
    list [expr {$edited ne $text}] {*}[cache_garbled $edited]
} -result [list 1 {*}[cache_refused "does not match its checksum"]]

test cache-checksum-3 {checksum one character off} -body {
    set text [cache_stored_text]
    set sum [dict get $text checksum]
    set last [string index $sum end]
    dict set text checksum [string replace $sum end end [expr {$last eq "0" ? "1" : "0"}]]
    cache_garbled $text
} -result [cache_refused "does not match its checksum"]

test cache-checksum-4 {key edited in the file along with its field} -body {
    set text [cache_stored_text]
    set key [string replace $cache_entry_key end end b]
    ::lagchar::write_atomic [::lagchar::cache::path $cache_entries $key] [dict replace $text key $key]
    set garbled [cache_count garbled]
    lassign [cache_said {
        ::lagchar::cache::fetch $cache_entries $key
    }] entry lines
    list $entry [expr {[cache_count garbled] - $garbled}] $lines
} -result [list {} 1 [list "cache: entry [::lagchar::cache::path $cache_entries [string replace $cache_entry_key end end b]] does not match its checksum, deleted and run again"]]

test cache-checksum-5 {entry written without a checksum} -body {
    cache_garbled [dict create key $cache_entry_key values $cache_entry_values log "log line"]
} -result [cache_refused "has no checksum field"]

test cache-checksum-6 {entry truncated inside its values} -body {
    set text [cache_stored_text]
    cache_garbled [string range $text 0 [string first 22.4e-12 $text]]
} -result [cache_refused "does not parse"]

test cache-checksum-7 {every shorter start of an entry is refused with one line naming it} -body {
    set text [cache_stored_text]
    set faults {}
    for {set length 0} {$length < [string length $text]} {incr length} {
        lassign [cache_garbled [string range $text 0 $length-1]] served exists garbled misses lines
        if {$served || $exists || $garbled != 1 || [llength $lines] != 1
                || ![string match "cache: entry $cache_entry_path *, deleted and run again" [lindex $lines 0]]} {
            lappend faults $length
        }
    }
    list [expr {[string length $text] > 100}] $faults
} -result {1 {}}

# Deck with the model lines of one section

test cache-models-1 {key follows the files of the section and no other} -body {
    cache_write models/fet_tt.spice ".param vth_tt=0.4\n"
    cache_write models/shared.spice ".param tox=4n\n"
    cache_write models/fet_ss.spice ".param vth_ss=0.5\n"
    set library [cache_write models/library.spice [join {
        ".lib tt" ".include fet_tt.spice" ".include \"shared.spice\"" ".endl tt"
        ".lib ss" ".include fet_ss.spice" ".include shared.spice" ".endl ss"} \n]]
    set deck "* deck\n[::lagchar::deck::model_lines $library tt]\n.end\n"

    set own [cache_change $deck {
        cache_write models/fet_tt.spice ".param vth_tt=0.41\n"
    }]
    set shared [cache_change $deck {
        cache_write models/shared.spice ".param tox=4.1n\n"
    }]
    set other [cache_change $deck {
        cache_write models/fet_ss.spice ".param vth_ss=0.51\n"
    }]
    set files [lsort [dict keys [::lagchar::cache::closure $deck ""]]]
    list $own $shared $other [expr {$files eq [lsort [list \
        [file normalize [file join $cache_scratch models fet_tt.spice]] \
        [file normalize [file join $cache_scratch models shared.spice]]]]}]
} -result {{1 1} {1 1} {1 0} 1}

file delete -force $cache_scratch
cleanupTests
