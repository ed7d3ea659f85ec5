* Bench: the bias core's real DAC law as the tuner sees it (tuner-level Gamma table,
* tools/tuner_gamma.tcl): the base current the bias core gives the selected TAR through the
* steering column, and the base voltage and transport current it sets; the termination output; the
* trim bus.
* dut: cells/tar/tar.spice cells/steer/steer.spice cells/bias/bias.spice
* measures: law_points (DATA lines: law M isel_ua vb_v ie_ua idac_ua iteff_ua / tlaw c itt_ua vbt_v itt_ua / vtrim k v)
* The circuit is the tuner's DC state without the line: bias core (isel, itt, vtrim), steering
* column with cell 1 selected (B5 = 1, B4..B0 = 0), a tar_unit on every output and on btt, emitters
* at DC ground (in the tuner the line and node A's L1 return them to ground). ie: the measured cell's
* emitter current; iteff: the law meter's current (below).
* Method: one operating point per code (the code bits set by altering ideal sources) at sampled codes:
* magnitude M in {0 1 2 4 8 16 32 48 64 96 128 160 192 224 255} at trim code tcal and termination
* code ccal; termination c in {0 1 3 7 15 31 63} at M = mref; trim k = 0..15 (every code: the trim bus
* clips near 0 V at the slow corner, so its bits do not superpose).
* tools/tuner_gamma.tcl interpolates the codes between (log I vs log code for the currents, the
* and reports the interpolation check codes (M = 48, 160: left out of the interpolation, compared).
* (A DC sweep of the code through the whole top, as benches/bias_dc.spice does for the DAC alone,
* takes about 25 min a corner here: the servo loops make every step slow.)
* Bench-only ideal elements: Vdd, Ven, the steering and code inputs (the controller's 3.3 V CMOS
* levels), Ve1/Vet (0 V current meters).
.include corner.inc
.include dut.inc
.option klu noopiter rshunt=1e15
.param vsup={vdd_corner} tcal=8 ccal=32 mref=128
.func bit(x,k) {floor(x/pow(2,k)) - 2*floor(x/pow(2,k+1))}
Vdd vdd 0 {vsup}
Ven en 0 {vsup}
Vb0 bit0 0 0
Vb1 bit1 0 0
Vb2 bit2 0 0
Vb3 bit3 0 0
Vb4 bit4 0 0
Vb5 bit5 0 {vsup}
Va0 a0 0 {vsup*bit(mref,0)}
Va1 a1 0 {vsup*bit(mref,1)}
Va2 a2 0 {vsup*bit(mref,2)}
Va3 a3 0 {vsup*bit(mref,3)}
Va4 a4 0 {vsup*bit(mref,4)}
Va5 a5 0 {vsup*bit(mref,5)}
Va6 a6 0 {vsup*bit(mref,6)}
Va7 a7 0 {vsup*bit(mref,7)}
Vc0 c0 0 {vsup*bit(ccal,0)}
Vc1 c1 0 {vsup*bit(ccal,1)}
Vc2 c2 0 {vsup*bit(ccal,2)}
Vc3 c3 0 {vsup*bit(ccal,3)}
Vc4 c4 0 {vsup*bit(ccal,4)}
Vc5 c5 0 {vsup*bit(ccal,5)}
Vt0 t0 0 {vsup*bit(tcal,0)}
Vt1 t1 0 {vsup*bit(tcal,1)}
Vt2 t2 0 {vsup*bit(tcal,2)}
Vt3 t3 0 {vsup*bit(tcal,3)}
* the parameters as node voltages for the control script (bench-only)
Vpr1 pr1 0 {tcal}
Rpr1 pr1 0 1meg
Vpr2 pr2 0 {ccal}
Rpr2 pr2 0 1meg
Vpr3 pr3 0 {mref}
Rpr3 pr3 0 1meg
XB vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim bias
Vms isel iss 0
XS bit0 bit1 bit2 bit3 bit4 bit5 en iss b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 vtrim vdd 0 steer
Ve1 e1 0 0
XU1 e1 b1 vtrim 0 tar_unit
XU2 0 b2 vtrim 0 tar_unit
XU3 0 b3 vtrim 0 tar_unit
XU4 0 b4 vtrim 0 tar_unit
XU5 0 b5 vtrim 0 tar_unit
XU6 0 b6 vtrim 0 tar_unit
XU7 0 b7 vtrim 0 tar_unit
XU8 0 b8 vtrim 0 tar_unit
XU9 0 b9 vtrim 0 tar_unit
XU10 0 b10 vtrim 0 tar_unit
XU11 0 b11 vtrim 0 tar_unit
XU12 0 b12 vtrim 0 tar_unit
XU13 0 b13 vtrim 0 tar_unit
XU14 0 b14 vtrim 0 tar_unit
XU15 0 b15 vtrim 0 tar_unit
XU16 0 b16 vtrim 0 tar_unit
XU17 0 b17 vtrim 0 tar_unit
XU18 0 b18 vtrim 0 tar_unit
XU19 0 b19 vtrim 0 tar_unit
XU20 0 b20 vtrim 0 tar_unit
XU21 0 b21 vtrim 0 tar_unit
XU22 0 b22 vtrim 0 tar_unit
XU23 0 b23 vtrim 0 tar_unit
XU24 0 b24 vtrim 0 tar_unit
XU25 0 b25 vtrim 0 tar_unit
XU26 0 b26 vtrim 0 tar_unit
XU27 0 b27 vtrim 0 tar_unit
XU28 0 b28 vtrim 0 tar_unit
XU29 0 b29 vtrim 0 tar_unit
XU30 0 b30 vtrim 0 tar_unit
XU31 0 b31 vtrim 0 tar_unit
XU32 0 b32 vtrim 0 tar_unit
* law meter (as benches/bias_top.spice): the transport current the RF tables' ideal law assigns to the
* base voltage the bias core gives cell 1: an npn13G2 Nx=2 diode (selft=0, as the RF benches' replica)
* held at that voltage by an ideal copy (bench-only Eit)
Eit mi 0 b1 0 1
Vmi mi mq 0
XQM mq mq 0 0 npn13G2 Nx=2 selft=0
Vmt itt btt 0
Vet et 0 0
XTT et btt vtrim 0 tar_unit

.control
set noaskquit
* loop counters and lists live in the constants plot (made before any analysis)
let npts = 0
let q = 0
let lv = 0
let vs = 0
let tcal = 0
let ccal = 0
let mref = 0
let ml = vector(15)
compose ml values 0 1 2 4 8 16 32 48 64 96 128 160 192 224 255
let cl = vector(7)
compose cl values 0 1 3 7 15 31 63
let kl = vector(16)
compose kl values 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
let i = 0
let m = 0
op
let x = v(vdd)
set s0 = "$&x"
let x = v(pr1)
set s1 = "$&x"
let x = v(pr2)
set s2 = "$&x"
let x = v(pr3)
set s3 = "$&x"
destroy all
let vs = $s0
let tcal = floor($s1 + 0.5)
let ccal = floor($s2 + 0.5)
let mref = floor($s3 + 0.5)
* ---- magnitude codes (trim tcal, termination ccal)
let i = 0
while i < length(ml)
  let m = ml[i]
  let q = 0
  while q < 8
    let lv = vs*(floor(m/2^q) - 2*floor(m/2^(q+1)))
    alter va$&q dc = $&lv
    let q = q + 1
  end
  op
  let a1 = i(vms)*1e6
  let a2 = v(b1)
  let a3 = i(ve1)*1e6
  let a4 = -@q.xb.xc.xtm.xqr.qnpn13g2[ie]*1e6
  let a5 = i(vmi)*1e6
  echo "DATA law $&m $&a1 $&a2 $&a3 $&a4 $&a5"
  let npts = npts + 1
  destroy all
  let i = i + 1
end
* ---- termination codes (magnitude mref)
let m = mref
let q = 0
while q < 8
  let lv = vs*(floor(m/2^q) - 2*floor(m/2^(q+1)))
  alter va$&q dc = $&lv
  let q = q + 1
end
let i = 0
while i < length(cl)
  let c = cl[i]
  let q = 0
  while q < 6
    let lv = vs*(floor(c/2^q) - 2*floor(c/2^(q+1)))
    alter vc$&q dc = $&lv
    let q = q + 1
  end
  op
  let a1 = i(vmt)*1e6
  let a2 = v(btt)
  let a3 = i(vet)*1e6
  echo "DATA tlaw $&c $&a1 $&a2 $&a3"
  let npts = npts + 1
  destroy all
  let i = i + 1
end
* ---- trim codes (termination back at ccal)
let c = ccal
let q = 0
while q < 6
  let lv = vs*(floor(c/2^q) - 2*floor(c/2^(q+1)))
  alter vc$&q dc = $&lv
  let q = q + 1
end
let i = 0
while i < length(kl)
  let k = kl[i]
  let q = 0
  while q < 4
    let lv = vs*(floor(k/2^q) - 2*floor(k/2^(q+1)))
    alter vt$&q dc = $&lv
    let q = q + 1
  end
  op
  let a1 = v(vtrim)
  echo "DATA vtrim $&k $&a1"
  let npts = npts + 1
  destroy all
  let i = i + 1
end
echo "MEAS law_points = $&npts"
.endc
.end
