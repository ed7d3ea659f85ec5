* Glancel RF core: 32 TAR units at the loaded line's nodes and the termination R_T.
* rfcore_cells: everything drawn in the block except the TopMetal2 line strip itself:
*   node nK (K = 1..32) is the line node where unit K's emitter lands (n1 = RF port end,
*   n32 = far end with R_T). The line strip is modelled by the ladder (tools/gen_line.tcl), so
*   the simulation view is rfcore = rfcore_cells + line31 (below), and the extracted view is the
*   extraction of the layout without the strip + line31 (nothing counted twice).
* The line runs at Z_L = 39.4 Ohm (hand/hand.tcl step 4b: the extracted wiring capacitance per node
*   leaves no 50 Ohm solution at 11.4 deg steps); an L-match brings it to 50 Ohm at 60 GHz: the bare
*   strip from the RF pin to node 1 (the ladder's lead, spec/design.tcl lead_in_um) and XCM, a kit
*   MIM capacitor (21 fF) from the RF pin to ground.
* R_T: kit rppd, w = 11.6 um, l = 2 um (50.7 Ohm typ, above Z_L at every corner incl. the fast corner, where the
*   line runs at its highest impedance and the termination TAR must still have range; rppd, not rsil: rsil moves 34..73 Ohm over the
*   corners with its temperature coefficient, rppd only by its process spread, +-9 %), in parallel
*   with a termination TAR (XTT, the same unit as the 32 cells, base btt): the bias core keeps it on
*   at 1/2..32 LSB of the DAC (6-bit termination code, half-LSB steps) so that R_T || TT matches the line at every corner. A far-end
*   mismatch Gamma_T ripples the phase steps by about 2 |Gamma_T| rad over the line, so the
*   termination must hold |Gamma_T| < 0.01, which no on-chip resistor does untrimmed. R_T sits
*   at node nt, the end of the strip's lead past node 32 (spec/design.tcl lead_end_um), whose series
*   inductance matches the far end's extra shunt capacitance.
* Ports of rfcore_cells: rf (RF pin, the match capacitor), n1..n32, nt (R_T), vtrim (off-state trim bus), b1..b32 (TAR bases, from
*   the steering switches), btt (termination TAR base), gnd. In the layout rf, n1..n32 and nt are one
*   net, the strip.
.subckt rfcore_cells rf n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vtrim b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt gnd
XT1 n1 b1 vtrim gnd tar_unit
XT2 n2 b2 vtrim gnd tar_unit
XT3 n3 b3 vtrim gnd tar_unit
XT4 n4 b4 vtrim gnd tar_unit
XT5 n5 b5 vtrim gnd tar_unit
XT6 n6 b6 vtrim gnd tar_unit
XT7 n7 b7 vtrim gnd tar_unit
XT8 n8 b8 vtrim gnd tar_unit
XT9 n9 b9 vtrim gnd tar_unit
XT10 n10 b10 vtrim gnd tar_unit
XT11 n11 b11 vtrim gnd tar_unit
XT12 n12 b12 vtrim gnd tar_unit
XT13 n13 b13 vtrim gnd tar_unit
XT14 n14 b14 vtrim gnd tar_unit
XT15 n15 b15 vtrim gnd tar_unit
XT16 n16 b16 vtrim gnd tar_unit
XT17 n17 b17 vtrim gnd tar_unit
XT18 n18 b18 vtrim gnd tar_unit
XT19 n19 b19 vtrim gnd tar_unit
XT20 n20 b20 vtrim gnd tar_unit
XT21 n21 b21 vtrim gnd tar_unit
XT22 n22 b22 vtrim gnd tar_unit
XT23 n23 b23 vtrim gnd tar_unit
XT24 n24 b24 vtrim gnd tar_unit
XT25 n25 b25 vtrim gnd tar_unit
XT26 n26 b26 vtrim gnd tar_unit
XT27 n27 b27 vtrim gnd tar_unit
XT28 n28 b28 vtrim gnd tar_unit
XT29 n29 b29 vtrim gnd tar_unit
XT30 n30 b30 vtrim gnd tar_unit
XT31 n31 b31 vtrim gnd tar_unit
XT32 n32 b32 vtrim gnd tar_unit
XRT nt gnd gnd rppd w=11.6e-6 l=2e-6
XCM rf gnd cap_cmim w=3.7e-6 l=3.7e-6
XTT nt btt vtrim gnd tar_unit
.ends rfcore_cells

* Simulation view: the cells on the ladder. Ports: rf (the tuner's RF pin, lead to node 1), vtrim,
* b1..b32, btt, gnd.
.subckt rfcore rf vtrim b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt gnd
XC rf n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vtrim b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt gnd rfcore_cells
XL rf n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt gnd line31
.ends rfcore
