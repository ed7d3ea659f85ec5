#!/usr/bin/env tclsh
# LEF abstract of a block's GDS, written by Magic (issue 8): size, pins on their layers,
# obstructions (every other shape, merged per layer: 'lef write -hide').
#   tclsh tools/gen_lef.tcl -gds FILE -cell TOP -out FILE.lef ?-netlist FILE -subckt NAME?
#                           ?-inputs PATTERNS? ?-log FILE?
# Every label of TOP becomes a port (port makeall); with -netlist/-subckt only the labels named
# like a port of that .subckt stay ports (other labels, internal nets named for probing, are not
# pins: they stay in the obstructions). A port named gnd/vss is USE GROUND, vdd/vcc
# USE POWER, rf* USE ANALOG, the rest USE SIGNAL; ports matching one of the glob PATTERNS (for
# example 'en bit* a[0-7]') are DIRECTION INPUT, the others INOUT. The LEF's macro is TOP.
# SIZE: the GDS bounding box of TOP from KLayout (all layers), imposed as Magic's FIXED_BBOX:
# Magic's own box leaves out implant layers (pSD) it folds into device types.
# tools/lef_check.tcl holds the result against the GDS bounding box and the netlist's ports.
source [file join [file dirname [info script]] lib.tcl]
set R $glancel::root
proc usage {} { glancel::die "usage: gen_lef.tcl -gds FILE -cell TOP -out FILE.lef ?-netlist FILE -subckt NAME? ?-inputs PATTERNS? ?-log FILE?" }
set gds ""; set cell ""; set out ""; set inputs {}; set log ""; set netlist ""; set subckt ""
if {[llength $argv] % 2} usage
foreach {k v} $argv {
    switch -- $k { -gds { set gds [file normalize $v] } -cell { set cell $v } -out { set out [file normalize $v] }
        -inputs { set inputs $v } -log { set log [file normalize $v] }
        -netlist { set netlist [file normalize $v] } -subckt { set subckt $v } default usage }
}
if {$gds eq "" || $cell eq "" || $out eq ""} usage
if {![file exists $gds]} { glancel::die "gen_lef: no GDS $gds (build the block's layout first)" }
if {[catch {set kit [glancel::need_pdk]; glancel::need_tool magic} e]} { glancel::die $e }
set keep ""
if {$netlist ne "" || $subckt ne ""} {
    if {$netlist eq "" || $subckt eq "" || ![file exists $netlist]} { glancel::die "gen_lef: -netlist FILE and -subckt NAME go together (netlist '$netlist')" }
    set fh [open $netlist]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$subckt\\s+(.*)$" $t -> ports]} { glancel::die "gen_lef: no .subckt $subckt in $netlist" }
    set keep [lmap x [regexp -all -inline {\S+} $ports] { expr {[string match *=* $x] ? [continue] : $x} }]
}
set kpy [expr {[info exists ::env(KPY)] ? $::env(KPY) : ([info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3")}]
if {[catch {exec $kpy [file join $R tools layout gds_tool.py] bbox $gds $cell} bb]} { glancel::die "gen_lef: GDS bounding box: $bb" }
lassign $bb - bx1 by1 bx2 by2
set W [file join $R build lef $cell.[pid]]
file delete -force $W; file mkdir $W
if {$log eq ""} { set log [file join $R build lef $cell.magic.log] }

set s "# written by tools/gen_lef.tcl
gds readonly true
gds rescale false
gds read {$gds}
if {\[lsearch \[cellname list allcells\] {$cell}\] < 0} { puts \"GENLEF-ERROR: no cell $cell in the GDS\"; quit -noprompt }
load {$cell}
select top cell
port makeall
set keep {$keep}
if {\[llength \$keep\]} {
    set drop {}
    set p \[port first\]
    while {\$p != -1 && \[llength \$drop\] < 10000} { if {\[port \$p name\] ni \$keep} { lappend drop \[port \$p name\] }; set p \[port \$p next\] }
    foreach nm \$drop { port \$nm remove }
    puts \"GENLEF-DROPPED \$drop\"
}
catch {units internal}
box values ${bx1}um ${by1}um ${bx2}um ${by2}um
property FIXED_BBOX \[box values\]
set p \[port first\]
set n 0
while {\$p != -1 && \$n < 10000} {
    set nm \[port \$p name\]
    set lc \[string tolower \$nm\]
    if {\$lc in {gnd vss}} { port \$p use ground; port \$p class inout
    } elseif {\$lc in {vdd vcc}} { port \$p use power; port \$p class inout
    } elseif {\[string match rf* \$lc\]} { port \$p use analog; port \$p class inout
    } else {
        port \$p use signal
        set cls inout
        foreach g {$inputs} { if {\[string match \$g \$nm\]} { set cls input } }
        port \$p class \$cls
    }
    incr n
    set p \[port \$p next\]
}
if {\$n >= 10000} { puts \"GENLEF-ERROR: port list does not end\"; quit -noprompt }
puts \"GENLEF-PORTS \$n\"
lef write {[file join $W $cell.lef]} -hide
puts GENLEF-DONE
quit -noprompt
"
glancel::write_atomic [file join $W genlef.tcl] $s
set rc [catch {exec sh -c "cd '$W' && exec magic -dnull -noconsole -rcfile '[file join $kit libs.tech magic ihp-sg13g2.magicrc]' genlef.tcl > '$log' 2>&1 < /dev/null"} e]
set fh [open $log]; set lt [read $fh]; close $fh
if {[regexp {GENLEF-ERROR: ([^\n]*)} $lt -> m]} { glancel::die "gen_lef: $m" }
if {![string match *GENLEF-DONE* $lt] || ![file exists [file join $W $cell.lef]]} {
    glancel::die "gen_lef: magic wrote no LEF for $cell (exit $rc; log $log)"
}
regexp {GENLEF-PORTS (\d+)} $lt -> np
set dropped [expr {[regexp {GENLEF-DROPPED ([^\n]*)} $lt -> d] ? [string trim $d] : ""}]
set fh [open [file join $W $cell.lef]]; set lef [read $fh]; close $fh
glancel::write_atomic $out $lef
file delete -force $W
puts "gen_lef: [string map [list $R/ {}] $out]: macro $cell, $np pins[expr {$dropped ne "" ? " (labels not ports of $subckt, not pins: $dropped)" : ""}] (magic log [string map [list $R/ {}] $log])"
