#!/usr/bin/env tclsh
# Glancel tuner layout tests (issue 6): the whole tuner as laid out passes the kit's DRC (full
# deck, no density) and LVS against cells/tuner/tuner.spice, and planted faults on copies
# (build/faults/tuner/, never the sources) are caught:
#   TopMetal2 bar 1.5 um beside the line (rule TM2.b 2.0 um)       -> DRC (TM2.b)
#   b5 and b6 shorted by a Metal2 bar between the column and the core -> LVS
#   the btt route (RF core -> bias core) cut in its Metal4 drop      -> LVS
#   the TAR HBT drawn with Nx = 1 (schematic Nx = 2)                 -> LVS (device parameters)
# Prints 'PASS <name>' / 'FAIL <name>: <why>', a FAULT line per planted fault
# (tests/faultlib.tcl) and its run time; exits 1 on any FAIL. Two jobs at once (the DRC runs
# beside the LVS runs). About 5 min on 2 cores.
#   tclsh tests/block_tuner.tcl
source [file join [file dirname [info script]] .. tools layout flowlib.tcl]
source [file join [file dirname [info script]] faultlib.tcl]

set root $glancel::root
set F [file join $root build faults tuner]
set flow [list [info nameofexecutable] [file join $root tools layout tuner_flow.tcl]]
set fails 0
set T0 [clock milliseconds]

proc pass {name} { puts "PASS $name" }
proc fail {name why} { global fails; incr fails; puts "FAIL $name: [string map {\n { }} $why]" }
proc check {name body} { if {[catch {uplevel 1 $body} e]} { fail $name $e } }
proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

# a result of a flow run: {value comment}
proc res {dir name key} {
    set f [file join $dir layout $name.typ.txt]
    if {![file exists $f]} { error "no result $f" }
    set t [readf $f]
    if {![regexp -line "^$key = (\\S+)\$" $t -> v]} { error "$f: no $key" }
    set c ""
    regexp -line {^# (.*)$} [regsub -line {^# written by.*\n} $t {}] -> c
    return [list $v $c]
}

# run the flow on a GDS into its own folder; in the background when bg is 1 (returns the pid)
proc flow_run {step g tag {bg 0}} {
    global flow F
    set d [file join $F $tag]
    file delete -force $d; file mkdir $d
    set cmd [concat $flow [list $step -gds $g -out $d -results $d]]
    if {$bg} { return [exec {*}$cmd >& [file join $d flow.log] &] }
    if {[catch {exec {*}$cmd >& [file join $d flow.log]}]} { error "tuner_flow $step failed (log [file join $d flow.log])" }
    return $d
}
proc running {pid} { expr {![catch {exec kill -0 $pid}]} }

file delete -force $F
file mkdir $F

# ---- build: the blocks' layouts and the tuner (into the faults folder)
if {[catch {
    exec {*}$flow layout -out $F -results $F >& [file join $F layout.log]
    set gds [file join $F tuner.gds]
    set rfg [file join $root build layout rfcore_cells.gds]
    set lay [res $F tuner_layout area_mm2]
} e]} {
    fail tuner_layout_build "$e (log [file join $F layout.log])"
    exit 1
}
puts "tuner area: [lindex $lay 0] mm2 ([lindex $lay 1])"
# the geometry the faults need, from the block layouts: the RF core sits at the tuner's origin
set pins [dict create]
foreach l [split [exec [layflow::kpy] [file join $layflow::here gds_tool.py] pins $rfg rfcore_cells] \n] {
    if {[regexp {^pin (\S+) (.*)$} $l -> n rest] && ![dict exists $pins $n]} { dict set pins $n $rest }
}
lassign [layflow::bbox $rfg rfcore_cells] rx1 ry1 rx2 ry2
lassign [dict get $pins rf] - - - sx1 sy1 sx2 sy2

# ---- the fault copies
# (b) TopMetal2 bar: 10 um long, the line's width, 1.5 um above the line's upper edge
set g_tm2 [file join $F fault_tm2.gds]
set xa [expr {$sx1 + 0.3*($sx2-$sx1)}]
layflow::gds_edit $gds $g_tm2 add:tuner:134/0:$xa,[expr {$sy2+1.5}],[expr {$xa+10}],[expr {$sy2+1.5+($sy2-$sy1)}]
# (c) short b5-b6: a Metal2 bar in the gap under the RF core (the column's outputs are bridged there)
set x5 [lindex [dict get $pins b5] 1]; set x6 [lindex [dict get $pins b6] 1]
set g_short [file join $F fault_short.gds]
layflow::gds_edit $gds $g_short add:tuner:10/0:[expr {$x5-0.15}],[expr {$ry1-0.7}],[expr {$x6+0.15}],[expr {$ry1-0.3}]
# (d) open btt: its Metal4 drop cut 3..5 um below the RF core
set xb [lindex [dict get $pins btt] 1]
set g_open [file join $F fault_open.gds]
layflow::gds_edit $gds $g_open cut:tuner:50/0:[expr {$xb-1}],[expr {$ry1-5}],[expr {$xb+1}],[expr {$ry1-3}]
# (e) the TAR HBT with Nx = 1
set p1 [layflow::gen_pcells [file join $F pcells_nx1.gds] {tar_q1=npn13G2:Nx=1}]
set g_nx [file join $F fault_nx1.gds]
layflow::gds_edit $gds $g_nx swap:tar_q1:$p1:tar_q1

# ---- DRC (background): the real tuner, then the TopMetal2 fault
# (make faults sets GLANCEL_FAULTS_ONLY: the clean DRC, which plants nothing, is skipped there)
set faults_only [expr {[info exists env(GLANCEL_FAULTS_ONLY)] && $env(GLANCEL_FAULTS_ONLY) ne ""}]
set sh "[join $flow] drc -gds $g_tm2 -out $F/drc_tm2 -results $F/drc_tm2 > $F/drc_tm2.log 2>&1"
if {!$faults_only} { set sh "[join $flow] drc -gds $gds -out $F/drc_clean -results $F/drc_clean > $F/drc_clean.log 2>&1; $sh" }
set pid_drc [exec sh -c $sh &]

# ---- LVS (foreground): the real tuner and the three faults
check tuner_lvs_match {
    set d [flow_run lvs $gds lvs_clean]
    lassign [res $d tuner_lvs tuner_lvs_match] ok why
    if {$ok == 1} { pass tuner_lvs_match } else { fail tuner_lvs_match $why }
}
foreach {name id g what} [list \
        fault_short_b5_b6_caught_by_lvs lvs_short $g_short "tuner: Metal2 bar shorting b5 and b6 between the steering column and the RF core" \
        fault_open_btt_caught_by_lvs lvs_open $g_open "tuner: the btt route (RF core -> bias core) cut in its Metal4 drop" \
        fault_hbt_nx1_caught_by_lvs_device_params lvs_missized $g_nx "tuner: every TAR HBT drawn with Nx = 1 (schematic Nx = 2)"] {
    check $name {
        set d [flow_run lvs $g $name]
        lassign [res $d tuner_lvs tuner_lvs_match] ok why
        regsub {^.*?\.spice: } $why {} why
        set caught [expr {$ok == 0}]
        if {$id eq "lvs_missized"} { set caught [expr {$caught && [string match "*differing parameters*" $why]}] }
        puts [faults::line $id $caught "kit LVS" "match $ok (design 1): [string range $why 0 120]" $what]
        if {$caught} { pass $name } else { fail $name "LVS: match $ok, $why" }
    }
}

# ---- wait for the DRC job
while {[running $pid_drc]} { after 2000 }
if {!$faults_only} { check tuner_drc_clean {
    lassign [res $F/drc_clean tuner_drc tuner_drc_errors] n why
    if {$n == 0} { pass tuner_drc_clean } else { fail tuner_drc_clean $why }
} }
check fault_tm2_spacing_caught_by_drc {
    lassign [res $F/drc_tm2 tuner_drc tuner_drc_errors] n why
    set c [regexp {TM2\.b:([0-9]+)} $why -> k]
    puts [faults::line tm2_spacing $c "kit DRC" "TM2.b [expr {$c ? $k : 0}], $n in all (design 0)" "tuner: TopMetal2 bar 1.5 um beside the line (rule 2.0 um)"]
    if {$c} { pass fault_tm2_spacing_caught_by_drc } else { fail fault_tm2_spacing_caught_by_drc "DRC did not report TM2.b: $why" }
}

puts "block_tuner: [format %.0f [expr {([clock milliseconds]-$T0)/1000.0}]] s"
exit [expr {$fails > 0}]
