source [file join [file dirname [file normalize [info script]]] .. common.tcl]

# ABC read and Yosys mapping of every Liberty file of the build, release
# corners and corners left out
if {![info exists ::env(LAGCHAR_BUILD)]} {
    error "LAGCHAR_BUILD is not set; run make lib first"
}
set build [file normalize $::env(LAGCHAR_BUILD)]
set libraries {}
foreach folder {lib left_out} {
    foreach path [lsort [glob -nocomplain -directory [file join $build $folder] *.lib]] {
        lappend libraries $folder $path
    }
}

test mapping-libraries {the build holds at least one Liberty file} -body {
    expr {[llength $libraries] > 0 ? "found" : "no Liberty file in $build/lib or $build/left_out"}
} -result found

foreach {folder path} $libraries {
    set name $folder/[file rootname [file tail $path]]

    test mapping-read-$name "ABC reads $name" -body {
        set summary [::lagchar::mapping::abc_read $path]
        puts "abc read $name: $summary"
        dict get $summary no_function
    } -result 0

    test mapping-map-$name "adder_mux maps with $name and is proved equal to its RTL" -body {
        set result [::lagchar::mapping::map_check $path [file join $build mapping $name]]
        puts "mapping $name: [dict get $result cells], [dict get $result points] points proven"
        dict get $result verdict
    } -result proven
}

cleanupTests
