* Bench: bias core start-up with the supply (issue 4, bench 5).
* dut: cells/bias/bias.spice cells/tar/tar.spice
* The supply ramps from 0 V to the corner's supply in t_r = 1 us, 100 us and 1 ms, with enable
* tied to the supply (awake from the first volt: the start-up circuit has to act while the
* supply is still rising), magnitude code 255, termination code 15. Each ramp is one transient
* from all nodes at 0 V (uic), run to t_r + 10 us.
* Started = at the end, the DAC output current (replica diode QR) and the selected TAR's base
* voltage are within 1 % and 2 mV of their DC values (op, awake, same code): the reference is not
* in its zero-current state.
*   bias_startup_r1_ok, _r100_ok, _r1000_ok   1 if started, else 0
*   bias_startup_r1_us, ...                   time after the end of the ramp until I_DAC stays
*                                             within 1 % of its DC value (0 if already there)
*   bias_startup_fail                         ramps that did not start (must be 0)
* Bench-only ideal elements: Vdd (the ramping supply), the code inputs and en (the controller's
* levels, on the supply), Rsw/Rswt (the steering block's on path). Loads: tar_unit.
.include corner.inc
.include dut.inc
.param rsw=8k vsup={vdd_corner} code=255 tcode=15 trimc=8 tramp=1u ramp=0
* rshunt 1e12 Ohm from every node to ground (1 pA at 1 V) and reltol 1e-4: the ramps at fast
* (-40 C) pass through supplies where the core's HBTs carry almost nothing; with the defaults the
* transient stopped there (timestep too small at Q1)
.option noopiter method=gear rshunt=1e12 reltol=1e-4

Vdd vdd 0 PWL(0 {vsup*(1-ramp)} {tramp} {vsup} {tramp+20u} {vsup})
Ben en 0 V=v(vdd)
Ba0 a0 0 V=v(vdd)*(floor({code}/1)-2*floor({code}/2))
Ba1 a1 0 V=v(vdd)*(floor({code}/2)-2*floor({code}/4))
Ba2 a2 0 V=v(vdd)*(floor({code}/4)-2*floor({code}/8))
Ba3 a3 0 V=v(vdd)*(floor({code}/8)-2*floor({code}/16))
Ba4 a4 0 V=v(vdd)*(floor({code}/16)-2*floor({code}/32))
Ba5 a5 0 V=v(vdd)*(floor({code}/32)-2*floor({code}/64))
Ba6 a6 0 V=v(vdd)*(floor({code}/64)-2*floor({code}/128))
Ba7 a7 0 V=v(vdd)*(floor({code}/128)-2*floor({code}/256))
Bc0 c0 0 V=v(vdd)*(floor({tcode}/1)-2*floor({tcode}/2))
Bc1 c1 0 V=v(vdd)*(floor({tcode}/2)-2*floor({tcode}/4))
Bc2 c2 0 V=v(vdd)*(floor({tcode}/4)-2*floor({tcode}/8))
Bc3 c3 0 V=v(vdd)*(floor({tcode}/8)-2*floor({tcode}/16))
Bc4 c4 0 V=v(vdd)*(floor({tcode}/16)-2*floor({tcode}/32))
Bc5 c5 0 V=v(vdd)*(floor({tcode}/32)-2*floor({tcode}/64))
Bt0 t0 0 V=v(vdd)*(floor({trimc}/1)-2*floor({trimc}/2))
Bt1 t1 0 V=v(vdd)*(floor({trimc}/2)-2*floor({trimc}/4))
Bt2 t2 0 V=v(vdd)*(floor({trimc}/4)-2*floor({trimc}/8))
Bt3 t3 0 V=v(vdd)*(floor({trimc}/8)-2*floor({trimc}/16))
XB vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim bias
Rsw isel bl {rsw}
XL 0 bl vtrim 0 tar_unit
Rswt itt blt {rsw}
XLT 0 blt vtrim 0 tar_unit

.control
set noaskquit
let fin = vector(2)
let res = vector(6)
let nfail = vector(2)*0
* DC, awake
op
let fin[0] = -@q.xb.xc.xtm.xqr.qnpn13g2[ie]
let fin[1] = v(bl)
destroy all
alterparam ramp=1
let k = 0
foreach tr 1u 100u 1m
  alterparam tramp = $tr
  reset
  save all @q.xb.xc.xtm.xqr.qnpn13g2[ie]
  let tstop = $tr + 10u
  let tmax = tstop/2000
  if tmax > 50n
    let tmax = 50n
  end
  tran 1n $&tstop 0 $&tmax uic
  let tl = time[length(time)-1]
  if tl < tstop*0.999
    echo "bias_startup: ramp $tr stopped at $&tl s; again with half the step limit"
    destroy all
    reset
    save all @q.xb.xc.xtm.xqr.qnpn13g2[ie]
    let tmax = tmax/2
    tran 1n $&tstop 0 $&tmax uic
  end
  let n = length(time) - 1
  let id = -@q.xb.xc.xtm.xqr.qnpn13g2[ie]
  let ok = 1
  if abs(id[n]/fin[0] - 1) > 0.01
    let ok = 0
  end
  if abs(v(bl)[n] - fin[1]) > 2m
    let ok = 0
  end
  let tend = time[n] - 10u
  let out = (abs(id/fin[0] - 1) gt 0.01)*(time ge tend)*time
  let ts = (vecmax(out) - tend)*1e6
  if ts < 0
    let ts = 0
  end
  if ok = 0
    let ts = 10
  end
  let res[2*k] = ok
  let res[2*k+1] = ts
  let nfail[0] = nfail[0] + 1 - ok
  destroy all
  let k = k + 1
end
let o1 = res[0]
let t1 = res[1]
let o2 = res[2]
let t2 = res[3]
let o3 = res[4]
let t3 = res[5]
let nf = nfail[0]
echo "MEAS bias_startup_r1_ok = $&o1"
echo "MEAS bias_startup_r1_us = $&t1"
echo "MEAS bias_startup_r100_ok = $&o2"
echo "MEAS bias_startup_r100_us = $&t2"
echo "MEAS bias_startup_r1000_ok = $&o3"
echo "MEAS bias_startup_r1000_us = $&t3"
echo "MEAS bias_startup_fail = $&nf"
.endc
.end
