* Glancel TAR cell (tunable active resistor), schematic.
* npn13G2 from the kit; Nx emitters (0.07 x 0.90 um each). Sized in hand/hand.tcl: Nx = 2.
* (Nx = 1 was tried after the layout extraction added 2.1 fF of wiring per line node: with its
*  base floating at 60 GHz its on-resistance floors near 80 Ohm, short of the |Gamma| the far cell
*  needs at the slow corner. Nx = 2 floors near 42 Ohm; the line takes its larger node capacitance
*  at a lower impedance with a matching section at the port. See hand/hand.tcl steps 4-5.)
*
* tar_rs  : reverse-saturated connection (paper Fig. 7b): emitter on the RF line node,
*           collector and substrate to ground, base = bias input (high-Z at RF).
* tar_std : standard connection (paper Fig. 7a), for comparison only: collector on the RF node.
* tar_unit: what sits at each line node: tar_rs plus its off-state base network, two kit rhigh
*           resistors in series (12 kOhm next to the base, then 90 kOhm) to the trim bus. The short
*           first resistor keeps the long one's substrate capacitance away from the base, which
*           must float at 60 GHz (a base AC-grounded doubles the off capacitance). In the on state
*           the bias core's servo supplies the base current, including what flows to the trim bus.
* tar_unit_std: the same with the standard connection (comparison and the planted fault).
*
* Ports: rf (line node), b (base: bias current in the on state), vtrim (off-state trim bus), gnd.
.subckt tar_rs rf b gnd
XQ1 gnd b rf gnd npn13G2 Nx=2
.ends tar_rs

.subckt tar_std rf b gnd
XQ1 rf b gnd gnd npn13G2 Nx=2
.ends tar_std

.subckt tar_unit rf b vtrim gnd
XQ1 gnd b rf gnd npn13G2 Nx=2
XRB1 b bm gnd rhigh w=0.5e-6 l=4e-6
XRB2 bm vtrim gnd rhigh w=0.5e-6 l=30e-6
.ends tar_unit

.subckt tar_unit_std rf b vtrim gnd
XQ1 rf b gnd gnd npn13G2 Nx=2
XRB1 b bm gnd rhigh w=0.5e-6 l=4e-6
XRB2 bm vtrim gnd rhigh w=0.5e-6 l=30e-6
.ends tar_unit_std
