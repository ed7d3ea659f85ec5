#!/usr/bin/env tclsh
# Print the specification table (spec/spec.tcl): brief figure, paper figure and our limit per row.
source [file join [file dirname [info script]] lib.tcl]
source [file join $glancel::root spec spec.tcl]
proc show {title rows} {
    puts "\n$title\n[string repeat = [string length $title]]"
    dict for {id r} $rows {
        puts [format "%-11s %s" $id [dict get $r brief]]
        puts [format "%-11s brief: %-12s | paper: %s" "" [dict get $r brief_fig] [dict get $r paper_fig]]
        puts [format "%-11s ours:  %s %s %s %s | corners %s | views %s" "" [dict get $r measure] [dict get $r op] \
                  [dict get $r limit] [dict get $r unit] [join [dict get $r corners] /] [join [dict get $r views] /]]
        set why [dict get $r reason]
        puts [format "%-11s reason: %s" "" [expr {$why eq "" ? "limit as the brief" : $why}]]
    }
}
show "Glancel specification: rows of the brief" $spec::rows
show "Rows of our own" $spec::own
