# Glancel: small helpers shared by the tclsh runners and the checker.
namespace eval glancel {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    proc die {msg} { puts stderr "error: $msg"; exit 1 }

    # The kit must be there and selected; the machine default names another kit.
    proc need_pdk {} {
        global env
        if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) ihp-sg13g2]]} {
            error "missing PDK: \$PDK_ROOT/ihp-sg13g2 not found (set PDK_ROOT to the folder holding ihp-sg13g2)"
        }
        set env(PDK) ihp-sg13g2
        return [file join $env(PDK_ROOT) ihp-sg13g2]
    }

    proc need_tool {name} {
        if {[auto_execok $name] eq ""} { error "missing tool: $name not found on PATH" }
    }

    # Read a result file: lines 'name = value' (value a finite number), '#' comments, blank lines.
    # Anything else is an error naming file and line.
    proc read_results {file} {
        set fh [open $file r]; set n 0; set d [dict create]
        while {[gets $fh line] >= 0} {
            incr n
            set t [string trim $line]
            if {$t eq "" || [string index $t 0] eq "#"} continue
            if {![regexp {^([a-z][a-z0-9_]*)\s*=\s*(\S+)$} $t -> k v]} {
                close $fh; error "$file:$n: malformed result line '$t' (want 'name = number')"
            }
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                close $fh; error "$file:$n: value of '$k' is not a finite number: '$v'"
            }
            if {[dict exists $d $k]} { close $fh; error "$file:$n: measure '$k' given twice" }
            dict set d $k $v
        }
        close $fh
        return $d
    }

    # Write a file so that a reader never sees half of it: write aside, then rename.
    proc write_atomic {file text} {
        file mkdir [file dirname $file]
        set tmp $file.tmp[pid]
        set fh [open $tmp w]; puts -nonewline $fh $text; close $fh
        file rename -force $tmp $file
    }
}
