# Glancel layout flow: the procedures behind tools/layout/flow.tcl and tests/layout.tcl.
#
# Tools: magic (the layout scripts cells/*/layout.tcl), the kit's python with klayout
# ($KPY, default $PYTHON_EXE: PCell generation, GDS edits, the kit's run_drc.py/run_lvs.py).
# Everything goes under build/. Every proc that runs a tool raises an error when the tool did
# not run cleanly, so that no result is written from a failed run.

source [file join [file dirname [info script]] .. lib.tcl]
source [file join $glancel::root spec design.tcl]

namespace eval layflow {
    variable root $glancel::root
    variable here [file join $glancel::root tools layout]

    # The kit device layouts used by the cells (KLayout PCells of SG13_dev), named like the
    # cells that cells/tar/layout.tcl and cells/rfcore/layout.tcl place. The resistor and
    # capacitor sizes are those of cells/tar/tar.spice and cells/rfcore/rfcore.spice (LVS
    # checks them): R_T rppd 11.6/2, the match capacitor XCM cmim 3.7 x 3.7.
    proc pcell_specs {} {
        return [list \
            tar_q1=npn13G2:Nx=[design::get tar_nx] \
            tar_rb1=rhigh:w=0.5u,l=4u \
            tar_rb2=rhigh:w=0.5u,l=30u \
            rfcore_rt=rppd:w=11.6u,l=2u \
            rfcore_cm=cmim:w=3.7u,l=3.7u]
    }
}

proc layflow::kpy {} {
    global env
    foreach v {KPY PYTHON_EXE} {
        if {[info exists env($v)] && $env($v) ne ""} { return $env($v) }
    }
    error "missing the kit's python: set KPY or PYTHON_EXE"
}

proc layflow::kit {} { return [glancel::need_pdk] }

# Run a command, output to $log; return the exit code (a failure to start is an error).
proc layflow::run {log args} {
    file mkdir [file dirname $log]
    if {[catch {exec {*}$args >& $log} msg opts]} {
        set ec [dict get $opts -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} { return [lindex $ec 2] }
        error "[lindex $args 0]: $msg (log $log)"
    }
    return 0
}

proc layflow::gen_pcells {out {specs {}}} {
    variable here
    if {![llength $specs]} { set specs [pcell_specs] }
    kit
    file delete $out
    # the kit's PCell library writes preprocessed modules to the temp folder under fixed names
    # and deletes them: two generations at once (parallel flows) race. Give each its own.
    global env
    set tmp [file normalize $out.tmp[pid]]; file delete -force $tmp; file mkdir $tmp
    set old [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : ""}]
    set env(TMPDIR) $tmp
    set rc [run $out.log [kpy] [file join $here gen_pcells.py] $out {*}$specs]
    if {$old eq ""} { unset env(TMPDIR) } else { set env(TMPDIR) $old }
    file delete -force $tmp
    if {$rc || ![file exists $out]} { error "PCell generation failed (log $out.log)" }
    return $out
}

# Run a Magic layout script with Tcl variables set; the script must write $expect.
proc layflow::magic {script vars expect log} {
    variable root
    set kit [kit]
    glancel::need_tool magic
    set wrap [file rootname $log].tcl
    set t "# written by tools/layout/flowlib.tcl\n"
    foreach {k v} $vars { append t [list set $k $v]\n }
    append t [list set glancel_noquit 1]\n
    append t "if {\[catch {source [list $script]} e\]} { puts \"LAYOUT-SCRIPT-ERROR: \$e\" }\n"
    append t "quit -noprompt\n"
    glancel::write_atomic $wrap $t
    file delete $expect
    set rcfile [file join $kit libs.tech magic ihp-sg13g2.magicrc]
    set cwd [pwd]; cd $root
    set rc [catch {run $log magic -dnull -noconsole -rcfile $rcfile $wrap} code]
    cd $cwd
    if {$rc} { error $code }
    set fh [open $log]; set text [read $fh]; close $fh
    if {[regexp {LAYOUT-SCRIPT-ERROR: ([^\n]*)} $text -> e]} { error "$script: $e (log $log)" }
    if {$code || ![file exists $expect]} { error "magic did not write $expect (exit $code, log $log)" }
}

# Build the three layouts into $dir from the PCell GDS $pcells.
proc layflow::build {dir pcells} {
    variable root
    set dir [file normalize $dir]
    set pcells [file normalize $pcells]
    magic [file join $root cells tar layout.tcl] \
        [list glancel_pcells $pcells glancel_outdir $dir] \
        [file join $dir tar_unit.gds] [file join $dir magic_tar.log]
    foreach v {full pex} {
        set gds [file join $dir [expr {$v eq "full" ? "rfcore_cells.gds" : "rfcore_cells_pex.gds"}]]
        magic [file join $root cells rfcore layout.tcl] \
            [list glancel_pcells $pcells glancel_outdir $dir glancel_variant $v] \
            $gds [file join $dir magic_rfcore_$v.log]
    }
}

# Bounding box of a cell: {x1 y1 x2 y2 area_um2}
proc layflow::bbox {gds cell} {
    variable here
    set out [exec [kpy] [file join $here gds_tool.py] bbox $gds $cell]
    if {![regexp {^bbox (\S+) (\S+) (\S+) (\S+) (\S+)$} [string trim $out] -> x1 y1 x2 y2 a]} {
        error "bbox of $cell in $gds: unexpected '$out'"
    }
    return [list $x1 $y1 $x2 $y2 $a]
}

# The LVS netlists, generated from the schematic files into $dir. In the full rfcore layout
# the strip joins every line node: the ports of rfcore_cells named n<K> (and nt, R_T's node at
# the strip's end) become one net rf.
proc layflow::lvs_netlists {dir} {
    variable root
    set gen [file join $root tools layout lvs_netlist.tcl]
    set tar [file join $root cells tar tar.spice]
    set rf [file join $root cells rfcore rfcore.spice]
    exec [info nameofexecutable] $gen -o [file join $dir tar_unit.lvs.cir] -top tar_unit $tar
    set nodes [lsearch -all -inline -regexp [schematic_ports $rf rfcore_cells] {^n([0-9]+|t)$}]
    if {![llength $nodes]} { error "$rf: rfcore_cells has no line-node ports n1.." }
    exec [info nameofexecutable] $gen -o [file join $dir rfcore_cells.lvs.cir] -top rfcore_cells \
        -join rf:[join $nodes ,] $tar $rf
}

# The port list of a subckt in a SPICE file (continuation lines joined).
proc layflow::schematic_ports {file cell} {
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
    foreach l [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $l -> name ports] && $name eq $cell} {
            return [regexp -all -inline {\S+} $ports]
        }
    }
    error "$file: no .subckt $cell"
}

proc layflow::gds_edit {in out args} {
    variable here
    exec [kpy] [file join $here gds_tool.py] edit $in $out {*}$args
}

# The kit's DRC, full deck without density. Returns {count {category n ...}}.
# extra: further run_drc.py options (e.g. --density_thr=2, the deck's thread count).
proc layflow::drc {gds top rundir {extra {}} {density 0}} {
    set kit [kit]
    set nd [expr {$density ? {} : {--no_density}}]
    file delete -force $rundir
    file mkdir $rundir
    set log $rundir.log
    set rc [run $log [kpy] [file join $kit libs.tech klayout tech drc run_drc.py] \
        --path=$gds --topcell=$top --run_dir=$rundir {*}$nd {*}$extra]
    # run_drc.py exits 1 when it found violations, 0 when none
    set dbs [glob -nocomplain -directory $rundir *.lyrdb]
    set fh [open $log]; set text [read $fh]; close $fh
    if {$rc ni {0 1} || ![llength $dbs] || ![string match "*Total DRC Run time*" $text]} {
        error "DRC of $top did not run cleanly (exit $rc, log $log)"
    }
    set n 0; set cats [dict create]
    foreach db $dbs {
        set fh [open $db]; set x [read $fh]; close $fh
        # one category per item; an item without one means the format changed: not 0 errors
        foreach chunk [lrange [split [string map {<item> \x01} $x] \x01] 1 end] {
            if {![regexp {<category>([^<]*)</category>} $chunk -> c]} {
                error "DRC of $top: an item of $db has no category"
            }
            incr n; dict incr cats [string trim $c "'"]
        }
    }
    if {($rc == 1) != ($n > 0)} { error "DRC of $top: exit code $rc disagrees with $n items in the lyrdb" }
    return [list $n $cats]
}

# The kit's DRC, full deck WITH density (a finished, filled tile only). Same return as drc.
proc layflow::drc_density {gds top rundir {extra {}}} { return [drc $gds $top $rundir $extra 1] }

# The kit's LVS with device sizes compared (no series/parallel resistor merging, strict top
# ports). Returns {match reason}: match 1/0 from the log's verdict; reason from the lvsdb.
proc layflow::lvs {gds top netlist rundir {mode deep}} {
    set kit [kit]
    file delete -force $rundir
    file mkdir $rundir
    set log $rundir.log
    set rc [run $log [kpy] [file join $kit libs.tech klayout tech lvs run_lvs.py] \
        --layout=$gds --netlist=$netlist --topcell=$top --run_dir=$rundir \
        --run_mode=$mode --no_series_res --no_parallel_res]
    set fh [open $log]; set text [read $fh]; close $fh
    set db [file join $rundir [file rootname [file tail $gds]].lvsdb]
    set ok [string match "*Congratulations! Netlists match.*" $text]
    set bad [string match "*Netlists don't match*" $text]
    # run_lvs.py exits 0 even on a mismatch: the verdict is the log's line
    if {$rc != 0 || $ok == $bad || ![file exists $db]} {
        error "LVS of $top did not run cleanly (exit $rc, verdict lines $ok/$bad, log $log)"
    }
    set reason ""
    if {!$ok} { set reason [lvsdb_reason $db] }
    return [list $ok $reason]
}

# A short account of what the lvsdb's cross-reference (section Z) flags: per circuit its
# status and the nets (N), pins (P) and devices (D) not matched cleanly. Status letters:
# 1 match, W match with warning (devices: parameters differ), X mismatch, 0 not resolved,
# S skipped.
proc layflow::lvsdb_reason {db} {
    set fh [open $db]; set x [read $fh]; close $fh
    set z [string first "\nZ(" $x]
    if {$z < 0} { return "lvsdb has no cross-reference" }
    set out {}; set cur ""; set cnt [dict create]
    foreach l [split [string range $x $z end] \n] {
        if {[regexp {^ X\((\S+) (\S+) (\S+)\)?} $l -> lc sc st]} {
            if {$cur ne ""} { lappend out [reason_line $cur $cnt] }
            set cur "$lc:$st"; set cnt [dict create]
        } elseif {[regexp {^\s+([NPD])\((\S+) (\S+) (\S+)\)} $l -> k a b st]} {
            if {$st ne "1"} { dict incr cnt "$k$st" }
        }
    }
    if {$cur ne ""} { lappend out [reason_line $cur $cnt] }
    set bad [lsearch -all -inline -not -glob $out "*:1 ok"]
    if {![llength $bad]} { return "lvsdb flags nothing: [join $out {; }]" }
    return [join $bad "; "]
}

proc layflow::reason_line {cur cnt} {
    set names {N nets P pins D devices}
    set st {W "with differing parameters" X mismatched 0 unresolved S skipped}
    set parts {}
    dict for {k n} $cnt {
        set t [string index $k 0]; set s [string range $k 1 end]
        set sn [expr {[dict exists $st $s] ? [dict get $st $s] : "status $s"}]
        lappend parts "$n [dict get $names $t] $sn"
    }
    lassign [split $cur :] c s
    if {![llength $parts]} { return "$c:$s ok" }
    return "cell $c ([expr {$s eq "1" ? "match" : "status $s"}]): [join $parts {, }]"
}
