# Glancel tuner-level Gamma tables (issue 6 use cases with the real bias core law and the steering
# column's loading). Included from the main Makefile (B, TCLSH, KPY, exported PDK).
#   make tuner-gamma       tools/tuner_gamma.tcl at typ, slow, fast, schematic and extracted:
#                          views/gamma/tuner_<corner>.tsv, tuner_pex_<corner>.tsv, results in
#                          $(B)/results_tuner/<view>/, then the use-case rows held on them
#   make tuner-gamma-sch   the schematic view only          make tuner-gamma-pex  the extracted view only
#   make tuner-gamma-test  tests/block_gamma.tcl (the CI form)
# The extracted view needs make pex and make steer-pex (and uses make bias-pex's netlist if present;
# otherwise the schematic bias core, said in the table header and the results).
TUNER_ROWS := depth22,coverage,phase_mono,noise,tuner_gamma_valid
.PHONY: tuner-gamma tuner-gamma-sch tuner-gamma-pex tuner-gamma-test
tuner-gamma: tuner-gamma-sch tuner-gamma-pex

tuner-gamma-sch: tools
	@for c in $(CORNERS3); do $(TCLSH) tools/tuner_gamma.tcl $$c -view sch || exit 1; done
	$(TCLSH) tools/check.tcl -results $(B)/results_tuner -views sch -rows $(TUNER_ROWS)

tuner-gamma-pex: tools
	@for c in $(CORNERS3); do $(TCLSH) tools/tuner_gamma.tcl $$c -view pex || exit 1; done
	$(TCLSH) tools/check.tcl -results $(B)/results_tuner -views pex -rows $(TUNER_ROWS)

tuner-gamma-test: tools
	$(TCLSH) tests/block_gamma.tcl
