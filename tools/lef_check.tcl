#!/usr/bin/env tclsh
# Hold a block's LEF (tools/gen_lef.tcl) against its GDS and its netlist (issue 8).
#   tclsh tools/lef_check.tcl -lef FILE -gds FILE -cell TOP -netlist FILE -subckt NAME -name ID
#                             ?-results DIR?
# Checks, one 'PASS|FAIL lef_<ID>_<what>' line each:
#   macro    one MACRO, named TOP, CLASS BLOCK
#   size     SIZE and ORIGIN give the GDS bounding box of TOP (KLayout, whole hierarchy) to 1 nm
#   pins     every port of .subckt NAME in the netlist is a PIN with at least one RECT on a LAYER,
#            and the LEF has no PIN that is not a port
#   obs      an OBS section with shapes (the block's other metal)
# Writes DIR/layout/lef_<ID>.typ.txt: <ID>_lef_errors = the number of failed checks (spec rows
# lef_<ID>); default DIR build/results. Exit 1 when a check fails, 2 on bad input.
source [file join [file dirname [info script]] lib.tcl]
set R $glancel::root
proc usage {} { puts stderr "usage: lef_check.tcl -lef FILE -gds FILE -cell TOP -netlist FILE -subckt NAME -name ID ?-results DIR?"; exit 2 }
set o(-results) [file join $R build results]
if {[llength $argv] % 2} usage
foreach {k v} $argv { if {$k ni {-lef -gds -cell -netlist -subckt -name -results}} usage; set o($k) $v }
foreach k {-lef -gds -cell -netlist -subckt -name} { if {![info exists o($k)]} usage }
if {![regexp {^[a-z0-9]+$} $o(-name)]} { puts stderr "error: -name must be lower-case letters and digits"; exit 2 }
foreach k {-lef -gds -netlist} { if {![file exists $o($k)]} { puts stderr "error: no file $o($k)"; exit 2 } }
set errs 0
proc verdict {what ok why} {
    global errs o
    if {$ok} { puts "PASS lef_$o(-name)_$what" } else { incr errs; puts "FAIL lef_$o(-name)_$what: $why" }
}

# ---- the LEF
set fh [open $o(-lef)]; set lef [read $fh]; close $fh
set macros [regexp -all -inline -line {^\s*MACRO\s+(\S+)} $lef]
set mname [lindex $macros 1]
verdict macro [expr {[llength $macros] == 2 && $mname eq $o(-cell) && [regexp -line {^\s*CLASS\s+BLOCK\s*;} $lef]}] \
    "want one MACRO $o(-cell) of CLASS BLOCK, found [llength [lmap {a b} $macros {set b}]] macro(s): [lmap {a b} $macros {set b}]"

# ---- size against the GDS bounding box
set bb ""
set kpy [expr {[info exists ::env(KPY)] ? $::env(KPY) : ([info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3")}]
if {[catch {exec $kpy [file join $R tools layout gds_tool.py] bbox $o(-gds) $o(-cell)} bb]} { puts stderr "error: GDS bbox: $bb"; exit 2 }
lassign $bb - gx1 gy1 gx2 gy2
if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $lef -> sw sh] || ![regexp -line {^\s*ORIGIN\s+(\S+)\s+(\S+)\s*;} $lef -> ox oy]} {
    verdict size 0 "no SIZE or ORIGIN line"
} else {
    set lx1 [expr {-$ox}]; set ly1 [expr {-$oy}]; set lx2 [expr {$lx1+$sw}]; set ly2 [expr {$ly1+$sh}]
    set d [expr {max(abs($lx1-$gx1),abs($ly1-$gy1),abs($lx2-$gx2),abs($ly2-$gy2))}]
    verdict size [expr {$d <= 0.001}] [format "LEF box %.3f %.3f %.3f %.3f, GDS bbox %.3f %.3f %.3f %.3f (off by %.3f um)" $lx1 $ly1 $lx2 $ly2 $gx1 $gy1 $gx2 $gy2 $d]
    puts [format "  size %.3f x %.3f um (GDS %.3f x %.3f um)" $sw $sh [expr {$gx2-$gx1}] [expr {$gy2-$gy1}]]
}

# ---- pins against the netlist's ports
# PIN name ... END name; inside, a LAYER line followed by at least one RECT/POLYGON counts
set pins [dict create]; set cur ""; set lay ""
foreach l [split $lef \n] {
    set w [regexp -all -inline {\S+} $l]
    if {$cur eq ""} {
        if {[lindex $w 0] eq "PIN"} { set cur [lindex $w 1]; set lay ""; dict set pins $cur {} }
        continue
    }
    switch -- [lindex $w 0] {
        END     { if {[lindex $w 1] eq $cur} { set cur "" } }
        LAYER   { set lay [lindex $w 1] }
        RECT - POLYGON { if {$lay ne ""} { dict lappend pins $cur $lay } }
    }
}
set fh [open $o(-netlist)]; set net [read $fh]; close $fh
regsub -all {\n\+} $net { } net
if {![regexp -line -nocase "^\\s*\\.subckt\\s+$o(-subckt)\\s+(.*)$" $net -> ports]} { puts stderr "error: no .subckt $o(-subckt) in $o(-netlist)"; exit 2 }
set ports [lmap x [regexp -all -inline {\S+} $ports] { expr {[string match *=* $x] ? [continue] : $x} }]
set miss {}; set nogeo {}; set extra {}
foreach p $ports {
    if {![dict exists $pins $p]} { lappend miss $p } elseif {![llength [dict get $pins $p]]} { lappend nogeo $p }
}
dict for {p l} $pins { if {$p ni $ports} { lappend extra $p } }
verdict pins [expr {![llength $miss] && ![llength $nogeo] && ![llength $extra]}] \
    "ports without a PIN: {$miss}; PINs without a shape: {$nogeo}; PINs that are no port: {$extra}"
set bylayer [dict create]
dict for {p l} $pins { foreach x [lsort -unique $l] { dict lappend bylayer $x $p } }
dict for {l ps} $bylayer { puts "  [llength $ps] pin(s) on $l: [join [lrange $ps 0 7] { }][expr {[llength $ps] > 8 ? " ..." : ""}]" }

# ---- obstructions
set obs [regexp {\n\s*OBS\s*\n(.*?)\n\s*END\s*\n} $lef -> ob]
verdict obs [expr {$obs && [regexp {LAYER\s+\S+\s*;\s*(RECT|POLYGON)} $ob]}] "no OBS section with shapes"

glancel::write_atomic [file join $o(-results) layout lef_$o(-name).typ.txt] \
    "# tools/lef_check.tcl [file tail $o(-lef)] against [file tail $o(-gds)] ($o(-cell)) and $o(-subckt)\n$o(-name)_lef_errors = $errs\n"
puts "lef_check $o(-name): [llength $ports] ports, [dict size $pins] pins, $errs failed check(s)"
exit [expr {$errs ? 1 : 0}]
