#!/usr/bin/env tclsh
# xschem symbols of the tuner and its blocks, written from the hand-written netlists' .subckt
# lines (the same port lists LVS compares), and their check in xschem.
#   tclsh tools/gen_sym.tcl ?-out DIR? ?-check 0|1? ?-write 0|1?
# Writes DIR/<cell>.sym (default views/sym) for: tuner, rfcore, bias, steer, tar_unit.
# A symbol is a box with the pins on its left (controls, supplies) and right (RF and block
# outputs) edges, 20 units apart, in the order of the .subckt line (xschem's @pinlist follows it).
# -check 1 (default): for every symbol, a test schematic places it with a net label on each pin,
# xschem writes its SPICE netlist, and the instance line must name the .subckt's ports in order
# (the symbol's pins match the netlist LVS uses). -write 0 checks the symbols already in DIR.
source [file join [file dirname [info script]] lib.tcl]
set R $glancel::root
set out [file join $R views sym]; set docheck 1; set dowrite 1
if {[llength $argv] % 2} { glancel::die "usage: gen_sym.tcl ?-out DIR? ?-check 0|1? ?-write 0|1?" }
foreach {k v} $argv {
    switch -- $k { -out { set out $v } -check { set docheck $v } -write { set dowrite $v } default { glancel::die "gen_sym: unknown option '$k'" } }
}
# cell -> {netlist, pins drawn on the right edge (the rest go left)}
set cells {
    tuner    {cells/tuner/tuner.spice {rf}}
    rfcore   {cells/rfcore/rfcore.spice {rf}}
    bias     {cells/bias/bias.spice {isel itt vtrim}}
    steer    {cells/steer/steer.spice {b*}}
    tar_unit {cells/tar/tar.spice {rf}}
}

proc ports {file cell} {
    set fh [open $file]; set t [read $fh]; close $fh
    # join continuation lines
    regsub -all {\n\+} $t { } t
    foreach l [split $t \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s+(.*)$" $l -> p]} {
            return [lmap x $p { expr {[string match *=* $x] ? [continue] : $x} }]
        }
    }
    error "no .subckt $cell in $file"
}

proc sym {cell pins right} {
    set L {}; set Rr {}
    foreach p $pins {
        set onr 0
        foreach pat $right { if {[string match $pat $p]} { set onr 1 } }
        if {$onr} { lappend Rr $p } else { lappend L $p }
    }
    set n [expr {max([llength $L], [llength $Rr])}]
    set h [expr {20*$n + 20}]
    set w 200
    set t "v {xschem version=3.4.5 file_version=1.2}\n"
    append t "G {}\nK {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\nV {}\nS {}\nE {}\n"
    append t "L 4 -$w 0 $w 0 {}\nL 4 -$w $h $w $h {}\nL 4 -$w 0 -$w $h {}\nL 4 $w 0 $w $h {}\n"
    append t "T {@symname} -60 [expr {$h/2-10}] 0 0 0.3 0.3 {}\nT {@name} [expr {$w-40}] -20 0 0 0.2 0.2 {}\n"
    # pins in .subckt order (xschem's @pinlist is the order of the B lines)
    set yl 20; set yr 20; set where {}
    foreach p $pins {
        if {$p in $Rr} {
            set x [expr {$w+20}]; set y $yr; incr yr 20
            append t "L 7 $w $y $x $y {}\nT {$p} [expr {$w-10}] [expr {$y-6}] 0 1 0.15 0.15 {}\n"
        } else {
            set x [expr {-$w-20}]; set y $yl; incr yl 20
            append t "L 7 $x $y -$w $y {}\nT {$p} [expr {-$w+10}] [expr {$y-6}] 0 0 0.15 0.15 {}\n"
        }
        append t "B 5 [expr {$x-2.5}] [expr {$y-2.5}] [expr {$x+2.5}] [expr {$y+2.5}] {name=$p dir=inout}\n"
        lappend where $p $x $y
    }
    return [list $t $where]
}

file mkdir $out
set bad 0
foreach {cell spec} $cells {
    lassign $spec f right
    if {[catch {ports [file join $R $f] $cell} pins]} { glancel::die "gen_sym: $pins" }
    lassign [sym $cell $pins $right] text where
    if {$dowrite} { glancel::write_atomic [file join $out $cell.sym] $text }
    if {!$docheck} { puts "gen_sym: $cell: [llength $pins] pins"; continue }
    # the check: a schematic with a label on every pin, netlisted by xschem
    if {[auto_execok xschem] eq ""} { glancel::die "missing tool: xschem not found on PATH" }
    set run [file join $R build sym $cell]
    file delete -force $run; file mkdir $run
    set s "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    append s "C {[file normalize [file join $out $cell.sym]]} 0 0 0 0 {name=x1}\n"
    set i 0
    foreach {p x y} $where {
        incr i
        append s "C {lab_pin.sym} $x $y 0 [expr {$x < 0 ? 0 : 1}] {name=l$i sig_type=std_logic lab=$p}\n"
    }
    glancel::write_atomic [file join $run top.sch] $s
    set rc [catch {exec sh -c "cd '$run' && xschem -q -x -n -s -o '$run' --netlist_filename top.spice top.sch > xschem.log 2>&1"} e]
    set net [file join $run top.spice]
    if {![file exists $net]} { puts "FAIL sym_$cell: xschem wrote no netlist ($e; see $run/xschem.log)"; incr bad; continue }
    set fh [open $net]; set t [read $fh]; close $fh
    regsub -all {\n\+} $t { } t
    set inst [lsearch -inline -regexp [split $t \n] {^x1 }]
    set got [lrange $inst 1 end-1]
    # and the pins' own names (what a designer wires by) in the symbol file, in order
    set fh [open [file join $out $cell.sym]]; set st [read $fh]; close $fh
    set bnames [lmap {- n} [regexp -all -inline -line {^B 5 .*\{name=(\S+) dir=\S+\}$} $st] { set n }]
    if {$bnames ne $pins} {
        puts "FAIL sym_$cell: symbol pin names '$bnames', .subckt ports '$pins'"; incr bad
    } elseif {$got eq $pins && [lindex $inst end] eq $cell} {
        puts "PASS sym_$cell: [llength $pins] pins in the .subckt order"
    } else {
        puts "FAIL sym_$cell: xschem instance '$inst', .subckt ports '$pins'"; incr bad
    }
}
exit [expr {$bad ? 1 : 0}]
