* Bench: noise at node A of the whole tuner (use case 3 at tuner level: the bias core's and the
* steering column's own noise reach the selected TAR's base), on vs off.
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice cells/steer/steer.spice cells/bias/bias.spice cells/tuner/tuner.spice
* measures: noise_on_pv noise_off_pv noise_on_minus_off_pv noise_on_p1_pv noise_on_p32_pv
* As benches/rf_noise.spice (the paper's Fig. 12): the coupler's port 3 is a noiseless 50 Ohm at node
* A (a voltage-controlled current source, which ngspice gives no noise), the output noise voltage at
* node A at 60 GHz. On: cell 1 and cell 32 each at magnitude code mcode (tools/tuner_gamma.tcl picks
* the code whose transport current, through the bias core's real law, is nearest I_BIAS = 1 mA), the
* worse of the two reported; off: B5 = 0 (no cell on; the bias core and the steering column awake).
* Trim and termination codes: tcode, ccode (the table's calibration).
* Bench-only ideal elements: the noiseless port, the test current Iin, L1 (node A's DC return), Vdd
* and the control inputs (ideal levels).
.include corner.inc
.include dut.inc
* noise is not supported with KLU in ngspice: the default sparse solver
.option noopiter rshunt=1e15
.param mcode=85 pcode=0 tcode=0 ccode=32
.param pc={max(pcode-1,0)} en5={pcode > 0 ? 1 : 0}
.func bit(x,k) {floor(x/pow(2,k)) - 2*floor(x/pow(2,k+1))}
Vdd vdd 0 {vdd_corner}
Ven en 0 {vdd_corner}
Vb0 bit0 0 {vdd_corner*bit(pc,0)}
Vb1 bit1 0 {vdd_corner*bit(pc,1)}
Vb2 bit2 0 {vdd_corner*bit(pc,2)}
Vb3 bit3 0 {vdd_corner*bit(pc,3)}
Vb4 bit4 0 {vdd_corner*bit(pc,4)}
Vb5 bit5 0 {vdd_corner*en5}
Va0 a0 0 {vdd_corner*bit(mcode,0)}
Va1 a1 0 {vdd_corner*bit(mcode,1)}
Va2 a2 0 {vdd_corner*bit(mcode,2)}
Va3 a3 0 {vdd_corner*bit(mcode,3)}
Va4 a4 0 {vdd_corner*bit(mcode,4)}
Va5 a5 0 {vdd_corner*bit(mcode,5)}
Va6 a6 0 {vdd_corner*bit(mcode,6)}
Va7 a7 0 {vdd_corner*bit(mcode,7)}
Vc0 c0 0 {vdd_corner*bit(ccode,0)}
Vc1 c1 0 {vdd_corner*bit(ccode,1)}
Vc2 c2 0 {vdd_corner*bit(ccode,2)}
Vc3 c3 0 {vdd_corner*bit(ccode,3)}
Vc4 c4 0 {vdd_corner*bit(ccode,4)}
Vc5 c5 0 {vdd_corner*bit(ccode,5)}
Vt0 t0 0 {vdd_corner*bit(tcode,0)}
Vt1 t1 0 {vdd_corner*bit(tcode,1)}
Vt2 t2 0 {vdd_corner*bit(tcode,2)}
Vt3 t3 0 {vdd_corner*bit(tcode,3)}
XT rfp 0 vdd en bit0 bit1 bit2 bit3 bit4 bit5 a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 tuner
Gport rfp 0 rfp 0 0.02
Iin 0 rfp dc 0 ac 1
L1 rfp 0 1u
.control
set noaskquit
let von1 = 0
let von32 = 0
let voff = 0
foreach pp 0 1 32
  alterparam pcode = $pp
  reset
  noise v(rfp) Iin lin 2 60G 61G
  setplot previous
  let vn = onoise_spectrum[0]*1e12
  if $pp = 0
    let voff = vn
  end
  if $pp = 1
    let von1 = vn
  end
  if $pp = 32
    let von32 = vn
  end
  destroy all
end
let von = von1
if von32 > von1
  let von = von32
end
let dlt = von - voff
echo "MEAS noise_on_p1_pv = $&von1"
echo "MEAS noise_on_p32_pv = $&von32"
echo "MEAS noise_on_pv = $&von"
echo "MEAS noise_off_pv = $&voff"
echo "MEAS noise_on_minus_off_pv = $&dlt"
.endc
.end
