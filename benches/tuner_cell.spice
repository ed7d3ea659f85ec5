* Bench: one TAR unit's admittance at its line node with the real blocks' loading and DAC law, for
* the tuner-level Gamma(M,P) table (tools/tuner_gamma.tcl; the RF core's benches/rf_cell.spice with
* the ideal law replaced). Four units, each on its own AC port (the trim bus is an ideal source, so
* the units do not see each other):
*   off k  (XU1): off, base loaded by the steering column's off-state output (ys_off), trim bus at the
*                 bias core's trim voltage vt<k> (k = 0..15)
*   offt k (XU2): off, base network only: the termination TAR's off state as the line bench sees it
*   on M   (XU3): on at magnitude code M = 0..255: the base fed with the bias core's real per-code
*                 output current il<M> (through the steering column: benches/tuner_law.spice, read at
*                 the calibration trim code, the trim bus here at the same level vtcal), base loaded by
*                 the steering column's on-state output (ys_on)
*   tt c   (XU4): the termination TAR at code c = 0..63, fed with the bias core's itt current itl<c>,
*                 base loaded by the bias core's itt output (ys_itt)
* dut: cells/tar/tar.spice build/tuner/sch/blocks.typ.spice
* measures: ycell_points (DATA lines: off k f re im / offt k f re im / on M f re im / tt c f re im)
* The generated file (build/tuner/<view>/blocks.<corner>.spice) holds the law (.param il0..il255,
* itl0..itl63, vt0..vt15, vtcal) and the bench models ys_off, ys_on, ys_itt (one conductance and one
* capacitance to ground each, fitted at 60 GHz to the blocks' own Y_kk, benches/tuner_yout.spice).
* Bench-only ideal elements: the AC ports Vp1..Vp4 (DC 0 V: in the tuner the emitters sit at the
* line's DC return, node A's L1), the trim bus driver Vtr, the current sources Ion/Itt (the bias
* core's measured DC output currents; an ideal current source is open at 60 GHz, the blocks' real
* output admittance is the model beside it), and the bench models.
.include corner.inc
.include dut.inc
.param vtrim=0 ion=0 itt=0 mstep=1
Vtr vt 0 {vtrim}
Vp1 e1 0 dc 0 ac 1
XU1 e1 b1 vt 0 tar_unit
XM1 b1 0 ys_off
Vp2 e2 0 dc 0 ac 1
XU2 e2 b2 vt 0 tar_unit
Vp3 e3 0 dc 0 ac 1
XU3 e3 b3 vt 0 tar_unit
XM3 b3 0 ys_on
Ion 0 b3 {ion}
Vp4 e4 0 dc 0 ac 1
XU4 e4 b4 vt 0 tar_unit
XM4 b4 0 ys_itt
Itt 0 b4 {itt}
* mstep as a node voltage for the control script (bench-only)
Vms pms 0 {mstep}
Rms pms 0 1meg

.control
set noaskquit
* loop counters live in the constants plot (made before any analysis)
let npts = 0
let m = 0
let c = 0
let mlast = 0
let mstep = 1
let j = 0
op
let x = v(pms)
set sms = "$&x"
destroy all
let mstep = floor($sms + 0.5)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam vtrim = {vt$k}
  reset
  ac lin 8 57G 64G
  let y1 = -i(Vp1)/v(e1)
  let y2 = -i(Vp2)/v(e2)
  let j = 0
  while j < 8
    let fg = frequency[j]/1e9
    let yr = real(y1[j])
    let yi = imag(y1[j])
    echo "DATA off $k $&fg $&yr $&yi"
    let yr = real(y2[j])
    let yi = imag(y2[j])
    echo "DATA offt $k $&fg $&yr $&yi"
    let j = j + 1
  end
  let npts = npts + 1
  destroy all
end
alterparam vtrim = {vtcal}
* magnitude codes 0, mstep, 2 mstep, ... and 255
while mlast < 1
  if m >= 255
    let m = 255
    let mlast = 1
  end
  set mm = "$&m"
  alterparam ion = {il$mm}
  reset
  ac lin 8 57G 64G
  let y = -i(Vp3)/v(e3)
  let j = 0
  while j < 8
    let fg = frequency[j]/1e9
    let yr = real(y[j])
    let yi = imag(y[j])
    echo "DATA on $&m $&fg $&yr $&yi"
    let j = j + 1
  end
  let npts = npts + 1
  destroy all
  let m = m + mstep
end
while c < 64
  set cc = "$&c"
  alterparam itt = {itl$cc}
  reset
  ac lin 8 57G 64G
  let y = -i(Vp4)/v(e4)
  let j = 0
  while j < 8
    let fg = frequency[j]/1e9
    let yr = real(y[j])
    let yi = imag(y[j])
    echo "DATA tt $&c $&fg $&yr $&yi"
    let j = j + 1
  end
  let npts = npts + 1
  destroy all
  let c = c + 1
end
echo "MEAS ycell_points = $&npts"
.endc
.end
