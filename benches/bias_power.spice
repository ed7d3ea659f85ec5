* Bench: bias core supply current asleep and power at M = 255 (issue 4, bench 6).
* dut: cells/bias/bias.spice cells/tar/tar.spice
* Asleep: en = 0, every code input at its worst (all ones: M = 255, termination 63, trim 15),
*   supply current -> sleep_current_ua.
* Awake at M = 255 (termination code 15, trim code 0): the whole tuner biased: the bias core, the
*   selected TAR's and the termination TAR's base currents (drawn from the supply through the
*   core's outputs) -> power_m255_mw = V_dd x I_dd + the decoder/steering block's static power
*   (psteer_uw: static CMOS, leakage only, estimated 0.1 uW at 125 C; cells/steer is not
*   simulated here: it is another block, still in design).
* Convergence: asleep, nearly every node of the core floats between off devices; the extracted
* view's operating point needs ngspice's rshunt (1e14 Ohm from every node to ground), which adds
* at most (number of nodes) x V_dd / 1e14 Ohm, under 0.1 nA, to the supply current.
* Bench-only ideal elements: Vdd (supply at the corner), the control inputs (3.3 V CMOS levels
* from the controller), Rsw/Rswt (the steering block's on path: transmission gate + rhigh
* isolation resistor, rsw Ohm), the loads are the kit cells (tar_unit, emitter at DC ground).
.include corner.inc
.include dut.inc
.param rsw=8k vsup={vdd_corner} psteer_uw=0.1 awake=0
.option noopiter rshunt=1e14

Vdd vdd 0 {vsup}
Ven en 0 {vsup*awake}
Va0 a0 0 {vsup}
Va1 a1 0 {vsup}
Va2 a2 0 {vsup}
Va3 a3 0 {vsup}
Va4 a4 0 {vsup}
Va5 a5 0 {vsup}
Va6 a6 0 {vsup}
Va7 a7 0 {vsup}
Vc0 c0 0 {vsup}
Vc1 c1 0 {vsup}
Vc2 c2 0 {vsup}
Vc3 c3 0 {vsup}
Vc4 c4 0 {vsup*(1-awake)}
Vc5 c5 0 {vsup*(1-awake)}
Vt0 t0 0 {vsup*(1-awake)}
Vt1 t1 0 {vsup*(1-awake)}
Vt2 t2 0 {vsup*(1-awake)}
Vt3 t3 0 {vsup*(1-awake)}
XB vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim bias
Rsw isel bl {rsw}
XL 0 bl vtrim 0 tar_unit
Rswt itt blt {rsw}
XLT 0 blt vtrim 0 tar_unit
Vps ps 0 {psteer_uw}
Rps ps 0 1meg

.control
set noaskquit
op
let isl = -i(vdd)*1e6
echo "MEAS sleep_current_ua = $&isl"
destroy all
alterparam awake=1
reset
op
let idd = -i(vdd)*1e6
let pw = v(vdd)*(-i(vdd))*1e3 + v(ps)*1e-3
echo "MEAS bias_idd_m255_ua = $&idd"
echo "MEAS power_m255_mw = $&pw"
.endc
.end
