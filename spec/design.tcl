# Glancel design values: the sizes the hand analysis chose (hand/hand.tcl prints how).
# Sources for the generators and netlists; hand/hand.tcl warns when its recommendation moves
# away from a value here. Units in the names.
namespace eval design {
    variable v {
        f0_ghz        60.0
        l_tl_nh_per_m 645.0
        c_tl_pf_per_m 135.0
        z0_ohm        50.0
        n_sections    31
        n_cells       32
        tar_nx        2
        ls_um         16.08
        c_stub_ff     2.09
        c_wire_rf_ff  1.24
        c_wire_nt_ff  4.70
        lead_in_um    105.0
        c_match_ff    21.0
        lead_end_um   38.0
        trim_bits     4
        trim_step_mv  50
        r_t_ohm       50.0
        it_fs_ua      3000.0
        replica_ratio 16
        replica_nx    1
        dac_bits      8
        tm2_width_um  2.4
        tm2_thick_um  3.0
    }
    proc get {k} {
        variable v
        if {![dict exists $v $k]} { error "unknown design value '$k'" }
        dict get $v $k
    }
}
