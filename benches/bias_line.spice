* Bench: bias core line step while awake (issue 4, bench 4).
* dut: cells/bias/bias.spice cells/tar/tar.spice
* The supply steps 3.0 -> 3.6 V (1 us edge, from t = 2 us) and back to 3.0 V (1 us edge, from
* t = 9 us), corner temperature and process, awake at code M (255) and termination code 15.
* Watched: the selected TAR's base voltage (|Gamma| is a monotonic function of it), in LSB of
* |Gamma| at code M: one LSB = the base-voltage step from code M-1 to M (DC, at 3.0 V).
*   bias_line_dist_lsb       largest deviation from the DC value at 3.0 V, after the first edge
*   bias_line_reg_lsb        settled value at 3.6 V minus settled value at 3.0 V (line regulation)
*   bias_line_up_us          time after the end of the rising edge (t = 3 us) until the base stays
*                            within 1/2 LSB of its value settled at 3.6 V (at t = 8.9 us)
*   bias_line_down_us        the same after the falling edge (t = 10 us), settled value at 15.9 us
*   bias_line_recover_us     the larger of the two
* Bench-only ideal elements: Vdd (the supply with its step), Ven and the code inputs (the
* controller's levels, on the supply), Rsw (the steering block's on path, rsw Ohm). Loads: tar_unit.
.include corner.inc
.include dut.inc
.param rsw=8k code=255 tcode=15 trimc=8 dstep=0 steps=1
.param cx={code-dstep}
.option noopiter method=gear

Vdd vdd 0 PWL(0 3.0 2u 3.0 3u {3.0+0.6*steps} 9u {3.0+0.6*steps} 10u 3.0 16u 3.0)
Ven en 0 PWL(0 3.0 2u 3.0 3u {3.0+0.6*steps} 9u {3.0+0.6*steps} 10u 3.0 16u 3.0)
Ba0 a0 0 V=v(en)*(floor({cx}/1)-2*floor({cx}/2))
Ba1 a1 0 V=v(en)*(floor({cx}/2)-2*floor({cx}/4))
Ba2 a2 0 V=v(en)*(floor({cx}/4)-2*floor({cx}/8))
Ba3 a3 0 V=v(en)*(floor({cx}/8)-2*floor({cx}/16))
Ba4 a4 0 V=v(en)*(floor({cx}/16)-2*floor({cx}/32))
Ba5 a5 0 V=v(en)*(floor({cx}/32)-2*floor({cx}/64))
Ba6 a6 0 V=v(en)*(floor({cx}/64)-2*floor({cx}/128))
Ba7 a7 0 V=v(en)*(floor({cx}/128)-2*floor({cx}/256))
Bc0 c0 0 V=v(en)*(floor({tcode}/1)-2*floor({tcode}/2))
Bc1 c1 0 V=v(en)*(floor({tcode}/2)-2*floor({tcode}/4))
Bc2 c2 0 V=v(en)*(floor({tcode}/4)-2*floor({tcode}/8))
Bc3 c3 0 V=v(en)*(floor({tcode}/8)-2*floor({tcode}/16))
Bc4 c4 0 V=v(en)*(floor({tcode}/16)-2*floor({tcode}/32))
Bc5 c5 0 V=v(en)*(floor({tcode}/32)-2*floor({tcode}/64))
Bt0 t0 0 V=v(en)*(floor({trimc}/1)-2*floor({trimc}/2))
Bt1 t1 0 V=v(en)*(floor({trimc}/2)-2*floor({trimc}/4))
Bt2 t2 0 V=v(en)*(floor({trimc}/4)-2*floor({trimc}/8))
Bt3 t3 0 V=v(en)*(floor({trimc}/8)-2*floor({trimc}/16))
XB vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim bias
Rsw isel bl {rsw}
XL 0 bl vtrim 0 tar_unit
Rswt itt blt {rsw}
XLT 0 blt vtrim 0 tar_unit

.control
set noaskquit
let fin = vector(4)
* DC at 3.0 V: code M and M-1 (one LSB of base voltage)
op
let fin[0] = v(bl)
destroy all
alterparam dstep=1
reset
op
let fin[1] = v(bl)
destroy all
alterparam dstep=0
reset
tran 2n 16u 0 5n
let tl = time[length(time)-1]
if tl < 15.9u
  echo "bias_line: run stopped at $&tl s; again with a 3 ns step limit"
  destroy all
  reset
  tran 2n 16u 0 3n
end
let lsb = abs(fin[0] - fin[1])
let vb = v(bl)
* settled values at the end of the two plateaus
let i36 = (time le 8.9u)*1
let n36 = length(time)*mean(i36) - 1
let v36 = vb[n36]
let n30 = length(time) - 1
let v30 = vb[n30]
let after = time ge 2u
let dist = vecmax(abs(vb - fin[0])*after)/lsb
let reg = (v36 - fin[0])/lsb
* up edge: last time in 3 us .. 8.9 us outside +-lsb/2 around v36
let win = (time ge 3u)*(time le 8.9u)
let out = (abs(vb - v36) gt lsb/2)*win*time
let tup = (vecmax(out) - 3u)*1e6
if tup < 0
  let tup = 0
end
let win = (time ge 10u)*(time le 15.9u)
let out = (abs(vb - v30) gt lsb/2)*win*time
let tdn = (vecmax(out) - 10u)*1e6
if tdn < 0
  let tdn = 0
end
let trec = tup
if tdn > tup
  let trec = tdn
end
let lsbu = lsb*1e6
echo "MEAS bias_line_lsb_uv = $&lsbu"
echo "MEAS bias_line_dist_lsb = $&dist"
echo "MEAS bias_line_reg_lsb = $&reg"
echo "MEAS bias_line_up_us = $&tup"
echo "MEAS bias_line_down_us = $&tdn"
echo "MEAS bias_line_recover_us = $&trec"
.endc
.end
