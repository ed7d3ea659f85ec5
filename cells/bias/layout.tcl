# Glancel bias core layout (issue 4): Magic Tcl script.
#
# Draws cell `bias` from the schematic cells/bias/bias.spice (subckt bias, flattened here; the
# replica TARs stay instances of the RF core's own cell tar_unit, drawn by cells/tar/layout.tcl).
# Devices: MOS from Magic's kit generator (magic::gencell sg13g2::sg13_hv_[np]mos, guard ring,
# gates joined at the top, no gate via); npn13G2, rppd and cmim are the kit's KLayout PCells,
# generated at build time into the PCell GDS (tools/layout/bias_flow.tcl) and read read-only.
# Terminal geometry of every device cell is read from its GDS by tools/layout/bias_geom.py.
#
# Floor plan (bottom to top): NMOS rows, PMOS rows, the magnitude DAC's unit array, HBT and
# resistor rows, MIM capacitors, the two replica TARs. Above every row a routing channel: one
# Metal3 track per net; each terminal drops a Metal2 wire to its net's track (via2). Nets that
# leave a channel run on Metal4 spines to the right of the rows (via3 at each track); the cell's
# pins are the spines' bottom ends (Metal4 labels). Bodies: every MOS ring and HBT substrate ring
# is strapped (Metal1) to a rail under its row (vdd under PMOS rows, gnd under NMOS/HBT rows).
# Matching (hand/bias.tcl): the magnitude DAC's bits are split into 16-finger chunks and placed
# as one array in a common-centroid order (bit 7 on every other chunk, bit 6 on every fourth ..,
# the low bits in the middle), serpentined over the rows.
#
# Variables (set before sourcing): glancel_pcells (PCell GDS), glancel_outdir (where bias.gds,
# the device GDS and the geometry file go), glancel_noquit, glancel_kpy (the kit's python),
# glancel_root (the repository).

namespace eval blay {
    variable rowmax 349.0      ;# row width limit (um)
    variable gap 0.4           ;# space between device boxes in a row
    variable tpitch 0.7        ;# channel track pitch (tracks 0.42 um, Metal3 space 0.28)
    variable tw 0.3            ;# Metal2 drop / signal spine width
    variable pw 0.42           ;# track height (via pads are 0.3 um)
    variable spitch 1.2        ;# spine pitch
    variable spw 2.4           ;# power spine width
    variable chunk 16          ;# largest MOS finger count per device cell
    variable devs {}           ;# flat device list
    variable netlabels {xc.xtm.dq dq_m xc.xtt.dq dq_t xc.dm dm_m pg pg_dac}
    variable toppins {isel itt vtrim}  ;# pins at the left edge (to the RF core and the steering column)
    variable rows {}           ;# list of rows: {kind devlist}
    variable terms {}          ;# terminals: {net x y dir} dir up|down
    variable dry 0             ;# 1: draw_item only records terminals (first pass)
}

proc blay::r {layer x1 y1 x2 y2} {
    variable dry
    if {$dry} return
    if {$x2 < $x1} { set t $x1; set x1 $x2; set x2 $t }
    if {$y2 < $y1} { set t $y1; set y1 $y2; set y2 $t }
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
proc blay::sq {layer x y h} { r $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}] }

# ---------------------------------------------------------------- netlist
proc blay::parse {file} {
    set fh [open $file]; set text [read $fh]; close $fh
    regsub -all {\n\+} $text " " text
    set subs [dict create]; set cur ""
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} continue
        set w [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $w 0]]
        if {$k eq ".subckt"} { set cur [lindex $w 1]; dict set subs $cur ports [lrange $w 2 end]; dict set subs $cur body {}; continue }
        if {$k eq ".ends"} { set cur ""; continue }
        if {$cur ne ""} { dict with subs $cur { lappend body $w } }
    }
    return $subs
}
proc blay::flatten {subs cell prefix map} {
    variable devs
    foreach w [dict get $subs $cell body] {
        set name [lindex $w 0]; set nodes {}; set params [dict create]
        foreach t [lrange $w 1 end] {
            if {[string first = $t] > 0} { lassign [split $t =] k v; dict set params [string tolower $k] $v } else { lappend nodes $t }
        }
        set model [lindex $nodes end]; set nodes [lrange $nodes 0 end-1]
        set nets [lmap n $nodes { expr {[dict exists $map $n] ? [dict get $map $n] : "$prefix$n"} }]
        set iname "$prefix[string tolower $name]"
        if {[dict exists $subs $model] && $model ne "tar_unit"} {
            set m [dict create]
            foreach p [dict get $subs $model ports] n $nets { dict set m $p $n }
            flatten $subs $model "$iname." $m
        } else {
            lappend devs [list $iname $model $params $nets]
        }
    }
}
proc blay::um {v} {
    if {[regexp {^([0-9.eE+-]+)u$} $v -> x]} { return $x }
    if {[regexp {^[0-9.eE+-]+$} $v]} { return [expr {$v*1e6}] }
    error "unknown size '$v'"
}

# ---------------------------------------------------------------- device cells
proc blay::mos_cell {type wf l nf} {
    variable moscells
    set key "$type/$wf/$l/$nf"
    if {[info exists moscells($key)]} { return $moscells($key) }
    load blay_scratch -silent
    set before [cellname list children blay_scratch]
    variable ngen
    if {![info exists ngen]} { set ngen 0 }
    incr ngen
    box [expr {$ngen*60}]um 0 [expr {$ngen*60}]um 0
    magic::gencell sg13g2::$type blay_d$ngen w $wf l $l nf $nf guard 1 conn_gates 1 viagate 0 \
        doports 0 topc 1 botc 1 gtc 0 gbc 1 full_metal 0
    set new [lmap c [cellname list children blay_scratch] { expr {$c in $before ? [continue] : $c} }]
    if {[llength $new] != 1} { error "gencell $key made [llength $new] cells" }
    set moscells($key) [lindex $new 0]
    return $moscells($key)
}

# ---------------------------------------------------------------- placement records
# a placed item: {kind cell x y nets extra}; kind mos/npn/res/cap/tar
proc blay::items_for {d} {
    variable chunk
    lassign $d name model params nets
    switch -- $model {
        sg13_hv_pmos - sg13_hv_nmos {
            set w [um [dict get $params w]]; set l [um [dict get $params l]]
            set ng [expr {[dict exists $params ng] ? [dict get $params ng] : 1}]
            set wf [expr {$w/$ng}]
            set out {}
            set left $ng; set k 0
            while {$left > 0} {
                set n [expr {min($chunk,$left)}]
                lappend out [list mos [mos_cell $model $wf $l $n] $nets "$name#$k" $model]
                set left [expr {$left-$n}]; incr k
            }
            return $out
        }
        npn13G2 {
            if {[dict get $params nx] != 1} { error "$name: only Nx=1 HBTs are drawn here (Nx=2: tar_unit)" }
            return [list [list npn bias_q1 $nets $name $model]]
        }
        rppd {
            set c [format "bias_rppd_%s_%s" [string map {. p} [um [dict get $params w]]] [string map {. p} [um [dict get $params l]]]]
            return [list [list res $c $nets $name $model]]
        }
        cap_cmim {
            set c [format "bias_cmim_%s_%s" [string map {. p} [um [dict get $params w]]] [string map {. p} [um [dict get $params l]]]]
            return [list [list cap $c $nets $name $model]]
        }
        tar_unit { return [list [list tar tar_unit $nets $name $model]] }
        default { error "$name: no layout for model $model" }
    }
}

# ---------------------------------------------------------------- terminals of a placed item
# Paints the item's local wiring and records its terminals: lappend terms {net x y dir}
proc blay::g {cell key} {
    global biasgeom
    if {![info exists biasgeom($cell,$key)]} { error "no geometry $key for cell $cell" }
    return $biasgeom($cell,$key)
}
proc blay::term {net x y dir} { variable terms; lappend terms [list $net $x $y $dir] }
proc blay::place_cell {cell x y {orient 0}} {
    variable dry
    if {$dry} return
    box 0 0 0 0
    if {$orient eq "0"} { getcell $cell child 0 0 parent ${x}um ${y}um } else { getcell $cell $orient child 0 0 parent ${x}um ${y}um }
}
# the item's box relative to its origin (before placement) and the origin for a bottom-left at (x,y)
proc blay::item_box {it} {
    lassign $it kind cell
    switch -- $kind {
        res { lassign [g $cell bbox] x1 y1 x2 y2; return [list $y1 [expr {-$x2}] $y2 [expr {-$x1}]] }
        npn - mos - cap { return [g $cell bbox] }
        tar { return {-3.4 -9.6 35.6 1.2} }
    }
}
proc blay::item_extent {it} {
    lassign [item_box $it] x1 y1 x2 y2
    lassign $it kind
    # room for the wiring each kind adds outside its cell
    switch -- $kind {
        mos { set x2 [expr {$x2 + 0.8}]; set y2 [expr {$y2 + 0.9}] }
        cap { set x1 [expr {$x1 - 2.6}]; set x2 [expr {$x2 + 2.9}] }
        npn { set y2 [expr {$y2 + 0.2}] }
        tar { set x1 [expr {$x1 - 1.6}] }
    }
    return [list $x1 $y1 $x2 $y2]
}
proc blay::draw_item {it ox oy rail} {
    lassign $it kind cell nets name model
    switch -- $kind {
        mos {
            place_cell $cell $ox $oy
            lassign $nets nd ngt ns nb
            set sd [g $cell sd]
            set k 0
            foreach s $sd {
                lassign $s x1 y1 x2 y2
                set xc [expr {$ox + ($x1+$x2)/2.0}]
                term [expr {$k % 2 == 0 ? $ns : $nd}] $xc [expr {$oy + $y2}] up
                incr k
            }
            lassign [g $cell gate] gx1 gy1 gx2 gy2
            lassign [g $cell ring] rx1 ry1 rx2 ry2
            lassign [lindex $sd 0] a1 - a2 -
            lassign [lindex $sd 1] b1 - b2 -
            set xg [expr {$ox + ($a1+$a2+$b1+$b2)/4.0}]
            # the jog runs above every ring Metal1 piece; none may lie over the gate's riser
            set ptop $gy2
            foreach p [g $cell ringp] {
                lassign $p px1 py1 px2 py2
                set ptop [expr {max($ptop,$py2)}]
                if {$py2 > $gy1 && $ox+$px1 < $xg+0.35 && $ox+$px2 > $xg-0.35} { error "$cell: guard-ring Metal1 over the gate riser" }
            }
            set yj [expr {$oy + max($ptop, $ry2 - 0.5) + 0.5}]
            set xr [expr {$ox + $rx2 + 0.6}]
            r metal1 [expr {$xg-0.15}] [expr {$oy+$gy1}] [expr {$xg+0.15}] [expr {$yj+0.15}]
            r metal1 [expr {$xg-0.15}] [expr {$yj-0.15}] [expr {$xr+0.15}] [expr {$yj+0.15}]
            sq via1 $xr $yj 0.15
            term $ngt $xr $yj up
            # body: ring bottom to the rail
            lassign [g $cell ringbot] qx1 qy1 qx2 qy2
            set xm [expr {$ox + ($qx1+$qx2)/2.0}]
            r metal1 [expr {$xm-0.5}] $rail [expr {$xm+0.5}] [expr {$oy+$qy2}]
            return $nb
        }
        npn {
            place_cell $cell $ox $oy
            lassign $nets nc nbase ne nsub
            lassign [g $cell c] cx1 cy1 cx2 cy2
            lassign [g $cell b] bx1 by1 bx2 by2
            lassign [g $cell e] ex1 ey1 ex2 ey2
            lassign [g $cell sub] sx1 sy1 sx2 sy2
            lassign [g $cell subin] ix1 iy1 ix2 iy2
            # collector: Metal1 up from the strip, via1, Metal2 up
            set xc [expr {$ox + $cx2 - 0.3}]
            r metal1 [expr {$xc-0.15}] [expr {$oy+$cy1}] [expr {$xc+0.15}] [expr {$oy+$cy2+0.5}]
            sq via1 $xc [expr {$oy+$cy2+0.35}] 0.15
            term $nc $xc [expr {$oy+$cy2+0.35}] up
            # emitter: its own Metal2, up from its top edge
            term $ne [expr {$ox + $ex1 + 0.3}] [expr {$oy+$ey2}] up
            # base: Metal1 from the strip's left end, via1, Metal2 up
            set xb [expr {$ox + $bx1 - 0.8}]
            set yb [expr {$oy + ($by1+$by2)/2.0}]
            r metal1 [expr {$xb-0.15}] [expr {$oy+$by1}] [expr {$ox+$bx1+0.1}] [expr {$oy+$by2}]
            r metal1 [expr {$xb-0.15}] [expr {$yb-0.15}] [expr {$xb+0.15}] [expr {$yb+0.15}]
            sq via1 $xb $yb 0.15
            term $nbase $xb $yb up
            # substrate ring: contacts and Metal1 on its two sides, strapped to the rail
            foreach {a b} [list $sx1 $ix1 $ix2 $sx2] {
                r psc [expr {$ox+$a+0.1}] [expr {$oy+$sy1+0.2}] [expr {$ox+$b-0.1}] [expr {$oy+$sy2-0.2}]
                r metal1 [expr {$ox+$a+0.07}] [expr {$oy+$sy1+0.17}] [expr {$ox+$b-0.07}] [expr {$oy+$sy2-0.17}]
                r metal1 [expr {$ox+$a+0.07}] $rail [expr {$ox+$b-0.07}] [expr {$oy+$sy1+0.5}]
            }
            return $nsub
        }
        res {
            place_cell $cell $ox $oy 90
            foreach p {p1 p2} n [lrange $nets 0 1] {
                lassign [g $cell $p] x1 y1 x2 y2
                # rotated 90 (Magic): (x, y) -> (y, -x)
                set xc [expr {$ox + ($y1+$y2)/2.0}]
                set yc [expr {$oy - ($x1+$x2)/2.0}]
                sq via1 $xc $yc 0.15
                term $n $xc $yc up
            }
            return ""
        }
        cap {
            place_cell $cell $ox $oy
            lassign $nets ntop nbot
            lassign [g $cell bot] bx1 by1 bx2 by2
            lassign [g $cell top] tx1 ty1 tx2 ty2
            set cy [expr {$oy + ($by1+$by2)/2.0}]
            # bottom plate: Metal5 out to the left, stack down to Metal2
            set xs [expr {$ox + $bx1 - 1.4}]
            r metal5 $xs [expr {$cy-0.75}] [expr {$ox+$bx1+0.2}] [expr {$cy+0.75}]
            foreach v {via4 via3 via2} { sq $v $xs $cy 0.25 }
            term $nbot $xs $cy down
            # top plate: TopMetal1 out to the right, stack TopMetal1 -> Metal2
            set xt [expr {$ox + $bx2 + 1.65}]
            r metal6 [expr {$ox+$tx2-0.2}] [expr {$cy-0.95}] [expr {$xt+0.95}] [expr {$cy+0.95}]
            sq via5 $xt $cy 0.63
            foreach v {via4 via3 via2} { sq $v $xt $cy 0.25 }
            term $ntop $xt $cy down
            return ""
        }
        tar {
            place_cell tar_unit $ox $oy
            lassign $nets nrf nb nvt ng
            set yb [expr {$oy - 8.70}]
            term $nb $ox $yb down
            term $ng [expr {$ox-2.90}] $yb down
            # vtrim: its Metal1 pin, extended below the cell, via1
            set xv [expr {$ox + 35.12}]
            r metal1 [expr {$xv-0.2}] [expr {$yb-0.9}] [expr {$xv+0.2}] [expr {$yb+0.2}]
            sq via1 $xv [expr {$yb-0.6}] 0.15
            term $nvt $xv [expr {$yb-0.6}] down
            # rf (emitter stack, Metal3 at the origin) out to the left, via2, Metal2 down
            set xr [expr {$ox - 4.4}]
            r metal3 [expr {$xr-0.25}] [expr {$oy-0.25}] [expr {$ox+0.25}] [expr {$oy+0.25}]
            sq via2 $xr $oy 0.25
            term $nrf $xr $oy down
            return ""
        }
    }
}

# ---------------------------------------------------------------- floor plan
# rows: list of {kind railnet items}; items placed left to right, bottoms aligned
proc blay::pack {items railnet kind} {
    variable rowmax; variable gap
    set rows {}; set cur {}; set w 0
    foreach it $items {
        lassign [item_extent $it] x1 y1 x2 y2
        set iw [expr {$x2-$x1}]
        if {$w > 0 && $w + $gap + $iw > $rowmax} { lappend rows [list $kind $railnet $cur]; set cur {}; set w 0 }
        lappend cur $it
        set w [expr {$w + ($w > 0 ? $gap : 0) + $iw}]
    }
    if {[llength $cur]} { lappend rows [list $kind $railnet $cur] }
    return $rows
}
# the magnitude DAC's sources in a symmetric order: the seven 32-unit segments alternate about the
# binary LSB sources in the middle (S7 S5 S3 S1 [b4 .. b0] S2 S4 S6), so that a linear gradient
# along the row moves the segments' mean by at most half a segment pitch from the centre
proc blay::dac_order {items} {
    set by [dict create]
    foreach it $items {
        if {![regexp {\.x([bs])([0-9]+)\.x(u|so|sd)#} [lindex $it 3] -> k n]} { error "not a DAC source: [lindex $it 3]" }
        dict lappend by $k$n $it
    }
    set seq {}
    foreach k {s7 s5 s3 s1 b4 b3 b2 b1 b0 s2 s4 s6} {
        if {![dict exists $by $k]} { error "DAC source $k missing" }
        lappend seq {*}[dict get $by $k]
        dict unset by $k
    }
    if {[dict size $by]} { error "DAC sources left over: [dict keys $by]" }
    return $seq
}

proc blay::by_height {items} {
    global env
    if {[info exists env(BLAY_ORDER)] && $env(BLAY_ORDER) eq "name"} { return [lsort -dictionary -index 3 $items] }
    set k {}
    foreach it $items { lassign [item_extent $it] x1 y1 x2 y2; lappend k [list [expr {$y2-$y1}] $it] }
    return [lmap p [lsort -real -decreasing -index 0 $k] { lindex $p 1 }]
}
# items grouped by their subcircuit instance (the name without the device), the groups by their
# tallest item; within a group by name
proc blay::by_cluster {items} {
    set g [dict create]
    foreach it $items { dict lappend g [regsub {\.[^.]*$} [lindex $it 3] ""] $it }
    set k {}
    dict for {n l} $g {
        set h 0
        foreach it $l { lassign [item_extent $it] x1 y1 x2 y2; set h [expr {max($h, $y2-$y1)}] }
        lappend k [list $h $n [lsort -dictionary -index 3 $l]]
    }
    set out {}
    foreach c [lsort -real -decreasing -index 0 [lsort -dictionary -index 1 $k]] { lappend out {*}[lindex $c 2] }
    return $out
}
proc blay::termx {rows} {
    variable gap; variable dry; variable terms
    set tx [dict create]
    set dry 1
    foreach r $rows {
        lassign $r kind railnet items
        set x 0.0
        foreach it $items {
            lassign [item_extent $it] x1 y1 x2 y2
            set terms {}
            draw_item $it [expr {$x - $x1}] 0.0 0.5
            foreach t $terms { dict lappend tx [lindex $t 0] [list [lindex $it 3] [lindex $t 1]] }
            set x [expr {$x + ($x2-$x1) + $gap}]
        }
    }
    set dry 0
    set terms {}
    return $tx
}
proc blay::barycentre {rows rounds} {
    for {set k 0} {$k < $rounds} {incr k} {
        set tx [termx $rows]
        set rows [lmap r $rows {
            lassign $r kind rail items
            set keyed {}; set dacs {}
            set i 0
            foreach it $items {
                if {[regexp {^xc\.xdm\.x[bs][0-9]+\.x(u|so|sd)#} [lindex $it 3]]} { lappend dacs $it; continue }
                set sum 0.0; set n 0
                foreach net [lsort -unique [lindex $it 2]] {
                    if {![dict exists $tx $net] || [llength [dict get $tx $net]] > 24} continue
                    foreach p [dict get $tx $net] {
                        if {[lindex $p 0] eq [lindex $it 3]} continue
                        set sum [expr {$sum + [lindex $p 1]}]; incr n
                    }
                }
                # an item with no such net keeps its place
                set key [expr {$n ? $sum/$n : -1}]
                lappend keyed [list $key $i $it]
                incr i
            }
            # items with no key stay in order between their neighbours: give them the previous key
            set prev 0.0
            set keyed [lmap e $keyed { lassign $e key i it; if {$key < 0} { set key $prev }; set prev $key; list $key $i $it }]
            list $kind $rail [concat [lmap e [lsort -real -index 0 $keyed] { lindex $e 2 }] $dacs]
        }]
    }
    return $rows
}
proc blay::build {} {
    global glancel_pcells glancel_outdir glancel_kpy glancel_root
    variable devs; variable terms; variable tpitch; variable tw; variable pw; variable spitch; variable spw; variable toppins
    set subs [parse [file join $glancel_root cells bias bias.spice]]
    set ports [dict get $subs bias ports]
    set m [dict create]; foreach p $ports { dict set m $p $p }
    set devs {}
    flatten $subs bias "" $m
    # items per class
    set dac {}; set pm {}; set nm {}; set hr {}; set caps {}; set tars {}
    foreach d $devs {
        foreach it [items_for $d] {
            lassign $it kind cell nets name model
            switch -- $kind {
                mos {
                    if {[regexp {^xc\.xdm\.x[bs][0-9]+\.xu#} $name]} { lappend dac $it } elseif {$model eq "sg13_hv_pmos"} { lappend pm $it } else { lappend nm $it }
                }
                npn - res { lappend hr $it }
                cap { lappend caps $it }
                tar { lappend tars $it }
            }
        }
    }
    # device geometry: the MOS cells (written from the scratch cell) and the PCells
    file mkdir $glancel_outdir
    load blay_scratch
    set devgds [file join $glancel_outdir bias_devices.gds]
    gds write $devgds
    set specs {}
    foreach it [concat $dac $pm $nm] { lappend specs "[lindex $it 1]:mos" }
    set geom [file join $glancel_outdir bias_geom.tcl]
    exec $glancel_kpy [file join $glancel_root tools layout bias_geom.py] $devgds $geom.mos {*}[lsort -unique $specs]
    set specs {}
    foreach it [concat $hr $caps] { lappend specs "[lindex $it 1]:[expr {[lindex $it 0] eq "npn" ? "npn" : [lindex $it 0]}]" }
    exec $glancel_kpy [file join $glancel_root tools layout bias_geom.py] $glancel_pcells $geom.pc {*}[lsort -unique $specs]
    uplevel #0 [list source $geom.mos]
    uplevel #0 [list source $geom.pc]

    # rows: the ground-rail group (MIM capacitors, replica TARs, NMOS, HBTs, resistors) at the bottom,
    # then the supply-rail group (PMOS, the DAC's sources last, in their own order); each group
    # sorted by height (rows of like heights), each row filled up to rowmax
    # the DAC's switch pairs go with their sources (clusters by subcircuit instance)
    set dsw {}; set pm2 {}
    foreach it $pm { if {[regexp {^xc\.xdm\.x[bs][0-9]+\.xs[od]#} [lindex $it 3]]} { lappend dsw $it } else { lappend pm2 $it } }
    set rows {}
    lappend rows {*}[pack [by_height [concat $nm $hr]] gnd nmos]
    lappend rows {*}[pack [concat [by_cluster $pm2] [dac_order [concat $dac $dsw]]] vdd pmos]
    # within a row, the items by instance name (a subcircuit's devices side by side: short tracks),
    # the DAC's sources and switches kept in their order at the row's end
    set rows [lmap r $rows {
        lassign $r kind rail items
        set dacs [lmap it $items { expr {[regexp {^xc\.xdm\.x[bs][0-9]+\.x(u|so|sd)#} [lindex $it 3]] ? $it : [continue]} }]
        set other [lmap it $items { expr {[regexp {^xc\.xdm\.x[bs][0-9]+\.x(u|so|sd)#} [lindex $it 3]] ? [continue] : $it} }]
        list $kind $rail [concat [lsort -dictionary -index 3 $other] $dacs]
    }]
    # then a few rounds of barycentre ordering: each row's items (not the DAC's) by the mean x of
    # the other terminals of their nets (nets of at most 24 terminals; the supplies and the gate
    # lines are everywhere), so that the two halves of a CMOS gate, in different rows, line up
    set rows [barycentre $rows 12]
    # the MIM capacitors and the replica TARs (no rail, pins down) on top
    lappend rows {*}[pack [concat $caps $tars] "" captar]

    load bias -silent
    select top cell
    variable dry; variable gap
    # ---- pass 1 (nothing painted): x positions, row heights, terminals relative to the row base
    set nrow [llength $rows]
    set prevx 0.0; set xmax 0.0
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] kind railnet items
        set yoff [expr {$railnet ne "" ? 2.6 : 0.0}]
        set x 0.0
        set h $yoff; set pl {}; set terms {}
        set dry 1
        # x of the row below's up terminals: a down terminal of this row keeps 0.8 um from them
        set below {}
        if {$i > 0} { foreach t $rowterms([expr {$i-1}]) { if {[lindex $t 3] eq "up"} { lappend below [lindex $t 1] } } }
        foreach it $items {
            lassign [item_extent $it] x1 y1 x2 y2
            set oyr [expr {$yoff - $y1}]
            for {set try 0} {$try < 400} {incr try} {
                set ox [expr {$x - $x1}]
                set n0 [llength $terms]
                draw_item $it $ox $oyr 0.5
                set clash 0
                foreach t [lrange $terms $n0 end] {
                    if {[lindex $t 3] ne "down"} continue
                    foreach xb $below { if {abs($xb - [lindex $t 1]) < 0.8} { set clash 1; break } }
                    if {$clash} break
                }
                if {!$clash} break
                set terms [lrange $terms 0 [expr {$n0-1}]]
                set x [expr {$x + 0.1}]
            }
            if {$clash} { error "[lindex $it 3]: no place clear of the row below's drops" }
            lappend pl [list $it $ox $oyr]
            set x [expr {$x + ($x2-$x1) + $gap}]
            set h [expr {max($h, $yoff + $y2 - $y1)}]
        }
        set dry 0
        set xmax [expr {max($xmax, $x)}]; set prevx $x
        set rowpl($i) $pl; set rowh($i) $h; set rowterms($i) $terms; set rowxend($i) [expr {$x - $gap}]
    }
    # ---- channels: channel c (above row c) takes row c's up and row c+1's down terminals (the top
    # row has a channel of its own above it)
    set where [dict create]
    for {set c 0} {$c < $nrow} {incr c} {
        set cx($c) [dict create]
        foreach t $rowterms($c) { if {[lindex $t 3] eq "up"} { dict lappend cx($c) [lindex $t 0] [lindex $t 1] } }
        if {$c + 1 < $nrow} { foreach t $rowterms([expr {$c+1}]) { if {[lindex $t 3] eq "down"} { dict lappend cx($c) [lindex $t 0] [lindex $t 1] } } }
        foreach n [dict keys $cx($c)] { dict lappend where $n $c }
    }
    for {set i 0} {$i < $nrow} {incr i} {
        foreach t $rowterms($i) {
            if {[lindex $t 3] eq "down" && $i == 0} { error "row $i: a terminal with no channel" }
        }
    }
    # spines: nets in more than one channel, ports, the supplies. The supplies (wide) run right of
    # the rows; every other spine runs where its net is (the median of its terminals' x, moved to
    # the nearest free slot of a 1.2 um grid), so that its tracks stay short
    set spines {vdd gnd}
    foreach n [lsort [dict keys $where]] {
        if {$n in {vdd gnd}} continue
        if {[llength [lsort -unique [dict get $where $n]]] > 1 || $n in $ports} { lappend spines $n }
    }
    foreach p $ports { if {$p ni $spines && $p ni $toppins} { lappend spines $p } }
    # the pins to the RF core and the steering column leave at the left edge, on their track in the
    # highest channel they use (a spine only if they use more than one)
    foreach n $toppins {
        if {![dict exists $where $n]} { error "pin $n: no terminal" }
        set ctop($n) [tcl::mathfunc::max {*}[dict get $where $n]]
        dict lappend cx($ctop($n)) $n -0.6
        if {[llength [lsort -unique [dict get $where $n]]] < 2} { set spines [lsearch -all -inline -not -exact $spines $n] }
    }
    # no spine over (under) a capacitor or a TAR: their via stacks carry Metal4, and a spine
    # under a plate would couple into it
    set blocked {}
    for {set i 0} {$i < $nrow} {incr i} {
        foreach p $rowpl($i) {
            lassign $p it ox
            if {[lindex $it 0] ni {cap tar}} continue
            lassign [item_extent $it] x1 y1 x2 y2
            lappend blocked [list [expr {$ox + $x1 - 1.5}] [expr {$ox + $x2 + 1.5}] $i]
        }
    }
    set used {}
    set allx [dict create]
    for {set i 0} {$i < $nrow} {incr i} { foreach t $rowterms($i) { dict lappend allx [lindex $t 0] [lindex $t 1] } }
    foreach n $spines {
        if {$n in {vdd gnd}} continue
        # the rows the spine crosses: from its lowest channel (or the pins under row 0) to its highest
        set chs [expr {[dict exists $where $n] ? [dict get $where $n] : {0}}]
        set rlo [expr {$n in $ports && $n ni $toppins ? 0 : [tcl::mathfunc::min {*}$chs] + 1}]
        set rhi [tcl::mathfunc::max {*}$chs]
        set xs [lsort -real [expr {[dict exists $allx $n] ? [dict get $allx $n] : [list $xmax]}]]
        set want [lindex $xs [expr {[llength $xs]/2}]]
        set k0 [expr {round($want/$spitch)}]
        for {set d 0} {$d < 2000} {incr d} {
            foreach k [list [expr {$k0+$d}] [expr {$k0-$d}]] {
                if {$k < 1} continue
                set x [expr {$k*$spitch}]
                # spines stay over the rows (the cell's width is the rows' and the power spines')
                if {$x > $xmax - 1.0} continue
                if {$k in $used} continue
                set ok 1
                foreach b $blocked {
                    lassign $b b1 b2 br
                    if {$br >= $rlo && $br <= $rhi && $x > $b1 && $x < $b2} { set ok 0; break }
                }
                if {$ok} { set spx($n) $x; lappend used $k; break }
            }
            if {[info exists spx($n)]} break
        }
        if {![info exists spx($n)]} { error "net $n: no free spine slot" }
    }
    set sx [expr {max($xmax, [expr {[llength $used] ? [tcl::mathfunc::max {*}$used]*$spitch : 0}]) + 4.0}]
    foreach n {vdd gnd} {
        set spx($n) [expr {$sx + $spw/2.0}]
        set sx [expr {$sx + $spw + 1.0}]
    }
    set xright $sx
    # tracks: left-edge packing of the nets' x intervals (a net on a spine runs to it); Metal2
    # drops and Metal3 tracks are on different layers, so intervals are the only constraint
    for {set c 0} {$c < $nrow} {incr c} {
        set iv {}
        dict for {n xs} $cx($c) {
            if {[info exists spx($n)]} { lappend xs $spx($n) }
            set a [expr {[tcl::mathfunc::min {*}$xs] - 0.45}]
            set b [expr {[tcl::mathfunc::max {*}$xs] + 0.45}]
            lappend iv [list $a $b $n]
        }
        set ends {}
        foreach v [lsort -real -index 0 $iv] {
            lassign $v a b n
            set k 0; set put -1
            foreach e $ends { if {$e + 0.3 < $a} { set put $k; break }; incr k }
            if {$put < 0} { lappend ends $b; set put [expr {[llength $ends]-1}] } else { lset ends $put $b }
            set tix($c,$n) $put
        }
        set ntr($c) [llength $ends]
        global env
        if {[info exists env(BLAY_DEBUG)]} { foreach v [lsort -real -index 0 $iv] { puts [format "CH %d %-22s %7.1f %7.1f  %7.1f" $c [lindex $v 2] [lindex $v 0] [lindex $v 1] [expr {[lindex $v 1]-[lindex $v 0]}]] } }
    }
    # ---- row and channel heights
    set y 0.0
    for {set i 0} {$i < $nrow} {incr i} {
        set rowy($i) $y
        set y [expr {$y + $rowh($i) + 0.8}]
        set chanstart($i) $y
        set y [expr {$y + 0.6 + $ntr($i)*$tpitch + 0.6}]
        puts [format "ROW %2d %-5s items %3d  width %7.1f  y %6.1f  height %5.1f  tracks %3d" $i [lindex [lindex $rows $i] 0] \
                  [llength [lindex [lindex $rows $i] 2]] $rowxend($i) $rowy($i) $rowh($i) $ntr($i)]
    }
    set ytop $y
    # where the area goes: the items' boxes per kind (printed to the log)
    set ak [dict create]
    for {set i 0} {$i < $nrow} {incr i} {
        foreach p $rowpl($i) {
            lassign $p it
            lassign [item_extent $it] x1 y1 x2 y2
            set k [lindex $it 0]
            if {$k eq "mos"} { set k [expr {[regexp {^xc\.xdm\.x[bs][0-9]+\.xu#} [lindex $it 3]] ? "dac sources" : [lindex $it 4]}] }
            if {![dict exists $ak $k]} { dict set ak $k 0.0 }
            dict set ak $k [expr {[dict get $ak $k] + ($x2-$x1)*($y2-$y1)}]
        }
    }
    set tot 0.0; set ntrk 0
    dict for {k a} $ak { puts [format "AREA %-14s %8.0f um2" $k $a]; set tot [expr {$tot + $a}] }
    for {set i 0} {$i < $nrow} {incr i} { incr ntrk $ntr($i) }
    puts [format "AREA %-14s %8.0f um2 (items' boxes)" total $tot]
    puts [format "AREA channels: %d tracks, %.1f um of the height" $ntrk [expr {$ntrk*$tpitch + $nrow*1.2}]]
    foreach k [array names tix] {
        lassign [split $k ,] c n
        set trk($c,$n) [expr {$chanstart($c) + 0.6 + $tix($k)*$tpitch + $tpitch/2.0}]
    }
    # ---- pass 2: draw
    set terms {}; set railinfo {}
    for {set i 0} {$i < $nrow} {incr i} {
        lassign [lindex $rows $i] kind railnet items
        set rail [expr {$rowy($i) + 0.5}]
        set tstart [llength $terms]
        foreach p $rowpl($i) {
            lassign $p it ox oyr
            set body [draw_item $it $ox [expr {$rowy($i) + $oyr}] $rail]
            if {$body ne "" && $body ne $railnet} { error "[lindex $it 3]: body $body on a $railnet rail" }
        }
        set rowinfo($i) [list $tstart [llength $terms]]
        if {$railnet ne ""} { lappend railinfo [list $railnet $rail $rowxend($i)] }
    }
    # terminals -> tracks
    set span [dict create]
    for {set i 0} {$i < $nrow} {incr i} {
        lassign $rowinfo($i) a b
        foreach t [lrange $terms $a [expr {$b-1}]] {
            lassign $t n x ty dir
            set c [expr {$dir eq "up" ? $i : $i - 1}]
            if {![info exists trk($c,$n)]} { error "net $n: no track in channel $c" }
            set yt $trk($c,$n)
            r metal2 [expr {$x-$tw/2}] [expr {min($ty,$yt)}] [expr {$x+$tw/2}] [expr {max($ty,$yt)}]
            sq via2 $x $yt 0.15
            dict lappend span $c,$n $x
        }
    }
    foreach n $spines { set spy($n) {} }
    foreach n $toppins { dict lappend span $ctop($n),$n -0.6 }
    dict for {cn xs} $span {
        lassign [split $cn ,] c n
        set yt $trk($c,$n)
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.25}]
        if {[info exists spx($n)]} {
            set x1 [expr {min($x1, $spx($n) - 0.25)}]
            set x2 [expr {max($x2, $spx($n) + 0.25)}]
            sq via3 $spx($n) $yt 0.15
            lappend spy($n) $yt
        }
        # tracks taller than the via pads: no notches between close pads
        set x1 [expr {$x1 - 0.15}]; set x2 [expr {$x2 + 0.15}]
        r metal3 $x1 [expr {$yt-$pw/2.0}] $x2 [expr {$yt+$pw/2.0}]
    }
    # internal nets named in the layout (the extracted netlist keeps these names; the extracted
    # view's benches read the DAC current at the replica diode QR, whose node is dq_m)
    variable netlabels
    foreach {n lab} $netlabels {
        set found 0
        for {set i 0} {$i < $nrow && !$found} {incr i} {
            if {[info exists trk($i,$n)] && [dict exists $span $i,$n]} {
                set xs [dict get $span $i,$n]
                set x0 [tcl::mathfunc::min {*}$xs]
                box ${x0}um [expr {$trk($i,$n)-0.1}]um [expr {$x0+0.2}]um [expr {$trk($i,$n)+0.1}]um
                label $lab c metal3
                set found 1
            }
        }
        if {!$found} { error "net $n (label $lab): no track" }
    }
    # rails to the power spines
    foreach ri $railinfo {
        lassign $ri n yr xe
        r metal1 -1.0 [expr {$yr-0.5}] [expr {$spx($n)+0.5}] [expr {$yr+0.5}]
        foreach v {via1 via2 via3} { sq $v $spx($n) $yr 0.35 }
        lappend spy($n) $yr
    }
    # spines; ports reach the bottom edge and carry the pin label
    foreach n $spines {
        set w [expr {$n in {vdd gnd} ? $spw : $tw}]
        set ys $spy($n)
        if {$n in $ports && $n ni $toppins} { lappend ys -1.0 }
        if {[llength $ys] < 2} { error "net $n: a spine that connects one point" }
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        r metal4 [expr {$spx($n)-$w/2}] $y1 [expr {$spx($n)+$w/2}] $y2
        if {$n in $ports && $n ni $toppins} {
            box [expr {$spx($n)-$w/2}]um ${y1}um [expr {$spx($n)+$w/2}]um [expr {$y1+0.6}]um
            label $n c metal4
            port make
        }
    }
    # the pins' positions (Metal4 spine bottoms), for the planted-fault tests
    global glancel_outdir
    set pt ""
    foreach n $toppins {
        set yt $trk($ctop($n),$n)
        box -0.75um [expr {$yt-0.2}]um -0.35um [expr {$yt+0.2}]um
        label $n c metal3
        port make
        set pinx($n) -0.55; set piny($n) $yt
    }
    foreach n $ports {
        if {![info exists pinx($n)]} { set pinx($n) $spx($n); set piny($n) -1.3 }
        append pt "$n [format %.3f $pinx($n)] [format %.3f $piny($n)]\n"
    }
    set fh [open [file join $glancel_outdir bias_pins.txt] w]; puts -nonewline $fh $pt; close $fh
    select clear
    return [list $xmax $ytop]
}

# ---------------------------------------------------------------- run
if {![info exists glancel_root]} { set glancel_root [pwd] }
if {![info exists glancel_pcells]} { set glancel_pcells [file join $glancel_root build layout bias_pcells.gds] }
if {![info exists glancel_outdir]} { set glancel_outdir [file join $glancel_root build layout] }
if {![info exists glancel_kpy]} { set glancel_kpy python3 }
# the replica TAR: the RF core's own cell (it reads the PCell GDS, which holds its devices too)
set glancel_write 0
source [file join $glancel_root cells tar layout.tcl]
set blay_size [blay::build]
load bias
gds write [file join $glancel_outdir bias.gds]
puts "bias: wrote [file join $glancel_outdir bias.gds] (rows to x = [lindex $blay_size 0], top y = [lindex $blay_size 1])"
if {![info exists glancel_noquit]} { quit -noprompt }
