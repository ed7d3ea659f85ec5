# Glancel specification table: one row per line of the brief, plus rows of our own.
# Every row: the brief's words and figure, the paper's figure, our limit (measure, op, limit),
# the corners and views it is held at, and the reason when our limit differs from the brief.
# Limits change only with a written engineering reason from hand analysis (hand/hand.tcl),
# never to make a bench pass. Milestone 1 (2026-12) fixed this table; see doc/spec.md.
#
# Fields: brief (text), brief_fig, paper_fig, measure, op (>= <= < > ==), limit, unit,
#         corners (typ slow fast), views (sch pex), owner (bench or flow that writes it), reason.
namespace eval spec {
    variable rows {
        depth22 {
            brief "worst-case cancellation depth over the 22 dB leakage grid, typ and both extreme corners, after extraction"
            brief_fig ">= 20 dB" paper_fig "about 20 dB worst case (eq. 7, Fig. 10); 27 dB measured at 60 GHz"
            measure depth22_worst_db op >= limit 20.0 unit dB
            corners {typ slow fast} views {sch pex} owner cancel reason ""
        }
        wake {
            brief "wake from sleep: reference and DAC output settle to 1/2 LSB of |Gamma| within 2 us, all corners"
            brief_fig "<= 2 us" paper_fig "not given (the paper's tuner does not sleep)"
            measure wake_settle_us op <= limit 2.0 unit us
            corners {typ slow fast} views {sch pex} owner wake reason ""
        }
        sleep {
            brief "supply current asleep (enable low), every corner including 125 C"
            brief_fig "<= 1 uA" paper_fig "not given"
            measure sleep_current_ua op <= limit 1.0 unit uA
            corners {typ slow fast} views {sch pex} owner sleep reason ""
        }
        noise {
            brief "noise at node A with the tuner on does not exceed the tuner off, at I_BIAS = 1 mA"
            brief_fig "on <= off" paper_fig "off 450 pV/rtHz, on 340 pV/rtHz (eqs. 9-10)"
            measure noise_on_minus_off_pv op <= limit 0.0 unit pV/rtHz
            corners {typ slow fast} views {sch pex} owner noise
            reason "I_BIAS of our design = the on cell's transport current I_T (= 2 x the replica current, hand step 5); 1 mA is M = 255 at typ"
        }
        dnl {
            brief "magnitude DNL in a 40-run fixed-seed mismatch Monte Carlo (500 in make mc)"
            brief_fig "< 0.5 LSB" paper_fig "8-bit magnitude (A0-A7), DNL not given"
            measure dnl_mc_max_lsb op < limit 0.5 unit LSB
            corners {typ slow fast} views {sch pex} owner dac_mc
            reason "measured on the DAC output current I_DAC(M), which sets I_T and so 1/R_TUNE linearly; |Gamma| is a smooth monotonic function of it (hand step 5)"
        }
        monotonic {
            brief "magnitude code monotonic in every Monte Carlo run"
            brief_fig "monotonic" paper_fig "not given"
            measure mono_mc_fail_runs op <= limit 0 unit runs
            corners {typ slow fast} views {sch pex} owner dac_mc reason ""
        }
        coverage {
            brief "32 phase states cover 360 deg"
            brief_fig "360 deg" paper_fig "about 11 deg per step (Sec. III-B); 527 um line"
            measure phase_max_gap_deg op <= limit 11.46 unit deg
            corners {typ slow fast} views {sch pex} owner coverage
            reason "covering 360 deg with 32 states means no gap (step or wrap-around) wider than the phase window that still holds 20 dB: sin(dphi) <= 0.1 gives dphi <= 5.74 deg, so the widest gap <= 11.47 deg (hand step 3); 11.46 keeps the rounding on the safe side"
        }
        phase_mono {
            brief "phase steps monotonic"
            brief_fig "monotonic" paper_fig "not given"
            measure phase_nonmono_steps op <= limit 0 unit steps
            corners {typ slow fast} views {sch pex} owner coverage reason ""
        }
        coff {
            brief "reverse-saturated TAR off capacitance below the standard connection's"
            brief_fig "C_off,rs < C_off,std" paper_fig "about 2 fF vs 4 fF, half (Fig. 8)"
            measure coff_rs_over_std op < limit 1.0 unit ratio
            corners {typ slow fast} views {sch} owner tar_cell reason ""
        }
        power {
            brief "power with the whole tuner biased at M = 255"
            brief_fig "<= 4 mW" paper_fig "4 mW at 3.3 V (Table 3)"
            measure power_m255_mw op <= limit 4.0 unit mW
            corners {typ slow fast} views {sch pex} owner power reason ""
        }
        area {
            brief "tuner bounding box, line included"
            brief_fig "<= 0.04 mm2" paper_fig "0.04 mm2"
            measure area_mm2 op <= limit 0.04 unit mm2
            corners {typ} views {layout} owner layout reason ""
        }
    }

    # Rows of our own (per block). Reasons say where the limit comes from.
    variable own {
        steer_leak {
            brief "leakage into all 31 off cells together, at 125 C"
            brief_fig "< 1/4 LSB" paper_fig "not given"
            measure offcell_leak_lsb op < limit 0.25 unit LSB
            corners {typ slow fast} views {sch pex} owner onehot reason "issue 5"
        }
        onehot {
            brief "exactly one cell on when B5 = 1, none when B5 = 0, all 64 codes"
            brief_fig "0 errors" paper_fig "5-32 decoder with enable B5"
            measure onehot_errors op <= limit 0 unit codes
            corners {typ slow fast} views {sch pex} owner onehot reason "issue 5"
        }
        drc_tar {
            brief "TAR unit cell layout: KLayout kit DRC, full deck without density"
            brief_fig "0 errors" paper_fig "-"
            measure tar_drc_errors op <= limit 0 unit errors
            corners {typ} views {layout} owner layout reason "sign-off rule"
        }
        lvs_tar {
            brief "TAR unit cell layout: KLayout kit LVS with device sizes against cells/tar/tar.spice"
            brief_fig "match" paper_fig "-"
            measure tar_lvs_match op >= limit 1 unit match
            corners {typ} views {layout} owner layout reason "sign-off rule"
        }
        drc_rfcore {
            brief "RF core layout (line, 32 units, R_T): KLayout kit DRC, full deck without density"
            brief_fig "0 errors" paper_fig "-"
            measure rfcore_drc_errors op <= limit 0 unit errors
            corners {typ} views {layout} owner layout reason "sign-off rule"
        }
        lvs_rfcore {
            brief "RF core layout: KLayout kit LVS with device sizes against cells/rfcore/rfcore.spice"
            brief_fig "match" paper_fig "-"
            measure rfcore_lvs_match op >= limit 1 unit match
            corners {typ} views {layout} owner layout reason "sign-off rule"
        }
        node_uniform {
            brief "the 32 line nodes carry the same off capacitance (RF core, cells without the line)"
            brief_fig "-" paper_fig "32 identical TAR cells (Fig. 5)"
            measure node_coff_spread_pct op <= limit 5.0 unit %
            corners {typ slow fast} views {sch pex} owner rf_nodes
            reason "a node 5 % off moves its two phase steps by about 0.15 deg, a third of the 0.22 deg step tolerance (hand step 3)"
        }
        gamma_model {
            brief "the Gamma(M,P) table agrees with direct simulation of the RF core"
            brief_fig "-" paper_fig "-"
            measure gamma_recon_err op <= limit 0.002 unit 1
            corners {typ slow fast} views {sch pex} owner rf_direct
            reason "the table (bilinear model) feeds the depth and coverage checks; 0.002 is 1.2 % of the smallest |Gamma| the 22 dB grid uses (0.16), under 0.1 dB of depth (eq. 7)"
        }
        steer_err {
            brief "steered current lands in the selected cell"
            brief_fig "within 1/4 LSB" paper_fig "not given"
            measure steer_error_lsb op <= limit 0.25 unit LSB
            corners {typ slow fast} views {sch pex} owner onehot reason "issue 5"
        }
    }

    # Every measure a bench may print: name pattern, unit, what it is. Unknown names are errors.
    variable measures {
        {coff_rs_ff}                fF    "off C, reverse-saturated, base high-Z at 0 V"
        {coff_std_ff}               fF    "off C, standard connection"
        {coff_rs_over_std}          ratio "coff_rs_ff / coff_std_ff"
        {roff_rs_kohm}              kOhm  "off parallel R, reverse-saturated"
        {roff_std_kohm}             kOhm  "off parallel R, standard"
        {coff_trim_[0-9]{2}_ff}     fF    "off C at trim level k (base at k x 50 mV)"
        {goff_trim_[0-9]{2}_us}     uS    "off conductance at trim level k"
        {rtune_ib_[0-9]+u_ohm}      Ohm   "on R, current-fed base at I_B"
        {gamma_ib_[0-9]+u}          1     "|Gamma_N| (eq. 5), current-fed base"
        {rtune_it_[0-9]+u_ohm}      Ohm   "on R with the replica law at transport current I_T"
        {gamma_it_[0-9]+u}          1     "|Gamma_N| with the replica law"
        {ibase_it_[0-9]+u_ua}       uA    "base current the replica law draws at I_T"
        {ycell_points}              1     "admittance points the cell bench wrote (16 off + 255 on)"
        {gline_points}              1     "line runs the line bench wrote"
        {direct_points}             1     "direct (M,P) runs the check bench wrote"
        {trim_code}                 1     "off-capacitance trim code the table uses (0..15)"
        {term_code}                 1     "termination trim code the table uses (0..63)"
        {gamma_mono_fail}           codes "(M,P) where |Gamma| falls as M rises"
        {gamma_max_p1}              1     "|Gamma| at M = 255, P = 1"
        {gamma_max_p32}             1     "|Gamma| at M = 255, P = 32"
        {gamma_off_mag}             1     "|Gamma| with the tuner off (P = 0)"
        {node_coff_min_ff}          fF    "smallest off capacitance of the 32 line nodes"
        {node_coff_max_ff}          fF    "largest off capacitance of the 32 line nodes"
        {node_coff_spread_pct}      %     "largest deviation of a node's off capacitance from the mean"
        {gamma_recon_err}           1     "largest |Gamma| difference, Moebius table vs direct simulation"
        {depth22_worst_f[0-9]+_db}  dB    "worst-case depth over the 22 dB grid at f GHz, codes re-picked"
        {line_z0_ohm}               Ohm   "ladder characteristic impedance from the bench"
        {line_delay_ps}             ps    "ladder one-way delay from the bench"
        {line_z0_hand_ohm}          Ohm   "sqrt(L/C) from the per-metre figures"
        {line_delay_hand_ps}        ps    "l*sqrt(LC) from the per-metre figures"
        {depth22_worst_db}          dB    "worst-case depth over the 22 dB grid"
        {depth22_median_db}         dB    "median depth over the 22 dB grid"
        {depth1925_worst_db}        dB    "worst-case depth over the 19-25 dB grid"
        {depth1925_median_db}       dB    "median depth over the 19-25 dB grid"
        {wake_settle_us}            us    "wake settling to 1/2 LSB of |Gamma|"
        {sleep_current_ua}          uA    "supply current asleep"
        {noise_on_pv}               pV/rtHz "noise at node A, tuner on"
        {noise_off_pv}              pV/rtHz "noise at node A, tuner off"
        {noise_on_minus_off_pv}     pV/rtHz "on minus off"
        {noise_on_p[0-9]+_pv}       pV/rtHz "noise at node A, cell P on at I_T = 1 mA"
        {dnl_mc_max_lsb}            LSB   "worst |DNL| over the Monte Carlo runs"
        {mono_mc_fail_runs}         runs  "Monte Carlo runs that are not monotonic"
        {phase_max_gap_deg}         deg   "widest phase gap including the wrap-around"
        {phase_nonmono_steps}       steps "phase steps of the wrong sign"
        {phase_span_deg}            deg   "phase span state 1 to 32"
        {phase_step_dev_deg}        deg   "largest deviation of a phase step from the mean step"
        {phase_wrap_gap_deg}        deg   "wrap-around gap 32 -> 1"
        {phase_step_[0-9]{2}_deg}   deg   "phase step n -> n+1"
        {power_m255_mw}             mW    "supply power at M = 255"
        {area_mm2}                  mm2   "bounding box area"
        {offcell_leak_lsb}          LSB   "leakage into all off cells"
        {onehot_errors}             codes "codes with not exactly one (or with B5=0 any) cell on"
        {steer_error_lsb}           LSB   "steered current error"
        {[a-z0-9]+_drc_errors}      errors "KLayout kit DRC violations (full deck, no density)"
        {[a-z0-9]+_lvs_match}       match "1 when KLayout kit LVS says the netlists match, else 0"
        {[a-z0-9]+_bbox_um2}        um2   "layout bounding box area"
    }

    proc all_rows {} { variable rows; variable own; dict merge $rows $own }
    proc row {id} {
        set r [all_rows]
        if {![dict exists $r $id]} { error "unknown spec row '$id' (known: [dict keys $r])" }
        dict get $r $id
    }
    proc measure_known {name} {
        variable measures
        foreach {pat unit what} $measures { if {[regexp "^${pat}\$" $name]} { return $unit } }
        error "unknown measure name '$name' (not registered in spec/spec.tcl)"
    }
}

# Blocks add their own rows and measures in spec/rows_<block>.tcl (each file: 'dict set
# spec::own ID {...}' and 'lappend spec::measures PATTERN UNIT TEXT'), so that a block's table
# lives beside the others without everyone editing this file.
foreach spec::f [lsort [glob -nocomplain [file join [file dirname [info script]] rows_*.tcl]]] { source $spec::f }
