# lagchar package loader and shared helpers
package require Tcl 8.6
package provide lagchar 0.1

namespace eval ::lagchar {
    variable libdir [file dirname [file normalize [info script]]]
    variable root [file dirname [file dirname $libdir]]
}

# Errors raised on purpose carry the LAGCHAR error code, so the command line
# can print them as one line instead of a stack trace.
proc ::lagchar::fail {message} {
    return -code error -errorcode {LAGCHAR} $message
}

# Values of the named variables that a Tcl file sets, read in a safe
# interpreter so that a data file cannot run commands. Errors are plain Tcl
# errors, for the caller to name its file.
proc ::lagchar::file_variables {path names} {
    set scope [interp create -safe]
    try {
        $scope invokehidden source $path
        set values {}
        foreach name $names {
            lappend values [$scope eval [list set $name]]
        }
    } finally {
        interp delete $scope
    }
    return $values
}

# A record that a stage wrote as one "set field value" line per field, as a
# dict. A missing file or field stops with one line naming the file.
proc ::lagchar::read_record {path fields} {
    if {![file isfile $path]} {
        fail "record $path is missing"
    }
    if {[catch {file_variables $path $fields} values]} {
        fail "record $path: $values"
    }
    set record {}
    foreach field $fields value $values {
        dict set record $field $value
    }
    return $record
}

# A record as one "set field value" line per field, under a title comment
proc ::lagchar::write_record {path title record} {
    set text "# $title, written by lagchar\n"
    dict for {field value} $record {
        append text "set $field [list $value]\n"
    }
    write_atomic $path $text
}

# Records of one stage (BUILD/STAGE/*.tcl) in some build folders
proc ::lagchar::stage_records {builds stage fields} {
    set paths {}
    foreach build $builds {
        lappend paths {*}[lsort [glob -nocomplain -directory [file join $build $stage] *.tcl]]
    }
    if {![llength $paths]} {
        fail "no record in [join [lmap build $builds {file join $build $stage}] {, }]"
    }
    return [lmap path $paths {read_record $path $fields}]
}

# Options of a report generator: build folders (-build, given once or more)
# and the report written (-output)
proc ::lagchar::report_options {arguments output} {
    set options [dict create builds {} output $output]
    if {[llength $arguments] % 2} {
        fail "options [list $arguments] are not names and values"
    }
    foreach {name value} $arguments {
        switch -- $name {
            -build  { dict lappend options builds [file normalize $value] }
            -output { dict set options output [file normalize $value] }
            default { fail "unknown option $name" }
        }
    }
    return $options
}

# Cell name without the library prefix, for reports
proc ::lagchar::short_name {cell} {
    return [regsub {^sky130_fd_sc_hd__} $cell ""]
}

# Commit of the work tree, for the reports that name their run
proc ::lagchar::commit_label {} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

# SHA-256 of a text, in hex
proc ::lagchar::sha256 {text} {
    return [lindex [exec sha256sum << $text] 0]
}

# A number that is neither NaN nor infinite
proc ::lagchar::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    return [expr {$value == $value && abs($value) < Inf}]
}

proc ::lagchar::kit_root {} {
    set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk_root sky130A]
    if {![file isdirectory $kit]} {
        fail "kit: $kit is not a folder (set PDK_ROOT)"
    }
    return $kit
}

proc ::lagchar::kit_file {what {corner tt_025C_1v80}} {
    set kit [kit_root]
    set cells [file join $kit libs.ref sky130_fd_sc_hd]
    switch -- $what {
        gds      { return [file join $cells gds sky130_fd_sc_hd.gds] }
        spice    { return [file join $cells spice sky130_fd_sc_hd.spice] }
        liberty  { return [file join $cells lib sky130_fd_sc_hd__$corner.lib] }
        magicrc  { return [file join $kit libs.tech magic sky130A.magicrc] }
        models   { return [file join $kit libs.tech combined sky130.lib.spice] }
        default  { fail "kit: unknown file kind $what" }
    }
}

# The system's reason in a Tcl file error, without the command and path
# that Tcl puts before it
proc ::lagchar::os_reason {message} {
    set message [lindex [split [string trim $message] \n] 0]
    if {[regexp {^[^:]*"[^"]*": (.*)$} $message -> reason]} {
        return $reason
    }
    return $message
}

proc ::lagchar::read_text {path} {
    if {[catch {
        set channel [open $path r]
        fconfigure $channel -translation binary
        set text [read $channel]
        close $channel
    } message]} {
        catch {close $channel}
        fail "cannot read $path: [os_reason $message]"
    }
    return $text
}

# Write to a temporary name beside the target and rename, so a reader never
# sees half a file even if the run is killed.
proc ::lagchar::write_atomic {path text} {
    set temporary "$path.tmp[pid]"
    if {[catch {
        file mkdir [file dirname $path]
        set channel [open $temporary w]
        fconfigure $channel -translation binary
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    } message]} {
        catch {close $channel}
        catch {file delete $temporary}
        fail "cannot write $path: [os_reason $message]"
    }
}

# A folder made, or one line naming it
proc ::lagchar::make_folder {path} {
    if {[catch {file mkdir $path} message]} {
        fail "cannot make the folder $path: [os_reason $message]"
    }
}

foreach stage {lock extract netlist template arcs deck cache pool measure liberty characterise mapping stress shift offgrid enable derate bias ring paths chain fit study loaded prefetch} {
    set path [file join $::lagchar::libdir $stage.tcl]
    if {[file exists $path]} {
        source $path
    }
}
unset stage path
