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

    # A copy of an extracted netlist with the kit's post-layout switch (postsim=1) on every poly
    # resistor instance (rhigh, rppd, rsil): the extraction already carries the body capacitance
    # that the resistor model would otherwise add a second time. Stops if none is found.
    proc postsim_copy {src dst who} {
        set fh [open $src]; set t [read $fh]; close $fh
        set n 0; set out ""
        foreach l [split $t \n] {
            if {[regexp {^X\S+ .* (rhigh|rppd|rsil) } $l]} { append l " postsim=1"; incr n }
            append out $l \n
        }
        if {$n == 0} { die "$who: no kit resistors found in $src" }
        write_atomic $dst $out
    }
}

# complex numbers as lists {re im} (tools/gamma.tcl, tools/tuner_gamma.tcl)
proc cadd {a b} { list [expr {[lindex $a 0]+[lindex $b 0]}] [expr {[lindex $a 1]+[lindex $b 1]}] }
proc csub {a b} { list [expr {[lindex $a 0]-[lindex $b 0]}] [expr {[lindex $a 1]-[lindex $b 1]}] }
proc cmul {a b} { lassign $a ar ai; lassign $b br bi; list [expr {$ar*$br-$ai*$bi}] [expr {$ar*$bi+$ai*$br}] }
proc cdiv {a b} {
    lassign $a ar ai; lassign $b br bi; set d [expr {$br*$br+$bi*$bi}]
    if {$d == 0} { error "division by zero" }
    list [expr {($ar*$br+$ai*$bi)/$d}] [expr {($ai*$br-$ar*$bi)/$d}]
}
proc cabs {a} { expr {hypot([lindex $a 0],[lindex $a 1])} }
proc cang {a} { expr {atan2([lindex $a 1],[lindex $a 0])*180.0/acos(-1)} }
