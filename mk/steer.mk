# Glancel phase decoder and bias steering (issue 5). Included from the main Makefile (B, TCLSH,
# KPY, exported PDK). Everything goes under $(B).
#   make steer         one-hot and code-change benches on the schematic at typ, slow and fast,
#                      then the block's rows of the spec table
#   make steer-layout  cells/steer/layout.tcl (Magic, kit devices) -> $(B)/steer/steer.gds
#   make steer-drc     kit DRC, full deck, --no_density        make steer-lvs  kit LVS, deep, sizes
#   make steer-pex     klayout-pex 2.5D CC (halo 0.3 um, parallel fingers merged) ->
#                      $(B)/steer/pex/steer_pex.spice, then the whole one-hot bench on the extracted
#                      view at typ, slow and fast (make steer-test runs its 64-code part only)
#   make steer-long    the one-hot bench with every code in every run (-param ustep=1), schematic
#   make steer-test    tests/block_steer.tcl (what make test runs for this block; prints its time)
#   make steer-pins    the output pitch and pin-place checks of $(B)/steer/steer.gds
STEER_FLOW = KPY='$(KPY)' $(TCLSH) tools/layout/steer_flow.tcl
STEER_ROWS := onehot,steer_err,steer_leak,steer_sleep,steer_overlap,steer_settle

.PHONY: steer steer-layout steer-drc steer-lvs steer-pex steer-long steer-test steer-pins
steer: tools
	@for c in $(CORNERS3); do $(TCLSH) tools/run_bench.tcl steer_onehot $$c || exit 1; \
	  $(TCLSH) tools/run_bench.tcl steer_switch $$c || exit 1; done
	$(TCLSH) tools/check.tcl -views sch -rows $(STEER_ROWS)

steer-layout: tools
	$(STEER_FLOW) layout

steer-drc: steer-layout
	$(STEER_FLOW) drc

steer-lvs: steer-layout
	$(STEER_FLOW) lvs

steer-pins: steer-layout
	$(STEER_FLOW) pins

steer-pex: steer-layout $(B)/pex-venv/bin/kpex
	$(STEER_FLOW) pex
	@for c in $(CORNERS3); do $(TCLSH) tools/run_bench.tcl steer_onehot $$c -view pex \
	  -dut cells/tar/tar.spice -dut $(B)/steer/pex/steer_pex.spice || exit 1; done
	$(TCLSH) tools/check.tcl -views pex -rows onehot,steer_err,steer_leak,steer_sleep

steer-long: tools
	@for c in $(CORNERS3); do $(TCLSH) tools/run_bench.tcl steer_onehot $$c -param ustep=1 -tag long \
	  -results $(B)/steer/long || exit 1; done

steer-test: tools
	KPY='$(KPY)' $(TCLSH) tests/block_steer.tcl
