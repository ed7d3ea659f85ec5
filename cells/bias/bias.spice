* Glancel bias core (issue 4), schematic. All devices: kit sg13_hv MOS at 3.3 V, npn13G2, rppd/rsil,
* cap_cmim. No ideal element. Sizes and their reasons: cells/bias/notes.md.
*
* Top: bias vdd gnd en a0..a7 c0..c5 t0..t3 isel itt vtrim
*   isel  high-impedance current output to the steering block (selected TAR base): a copy of the
*         base current of a replica TAR (tar_unit) whose base the servo holds at
*         V_target = V_be(Nx=1 replica at I_DAC) + I_DAC R_s + V_T ln 8, I_DAC = M I_LSB (PTAT):
*         the bench law V_b(TAR) = V_be(npn13G2 Nx=2 diode at I_T = 16 I_DAC).
*   itt   the same for the termination TAR (pin btt), I_T,tt = (c+1)/2 LSB of I_T.
*   vtrim trim bus, T x 50 mV (temperature-compensated), low impedance, decoupled.
*   en    1 awake, 0 asleep (everything off, start-up included).
* Needs cells/tar/tar.spice (tar_unit: the replica TARs).
*
* Unit current source: sg13_hv_pmos W = 1 um, L = 10 um per finger on the PTAT gate line pg;
* I_LSB = 0.735 uA x T/300.15 K; a device of n units is w = n um, ng = n.

* ------------------------------------------------------------------ logic (static CMOS)
.subckt bias_inv in out vdd gnd
XMN out in gnd gnd sg13_hv_nmos w=1u l=0.45u
XMP out in vdd vdd sg13_hv_pmos w=1u l=0.4u
.ends bias_inv

* out = NOR(a, b)
.subckt bias_nor2 a b out vdd gnd
XMN1 out a gnd gnd sg13_hv_nmos w=1u l=0.45u
XMN2 out b gnd gnd sg13_hv_nmos w=1u l=0.45u
XMP1 m a vdd vdd sg13_hv_pmos w=2u l=0.4u
XMP2 out b m vdd sg13_hv_pmos w=2u l=0.4u
.ends bias_nor2

* out = s ? i1 : i0 (two transmission gates; sb = NOT s). The decoder is built of these: a mux
* output is always driven through one conducting gate, so no node of the decoder is left held only
* by leakage (the series stacks of NAND/NOR gates are, and they make the DC code sweeps crawl)
.subckt bias_mux s sb i1 i0 out vdd gnd
XN1 i1 s out gnd sg13_hv_nmos w=1u l=0.45u
XP1 i1 sb out vdd sg13_hv_pmos w=1u l=0.4u
XN0 i0 sb out gnd sg13_hv_nmos w=1u l=0.45u
XP0 i0 s out vdd sg13_hv_pmos w=1u l=0.4u
.ends bias_mux

* ------------------------------------------------------------------ PTAT reference with start-up
* Core: Q1 (1 x npn13G2 Nx=1, diode) and Q2 (8 x Nx=1, emitter resistor R1 = 4 x R_u in parallel):
* I_ref = V_T ln 8 / R1 (23.5 uA at 27 C). P1 feeds Q1, P2 (diode, core gate line pg) takes Q2's
* collector current. The core is small (fast); P3 copies I_ref to the NMOS mirror N3/N4, which
* pulls 4 I_ref from PD (W 16 L 5 in 4 fingers = 32 units, diode): the gate line pgd of every unit current source
* (DAC, offsets, OTA tails), I_LSB = I_ref/32. PD's gm settles the large pgd line quickly.
* Start-up: while Y is low and EN is high, MS injects current into q1; once the core runs, MY (a
* pg copy) pulls Y high, X falls, MS and MYN turn off: no current after start, none asleep.
* Asleep: pg and pgd pulled to vdd, q1, nd and Y to ground.
.subckt bias_ref vdd gnd en enb pgd q1
XP1 q1 pg vdd vdd sg13_hv_pmos w=6u l=2u ng=2
XP2 pg pg vdd vdd sg13_hv_pmos w=6u l=2u ng=2
XQ1 q1 q1 gnd gnd npn13G2 Nx=1 selft=0
XQ2A pg q1 e2 gnd npn13G2 Nx=1 selft=0
XQ2B pg q1 e2 gnd npn13G2 Nx=1 selft=0
XQ2C pg q1 e2 gnd npn13G2 Nx=1 selft=0
XQ2D pg q1 e2 gnd npn13G2 Nx=1 selft=0
XQ2E pg q1 e2 gnd npn13G2 Nx=1 selft=0
XQ2F pg q1 e2 gnd npn13G2 Nx=1 selft=0
XQ2G pg q1 e2 gnd npn13G2 Nx=1 selft=0
XQ2H pg q1 e2 gnd npn13G2 Nx=1 selft=0
XR1A e2 gnd gnd rppd w=0.5u l=19u
XR1B e2 gnd gnd rppd w=0.5u l=19u
XR1C e2 gnd gnd rppd w=0.5u l=19u
XR1D e2 gnd gnd rppd w=0.5u l=19u
* distribution to pgd
XP3 nd pg vdd vdd sg13_hv_pmos w=6u l=2u ng=2
XN3 nd nd gnd gnd sg13_hv_nmos w=4u l=2u
XN4 pgd nd gnd gnd sg13_hv_nmos w=4u l=2u
XPD pgd pgd vdd vdd sg13_hv_pmos w=16u l=5u ng=4
* start-up
XMY y pg vdd vdd sg13_hv_pmos w=1.5u l=2u
XMYN y x gnd gnd sg13_hv_nmos w=0.5u l=40u
XNOR y enb x vdd gnd bias_nor2
XIX x z vdd gnd bias_inv
XMS q1 z vdd vdd sg13_hv_pmos w=0.5u l=4u
* sleep
XMSP pg en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2
XMSD pgd en vdd vdd sg13_hv_pmos w=4u l=0.4u ng=2
XMSQ q1 enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
XMSN nd enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
XMSY y enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
.ends bias_ref

* ------------------------------------------------------------------ DAC sources and switches
* Unit: W/L = 0.1 at I_LSB (the old W 1 / L 10 unit's current density: same gate-line voltage);
* matching per LSB of gate area 2.5 um2 (hand/bias.tcl). The sources are fingers of W 4 L 5 (8 units
* each); the binary LSBs below 8 units are single fingers of L 10 with W 0.96 / 2 / 4.08 um, sized by
* simulation to 1 / 2 / 4 units of the W 4 L 5 finger within 0.2 % at typ/slow/fast.
* sw: PMOS switch pair; a = 1 steers the source's current to out, a = 0 to gnd (sources stay on).
.subckt bias_bit1 a out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=0.96u l=10u
XI1 a ab vdd gnd bias_inv
XI2 ab ap vdd gnd bias_inv
XSO out ab x vdd sg13_hv_pmos w=1u l=0.5u
XSD gnd ap x vdd sg13_hv_pmos w=1u l=0.5u
.ends bias_bit1
.subckt bias_bit2 a out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=2u l=10u
XI1 a ab vdd gnd bias_inv
XI2 ab ap vdd gnd bias_inv
XSO out ab x vdd sg13_hv_pmos w=1u l=0.5u
XSD gnd ap x vdd sg13_hv_pmos w=1u l=0.5u
.ends bias_bit2
.subckt bias_bit4 a out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=4.08u l=10u
XI1 a ab vdd gnd bias_inv
XI2 ab ap vdd gnd bias_inv
XSO out ab x vdd sg13_hv_pmos w=1u l=0.5u
XSD gnd ap x vdd sg13_hv_pmos w=1u l=0.5u
.ends bias_bit4
.subckt bias_bit8 a out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=4u l=5u
XI1 a ab vdd gnd bias_inv
XI2 ab ap vdd gnd bias_inv
XSO out ab x vdd sg13_hv_pmos w=2u l=0.5u
XSD gnd ap x vdd sg13_hv_pmos w=2u l=0.5u
.ends bias_bit8
.subckt bias_bit16 a out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=8u l=5u ng=2
XI1 a ab vdd gnd bias_inv
XI2 ab ap vdd gnd bias_inv
XSO out ab x vdd sg13_hv_pmos w=2u l=0.5u
XSD gnd ap x vdd sg13_hv_pmos w=2u l=0.5u
.ends bias_bit16
* thermometer segment: 32 units; sb low = on (sb from the decoder)
.subckt bias_seg32 sb out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
XI2 sb sp vdd gnd bias_inv
XSO out sb x vdd sg13_hv_pmos w=4u l=0.5u ng=2
XSD gnd sp x vdd sg13_hv_pmos w=4u l=0.5u ng=2
.ends bias_seg32

* 8-bit magnitude DAC, segmented: a0..a4 binary (1..16 units), a5..a7 thermometer-decoded to seven
* segments of 32 units (segment k on when the code's top three bits m >= k). I_DAC = M I_LSB into out.
* Worst carry 31 -> 32 (and every 32k-1 -> 32k): one segment against bits 0..4, 63 units in all.
.subckt bias_dac8 a0 a1 a2 a3 a4 a5 a6 a7 out pg vdd gnd
XB0 a0 out pg vdd gnd bias_bit1
XB1 a1 out pg vdd gnd bias_bit2
XB2 a2 out pg vdd gnd bias_bit4
XB3 a3 out pg vdd gnd bias_bit8
XB4 a4 out pg vdd gnd bias_bit16
* thermometer decoder (active low: skb low = segment k on), t_k = (m >= k), m = 4 a7 + 2 a6 + a5:
* t4 = a7, t2 = a6 ? 1 : t4, t6 = a6 ? t4 : 0, t1 = a5 ? 1 : t2, t3 = a5 ? t2 : t4,
* t5 = a5 ? t4 : t6, t7 = a5 ? t6 : 0
XD4 a7 s4b vdd gnd bias_inv
XD5 a5 a5b vdd gnd bias_inv
XD6 a6 a6b vdd gnd bias_inv
XM2 a6 a6b gnd s4b s2b vdd gnd bias_mux
XM6 a6 a6b s4b vdd s6b vdd gnd bias_mux
XM1 a5 a5b gnd s2b s1b vdd gnd bias_mux
XM3 a5 a5b s2b s4b s3b vdd gnd bias_mux
XM5 a5 a5b s4b s6b s5b vdd gnd bias_mux
XM7 a5 a5b s6b vdd s7b vdd gnd bias_mux
XS1 s1b out pg vdd gnd bias_seg32
XS2 s2b out pg vdd gnd bias_seg32
XS3 s3b out pg vdd gnd bias_seg32
XS4 s4b out pg vdd gnd bias_seg32
XS5 s5b out pg vdd gnd bias_seg32
XS6 s6b out pg vdd gnd bias_seg32
XS7 s7b out pg vdd gnd bias_seg32
.ends bias_dac8

* bit of 32 units (termination DAC's MSB)
.subckt bias_bit32 a out pg vdd gnd
XU x pg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
XI1 a ab vdd gnd bias_inv
XI2 ab ap vdd gnd bias_inv
XSO out ab x vdd sg13_hv_pmos w=4u l=0.5u ng=2
XSD gnd ap x vdd sg13_hv_pmos w=4u l=0.5u ng=2
.ends bias_bit32

* 6-bit termination DAC: (c+1) I_LSB into out (one unit always on)
.subckt bias_dac6 c0 c1 c2 c3 c4 c5 out pg vdd gnd
XU0 out pg vdd vdd sg13_hv_pmos w=0.96u l=10u
XB0 c0 out pg vdd gnd bias_bit1
XB1 c1 out pg vdd gnd bias_bit2
XB2 c2 out pg vdd gnd bias_bit4
XB3 c3 out pg vdd gnd bias_bit8
XB4 c4 out pg vdd gnd bias_bit16
XB5 c5 out pg vdd gnd bias_bit32
.ends bias_dac6

* ------------------------------------------------------------------ target voltage
* tgt = V_be(QR at I_DAC) + I_DAC R_s + I_o R_o, I_o = 8 I_LSB (PO), R_o = R_u: I_o R_o = V_T ln 8.
* The NMOS mirror (NOD diode fed by PF, NO sink) takes I_o back out of node d, so that the
* replica carries I_DAC alone. R_s (rsil + rppd) copies the Nx=2 diode's series drop.
.subckt bias_tgt din tgt pg vdd gnd
XPO tgt pg vdd vdd sg13_hv_pmos w=4u l=5u
XRO tgt din gnd rppd w=0.5u l=18u
XPF nf pg vdd vdd sg13_hv_pmos w=4u l=5u
XNOD nf nf gnd gnd sg13_hv_nmos w=6u l=4u
XNO din nf gnd gnd sg13_hv_nmos w=6u l=4u
XRS din dq gnd rppd w=4u l=2.68u
XQR dq dq gnd gnd npn13G2 Nx=1 selft=0
.ends bias_tgt

* termination: replica 2 x Nx=1 (twice the area: I_T,tt = 8 I_x), R_s halved (two in parallel)
.subckt bias_tgt2 din tgt pg vdd gnd
XPO tgt pg vdd vdd sg13_hv_pmos w=4u l=5u
XRO tgt din gnd rppd w=0.5u l=18u
XPF nf pg vdd vdd sg13_hv_pmos w=4u l=5u
XNOD nf nf gnd gnd sg13_hv_nmos w=6u l=4u
XNO din nf gnd gnd sg13_hv_nmos w=6u l=4u
XRSA din dq gnd rppd w=4u l=2.68u
XRSB din dq gnd rppd w=4u l=2.68u
XQRA dq dq gnd gnd npn13G2 Nx=1 selft=0
XQRB dq dq gnd gnd npn13G2 Nx=1 selft=0
.ends bias_tgt2

* ------------------------------------------------------------------ OTAs
* PMOS-input OTA, NMOS mirror load: o rises when pos > neg. Tail from the PTAT gate line pg:
* bias_ota 4 units (2.9 uA), bias_ota1 1 unit (0.74 uA).
.subckt bias_ota pos neg o pg vdd gnd
XPT s pg vdd vdd sg13_hv_pmos w=2u l=5u
XPA n1 pos s vdd sg13_hv_pmos w=10u l=4u ng=2
XPB o neg s vdd sg13_hv_pmos w=10u l=4u ng=2
XNA n1 n1 gnd gnd sg13_hv_nmos w=4u l=8u
XNB o n1 gnd gnd sg13_hv_nmos w=4u l=8u
.ends bias_ota

.subckt bias_ota1 pos neg o pg vdd gnd
XPT s pg vdd vdd sg13_hv_pmos w=0.5u l=5.5u
XPA n1 pos s vdd sg13_hv_pmos w=10u l=4u ng=2
XPB o neg s vdd sg13_hv_pmos w=10u l=4u ng=2
XNA n1 n1 gnd gnd sg13_hv_nmos w=4u l=8u
XNB o n1 gnd gnd sg13_hv_nmos w=4u l=8u
.ends bias_ota1

* four-unit tail with a narrow input pair (strong inversion): about the gm of bias_ota1 with four
* times its output current, for a loop that must slew its output at wake (the CTAT loop)
.subckt bias_ota4n pos neg o pg vdd gnd
XPT s pg vdd vdd sg13_hv_pmos w=2u l=5u
XPA n1 pos s vdd sg13_hv_pmos w=1u l=4u
XPB o neg s vdd sg13_hv_pmos w=1u l=4u
XNA n1 n1 gnd gnd sg13_hv_nmos w=4u l=8u
XNB o n1 gnd gnd sg13_hv_nmos w=4u l=8u
.ends bias_ota4n

* ------------------------------------------------------------------ replica servo
* Holds the replica TAR's base br at tgt and copies its base current to out.
* Two-stage amplifier (bias_ota1, then the common-source NMOS MC with a 4-unit PMOS load PL; Miller
* capacitor CC with nulling resistor RZ from g to o) drives the gate of the NMOS follower MF, whose
* source is the replica base: the follower makes the path from g to br a voltage gain of
* gm_F/(gm_F + g_b) = 0.3..0.9 at every code, so the loop's crossover moves by only about 3x
* over the codes and corners (a current drive of the base would move it with g_b, 100x).
* MF's drain current is the base current: PD (diode through its cascode PCD) senses it, PO copies
* it to out; PCD/PCO cascode both at the gate line pg (V_dd - 1.4 V), so PD and PO see the same
* drain voltage whatever the output's voltage (compliance up to about V_dd - 0.8 V).
* Loop sign: o rises when br > tgt (pos = br), MC pulls g down, MF lowers br.
.subckt bias_servo tgt out vtrim pg en enb vdd gnd
XA br tgt o pg vdd gnd bias_ota1
XMC g o gnd gnd sg13_hv_nmos w=2u l=1u
XPL g pg vdd vdd sg13_hv_pmos w=2u l=5u
XCC o oc cap_cmim w=8u l=8u
XRZ oc g gnd rppd w=0.5u l=20u
XMF pm g br gnd sg13_hv_nmos w=20u l=0.5u ng=4
XPD xd pm vdd vdd sg13_hv_pmos w=40u l=1u ng=8
XPCD pm pg xd vdd sg13_hv_pmos w=40u l=0.5u ng=8
XPO xo pm vdd vdd sg13_hv_pmos w=40u l=1u ng=8
XPCO out pg xo vdd sg13_hv_pmos w=40u l=0.5u ng=8
XRT gnd br vtrim gnd tar_unit
XSO o enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
XSG g enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
XSP pm en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2
.ends bias_servo

* ------------------------------------------------------------------ temperature-compensated trim
* CTAT current: OTA holds V(r2) = V(q1) (= V_be of Q1): I_c = V_be/R_2 in PC; pc is the CTAT gate line.
.subckt bias_ctat q1 pc pg en enb vdd gnd
XA q1 r2 o pg vdd gnd bias_ota4n
XCC o gnd cap_cmim w=56u l=12u
XND pc o gnd gnd sg13_hv_nmos w=2u l=2u
XPD pc pc vdd vdd sg13_hv_pmos w=4u l=5u
XPC r2 pc vdd vdd sg13_hv_pmos w=4u l=5u
XR2 r2 gnd gnd rppd w=0.5u l=60u
XSO o enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
XSP pc en vdd vdd sg13_hv_pmos w=2u l=0.4u ng=2
.ends bias_ctat

.subckt bias_trim t0 t1 t2 t3 vtrim pg pc en enb vdd gnd
* 4-bit reference: units of (1 PTAT + 1 CTAT) current into R_T (rppd)
XU0P x0 pg vdd vdd sg13_hv_pmos w=0.96u l=10u
XU0C x0 pc vdd vdd sg13_hv_pmos w=0.96u l=10u
XU1P x1 pg vdd vdd sg13_hv_pmos w=2u l=10u
XU1C x1 pc vdd vdd sg13_hv_pmos w=2u l=10u
XU2P x2 pg vdd vdd sg13_hv_pmos w=4.08u l=10u
XU2C x2 pc vdd vdd sg13_hv_pmos w=4.08u l=10u
XU3P x3 pg vdd vdd sg13_hv_pmos w=4u l=5u
XU3C x3 pc vdd vdd sg13_hv_pmos w=4u l=5u
XI0 t0 t0b vdd gnd bias_inv
XJ0 t0b t0p vdd gnd bias_inv
XI1 t1 t1b vdd gnd bias_inv
XJ1 t1b t1p vdd gnd bias_inv
XI2 t2 t2b vdd gnd bias_inv
XJ2 t2b t2p vdd gnd bias_inv
XI3 t3 t3b vdd gnd bias_inv
XJ3 t3b t3p vdd gnd bias_inv
XS0O vr t0b x0 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XS0D gnd t0p x0 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XS1O vr t1b x1 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XS1D gnd t1p x1 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XS2O vr t2b x2 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XS2D gnd t2p x2 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XS3O vr t3b x3 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XS3D gnd t3p x3 vdd sg13_hv_pmos w=2u l=0.5u ng=2
XRT vr gnd gnd rppd w=0.5u l=25u
* buffer: OTA drives the NMOS sink MK (Miller C + nulling R to vtrim); PB pulls up 32 I_LSB
XA vtrim vr o pg vdd gnd bias_ota
XMK vtrim o gnd gnd sg13_hv_nmos w=20u l=0.5u ng=4
XPB vtrim pg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
XCM o om cap_cmim w=52u l=12u
XRZ om vtrim gnd rppd w=0.5u l=10u
XCD vtrim gnd cap_cmim w=75u l=12u
XSO o enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
XSV vtrim enb gnd gnd sg13_hv_nmos w=2u l=0.45u ng=2
.ends bias_trim

* ------------------------------------------------------------------ core: reference, DACs, targets
* The part of the top that sets the currents: enable buffer, PTAT reference with start-up, the
* 8-bit magnitude DAC and the 6-bit termination DAC on the gate line pg, and their replica-diode
* targets tm, tt. (A cell of its own so that the Monte Carlo bench can sweep the DAC codes in DC
* with the very netlist the top uses; the servos' and the trim's loops make a code sweep of the
* whole top converge slowly.)
.subckt bias_core vdd gnd en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 tm tt pg q1 enp enb
XE1 en enb vdd gnd bias_inv
XE2 enb enp vdd gnd bias_inv
XREF vdd gnd enp enb pg q1 bias_ref
XDM a0 a1 a2 a3 a4 a5 a6 a7 dm pg vdd gnd bias_dac8
XDT c0 c1 c2 c3 c4 c5 dt pg vdd gnd bias_dac6
XTM dm tm pg vdd gnd bias_tgt
XTT dt tt pg vdd gnd bias_tgt2
.ends bias_core

* ------------------------------------------------------------------ top
.subckt bias vdd gnd en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim
XC vdd gnd en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 tm tt pg q1 enp enb bias_core
XSM tm isel vtrim pg enp enb vdd gnd bias_servo
XST tt itt vtrim pg enp enb vdd gnd bias_servo
XCT q1 pc pg enp enb vdd gnd bias_ctat
XTR t0 t1 t2 t3 vtrim pg pc enp enb vdd gnd bias_trim
.ends bias
