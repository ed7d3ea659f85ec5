# Glancel bias core (issue 4): write the LVS netlist for the kit's KLayout LVS deck from the
# schematic netlists -- tools/layout/lvs_netlist.tcl (the RF core's) extended by the kit MOS and
# by model-only HBT parameters:
#   X.. d g s b sg13_hv_pmos|nmos w= l= ng= ->  M.. d g s b sg13_hv_pmos W=w L=l (W is the total
#                                              width: the layout's fingers and chunks are parallel
#                                              devices, which the deck combines)
#   npn13G2 selft=..                        ->  dropped (self-heating is a model switch, no layout)
#
#   tclsh tools/layout/bias_lvs_netlist.tcl -o OUT -top CELL ?-join NET:n1,n2,...? FILE.spice ...
#
# Reads every .subckt of the given schematic files, keeps CELL and what it instantiates,
# and rewrites the kit devices the way the kit's LVS reader wants them (calling kit devices
# as X subcircuits fails there):
#   X.. c b e s npn13G2 Nx=N        ->  Q.. c b e s npn13G2 we=0.07u le=0.9u Nx=N
#   X.. a b bn rhigh|rsil|rppd w= l= ->  R.. a b bn rhigh w= l=   (3-terminal poly resistor,
#                                       terminals _1 _2 _sub; w, l, ps, b, m are compared)
#   X.. top btm cap_cmim w= l=       ->  C.. top btm cap_cmim w= l=   (kit MIM, 2 terminals)
# Instances of subcircuits stay X lines (hierarchical LVS: subckt names = layout cell names).
# -join NET:a,b,c  merges nets a, b, c of CELL into NET (ports merged, first position kept):
#   the full rfcore layout joins n1..n32 through the TopMetal2 line.
# -clone SUB:NEW:PARENT  instances of SUB inside the subckts PARENT (a glob) call NEW, a copy of SUB: the bias
#   core draws its replica TARs flat, while the RF core has a layout cell tar_unit; a private
#   name with no layout cell is flattened by the deck in either context (bias alone, tuner).
# Anything else (an unknown model, an ideal element) is an error: the layout holds no ideal
# elements, so neither may the netlist it is compared against.

source [file join [file dirname [info script]] .. lib.tcl]

set kit_bjt {npn13G2 we=0.07u le=0.9u}
set kit_res {rhigh rsil rppd}
set kit_cap {cap_cmim}

proc usage {} { glancel::die "usage: bias_lvs_netlist.tcl -o OUT -top CELL ?-join NET:a,b,..? ?-clone SUB:NEW:PARENT? FILE.spice ..." }

set out ""; set top ""; set joins {}; set files {}; set clones {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -o    { set out [lindex $argv [incr i]] }
        -top  { set top [lindex $argv [incr i]] }
        -join { lappend joins [lindex $argv [incr i]] }
        -clone { lappend clones [lindex $argv [incr i]] }
        default { lappend files $a }
    }
}
if {$out eq "" || $top eq "" || ![llength $files]} usage

# ---- read: logical lines (continuations joined), comments dropped
set subckts [dict create]
foreach f $files {
    set fh [open $f r]; set text [read $fh]; close $fh
    set lines {}
    foreach raw [split $text \n] {
        set t [string trim $raw]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        if {[string index $t 0] eq "+"} {
            if {![llength $lines]} { glancel::die "$f: continuation line with nothing before it" }
            lset lines end "[lindex $lines end] [string range $t 1 end]"
            continue
        }
        lappend lines [regsub {\s*;.*$} $t ""]
    }
    set cur ""
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $w 1]
            if {[dict exists $subckts $cur]} { glancel::die "$f: subckt $cur defined twice" }
            dict set subckts $cur ports [lrange $w 2 end]
            dict set subckts $cur body {}
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne ""} {
            dict with subckts $cur { lappend body $w }
        }
    }
}
if {![dict exists $subckts $top]} { glancel::die "subckt $top not found in $files" }
foreach c $clones {
    lassign [split $c :] sub new pglob
    if {![dict exists $subckts $sub]} continue
    dict set subckts $new [dict get $subckts $sub]
    foreach parent [dict keys $subckts] {
        if {![string match $pglob $parent] || $parent eq $new} continue
        dict set subckts $parent body [lmap w [dict get $subckts $parent body] {
            if {[string toupper [string index [lindex $w 0] 0]] eq "X" && [lindex $w end] eq $sub} { lset w end $new }
            set w
        }]
    }
}

proc is_param {w} { expr {[string first = $w] > 0} }

# ---- convert one element line (a word list) of subckt $cell
proc convert {cell w} {
    global kit_bjt kit_res kit_cap subckts
    set name [lindex $w 0]
    set kind [string toupper [string index $name 0]]
    if {$kind ne "X"} { glancel::die "$cell: element '$name' is not a kit device or subcircuit (no ideal elements in a layout)" }
    set nodes {}; set params {}
    foreach t [lrange $w 1 end] {
        if {[is_param $t]} { lappend params $t } else { lappend nodes $t }
    }
    set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
    set base [string range $name 1 end]
    if {$model in {sg13_hv_pmos sg13_hv_nmos}} {
        if {[llength $nodes] != 4} { glancel::die "$cell: $name: $model needs d g s b" }
        set w ""; set l ""
        foreach p $params {
            lassign [split $p =] k v
            switch -nocase -- $k {
                w { set w $v } l { set l $v } ng {}
                default { glancel::die "$cell: $name: $model parameter '$k' is not checked by LVS" }
            }
        }
        if {$w eq "" || $l eq ""} { glancel::die "$cell: $name: $model needs w and l" }
        return [list "M$base" {*}$nodes $model "W=$w" "L=$l"]
    }
    if {$model eq "npn13G2"} {
        if {[llength $nodes] != 4} { glancel::die "$cell: $name: npn13G2 needs c b e s" }
        set nx 1; set rest {}
        foreach p $params {
            lassign [split $p =] k v
            switch -nocase -- $k {
                nx { set nx $v }
                m  { lappend rest "m=$v" }
                selft {}
                default { glancel::die "$cell: $name: npn13G2 parameter '$k' is not checked by LVS" }
            }
        }
        return [list "Q$base" {*}$nodes {*}$kit_bjt "Nx=$nx" {*}$rest]
    }
    if {$model in $kit_res} {
        if {[llength $nodes] != 3} { glancel::die "$cell: $name: $model needs a b bulk" }
        foreach p $params {
            lassign [split $p =] k v
            if {[string tolower $k] ni {w l m b ps}} { glancel::die "$cell: $name: $model parameter '$k' is not checked by LVS" }
        }
        return [list "R$base" {*}$nodes $model {*}$params]
    }
    if {$model in $kit_cap} {
        if {[llength $nodes] != 2} { glancel::die "$cell: $name: $model needs top bottom" }
        foreach p $params {
            lassign [split $p =] k v
            if {[string tolower $k] ni {w l m}} { glancel::die "$cell: $name: $model parameter '$k' is not checked by LVS" }
        }
        return [list "C$base" {*}$nodes $model {*}$params]
    }
    if {[dict exists $subckts $model]} {
        if {[llength $params]} { glancel::die "$cell: $name: parameters on a subcircuit instance" }
        return [list $name {*}$nodes $model]
    }
    glancel::die "$cell: $name: unknown model '$model'"
}

# ---- the cells needed, children first
set order {}
proc visit {c} {
    global subckts order
    if {$c in $order} return
    foreach w [dict get $subckts $c body] {
        set m ""
        foreach t [lrange $w 1 end] { if {![is_param $t]} { set m $t } }
        if {[string toupper [string index [lindex $w 0] 0]] eq "X" && [dict exists $subckts $m]} { visit $m }
    }
    lappend order $c
}
visit $top

# ---- the net map of the top cell (-join)
set map [dict create]
foreach j $joins {
    if {![regexp {^([^:]+):(.+)$} $j -> net list]} usage
    foreach n [split $list ,] { dict set map $n $net }
}

set txt "* LVS netlist for $top, generated by tools/layout/bias_lvs_netlist.tcl from [join $files {, }]\n"
append txt "* (do not edit: regenerate)\n"
foreach c $order {
    set ports [dict get $subckts $c ports]
    if {$c eq $top && [dict size $map]} {
        set np {}
        foreach p $ports {
            if {[dict exists $map $p]} { set p [dict get $map $p] }
            if {$p ni $np} { lappend np $p }
        }
        set ports $np
    }
    append txt "\n.subckt $c [join $ports]\n"
    foreach w [dict get $subckts $c body] {
        set l [convert $c $w]
        if {$c eq $top && [dict size $map]} {
            set l [lmap t $l { expr {[dict exists $map $t] ? [dict get $map $t] : $t} }]
        }
        append txt "[join $l]\n"
    }
    append txt ".ends $c\n"
}
append txt "\n.end\n"
glancel::write_atomic $out $txt
