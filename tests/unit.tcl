# Runs tcltest files in one process and writes a summary for tests/run.tcl:
# one line per test that failed, then the counts. Arguments: the summary's
# path, a pattern of files, their folder and a list of files to leave out.
source [file join [file dirname [file normalize [info script]]] common.tcl]

set result_path [lindex $argv 0]
set pattern [expr {[llength $argv] > 1 ? [lindex $argv 1] : "*.test"}]
set directory [expr {[llength $argv] > 2 ? [file normalize [lindex $argv 2]] : $::tests_dir}]
set left_out [expr {[llength $argv] > 3 ? [lindex $argv 3] : {}}]

set failed_names {}
proc ::tcltest::cleanupTestsHook {} {}
rename ::tcltest::test ::tcltest::test_inner
array set ::counts {passed 0 failed 0 skipped 0}
proc ::tcltest::test {name args} {
    set failed_before $::tcltest::numTests(Failed)
    set skipped_before $::tcltest::numTests(Skipped)
    uplevel 1 [list ::tcltest::test_inner $name {*}$args]
    if {$::tcltest::numTests(Failed) > $failed_before} {
        lappend ::failed_names $name
        incr ::counts(failed)
    } elseif {$::tcltest::numTests(Skipped) > $skipped_before} {
        incr ::counts(skipped)
    } else {
        incr ::counts(passed)
    }
}

configure -testdir $directory -file $pattern -singleproc 1 -verbose e
set files [lsort [glob -nocomplain -directory $directory $pattern]]
set files [lmap file $files {expr {[file tail $file] in $left_out ? [continue] : $file}}]
if {![llength $files]} {
    puts "ERROR: no file matches $pattern in $directory"
    lappend failed_names no_test_file
    incr ::counts(failed)
}
foreach file $files {
    puts "== [file tail $file]"
    if {[catch {source $file} message]} {
        puts "ERROR in [file tail $file]: $message"
        lappend failed_names "[file rootname [file tail $file]]:load"
        incr ::counts(failed)
    }
}
set passed $::counts(passed)
set failed $::counts(failed)
set skipped $::counts(skipped)
puts "unit tests: $passed passed, $failed failed, $skipped skipped"

if {$result_path ne ""} {
    file mkdir [file dirname $result_path]
    set channel [open $result_path w]
    foreach name $failed_names { puts $channel "failed $name" }
    puts $channel "counts $passed $failed $skipped"
    close $channel
}

# A failed test fails the command, for callers that judge its exit status
exit [expr {$failed > 0}]
