* Bench: bias core wake from sleep (issue 4, bench 3).
* dut: cells/bias/bias.spice cells/tar/tar.spice
* The core sleeps (en = 0) until t_en = 0.5 us, then en rises (10 ns edge, the controller's).
* Settling: the time after t_en from which each output stays within 1/2 LSB of its final (DC,
* awake) value to the end of the window (t = 9 us, t_en + 8.5 us):
*   selected TAR: its base voltage within half the step to the base voltage of code M-1 (both DC,
*     from the same circuit): |Gamma| is a monotonic function of the base voltage (R_TUNE = V_T/I_T,
*     I_T set by V_b), so half a code step of V_b is half an LSB of |Gamma|
*   DAC output I_DAC (replica diode QR's emitter current) within 0.5 I_DAC/M
*   termination TAR base voltage within half the step to code c-1
* wake_settle_us is the largest of the three; an output that never enters its band, or whose end
* value is off its DC value by more than 20 % of its own value (DAC) or 20 mV (bases), gives the run
* window, 8.5 us, which fails the row. (The base voltage, not a law-meter diode, is watched: a
* meter diode would add its own self-heating lag, which the TAR, at V_CE = 0, does not have.)
* Also printed: bias_wake_vtrim_us, the trim bus within 25 mV (half a trim step) of its DC value
* (it sets the off cells' capacitance, the phase; not in wake_settle_us).
* Parameters: code (magnitude code M >= 1), tcode (termination code c >= 1), trimc (trim code), rsw.
.include corner.inc
.include dut.inc
.param rsw=8k vsup={vdd_corner} code=255 tcode=15 trimc=8 opflag=0 dstep=0
.param cx={code-dstep} tx={tcode-dstep}
.option noopiter method=gear rshunt=1e12

Vdd vdd 0 {vsup}
Ven en 0 PWL(0 {vsup*opflag} 0.5u {vsup*opflag} 0.51u {vsup})
Va0 a0 0 {vsup*(floor(cx/1)-2*floor(cx/2))}
Va1 a1 0 {vsup*(floor(cx/2)-2*floor(cx/4))}
Va2 a2 0 {vsup*(floor(cx/4)-2*floor(cx/8))}
Va3 a3 0 {vsup*(floor(cx/8)-2*floor(cx/16))}
Va4 a4 0 {vsup*(floor(cx/16)-2*floor(cx/32))}
Va5 a5 0 {vsup*(floor(cx/32)-2*floor(cx/64))}
Va6 a6 0 {vsup*(floor(cx/64)-2*floor(cx/128))}
Va7 a7 0 {vsup*(floor(cx/128)-2*floor(cx/256))}
Vc0 c0 0 {vsup*(floor(tx/1)-2*floor(tx/2))}
Vc1 c1 0 {vsup*(floor(tx/2)-2*floor(tx/4))}
Vc2 c2 0 {vsup*(floor(tx/4)-2*floor(tx/8))}
Vc3 c3 0 {vsup*(floor(tx/8)-2*floor(tx/16))}
Vc4 c4 0 {vsup*(floor(tx/16)-2*floor(tx/32))}
Vc5 c5 0 {vsup*(floor(tx/32)-2*floor(tx/64))}
Vt0 t0 0 {vsup*(floor(trimc/1)-2*floor(trimc/2))}
Vt1 t1 0 {vsup*(floor(trimc/2)-2*floor(trimc/4))}
Vt2 t2 0 {vsup*(floor(trimc/4)-2*floor(trimc/8))}
Vt3 t3 0 {vsup*(floor(trimc/8)-2*floor(trimc/16))}
XB vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim bias
Rsw isel bl {rsw}
XL 0 bl vtrim 0 tar_unit
Rswt itt blt {rsw}
XLT 0 blt vtrim 0 tar_unit
Vcd cd 0 {code}
Rcd cd 0 1meg
Vtcd tcd 0 {tcode}
Rtcd tcd 0 1meg

.control
set noaskquit
let fin = vector(8)
* DC, awake, at the codes and at the codes one below: final values and the half-step bands
alterparam opflag=1
reset
op
let fin[0] = v(bl)
let fin[1] = -@q.xb.xc.xtm.xqr.qnpn13g2[ie]
let fin[2] = v(blt)
let fin[3] = v(cd)
let fin[6] = v(vtrim)
destroy all
alterparam dstep=1
reset
op
let fin[4] = v(bl)
let fin[5] = v(blt)
destroy all
alterparam dstep=0
alterparam opflag=0
reset
save all @q.xb.xc.xtm.xqr.qnpn13g2[ie]
tran 2n 10u 0 5n
* a transient that stops early (the kit's HBT model now and then collapses the time step) is run
* again with a tighter step limit; a second early stop fails the bench (short window)
let tl = time[length(time)-1]
if tl < 9.99u
  echo "bias_wake: run stopped at $&tl s; again with a 2 ns step limit"
  destroy all
  reset
  save all @q.xb.xc.xtm.xqr.qnpn13g2[ie]
  tran 2n 10u 0 2n
end
let tset = vector(3)
let sig1 = v(bl)
let sig2 = -@q.xb.xc.xtm.xqr.qnpn13g2[ie]
let sig3 = v(blt)
let tol1 = abs(fin[0] - fin[4])/2
let tol2 = 0.5*fin[1]/fin[3]
let tol3 = abs(fin[2] - fin[5])/2
* the window ends at 9 us (the last time points of a run can carry an integration glitch)
let inw = time le 9u
let n = length(time)*mean(inw) - 1
let tend = time[n]
let k = 1
while k < 4
  if k = 1
    let e = abs(sig1 - fin[0]) - tol1
    let bad = abs(sig1[n] - fin[0]) gt 0.02
  end
  if k = 2
    let e = abs(sig2 - fin[1]) - tol2
    let bad = abs(sig2[n]/fin[1] - 1) gt 0.2
  end
  if k = 3
    let e = abs(sig3 - fin[2]) - tol3
    let bad = abs(sig3[n] - fin[2]) gt 0.02
  end
  let outside = (e gt 0)*inw*time
  let ts = vecmax(outside) - 0.5u
  if e[n] > 0
    let ts = tend - 0.5u
  end
  if bad
    let ts = tend - 0.5u
  end
  if tend < 8.99u
    let ts = 8.5u
  end
  let tset[k-1] = ts*1e6
  let k = k + 1
end
* the trim bus (off cells' capacitance: phase, not |Gamma|): within 25 mV (half a 50 mV step)
let e = abs(v(vtrim) - fin[6]) - 0.025
let outside = (e gt 0)*inw*time
let tv = (vecmax(outside) - 0.5u)*1e6
if e[n] > 0
  let tv = (tend - 0.5u)*1e6
end
echo "MEAS bias_wake_vtrim_us = $&tv"
let w1 = tset[0]
let w2 = tset[1]
let w3 = tset[2]
let ws = vecmax(tset)
let b1 = tol1*1e6
let b3 = tol3*1e6
echo "MEAS bias_wake_it_us = $&w1"
echo "MEAS bias_wake_idac_us = $&w2"
echo "MEAS bias_wake_term_us = $&w3"
echo "MEAS bias_wake_band_uv = $&b1"
echo "MEAS bias_wake_tband_uv = $&b3"
echo "MEAS wake_settle_us = $&ws"
* the waveforms for the datasheet (tools/datasheet.tcl): about 400 points to the window's end,
* 'DATA wave t/us v(bl)/V I_DAC/uA v(blt)/V', and the final values with their half-LSB bands,
* 'DATA final fin_bl tol_bl fin_idac/uA tol_idac/uA fin_blt tol_blt'
let f0 = fin[0]
let f1 = fin[1]*1e6
let f2 = fin[2]
let t2 = tol2*1e6
echo "DATA final $&f0 $&tol1 $&f1 $&t2 $&f2 $&tol3"
let stp = floor(n/400) + 1
let kk = 0
while kk <= n
  let w0 = time[kk]*1e6
  let w1 = sig1[kk]
  let w2 = sig2[kk]*1e6
  let w3 = sig3[kk]
  echo "DATA wave $&w0 $&w1 $&w2 $&w3"
  let kk = kk + stp
end
.endc
.end
