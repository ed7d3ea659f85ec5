# Hand-over views (issue 8): rows and measures of the Verilog-A view and its check.
dict set spec::own va_model {
    brief "Verilog-A one-port against the extracted Gamma table, every (M,P) at 60 GHz, typ"
    brief_fig "< 0.005" paper_fig "-"
    measure va_max_err op < limit 0.005 unit 1
    corners {typ} views {sch} owner va_check
    reason "issue 8: the integrator's radar simulation uses the model in place of the tuner; 0.005 is 3 % of the smallest |Gamma| the 22 dB grid needs (0.16)"
}
lappend spec::measures {va_max_err} 1 "largest |Gamma_model - Gamma_table| over all (M,P), Verilog-A view in ngspice"
lappend spec::measures {va_points} 1 "(M,P) points the Verilog-A check simulated"
lappend spec::measures {va_fit_max_err} 1 "largest residual of the Verilog-A model's fit to the table"
# LEF abstracts (tools/gen_lef.tcl, held by tools/lef_check.tcl): size = the GDS bounding box, every
# netlist port a pin with its shapes, obstructions present
dict set spec::own lef_rfcore {
    brief "LEF of the RF core from Magic: size, pins on their layers, obstructions, held against the GDS and cells/rfcore/rfcore.spice"
    brief_fig "size, pins, obstructions" paper_fig "-"
    measure rfcore_lef_errors op <= limit 0 unit checks
    corners {typ} views {layout} owner lef_check reason "issue 8: the integrator places the block from its LEF"
}
dict set spec::own lef_tuner {
    brief "LEF of the whole tuner from Magic: size, pins on their layers, obstructions, held against the GDS and cells/tuner/tuner.spice"
    brief_fig "size, pins, obstructions" paper_fig "-"
    measure tuner_lef_errors op <= limit 0 unit checks
    corners {typ} views {layout} owner lef_check reason "issue 8: the integrator places the tuner from its LEF"
}
lappend spec::measures {[a-z0-9]+_lef_errors} checks "failed LEF checks (macro, size against the GDS, pins against the netlist, obstructions)"
