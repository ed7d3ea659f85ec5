* Bench: TAR cell at 60 GHz (issue 3 bench 1; also feeds hand/hand.tcl).
* dut: cells/tar/tar.spice
* measures: coff_rs_ff coff_std_ff coff_rs_over_std roff_rs_kohm roff_std_kohm coff_rs_gndbase_ff
*           coff_trim_00..15_ff rtune_ib_* gamma_ib_* rtune_it_* gamma_it_* ibase_it_*_ua
*
* Bench-only ideal elements (not part of any block):
*  - Vp, Vs: the RF port, 0 V DC / 1 V AC on the emitter (resp. collector) node (node A is at
*    DC ground in the product through the coupler and L1, paper Sec. III-B).
*  - Vtr: the trim bus driver (ideal: DC level and AC ground), vtrim = trim level x 50 mV.
*  - Lb 1 uH: the high output impedance of the bias core's current output at 60 GHz (DC only).
*  - Ib: ideal base current into a bare tar_rs (no base network): the paper's Fig. 9 view.
*  - servo (Xrep, Irep, Ev, Rsw): a replica npn13G2 sized as the TAR (Nx=2), diode connected, carries I_T; an ideal
*    voltage copy of its V_be drives the TAR base through the choke (V_b(TAR) = V_be(replica) at DC,
*    base floating at 60 GHz; a transconductor there would ground the base at 60 GHz) (the bias core's law,
*    hand analysis step 5): the TAR's transport current I_T = I_rep. It also supplies what
*    the base network leaks to the trim bus.
.include corner.inc
.include dut.inc
.param vtrim=0 ibias=1u irep=10u mode=0

* reverse-saturated unit (with its base network to the trim bus)
Xrs a brs vt 0 tar_unit
Vp a 0 dc 0 ac 1
Vtr vt 0 {mode==0 ? vtrim : 0}
Lb brs bf 1u
* bare reverse-saturated device, current-fed through the choke (paper Fig. 9 comparison)
Xbare ab bb 0 tar_rs
Vpb ab 0 dc 0 ac 1
Lbb bb bfb 1u
Ib 0 bfb {mode==1 ? ibias : 0}
Rflb bfb 0 1e12
Xrep rep rep 0 0 npn13G2 Nx=2 selft=0
Irep 0 rep {irep}
Ev ev 0 rep 0 1
Rsw ev bf {mode==2 ? 1e-3 : 1e9}
Rfl bf 0 1e12

* standard-connection unit, off at the same trim level
Xst s bst vt 0 tar_unit_std
Vs s 0 dc 0 ac 1

.control
set noaskquit
let f0 = 60e9
define cap(y) imag(y)/(2*pi*f0)

* --- off state at vtrim = 0: both connections
alterparam mode=0
alterparam vtrim=0
reset
ac lin 3 59G 61G
let yrs = -i(Vp)[1]/v(a)[1]
let yst = -i(Vs)[1]/v(s)[1]
let c1 = imag(yrs)/(2*pi*f0)*1e15
let c2 = imag(yst)/(2*pi*f0)*1e15
let r1 = 1/real(yrs)/1e3
let r2 = 1/real(yst)/1e3
echo "MEAS coff_rs_ff = $&c1"
echo "MEAS coff_std_ff = $&c2"
let cratio = c1/c2
echo "MEAS coff_rs_over_std = $&cratio"
echo "MEAS roff_rs_kohm = $&r1"
echo "MEAS roff_std_kohm = $&r2"

* --- off trim: C_off vs base DC voltage, 16 levels 0 .. 0.75 V
foreach k 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  alterparam vtrim = {$k*0.05}
  reset
  ac lin 3 59G 61G
  let yy = -i(Vp)[1]/v(a)[1]
  let cc = imag(yy)/(2*pi*f0)*1e15
  let gg = real(yy)*1e6
  echo "MEAS coff_trim_{$k}_ff = $&cc"
  echo "MEAS goff_trim_{$k}_us = $&gg"
end

* --- on state, current-fed base (paper Fig. 9): R_TUNE and Gamma_N vs I_BIAS
alterparam mode=1
foreach ib 1 3 10 30 100 300 1000
  alterparam ibias = {$ib*1e-6}
  reset
  ac lin 3 59G 61G
  let z = v(ab)[1]/(-i(Vpb)[1])
  let rr = real(z)
  let zp = 50*z/(50+z)
  let gm = mag((zp-50)/(zp+50))
  echo "MEAS rtune_ib_{$ib}u_ohm = $&rr"
  echo "MEAS gamma_ib_{$ib}u = $&gm"
end

* --- on state, replica servo: I_T = 2*I_rep
alterparam mode=2
foreach ir 10 30 100 300 600 1000 1500 2000 3000 4000 5000
  alterparam irep = {$ir*1e-6}
  reset
  op
  let ibq = -i(Lb)*1e6
  let it = $ir
  echo "MEAS ibase_it_{$&it}u_ua = $&ibq"
  ac lin 3 59G 61G
  let z = v(a)[1]/(-i(Vp)[1])
  let rr = real(z)
  let zp = 50*z/(50+z)
  let gm = mag((zp-50)/(zp+50))
  let it = $ir
  echo "MEAS rtune_it_{$&it}u_ohm = $&rr"
  echo "MEAS gamma_it_{$&it}u = $&gm"
end
.endc
.end
