# Glancel: the one place where process corners, supplies and temperatures are defined.
# Every runner and bench gets its corner from here; an unknown name is an error.
#
# A corner = model sections of the kit (MOS hv, HBT, resistor, capacitor), supply, temperature.
# Named corners used by the benches:
#   typ  = mos_tt hbt_typ res_typ cap_typ 3.3 V  27 C
#   slow = mos_ss hbt_wcs res_wcs cap_wcs 3.0 V 125 C
#   fast = mos_ff hbt_bcs res_bcs cap_bcs 3.6 V -40 C
# The full PVT list (make corners) is generated below: 5 MOS corners x 3 temperatures x 3 supplies,
# with HBT/R/C sections following the MOS corner (tt->typ, ss->wcs, ff->bcs, sf/fs->typ).

namespace eval corners {
    variable named {
        typ  {mos mos_tt hbt hbt_typ res res_typ cap cap_typ vdd 3.3 temp 27}
        slow {mos mos_ss hbt hbt_wcs res res_wcs cap cap_wcs vdd 3.0 temp 125}
        fast {mos mos_ff hbt hbt_bcs res res_bcs cap cap_bcs vdd 3.6 temp -40}
    }
    variable follow {tt typ ss wcs ff bcs sf typ fs typ}
    variable temps {-40 27 125}
    variable vdds  {3.0 3.3 3.6}

    # Full PVT list: names like tt_3v3_27, ss_3v0_125, sf_3v6_m40.
    proc pvt_names {} {
        variable follow; variable temps; variable vdds
        set out {}
        foreach {m x} $follow {
            foreach v $vdds {
                foreach t $temps {
                    lappend out [format "%s_%sv%s_%s" $m [string index $v 0] [string index $v 2] \
                                     [string map {- m} $t]]
                }
            }
        }
        return $out
    }

    # Return the corner dict for NAME or raise an error naming the known corners.
    proc get {name} {
        variable named; variable follow
        if {[dict exists $named $name]} { return [dict get $named $name] }
        if {[regexp {^(tt|ss|ff|sf|fs)_([0-9])v([0-9])_(m?[0-9]+)$} $name -> m v1 v2 t]} {
            set v "$v1.$v2"; set t [string map {m -} $t]
            if {$v in {3.0 3.3 3.6} && $t in {-40 27 125}} {
                set x [dict get $follow $m]
                return [list mos mos_$m hbt hbt_$x res res_$x cap cap_$x vdd $v temp $t]
            }
        }
        error "unknown corner '$name' (known: [dict keys $named], or a PVT name such as tt_3v3_27; see corners/corners.tcl)"
    }

    proc all_known {} { variable named; concat [dict keys $named] [pvt_names] }

    # ngspice lines that load the corner: model sections, supply parameter and temperature.
    # mismatch 1 loads the kit's *_mismatch twins (Monte Carlo).
    proc spice {name {mismatch 0}} {
        set c [get $name]
        set sfx [expr {$mismatch ? "_mismatch" : ""}]
        set s "* corner $name (from corners/corners.tcl)\n"
        append s ".lib cornerMOShv.lib [dict get $c mos]$sfx\n"
        append s ".lib cornerHBT.lib [dict get $c hbt]$sfx\n"
        append s ".lib cornerRES.lib [dict get $c res]$sfx\n"
        append s ".lib cornerCAP.lib [dict get $c cap]$sfx\n"
        append s ".param vdd_corner=[dict get $c vdd]\n"
        append s ".param temp_corner=[dict get $c temp]\n"
        append s ".temp [dict get $c temp]\n"
        return $s
    }
}
