# one run per build folder

namespace eval ::lagchar::lock {
    variable held ""
    variable tries 3
}

# The lock sits beside the build folder, not inside it, because make test
# deletes the folder before it builds.
proc ::lagchar::lock::path {build} {
    return "[file normalize $build].lock"
}

# Parent and start time of a process, from /proc; "" when it is gone. The
# start time tells a process apart from a later one with the same number.
proc ::lagchar::lock::process {pid} {
    if {![string is integer -strict $pid] || $pid <= 0
            || [catch {::lagchar::read_text /proc/$pid/stat} text]} {
        return ""
    }
    # the command name may hold spaces and parentheses, the fields after it none
    set fields [split [string range $text [expr {[string last ")" $text] + 2}] end] " "]
    return [dict create parent [lindex $fields 1] started [lindex $fields 19]]
}

# Numbers of this process and its ancestors
proc ::lagchar::lock::ancestors {} {
    set found {}
    set pid [pid]
    for {set depth 0} {$depth < 64 && $pid > 1} {incr depth} {
        lappend found $pid
        set facts [process $pid]
        if {$facts eq ""} {
            break
        }
        set pid [dict get $facts parent]
    }
    return $found
}

proc ::lagchar::lock::contents {} {
    set facts [process [pid]]
    return [dict create pid [pid] started [dict get $facts started] \
        command [file tail [info nameofexecutable]] since [clock format [clock seconds] -gmt 1 \
        -format {%Y-%m-%d %H:%M:%S UTC}]]
}

# The holder named by a lock file, or "" where it does not parse
proc ::lagchar::lock::read_holder {path} {
    if {[catch {::lagchar::read_text $path} text]} {
        return ""
    }
    if {[catch {dict size $text}] || ![dict exists $text pid] || ![dict exists $text started]} {
        return ""
    }
    return $text
}

proc ::lagchar::lock::alive {holder} {
    set facts [process [dict get $holder pid]]
    return [expr {$facts ne "" && [dict get $facts started] eq [dict get $holder started]}]
}

proc ::lagchar::lock::shown {holder} {
    set since [expr {[dict exists $holder since] ? " since [dict get $holder since]" : ""}]
    return "process [dict get $holder pid]$since"
}

# Takes the build folder's lock, or stops with one line naming its holder.
# A run started by the holder (make test calling bin/lagchar) runs under its
# lock. A lock whose process is gone is taken over, and the returned line
# says so. Returns "" or that line.
proc ::lagchar::lock::acquire {build} {
    variable held
    variable tries
    set path [path $build]
    if {$held eq $path} {
        return ""
    }
    file mkdir [file dirname $path]
    set said ""
    # The lock appears whole, as a hard link to a file already written, so
    # that a second run never reads it empty and takes it for a stale one
    set written "$path.new[pid]"
    ::lagchar::write_atomic $written [contents]
    for {set try 0} {$try < $tries} {incr try} {
        if {![catch {file link -hard $path $written} message]} {
            file delete $written
            set held $path
            return $said
        }
        if {![file exists $path]} {
            file delete $written
            ::lagchar::fail "cannot create the lock $path: [::lagchar::os_reason $message]"
        }
        set holder [read_holder $path]
        if {$holder ne "" && [alive $holder]} {
            file delete $written
            if {[dict get $holder pid] in [ancestors]} {
                return ""
            }
            ::lagchar::fail "build folder [file normalize $build] is in use by [shown $holder]\
                (lock $path)"
        }

        # Stale: moved aside under a name of our own, so that of two runs
        # taking it over only one removes it
        set aside "$path.stale[pid]"
        if {[catch {file rename $path $aside}]} {
            continue
        }
        set moved [read_holder $aside]
        if {$moved ne "" && [alive $moved]} {
            file rename $aside $path
            continue
        }
        file delete $aside
        set said [expr {$holder eq ""
            ? "took over the lock $path, which named no process"
            : "took over the lock $path of [shown $holder], which has ended"}]
    }
    file delete $written
    ::lagchar::fail "build folder [file normalize $build]: could not take the lock $path in $tries tries"
}

proc ::lagchar::lock::release {} {
    variable held
    if {$held eq ""} {
        return
    }
    set holder [read_holder $held]
    if {$holder ne "" && [dict get $holder pid] == [pid]} {
        file delete $held
    }
    set held ""
}
