* Glancel tuner (issue 6), top-level schematic: the RF core (32 TAR units on the line, the
* termination, the port match), the phase decoder and steering column, the bias core.
* No ideal element: every device is a kit device inside the blocks' netlists.
* Needs: cells/tar/tar.spice, cells/rfcore/rfcore.spice (+ the line ladder, tools/gen_line.tcl, for
* simulation), cells/steer/steer.spice, cells/bias/bias.spice.
*
* Pins: rf (to coupler port 3; its DC return is node A's L1, outside), gnd, vdd (3.3 V), en (1 awake,
*   0 asleep), bit0..bit5 (B0..B5: phase code, B5 = phase enable), a0..a7 (A0..A7: magnitude code),
*   c0..c5 (termination trim code, set once by calibration), t0..t3 (off-capacitance trim code).
*   All control pins are 3.3 V CMOS inputs.
* Internal nets: isel (the selected TAR's base current, bias -> steering), itt -> btt (termination
*   TAR base), vtrim (trim bus: the off cells' base networks and the steering's off-state
*   pull-downs), b1..b32 (steering outputs -> TAR bases).
.subckt tuner rf gnd vdd en bit0 bit1 bit2 bit3 bit4 bit5 a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3
XB vdd gnd en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel btt vtrim bias
XS bit0 bit1 bit2 bit3 bit4 bit5 en isel b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 vtrim vdd gnd steer
XR rf vtrim b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt gnd rfcore
.ends tuner
