* Glancel RF core: 32 TAR units at the loaded line's nodes and the termination R_T.
* rfcore_cells: everything drawn in the block except the TopMetal2 line strip itself:
*   node nK (K = 1..32) is the line node where unit K's emitter lands (n1 = RF port end,
*   n32 = far end with R_T). The line strip is modelled by the ladder (tools/gen_line.tcl), so
*   the simulation view is rfcore = rfcore_cells + line31 (below), and the extracted view is the
*   extraction of the layout without the strip + line31 (nothing counted twice).
* R_T: kit rsil, w = 2 um, l = 13 um (49.5 Ohm typ, the loaded line's impedance at the target C),
*   at node nt: the end of the strip's lead past node 32 (spec/design.tcl lead_end_um), whose series
*   inductance matches the far end's extra shunt capacitance.
* Ports of rfcore_cells: n1..n32, nt (R_T), vtrim (off-state trim bus), b1..b32 (TAR bases, from
*   the steering switches), gnd. In the layout n1..n32 and nt are one net, the strip.
.subckt rfcore_cells n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vtrim b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 gnd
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
XRT nt gnd gnd rsil w=2e-6 l=13e-6
.ends rfcore_cells

* Simulation view: the cells on the ladder. Ports: rf (the tuner's RF pin, lead to node 1), vtrim,
* b1..b32, gnd.
.subckt rfcore rf vtrim b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 gnd
XC n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vtrim b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 gnd rfcore_cells
XL rf n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt gnd line31
.ends rfcore
