#!/usr/bin/env tclsh
# Glancel phase decoder and bias steering layout flow (issue 5): layout, kit DRC, kit LVS,
# parasitic extraction.
#
#   tclsh tools/layout/steer_flow.tcl layout  the kit's rhigh PCell + cells/steer/layout.tcl (Magic)
#                                             -> build/steer/steer.gds; size -> results
#   tclsh tools/layout/steer_flow.tcl drc     kit DRC, full deck, --no_density
#   tclsh tools/layout/steer_flow.tcl lvs     LVS netlist from cells/steer/steer.spice (below), kit
#                                             LVS (deep, sizes compared, strict top ports)
#   tclsh tools/layout/steer_flow.tcl pins    the output pitch and pin-place checks alone (of -gds)
#   tclsh tools/layout/steer_flow.tcl pex     klayout-pex 2.5D CC, halo 0.3 um -> build/steer/pex/steer_pex.spice
#                                             (the nearest neighbours at the layout's 0.21..0.22 um
#                                             spacings are inside it: isel 177 fF in all, 200 fF with
#                                             1 um, which takes twice as long, 137 fF with 0.2 um; the
#                                             extracted view feeds DC benches only)
#   options: -gds FILE (a copy, for the planted faults), -out DIR (run folder), -results DIR
#            (result folder; the view folder 'layout' is made inside), -netlist FILE (schematic),
#            -cell NAME (drc: check this cell of the GDS alone; the planted DRC fault sits in steer_row)
# Results (<results>/layout/<name>.typ.txt, written aside and renamed after a clean run):
#   steer_layout: steer_bbox_um2 steer_width_um steer_height_um steer_pitch_um steer_x_b1_um
#   steer_drc: steer_drc_errors   steer_lvs: steer_lvs_match
#
# The LVS netlist: the kit's LVS reader wants kit devices as elements, not subcircuit calls:
#   X.. d g s b sg13_hv_nmos|pmos w= l= ng=  ->  M.. d g s b sg13_hv_nmos W= L=  (W total; the
#                                                layout's fingers are merged by the deck)
#   X.. a b bn rhigh w= l=                   ->  R.. a b bn rhigh w= l=
# Subcircuit instances stay X lines (hierarchical LVS; subckt names = layout cell names).
# The extracted view: kpex flattens and names its ports in its own order (and makes ports of some
# internal nets); steer_pex.spice wraps it by port NAME as subckt steer with the schematic's
# ports, so a bench includes it instead of cells/steer/steer.spice. Every rhigh gets the kit's
# postsim=1: kpex extracts the body capacitance that the model would otherwise add a second time.
source [file join [file dirname [info script]] flowlib.tcl]

set root $glancel::root
set B [file join $root build]

proc readf {f} { set fh [open $f]; set t [read $fh]; close $fh; return $t }

proc usage {} { glancel::die "usage: steer_flow.tcl layout|drc|lvs|pex|pins ... ?-gds FILE? ?-out DIR? ?-results DIR? ?-netlist FILE? ?-cell NAME?" }

set cmds {}; set gds ""; set out [file join $B steer]; set resroot [file join $B results]; set cell steer
set netlist [file join $root cells steer steer.spice]
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -gds     { set gds [file normalize [lindex $argv [incr i]]] }
        -out     { set out [file normalize [lindex $argv [incr i]]] }
        -results { set resroot [file normalize [lindex $argv [incr i]]] }
        -netlist { set netlist [file normalize [lindex $argv [incr i]]] }
        -cell    { set cell [lindex $argv [incr i]] }
        layout - drc - lvs - pex - pins { lappend cmds $a }
        default usage
    }
}
if {![llength $cmds]} usage
if {$gds eq ""} { set gds [file join $out steer.gds] }
set R [file join $resroot layout]

proc result {name lines} {
    global R
    set t "# written by tools/layout/steer_flow.tcl [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}]\n"
    foreach {k v c} $lines {
        if {$c ne ""} { append t "# $c\n" }
        append t "$k = $v\n"
    }
    glancel::write_atomic [file join $R $name.typ.txt] $t
    puts "result $name: [string map {\n { }} [regsub -all -line {^#.*\n} $t {}]]"
}
proc clear_result {name} { global R; file delete -force [file join $R $name.typ.txt] }
proc need_gds {} { global gds; if {![file exists $gds]} { glancel::die "missing $gds: run the layout step first" } }

# ---------------------------------------------------------------------------- layout
proc do_layout {} {
    global root out gds
    clear_result steer_layout
    set t0 [clock milliseconds]
    file mkdir $out
    set pc [file join $out pcells.gds]
    layflow::gen_pcells $pc [list steer_r=rhigh:w=0.5u,l=2u]
    layflow::magic [file join $root cells steer layout.tcl] \
        [list glancel_pcells $pc glancel_outdir $out] $gds [file join $out magic_steer.log]
    lassign [layflow::bbox $gds steer] x1 y1 x2 y2 a
    # the output pitch: from the b<k> labels of the top cell (Metal2 text)
    set ls [design::get ls_um]
    lassign [pitch $gds] p xb1
    result steer_layout [list \
        steer_bbox_um2 $a "bbox (um) $x1 $y1 $x2 $y2" \
        steer_width_um [format %.3f [expr {$x2-$x1}]] "along the line" \
        steer_height_um [format %.3f [expr {$y2-$y1}]] "across the line" \
        steer_pitch_um $p "output pitch from the b1..b32 pin labels (line section l_s = $ls um)" \
        steer_x_b1_um [format %.3f $xb1] "x of output b1 from the cell's origin (output k at x_b1 + (k-1) l_s; bbox left edge [format %.3f [expr {$x1-$xb1}]] um from b1): place the origin on TAR cell 1's base"]
    puts "layout: [expr {([clock milliseconds]-$t0)/1000.0}] s"
}

# The output pitch and the pins' places, from the top cell's pin labels: the b<k> labels' x must
# step by one value, the line section l_s of spec/design.tcl (the RF core's base pins); every
# b<k> must sit at the top edge (the RF core above reaches them), every input (bit0..bit5, en,
# isel, vtrim, vdd, gnd) at the left or the bottom edge (within 0.5 um of the bounding box; the
# kit's thick-oxide layer reaches 0.17 um past the devices). Returns {pitch x_b1}: x_b1 is output
# 1's x from the cell's origin.
proc pitch {gds} {
    set py {
import sys, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1]); top = ly.cell('steer')
bb = top.dbbox()
xs = {}; pins = {}
for li in ly.layer_indices():
    for s in top.shapes(li).each():
        if s.is_text():
            t = s.text_string; p = (s.text_pos.x * ly.dbu, s.text_pos.y * ly.dbu)
            pins[t] = p
            if t.startswith('b') and t[1:].isdigit():
                xs[int(t[1:])] = p[0]
if sorted(xs) != list(range(1, 33)):
    sys.exit('pins b1..b32 not all found: %s' % sorted(xs))
bad = []
for k in range(1, 33):
    if pins['b%d' % k][1] < bb.top - 0.5:
        bad.append('b%d at y %.2f, top edge %.2f' % (k, pins['b%d' % k][1], bb.top))
for n in ['bit0', 'bit1', 'bit2', 'bit3', 'bit4', 'bit5', 'en', 'isel', 'vtrim', 'vdd', 'gnd']:
    if n not in pins:
        bad.append(n + ' missing')
    elif pins[n][0] > bb.left + 0.5 and pins[n][1] > bb.bottom + 0.5:
        bad.append('%s at (%.2f, %.2f), not at the left or bottom edge' % (n, pins[n][0], pins[n][1]))
if bad:
    sys.exit('pin places: ' + '; '.join(bad))
d = [xs[k + 1] - xs[k] for k in range(1, 32)]
print('%.4f %.4f %.4f' % (min(d), max(d), xs[1]))
}
    set f [file join [file dirname $gds] pitch.py]
    glancel::write_atomic $f $py
    lassign [exec [layflow::kpy] $f $gds] dmin dmax xb1
    if {abs($dmax-$dmin) > 0.001} { error "output pitch not uniform: $dmin .. $dmax um" }
    # the pitch must be the line section of spec/design.tcl (the RF core's base pins)
    set ls [design::get ls_um]
    if {abs($dmin-$ls) > 0.001} { error "output pitch $dmin um differs from the line section l_s = $ls um (spec/design.tcl ls_um)" }
    return [list $dmin $xb1]
}

# the pitch and pin-place checks alone, on -gds (the planted fault of tests/block_steer.tcl)
proc do_pins {} {
    global gds
    need_gds
    lassign [pitch $gds] p xb1
    puts "pins: output pitch $p um, b1 at x = $xb1 um, outputs at the top edge, inputs at the left/bottom edge"
}

# KLayout 0.30 sometimes dies in the kit's multithreaded decks under load (SIGSEGV, exit status
# 11; or a deck whose report file never appears): a run that did not finish cleanly is repeated
# once. A run that finished (with or without violations) is never repeated.
proc retry_crash {what script} {
    for {set k 0} {1} {incr k} {
        if {![catch {uplevel 1 $script} r]} { return $r }
        if {$k >= 1 || ![string match "*did not run cleanly*" $r]} { error $r }
        puts "$what: the KLayout run did not finish cleanly ($r); repeating it once"
    }
}

# ---------------------------------------------------------------------------- DRC
proc do_drc {} {
    global gds out cell
    clear_result steer_drc
    need_gds
    set t0 [clock milliseconds]
    # two threads (CI's two cores; KLayout's deck crashed more often with eight under load)
    lassign [retry_crash drc { layflow::drc $gds $cell [file join $out drc] --density_thr=2 }] n cats
    result steer_drc [list steer_drc_errors $n "kit DRC, full deck, --no_density[expr {$cell ne "steer" ? ", cell $cell alone" : ""}]: $n ([join [lmap {k v} $cats {string cat $k:$v}] {, }])"]
    puts "drc: [expr {([clock milliseconds]-$t0)/1000.0}] s"
}

# ---------------------------------------------------------------------------- LVS
proc lvs_netlist {src dst} {
    set lines {}
    foreach raw [split [readf $src] \n] {
        set t [string trim $raw]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} { lset lines end "[lindex $lines end] [string range $t 1 end]"; continue }
        lappend lines $t
    }
    set o "* LVS netlist of steer, written by tools/layout/steer_flow.tcl from [file tail $src] (do not edit)\n"
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k in {.subckt .ends}} { append o "$l\n"; continue }
        if {[string toupper [string index $k 0]] ne "X"} { error "$src: element '[lindex $w 0]' is not a subcircuit or kit device call (no ideal elements in the block)" }
        set nodes {}; set par [dict create]
        foreach t [lrange $w 1 end] {
            if {[string first = $t] > 0} { lassign [split $t =] a b; dict set par [string tolower $a] $b } else { lappend nodes $t }
        }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        set name [string range [lindex $w 0] 1 end]
        switch -- $model {
            sg13_hv_nmos - sg13_hv_pmos {
                if {[llength $nodes] != 4 || ![dict exists $par w] || ![dict exists $par l]} { error "$src: $l: MOS needs d g s b w= l=" }
                append o "M$name [join $nodes] $model W=[dict get $par w] L=[dict get $par l]\n"
            }
            rhigh {
                if {[llength $nodes] != 3} { error "$src: $l: rhigh needs a b bulk" }
                append o "R$name [join $nodes] rhigh w=[dict get $par w] l=[dict get $par l]\n"
            }
            default {
                if {[dict size $par]} { error "$src: $l: parameters on a subcircuit call" }
                append o "$l\n"
            }
        }
    }
    append o ".end\n"
    glancel::write_atomic $dst $o
}

proc do_lvs {} {
    global gds out netlist
    clear_result steer_lvs
    need_gds
    set t0 [clock milliseconds]
    set net [file join $out steer.lvs.cir]
    lvs_netlist $netlist $net
    lassign [retry_crash lvs { layflow::lvs $gds steer $net [file join $out lvs] }] ok why
    result steer_lvs [list steer_lvs_match $ok "kit LVS (deep, sizes compared) vs [file tail $netlist]: [expr {$ok ? {match} : $why}]"]
    puts "lvs: [expr {([clock milliseconds]-$t0)/1000.0}] s"
}

# ---------------------------------------------------------------------------- extraction
# MOS devices of the schematic's top cell steer, through its subcircuit hierarchy
proc schematic_mos {src} {
    set sub {}; set cur ""
    foreach raw [split [readf $src] \n] {
        set t [string trim $raw]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $t]
        switch -- [string tolower [lindex $w 0]] {
            .subckt { set cur [lindex $w 1]; dict set sub $cur {} ; continue }
            .ends   { set cur ""; continue }
        }
        if {$cur eq "" || [string toupper [string index $t 0]] ne "X"} continue
        set nodes [lmap x [lrange $w 1 end] { expr {[string first = $x] > 0 ? [continue] : $x} }]
        dict lappend sub $cur [lindex $nodes end]
    }
    proc count_in {sub c} {
        set n 0
        foreach m [dict get $sub $c] {
            if {[string match sg13_hv_*mos $m]} { incr n } elseif {[dict exists $sub $m]} { incr n [count_in $sub $m] }
        }
        return $n
    }
    return [count_in $sub steer]
}

proc do_pex {} {
    global gds out root B netlist
    need_gds
    set kpex [file join $B pex-venv bin kpex]
    if {![file executable $kpex]} { glancel::die "missing $kpex: run 'make pex-venv' first" }
    layflow::kit
    set P [file join $out pex]
    set pexf [file join $P steer_pex.spice]
    file delete -force $pexf
    file mkdir $P
    set run [file join $P kpex]
    file delete -force $run
    set t0 [clock milliseconds]
    set rc [layflow::run [file join $P kpex.log] $kpex extract --pdk ihp-sg13g2 --gds $gds \
                --cell steer --2.5D --mode CC --halo 0.3 --out-dir $run]
    set tx [expr {([clock milliseconds]-$t0)/1000.0}]
    set found [glob -nocomplain -directory $run */steer_k25d_pex_netlist.spice]
    if {$rc || [llength $found] != 1} { glancel::die "kpex failed (exit $rc, log [file join $P kpex.log])" }
    set text [readf [lindex $found 0]]
    regsub -all {\n\+} $text " " flat
    if {![regexp -line {^\.SUBCKT\s+steer\s+(.*)$} $flat -> kp]} { glancel::die "kpex netlist: no .SUBCKT steer" }
    set kports [regexp -all -inline {\S+} $kp]
    set sports [layflow::schematic_ports $netlist steer]
    foreach p $sports {
        if {$p ni $kports} { glancel::die "kpex netlist: port $p of the schematic's steer is missing (kpex ports {$kports})" }
    }
    set body {}; set nr 0; set nm 0; set nc 0
    # kpex lists every finger of a MOS as a device of its own; parallel fingers (same gate, bulk,
    # model, L and the same two source/drain nets) are merged into one device with ng = fingers,
    # w = their sum and the junction areas/perimeters added per net, as the kit's LVS combines
    # them: the extracted view then has the schematic's devices (checked below) and simulates as
    # fast as the schematic (the figures do not move: each finger sees the same voltages)
    set mos [dict create]; set order {}
    foreach l [split $flat \n] {
        if {[regexp {^\.SUBCKT|^\.ENDS|^\*|^\s*$|^\.end} $l]} continue
        if {[regexp {^X\S+ .* rhigh } $l]} { append l " postsim=1"; incr nr }
        if {[regexp {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\s+(.*)$} $l -> nm_ d g s_ b model pars]} {
            incr nm
            set p [dict create]
            foreach kv [regexp -all -inline {\S+} $pars] {
                lassign [split $kv =] k v
                dict set p [string tolower $k] $v
            }
            foreach k {w l as ad ps pd} { if {![dict exists $p $k]} { glancel::die "kpex netlist: $nm_ has no $k= ($l)" } }
            set key [list $model $g $b [dict get $p l] [lsort [list $d $s_]]]
            if {![dict exists $mos $key]} {
                dict set mos $key [dict create name $nm_ d $d s $s_ ng 0 w 0 as 0 ad 0 ps 0 pd 0]
                lappend order $key
            }
            set m [dict get $mos $key]
            set same [expr {[dict get $m s] eq $s_}]
            dict set m ng [expr {[dict get $m ng] + 1}]
            dict set m w [expr {[dict get $m w] + [dict get $p w]}]
            dict set m as [expr {[dict get $m as] + [dict get $p [expr {$same ? "as" : "ad"}]]}]
            dict set m ad [expr {[dict get $m ad] + [dict get $p [expr {$same ? "ad" : "as"}]]}]
            dict set m ps [expr {[dict get $m ps] + [dict get $p [expr {$same ? "ps" : "pd"}]]}]
            dict set m pd [expr {[dict get $m pd] + [dict get $p [expr {$same ? "pd" : "ps"}]]}]
            dict set mos $key $m
            continue
        }
        if {[regexp {^C} $l]} { incr nc }
        lappend body $l
    }
    foreach key $order {
        set m [dict get $mos $key]
        lassign $key model g b len
        lappend body [format "%s %s %s %s %s %s w=%.4g l=%s ng=%d as=%.4g ad=%.4g ps=%.4g pd=%.4g" \
            [dict get $m name] [dict get $m d] $g [dict get $m s] $b $model [dict get $m w] $len \
            [dict get $m ng] [dict get $m as] [dict get $m ad] [dict get $m ps] [dict get $m pd]]
    }
    set nmerged [llength $order]
    # the schematic's MOS count (X lines of sg13_hv devices, per subcircuit times its instances)
    set nsch [schematic_mos $netlist]
    if {$nr != 33} { glancel::die "kpex netlist: $nr rhigh resistors, expected 33 (32 rows and the dummy)" }
    if {$nmerged != $nsch} { glancel::die "kpex netlist: $nm MOS fingers merge into $nmerged devices, the schematic has $nsch" }
    # the wrapper: schematic ports by name; kpex's other ports get nodes of their own
    set conn [lmap p $kports { expr {$p in $sports ? $p : "nc_[string map {$ _ \\ {}} $p]"} }]
    set t "* steer, extracted view: klayout-pex 2.5D CC of [file tail $gds] ([llength $body] elements:\n"
    append t "* $nm MOS fingers merged into $nmerged devices, $nr rhigh with postsim=1, $nc capacitors), wrapped by port name by\n"
    append t "* tools/layout/steer_flow.tcl; ports as subckt steer of cells/steer/steer.spice. kpex [format %.1f $tx] s\n\n"
    append t ".subckt steer [join $sports]\n"
    append t "Xk [join $conn] steer_kpex\n.ends steer\n\n"
    append t ".subckt steer_kpex [join $kports]\n[join $body \n]\n.ends steer_kpex\n"
    glancel::write_atomic $pexf $t
    puts "pex: wrote $pexf (kpex [format %.1f $tx] s: $nm MOS fingers = $nmerged devices, $nr rhigh, $nc capacitors)"
}

foreach c $cmds {
    if {[catch {do_$c} e]} { glancel::die "$c: $e" }
}
