* Bench: magnitude DAC Monte Carlo (issue 4, bench 2, use case 4): DNL and monotonicity per run.
* dut: cells/bias/bias.spice
* Device under test: bias_core, the part of the top cell (cells/bias/bias.spice) that sets the DAC
* current: enable buffer, PTAT reference with start-up, the 8-bit DAC on its gate line and the
* replica-diode target that loads the DAC output, the very subcircuit the top instantiates. The
* servos and the trim (not in the DAC current's path) are left out: their loops make a DC code
* sweep of the whole top converge slowly (the full top's DNL is in benches/bias_dnl.spice).
* Run with the kit's _mismatch model sections (tools/run_bench.tcl -mismatch 1): every MOS, HBT
* and resistor instance draws its own mismatch; 'setseed {seed}' then 'reset' makes the draw
* reproducible, and each later 'reset' draws the next run.
* Per run, one DC sweep of a code sequence: 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 255 (index
* idx = 0..15; between two codes the changing bits ramp over idx + 0.1 .. + 0.9, 0.1 steps; the
* DAC output current I_DAC is the emitter current of the replica diode QR, read at integer idx).
* From it, with LSB = (I(255) - I(0))/255, the DNL of the eight transitions 0->1, 1->2, 3->4, 7->8,
* .., 127->128. Every code step j -> j+1 of a binary DAC switches bits 0..k on and off in the same
* pattern as one of these (k = the lowest zero bit of j), so its random (mismatch) part is the one
* measured here; what depends on where the step sits (the output voltage's effect on the bit
* currents) is systematic and is measured over all 256 codes by benches/bias_dc.spice at nominal
* (bias_dnl_max_lsb, about 0.02 LSB). dnl of a run = the largest |DNL| of the eight; a run is
* non-monotonic if one of them is < -1.
* Prints DATA 'mc RUN DNL_MAX DNL_127_128 DNL_MIN MONO' per run, and the figures over all runs.
* Parameters: nruns (40), seed (fixed).
* Bench-only ideal elements: Vdd (supply at the corner), Ven, Bak (the controller's code inputs,
* 3.3 V CMOS levels, as a function of the swept index), Vnr/Vsd (run count and seed as node
* voltages for the control script).
.include corner.inc
.include dut.inc
.param vsup={vdd_corner} nruns=40 seed=1
.option noopiter

Vdd vdd 0 {vsup}
Ven en 0 {vsup}
Vidx idx 0 0
Ba0 a0 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,1, 1,1, 1.1,1, 1.9,0, 2,0, 2.1,0, 2.9,1, 3,1, 3.1,1, 3.9,0, 4,0, 4.1,0, 4.9,1, 5,1, 5.1,1, 5.9,0, 6,0, 6.1,0, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1)
Ba1 a1 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,1, 2,1, 2.1,1, 2.9,1, 3,1, 3.1,1, 3.9,0, 4,0, 4.1,0, 4.9,1, 5,1, 5.1,1, 5.9,0, 6,0, 6.1,0, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1)
Ba2 a2 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,1, 4,1, 4.1,1, 4.9,1, 5,1, 5.1,1, 5.9,0, 6,0, 6.1,0, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1)
Ba3 a3 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,1, 6,1, 6.1,1, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1)
Ba4 a4 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,1, 8,1, 8.1,1, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1)
Ba5 a5 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,0, 8,0, 8.1,0, 8.9,0, 9,0, 9.1,0, 9.9,1, 10,1, 10.1,1, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1)
Ba6 a6 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,0, 8,0, 8.1,0, 8.9,0, 9,0, 9.1,0, 9.9,0, 10,0, 10.1,0, 10.9,0, 11,0, 11.1,0, 11.9,1, 12,1, 12.1,1, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1)
Ba7 a7 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,0, 8,0, 8.1,0, 8.9,0, 9,0, 9.1,0, 9.9,0, 10,0, 10.1,0, 10.9,0, 11,0, 11.1,0, 11.9,0, 12,0, 12.1,0, 12.9,0, 13,0, 13.1,0, 13.9,1, 14,1, 14.1,1, 14.9,1, 15,1)
Vc0 c0 0 {vsup}
Vc1 c1 0 {vsup}
Vc2 c2 0 {vsup}
Vc3 c3 0 {vsup}
Vc4 c4 0 0
Vc5 c5 0 0
XC vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 tm tt pg q1 enp enb bias_core
Vnr nr 0 {nruns}
Rnr nr 0 1meg

.control
set noaskquit
* the seed must be a literal here: it is the bench's fixed seed (1)
setseed 1
reset
let seq = vector(16)
let seq[0] = 0
let seq[1] = 1
let seq[2] = 2
let seq[3] = 3
let seq[4] = 4
let seq[5] = 7
let seq[6] = 8
let seq[7] = 15
let seq[8] = 16
let seq[9] = 31
let seq[10] = 32
let seq[11] = 63
let seq[12] = 64
let seq[13] = 127
let seq[14] = 128
let seq[15] = 255
let code = vector(256)
* loop state lives in vectors of the constants plot (made before any analysis), assigned by index
let ctl = vector(4)*0
let ctl[1] = 1
let ic = vector(16)
while ctl[0] < ctl[1]
  save all @q.xc.xtm.xqr.qnpn13g2[ie]
  dc vidx 0 15 0.1
  if ctl[0] = 0
    let ctl[1] = floor(v(nr)[0] + 0.5)
  end
  let ie = -@q.xc.xtm.xqr.qnpn13g2[ie]
  let npts = length(ie)
  if npts < 151
    let rr = ctl[0] + 1
    echo "bias_mc: run $&rr: the code sweep stopped after $&npts points"
    let ic = ic*0 + 1
  else
    let i = 0
    while i < 16
      let ic[i] = ie[10*i]
      let i = i + 1
    end
  end
  let lsb = (ic[15] - ic[0])/255
  let ddv = vector(8)
  let ddv[0] = (ic[1] - ic[0])/lsb - 1
  let ddv[1] = (ic[2] - ic[1])/lsb - 1
  let ddv[2] = (ic[4] - ic[3])/lsb - 1
  let ddv[3] = (ic[6] - ic[5])/lsb - 1
  let ddv[4] = (ic[8] - ic[7])/lsb - 1
  let ddv[5] = (ic[10] - ic[9])/lsb - 1
  let ddv[6] = (ic[12] - ic[11])/lsb - 1
  let ddv[7] = (ic[14] - ic[13])/lsb - 1
  let ddir = vecmax(abs(ddv))
  let dmin = vecmin(ddv)
  let d7 = ddv[7]
  let mono = 0
  if dmin < -1
    let mono = 1
  end
  if npts < 151
    let ddir = 99
    let mono = 1
  end
  let rr = ctl[0] + 1
  echo "DATA mc $&rr $&ddir $&d7 $&dmin $&mono"
  if ddir > ctl[2]
    let ctl[2] = ddir
  end
  let ctl[3] = ctl[3] + mono
  destroy all
  reset
  let ctl[0] = ctl[0] + 1
end
let dmax = ctl[2]
let nmono = ctl[3]
let nrun = ctl[0]
echo "MEAS dnl_mc_max_lsb = $&dmax"
echo "MEAS mono_mc_fail_runs = $&nmono"
echo "MEAS bias_mc_runs = $&nrun"
.endc
.end
