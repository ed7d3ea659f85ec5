# Glancel tuner, the whole block laid out (issue 6). Included from the main Makefile (B, TCLSH,
# KPY, exported PDK). Everything goes under $(B)/tuner.
#   make tuner-layout  the blocks' layout steps, then cells/tuner/layout.tcl (Magic) ->
#                      $(B)/tuner/tuner.gds and the extraction variant tuner_pex.gds; area -> results
#   make tuner-drc     kit DRC, full deck, --no_density; then the finished tile (kit filler, fill kept
#                      out of a band around the line) with the full deck WITH density
#   make tuner-lvs     kit LVS (deep, sizes compared, strict top ports) vs cells/tuner/tuner.spice
#   make tuner-pex     klayout-pex 2.5D CC + the line ladder -> $(B)/tuner/pex/tuner_pex.spice, then a
#                      smoke run of benches/tuner_direct.spice at typ on it against the schematic
#   make tuner-test    tests/block_tuner.tcl: the real tuner DRC/LVS clean, planted layout faults caught
TUNER_FLOW = KPY='$(KPY)' $(TCLSH) tools/layout/tuner_flow.tcl

.PHONY: tuner-layout tuner-drc tuner-lvs tuner-pex tuner-test
tuner-layout: tools
	$(TUNER_FLOW) layout

tuner-drc: tuner-layout
	$(TUNER_FLOW) drc tile

tuner-lvs: tuner-layout
	$(TUNER_FLOW) lvs

tuner-pex: tuner-layout $(B)/pex-venv/bin/kpex
	$(TUNER_FLOW) pex smoke

tuner-test: tools
	KPY='$(KPY)' $(TCLSH) tests/block_tuner.tcl
