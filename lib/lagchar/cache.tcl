# result cache keyed by what a deck reads

namespace eval ::lagchar::cache {
    # path -> {size mtime sha hashed_at}, so each model file is read once per run
    variable file_hashes {}
    # path -> {sha files}, the includes found in a file of that hash
    variable file_includes {}
    variable version_line ""
    variable counts {hits 0 misses 0 garbled 0}
}

proc ::lagchar::cache::file_hash {path} {
    variable file_hashes
    if {![file exists $path]} {
        ::lagchar::fail "cache: included file $path is missing"
    }
    file stat $path info
    set stamp [list $info(size) $info(mtime)]

    # The modification time counts whole seconds, so a file changed within the
    # second it was hashed could keep its stamp. We trust the memo only for
    # files that were already older than that when hashed.
    if {[dict exists $file_hashes $path]} {
        lassign [dict get $file_hashes $path] size mtime hash hashed_at
        if {[list $size $mtime] eq $stamp && $mtime < $hashed_at - 1} {
            return $hash
        }
    }
    set hashed_at [clock seconds]
    set hash [lindex [exec sha256sum $path] 0]
    dict set file_hashes $path [list {*}$stamp $hash $hashed_at]
    return $hash
}

# Files named by .include, .inc and .lib lines, relative to the including file
proc ::lagchar::cache::included_files {text directory} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {![regexp -nocase {^\.(include|inc|lib)\s+(\S+)} $line -> kind target]} {
            continue
        }
        set target [string trim $target {"'}]
        if {[string equal -nocase $kind lib] && [llength [regexp -all -inline {\S+} $line]] < 3} {
            # a .lib line with one word opens a section inside a library file
            continue
        }
        if {[file pathtype $target] ne "absolute"} {
            if {$directory eq ""} {
                ::lagchar::fail "cache: deck reads $target by a relative path"
            }
            set target [file join $directory $target]
        }
        lappend found [file normalize $target]
    }
    return $found
}

proc ::lagchar::cache::file_includes {path hash} {
    variable file_includes
    if {[dict exists $file_includes $path] && [lindex [dict get $file_includes $path] 0] eq $hash} {
        return [lindex [dict get $file_includes $path] 1]
    }
    set inner [included_files [::lagchar::read_text $path] [file dirname $path]]
    dict set file_includes $path [list $hash $inner]
    return $inner
}

# Every file a deck reads, recursively, each once
proc ::lagchar::cache::closure {text directory} {
    set seen {}
    set queue [included_files $text $directory]
    while {[llength $queue]} {
        set queue [lassign $queue path]
        if {[dict exists $seen $path]} {
            continue
        }
        set hash [file_hash $path]
        dict set seen $path $hash
        lappend queue {*}[file_includes $path $hash]
    }
    return $seen
}

proc ::lagchar::cache::ngspice_version {} {
    variable version_line
    if {$version_line eq ""} {
        if {[catch {exec ngspice -v} output]} {
            ::lagchar::fail "cache: ngspice -v failed: [lindex [split $output \n] 0]"
        }
        foreach line [split $output \n] {
            if {[regexp {ngspice-[0-9]+} $line]} {
                set version_line [string trim $line " *"]
                break
            }
        }
        if {$version_line eq ""} {
            ::lagchar::fail "cache: no version line from ngspice -v"
        }
    }
    return $version_line
}

# SHA-256 over the deck, every file it reads, the .spiceinit, the simulator
# version and the canonical stress record
# A deck names what it reads by absolute path, because it runs in a worker
# folder of its own; included files may name theirs relative to themselves.
# Paths inside the build folder enter the key relative to it, so a copied
# build keeps its results while every file's content is still hashed.
proc ::lagchar::cache::key {deck_text spiceinit stress {directory ""} {build ""}} {
    set files [closure $deck_text $directory]
    set mapping {}
    if {$build ne ""} {
        set mapping [list "[file normalize $build]/" "@BUILD@/"]
    }
    set parts [list deck [string map $mapping $deck_text]]
    foreach path [lsort [dict keys $files]] {
        lappend parts file [string map $mapping $path] [dict get $files $path]
    }
    lappend parts spiceinit $spiceinit version [ngspice_version] stress [canonical $stress]
    return [lindex [exec sha256sum << [join $parts \n]] 0]
}

# Sorted keys at every level of a nested dict, so equal records hash equally
proc ::lagchar::cache::canonical {record} {
    if {[llength $record] % 2 != 0 || [llength $record] < 2} {
        return $record
    }
    set result {}
    foreach name [lsort [dict keys $record]] {
        lappend result $name [canonical [dict get $record $name]]
    }
    return $result
}

proc ::lagchar::cache::path {directory key} {
    return [file join $directory [string range $key 0 1] $key.tcl]
}

# SHA-256 of the key and values. The log tail stays out: it is only read by
# people, and a character above 0xFF in it would not survive the binary write.
proc ::lagchar::cache::checksum {key values} {
    return [::lagchar::sha256 [list $key $values]]
}

proc ::lagchar::cache::say {line} {
    puts stderr $line
}

# Returns the entry dict, or "" on a miss. A faulty entry is deleted, counted
# and named, so the deck runs again.
proc ::lagchar::cache::fetch {directory key} {
    variable counts
    set path [path $directory $key]
    if {![file exists $path]} {
        dict incr counts misses
        return ""
    }
    set text [::lagchar::read_text $path]
    set fault [entry_fault $text $key]
    if {$fault ne ""} {
        file delete $path
        dict incr counts garbled
        dict incr counts misses
        say "cache: entry $path $fault, deleted and run again"
        return ""
    }
    dict incr counts hits
    return $text
}

# What is wrong with an entry, or "" when it can be served
proc ::lagchar::cache::entry_fault {text key} {
    if {[catch {dict size $text}]} {
        return "does not parse"
    }
    foreach field {key values log checksum} {
        if {![dict exists $text $field]} {
            return "has no $field field"
        }
    }
    if {[dict get $text key] ne $key} {
        return "holds the result of another key"
    }
    set values [dict get $text values]
    if {[dict get $text checksum] ne [checksum $key $values]} {
        return "does not match its checksum"
    }

    if {[catch {dict size $values}] || [dict size $values] == 0} {
        return "holds no values"
    }
    dict for {name value} $values {
        if {![::lagchar::finite $value]} {
            return "holds a value that is not a number"
        }
    }
    return ""
}

proc ::lagchar::cache::store {directory key values log} {
    set entry [dict create key $key values $values log $log checksum [checksum $key $values]]
    ::lagchar::write_atomic [path $directory $key] $entry
}
