* Glancel TAR cell (tunable active resistor), schematic.
* npn13G2 from the kit; Nx emitters (0.07 x 0.90 um each). Sized in hand/hand.tcl: Nx = 2.
*
* tar_rs  : reverse-saturated connection (paper Fig. 7b): emitter on the RF line node,
*           collector and substrate to ground, base = bias input (current-fed, high-Z at RF).
* tar_std : standard connection (paper Fig. 7a), for comparison only: collector on the RF node.
*
* Ports: rf (line node), b (base: bias current in the on state, trim voltage through a
*        high-value resistor in the off state), gnd.
.subckt tar_rs rf b gnd
XQ1 gnd b rf gnd npn13G2 Nx=2
.ends tar_rs

.subckt tar_std rf b gnd
XQ1 rf b gnd gnd npn13G2 Nx=2
.ends tar_std
