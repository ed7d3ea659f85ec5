# Bias core (issue 4): design notes

Netlist: `cells/bias/bias.spice` (hand-written; kit sg13_hv MOS at 3.3 V, npn13G2, rppd/rhigh,
cap_cmim; no ideal element). Hand numbers: `tclsh hand/bias.tcl`. Benches: `benches/bias_*.spice`.
Make: `make bias` (all benches, three corners), `make mc` (500 runs), `make bias-test`.

## What it does

| output | what | to |
|---|---|---|
| `isel` | the selected TAR's base current: a copy of the base current of a replica TAR (tar_unit) whose base the servo holds at the target voltage `tm` | steering block (cells/steer) -> selected TAR base |
| `itt` | the same for the termination TAR, target `tt` | termination TAR base (btt) |
| `vtrim` | off-cell trim bus, code x 50 mV, temperature compensated (PTAT + CTAT units into an rppd) | the 33 TAR base networks |

The RF tables (tools/rfcore.tcl) assume the ideal replica law: V_b(TAR) = V_be of an npn13G2
Nx=2 diode at I_T = M/255 x 3 mA x T/300.15 K. The core makes
`tm = V_be(QR, Nx=1, at I_DAC) + I_DAC R_s + I_o R_o`, I_DAC = M I_LSB (PTAT),
I_o R_o = V_T ln 8 (a ratio of rppd units), R_s = rppd copying the Nx=2 diode's series drop at
16x the current (fitted at typ by simulation). The servo holds a replica tar_unit's base at `tm`
and copies its base current to `isel`: the selected TAR (same cell, emitter at DC ground through
the line) then sits at the same base voltage, whatever its beta, which moves 5x over the corners.

## Blocks and sizes

- **Reference** (`bias_ref`): PTAT core Q1 (Nx=1 diode) / Q2 (8 x Nx=1) with R1 = 4 rppd 0.5 x 19 um
  in parallel: I_ref = 22.9 uA at typ. P1/P2/P3 6/2 um, N3/N4 1:4, PD (128 unit fingers, W 1 L 10)
  makes the DAC gate line `pg`: I_LSB = 0.735 uA at 27 C (PTAT). Start-up: MY (a copy of the core
  current) pulls `y` high once the core runs; until then NOR(y, enb) -> MS (W 0.5 L 4) injects
  current into q1. Once started the start-up path carries no current (y at V_dd, MS off); asleep
  everything is off. The core's HBTs and the replica diodes run with the kit model's self-heating
  off (selft=0): they dissipate under 0.2 mW, and the model's thermal node at near-zero current
  makes ngspice stop transients ("timestep too small").
- **Magnitude DAC** (`bias_dac8`): binary, bit k = one device of 2^k unit fingers (W 1 um, L 10 um
  each) on `pg`, PMOS steering pair (to the target or to ground), sources always on.
  Unit size from the kit's mismatch data (hand/bias.tcl): A_VT 4.5 mV um, A_beta 0.4 % um,
  dW = dL = 3 nm per instance; gm/I_D 2.73 /V at I_LSB: one unit sigma 0.51 %; the 127 -> 128 carry
  sigma 0.079 LSB: 0.5 LSB is 6.3 sigma. (L = 5 um: 3.2 sigma, about one run in 800 fails.)
- **Termination DAC** (`bias_dac6`): the same units, 6 bits plus one unit always on:
  (c+1) units into its target (two Nx=1 replica diodes: twice the area for the Nx=2 TAR at
  (c+1)/2 LSB of I_T).
- **Targets** (`bias_tgt`, `bias_tgt2`): QR (Nx=1) + R_s (rppd 4 x 2.68 um) + R_o (rppd 0.5 x 18 um)
  fed by I_o = 8 units; NMOS mirror NOD/NO takes I_o back out so that QR carries I_DAC alone.
- **Servo** (`bias_servo`, two of them): two-stage amplifier (bias_ota1: one-unit tail, PMOS pair;
  common-source MC with a 4-unit load; Miller 96 fF MIM + 10 kOhm rppd) drives the gate of the NMOS
  follower MF whose source is the replica TAR's base. The follower makes the path from the
  amplifier to the base a voltage gain of 0.3..0.9 at every code (a current drive would move the
  loop gain with the base conductance, 100x over the codes; the first design oscillated at low
  codes). MF's drain current, the base current, is sensed by the cascoded PMOS mirror PD/PCD and
  copied by PO/PCO to the output (cascode gates on `pg`: compliance to about V_dd - 0.8 V).
  Loop gain (voltage + current injection, typ/slow/fast): crossover 1.4..3.8 MHz at M = 255
  (phase margin 56..74 deg), 3.7..5.8 MHz at M = 0..1 (44..52 deg).
- **CTAT and trim** (`bias_ctat`, `bias_trim`): an OTA (bias_ota4n: four-unit tail, narrow input
  pair: the gm of a one-unit OTA with four times its slew) holds V_be(Q1) across an rppd: CTAT gate
  line `pc`; the trim sums k (PTAT + CTAT) units into an rppd, buffered onto `vtrim` (OTA + NMOS
  sink + 32-unit pull-up, 1.35 pF decoupling).
- **Sleep**: `en` low pulls every gate line to its rail and every OTA output to ground.

## Measured (schematic)

Numbers from `make bias` / the block test (build/results/sch); see the final table in the issue
report. Full scale follows the rppd corner (+-10 %, +170 ppm/K): -11.6 % at slow, +14.7 % at fast.
The transport current the selected TAR gets against the ideal law: within 1 % at typ over the
codes (1.9 LSB of I_T at most); at the corners the HBT model's own corner (wcs/bcs series
resistance) adds -8 % / +17 %: a gain error, which the radar's magnitude calibration takes out
(bias_gamma_err_cal_lsb: what remains after a one-code gain calibration).

## Known limits

- Line regulation: the core's PMOS mirrors (L = 2 um) are not cascoded; 3.0 -> 3.6 V moves the
  full scale by +3 % (18 LSB of |Gamma| at M = 255). The bench recovers to the new value in
  0.1 us. Cascoding P1/P2/P3 and N4 (with a bias from the gate line) would take it out.
- HBT mismatch (the kit: a flat 10 % area sigma) between the replica TAR, QR and the selected TAR
  is a per-cell gain error of |Gamma| (about 2.5 mV of V_be, 10 % of I_T); not held here (the
  brief: do not lean on HBT matching); the radar's calibration takes it per cell.
