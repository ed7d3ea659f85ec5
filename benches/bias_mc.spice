* Bench: magnitude DAC Monte Carlo (issue 4, bench 2, use case 4): DNL and monotonicity per run.
* dut: cells/bias/bias.spice
* Device under test: the magnitude DAC (bias_dac8: sources, switches, thermometer decoder) and the
* replica-diode target that loads its output (bias_tgt), the very subcircuits the top instantiates,
* on a copy of the reference's gate-line diode (XPD of bias_ref) fed with the reference current.
* The reference itself (a PTAT core with start-up) is left out: its mismatch moves every source
* together (a gain, no DNL), and its operating point makes each point of the code sweep slow; the
* servos and the trim are not in the DAC current's path (the whole top's carries, reference
* included, are in benches/bias_top.spice).
* Run with the kit's _mismatch model sections (tools/run_bench.tcl -mismatch 1): every MOS, HBT
* and resistor instance draws its own mismatch; 'setseed {seed}' then 'reset' makes the draw
* reproducible, and each later 'reset' draws the next run.
* Per run, one DC sweep of a code sequence: 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 159 160
* 191 192 223 224 255 (index idx = 0..23; between two codes the changing bits ramp over
* idx + 0.1 .. + 0.9, swept in 0.2 steps; the DAC output current I_DAC is the emitter current of the
* replica diode QR, read where the sweep value is the integer idx: ngspice may insert points
* where a step does not converge). From it, with LSB = (I(255) - I(0))/255, the DNL of the
* twelve carries: the binary ones 0->1, 1->2, 3->4, 7->8, 15->16 and the seven segment carries
* 32k-1 -> 32k (k = 1..7: segment k on, bits 0..4 off). Every code step j -> j+1 of the segmented
* DAC switches its sources in the pattern of one of these (a step inside a segment is a binary
* carry of bits 0..4 with the same devices; 32k-1 -> 32k is the only step that brings a segment
* in), so its random (mismatch) part is the one measured here; what depends on where the step sits
* (the output voltage's effect on the sources) is systematic and is measured over all 256 codes
* by benches/bias_dc.spice at nominal (bias_dnl_max_lsb). dnl of a run = the largest |DNL| of the
* twelve; a run is non-monotonic if one of them is < -1.
* Prints DATA 'mc RUN DNL_MAX DNL_127_128 DNL_MIN MONO' per run, and the figures over all runs.
* Parameters: nruns (40), seed (fixed).
* Bench-only ideal elements: Ipd (the reference current), Vdd (supply at the corner), Ven, Bak (the controller's code inputs,
* 3.3 V CMOS levels, as a function of the swept index), Vnr/Vsd (run count and seed as node
* voltages for the control script).
.include corner.inc
.include dut.inc
.param vsup={vdd_corner} nruns=40 seed=1
* rshunt: 1e12 Ohm from every node to ground (1 pA at 1 V, under 1e-5 of an LSB per node): a DC
* path for nodes held only by leakage, so that the operating points converge
.option noopiter rshunt=1e12

Vdd vdd 0 {vsup}
Ven en 0 {vsup}
Vidx idx 0 0
Ba0 a0 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,1, 1,1, 1.1,1, 1.9,0, 2,0, 2.1,0, 2.9,1, 3,1, 3.1,1, 3.9,0, 4,0, 4.1,0, 4.9,1, 5,1, 5.1,1, 5.9,0, 6,0, 6.1,0, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1, 15.1,1, 15.9,0, 16,0, 16.1,0, 16.9,1, 17,1, 17.1,1, 17.9,0, 18,0, 18.1,0, 18.9,1, 19,1, 19.1,1, 19.9,0, 20,0, 20.1,0, 20.9,1, 21,1, 21.1,1, 21.9,0, 22,0, 22.1,0, 22.9,1, 23,1)
Ba1 a1 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,1, 2,1, 2.1,1, 2.9,1, 3,1, 3.1,1, 3.9,0, 4,0, 4.1,0, 4.9,1, 5,1, 5.1,1, 5.9,0, 6,0, 6.1,0, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1, 15.1,1, 15.9,0, 16,0, 16.1,0, 16.9,1, 17,1, 17.1,1, 17.9,0, 18,0, 18.1,0, 18.9,1, 19,1, 19.1,1, 19.9,0, 20,0, 20.1,0, 20.9,1, 21,1, 21.1,1, 21.9,0, 22,0, 22.1,0, 22.9,1, 23,1)
Ba2 a2 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,1, 4,1, 4.1,1, 4.9,1, 5,1, 5.1,1, 5.9,0, 6,0, 6.1,0, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1, 15.1,1, 15.9,0, 16,0, 16.1,0, 16.9,1, 17,1, 17.1,1, 17.9,0, 18,0, 18.1,0, 18.9,1, 19,1, 19.1,1, 19.9,0, 20,0, 20.1,0, 20.9,1, 21,1, 21.1,1, 21.9,0, 22,0, 22.1,0, 22.9,1, 23,1)
Ba3 a3 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,1, 6,1, 6.1,1, 6.9,1, 7,1, 7.1,1, 7.9,0, 8,0, 8.1,0, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1, 15.1,1, 15.9,0, 16,0, 16.1,0, 16.9,1, 17,1, 17.1,1, 17.9,0, 18,0, 18.1,0, 18.9,1, 19,1, 19.1,1, 19.9,0, 20,0, 20.1,0, 20.9,1, 21,1, 21.1,1, 21.9,0, 22,0, 22.1,0, 22.9,1, 23,1)
Ba4 a4 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,1, 8,1, 8.1,1, 8.9,1, 9,1, 9.1,1, 9.9,0, 10,0, 10.1,0, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,1, 13,1, 13.1,1, 13.9,0, 14,0, 14.1,0, 14.9,1, 15,1, 15.1,1, 15.9,0, 16,0, 16.1,0, 16.9,1, 17,1, 17.1,1, 17.9,0, 18,0, 18.1,0, 18.9,1, 19,1, 19.1,1, 19.9,0, 20,0, 20.1,0, 20.9,1, 21,1, 21.1,1, 21.9,0, 22,0, 22.1,0, 22.9,1, 23,1)
Ba5 a5 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,0, 8,0, 8.1,0, 8.9,0, 9,0, 9.1,0, 9.9,1, 10,1, 10.1,1, 10.9,1, 11,1, 11.1,1, 11.9,0, 12,0, 12.1,0, 12.9,0, 13,0, 13.1,0, 13.9,1, 14,1, 14.1,1, 14.9,1, 15,1, 15.1,1, 15.9,0, 16,0, 16.1,0, 16.9,0, 17,0, 17.1,0, 17.9,1, 18,1, 18.1,1, 18.9,1, 19,1, 19.1,1, 19.9,0, 20,0, 20.1,0, 20.9,0, 21,0, 21.1,0, 21.9,1, 22,1, 22.1,1, 22.9,1, 23,1)
Ba6 a6 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,0, 8,0, 8.1,0, 8.9,0, 9,0, 9.1,0, 9.9,0, 10,0, 10.1,0, 10.9,0, 11,0, 11.1,0, 11.9,1, 12,1, 12.1,1, 12.9,1, 13,1, 13.1,1, 13.9,1, 14,1, 14.1,1, 14.9,1, 15,1, 15.1,1, 15.9,0, 16,0, 16.1,0, 16.9,0, 17,0, 17.1,0, 17.9,0, 18,0, 18.1,0, 18.9,0, 19,0, 19.1,0, 19.9,1, 20,1, 20.1,1, 20.9,1, 21,1, 21.1,1, 21.9,1, 22,1, 22.1,1, 22.9,1, 23,1)
Ba7 a7 0 V={vsup}*pwl(v(idx), 0,0, 0.1,0, 0.9,0, 1,0, 1.1,0, 1.9,0, 2,0, 2.1,0, 2.9,0, 3,0, 3.1,0, 3.9,0, 4,0, 4.1,0, 4.9,0, 5,0, 5.1,0, 5.9,0, 6,0, 6.1,0, 6.9,0, 7,0, 7.1,0, 7.9,0, 8,0, 8.1,0, 8.9,0, 9,0, 9.1,0, 9.9,0, 10,0, 10.1,0, 10.9,0, 11,0, 11.1,0, 11.9,0, 12,0, 12.1,0, 12.9,0, 13,0, 13.1,0, 13.9,0, 14,0, 14.1,0, 14.9,0, 15,0, 15.1,0, 15.9,1, 16,1, 16.1,1, 16.9,1, 17,1, 17.1,1, 17.9,1, 18,1, 18.1,1, 18.9,1, 19,1, 19.1,1, 19.9,1, 20,1, 20.1,1, 20.9,1, 21,1, 21.1,1, 21.9,1, 22,1, 22.1,1, 22.9,1, 23,1)
Vc0 c0 0 {vsup}
Vc1 c1 0 {vsup}
Vc2 c2 0 {vsup}
Vc3 c3 0 {vsup}
Vc4 c4 0 0
Vc5 c5 0 0
* bench copy of the gate-line diode (bias_ref's XPD), fed with the reference current (I_ref, PTAT)
Ipd pg 0 {23.5e-6*(temp_corner+273.15)/300.15}
XPD pg pg vdd vdd sg13_hv_pmos w=16u l=5u ng=4
XDM a0 a1 a2 a3 a4 a5 a6 a7 dm pg vdd 0 bias_dac8
XTM dm tm pg vdd 0 bias_tgt
Vnr nr 0 {nruns}
Rnr nr 0 1meg

.control
set noaskquit
* the seed must be a literal here: it is the bench's fixed seed (1)
setseed 1
reset
let code = vector(256)
* loop state lives in vectors of the constants plot (made before any analysis), assigned by index
let ctl = vector(4)*0
let ctl[1] = 1
let ic = vector(24)
while ctl[0] < ctl[1]
  save all @q.xtm.xqr.qnpn13g2[ie]
  dc vidx 0 23.01 0.2
  if ctl[0] = 0
    let ctl[1] = floor(v(nr)[0] + 0.5)
  end
  let ie = -@q.xtm.xqr.qnpn13g2[ie]
  let npts = length(ie)
  let sw = v(idx)
  let swend = sw[npts-1]
  if swend < 22.9
    let rr = ctl[0] + 1
    echo "bias_mc: run $&rr: the code sweep stopped after $&npts points"
    let ic = ic*0 + 1
  else
    let i = 0
    let j = 0
    while i < 24
      while sw[j] < i - 1e-3
        let j = j + 1
      end
      let ic[i] = ie[j]
      let i = i + 1
    end
  end
  let lsb = (ic[23] - ic[0])/255
  let ddv = vector(12)
  let ddv[0] = (ic[1] - ic[0])/lsb - 1
  let ddv[1] = (ic[2] - ic[1])/lsb - 1
  let ddv[2] = (ic[4] - ic[3])/lsb - 1
  let ddv[3] = (ic[6] - ic[5])/lsb - 1
  let ddv[4] = (ic[8] - ic[7])/lsb - 1
  let ddv[5] = (ic[10] - ic[9])/lsb - 1
  let ddv[6] = (ic[12] - ic[11])/lsb - 1
  let ddv[7] = (ic[14] - ic[13])/lsb - 1
  let ddv[8] = (ic[16] - ic[15])/lsb - 1
  let ddv[9] = (ic[18] - ic[17])/lsb - 1
  let ddv[10] = (ic[20] - ic[19])/lsb - 1
  let ddv[11] = (ic[22] - ic[21])/lsb - 1
  let ddir = vecmax(abs(ddv))
  let dmin = vecmin(ddv)
  let d7 = ddv[8]
  let mono = 0
  if dmin < -1
    let mono = 1
  end
  if swend < 22.9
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
