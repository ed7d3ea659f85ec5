* Bench: steer one-hot check over all codes, steering error, off-cell leakage at 125 C, static and
* sleep current of the decoder (issue 5, benches 1 and 3). Short form of make test.
* dut: cells/tar/tar.spice cells/steer/steer.spice
*
* Load: at every output the real TAR unit (cells/tar/tar.spice tar_unit, its own base network to
* the trim bus), emitters at DC ground (node A's DC return in the radar). The trim bus vt is held
* at vtr (0.40 V, mid-range of the 0..0.75 V trim) by an ideal source standing for the bias core's
* trim output.
* Full scale: I_B(FS), the base current of a reference tar_unit driven as the bias core drives the
* selected cell at M = 255 (replica npn13G2 Nx = 2 at I_T = 3 mA x T/300.15 K, PTAT, its V_be
* copied onto the base by an ideal E source, as in benches/rf_cell.spice); LSB = I_B(FS)/255.
* The bias core's output (isel) is an ideal current source Iin from its own supply node vds
* (Vds = vdd, so that the decoder's supply current is measured alone), limited at the supply by
* the clamp diode Dcl (compliance of a PMOS source); Vmi measures what it delivers.
* Codes: DC sweeps of u in Gray order (one input bit changes per step, which the Newton
* iteration follows without restarts): en = bit 6, (B5..B0) = bits 5..0 of gray(u); u = 64..127
* are the 64 codes with en = 1, u = 0..63 the 64 with en = 0.
* Every code with en = 1 and B5 = 1 must turn on exactly cell P = (B4..B0) + 1 (current into
* b_P above half the input) and no other; every code with en = 0 or B5 = 0 none. Each failing
* code counts once (128 codes).
* Runs, Iin = I_B(FS) unless said: (0) en = 0, u = 0..63 in steps of ustep: no cell on, sleep
* supply current; (1) en = 1, all 64 codes (u = 64..127): one-hot, steering error, static supply
* current, isel voltage; (2, low) selected codes (u = 64..95 in steps of ustep) at Iin = 1 LSB:
* steering error; (3, hot) the same codes at 125 C with the corner's process and supply,
* Iin = I_B(FS) at 125 C: one-hot, steering error, the off cells' base currents; (4) the same
* codes at 125 C with Iin = 0. Sleep at 125 C: en = 0, codes 0..63 in steps of ustep.
* Short form ustep = 8 (8 en = 0 codes; 4 of the 32 selected codes in runs 2-4: the leakage does
* not depend on which cell is on, only on isel, which is the same for all); -param ustep=1 runs
* every code.
* Leakage into the off cells: an off cell's base sits at the trim level, where its base junction
* draws a little current at 125 C (nA) from the trim bus through its own network and through the
* steering output, whose switch node is held at vtrim: that current is the RF core's off state,
* not the decoder's (steer_offbase125_na reports it). What the decoder leaks into the off cells is
* the change of their currents when the bias current is switched on: offcell_leak_lsb = the
* largest sum over the 31 off cells of |I_k(Iin = I_B(FS)) - I_k(Iin = 0)|, at 125 C, in the LSB
* at 125 C (same process and supply).
* Measures (MEAS):
*   onehot_errors        codes failing the one-hot rule (runs 0, 1 and 3)
*   steer_error_lsb      worst |I_delivered - I(b_P)| over all selected codes and runs, in the
*                        LSB of its run (LSB at 125 C for the hot run)
*   offcell_leak_lsb     the decoder's leakage into the 31 off cells at 125 C (above), in LSB
*   steer_leak125_na     the same in nA
*   steer_leak_na        sum of |I(b_k)| over the off cells at the corner's temperature (fs run)
*   steer_offbase125_na  sum of |I(b_k)| over the off cells at 125 C (run 3)
*   steer_ifs_ua, steer_lsb_na, steer_ifs125_ua   I_B(FS) and LSB at the corner, I_B(FS) at 125 C
*   steer_isel_max_v     highest isel voltage over the selected codes (the bias core's compliance)
*   steer_static_na      decoder supply current with a code held, en = 1, worst code
*   steer_sleep_na       decoder supply current asleep (en = 0), worst code, at the corner's
*                        temperature; steer_sleep125_na the same at 125 C
*   steer_codes_run      codes simulated (64 + 64/ustep + 3 x 32/ustep): a guard that the sweeps ran
* -param quick=1|2|3|4 (tests/block_steer.tcl) runs run 1 alone (the test's run on the extracted
* view and the planted short), the 125 C sleep sweep alone, runs 3 and 4 alone, or everything but
* run 1 (the test's schematic run: the extracted view's run 1 covers the 64 codes); a quick run
* prints only the measures its runs made (the others are missing, not 0).
* DATA lines: run u en code P_expected n_on P_on I_P/LSB err/LSB leak/nA v_isel/V idd/nA
* Solver: KLU (twice as fast as the default here); rshunt = 1e15 Ohm on every node lets the
* first operating point at 125 C converge with it (at most about 5 pA on the supply current).
* Bench-only ideal elements: Vdd, Vds, the input drivers (B sources: rail-to-rail levels from the
* sweep source Vu), Iin and Dcl (bias core output), Vtr (trim bus), Vm1..Vm32 (0 V ammeters at the
* outputs), Vmi (ammeter), the FS reference (Irep, Ev, Vmr).
.include corner.inc
.include dut.inc
.param iin=10u vtr=0.4 ustep=8 quick=0
.option klu rshunt=1e15
Vdd vdd 0 {vdd_corner}
* the corner's temperature as a node voltage (read by .control)
Vtc tc 0 {temp_corner}
* the code step of the en = 0, low, hot and 125 C sleep runs (short form 8; -param ustep=1: all)
Vus us 0 {ustep}
* quick (planted-fault runs only): 1 = run 1 alone (all 64 codes with en = 1: one-hot, steering
* error), 2 = the 125 C sleep sweep alone, 3 = runs 3 and 4 alone (leakage at 125 C)
Vqk qk 0 {quick}
Vds vds 0 {vdd_corner}
Vu u 0 0
Bbit0 bit0 0 V = {vdd_corner}*abs((floor(v(u)/1+0.01)-2*floor(v(u)/2+0.01))-(floor(v(u)/2+0.01)-2*floor(v(u)/4+0.01)))
Bbit1 bit1 0 V = {vdd_corner}*abs((floor(v(u)/2+0.01)-2*floor(v(u)/4+0.01))-(floor(v(u)/4+0.01)-2*floor(v(u)/8+0.01)))
Bbit2 bit2 0 V = {vdd_corner}*abs((floor(v(u)/4+0.01)-2*floor(v(u)/8+0.01))-(floor(v(u)/8+0.01)-2*floor(v(u)/16+0.01)))
Bbit3 bit3 0 V = {vdd_corner}*abs((floor(v(u)/8+0.01)-2*floor(v(u)/16+0.01))-(floor(v(u)/16+0.01)-2*floor(v(u)/32+0.01)))
Bbit4 bit4 0 V = {vdd_corner}*abs((floor(v(u)/16+0.01)-2*floor(v(u)/32+0.01))-(floor(v(u)/32+0.01)-2*floor(v(u)/64+0.01)))
Bbit5 bit5 0 V = {vdd_corner}*abs((floor(v(u)/32+0.01)-2*floor(v(u)/64+0.01))-(floor(v(u)/64+0.01)-2*floor(v(u)/128+0.01)))
Ben en 0 V = {vdd_corner}*abs((floor(v(u)/64+0.01)-2*floor(v(u)/128+0.01))-(floor(v(u)/128+0.01)-2*floor(v(u)/256+0.01)))
Iin vds im {iin}
Vmi im isel 0
Dcl isel vds dcl
.model dcl d
XS bit0 bit1 bit2 bit3 bit4 bit5 en isel s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s29 s30 s31 s32 vt vdd 0 steer
Vm1 s1 b1 0
Xt1 0 b1 vt 0 tar_unit
Vm2 s2 b2 0
Xt2 0 b2 vt 0 tar_unit
Vm3 s3 b3 0
Xt3 0 b3 vt 0 tar_unit
Vm4 s4 b4 0
Xt4 0 b4 vt 0 tar_unit
Vm5 s5 b5 0
Xt5 0 b5 vt 0 tar_unit
Vm6 s6 b6 0
Xt6 0 b6 vt 0 tar_unit
Vm7 s7 b7 0
Xt7 0 b7 vt 0 tar_unit
Vm8 s8 b8 0
Xt8 0 b8 vt 0 tar_unit
Vm9 s9 b9 0
Xt9 0 b9 vt 0 tar_unit
Vm10 s10 b10 0
Xt10 0 b10 vt 0 tar_unit
Vm11 s11 b11 0
Xt11 0 b11 vt 0 tar_unit
Vm12 s12 b12 0
Xt12 0 b12 vt 0 tar_unit
Vm13 s13 b13 0
Xt13 0 b13 vt 0 tar_unit
Vm14 s14 b14 0
Xt14 0 b14 vt 0 tar_unit
Vm15 s15 b15 0
Xt15 0 b15 vt 0 tar_unit
Vm16 s16 b16 0
Xt16 0 b16 vt 0 tar_unit
Vm17 s17 b17 0
Xt17 0 b17 vt 0 tar_unit
Vm18 s18 b18 0
Xt18 0 b18 vt 0 tar_unit
Vm19 s19 b19 0
Xt19 0 b19 vt 0 tar_unit
Vm20 s20 b20 0
Xt20 0 b20 vt 0 tar_unit
Vm21 s21 b21 0
Xt21 0 b21 vt 0 tar_unit
Vm22 s22 b22 0
Xt22 0 b22 vt 0 tar_unit
Vm23 s23 b23 0
Xt23 0 b23 vt 0 tar_unit
Vm24 s24 b24 0
Xt24 0 b24 vt 0 tar_unit
Vm25 s25 b25 0
Xt25 0 b25 vt 0 tar_unit
Vm26 s26 b26 0
Xt26 0 b26 vt 0 tar_unit
Vm27 s27 b27 0
Xt27 0 b27 vt 0 tar_unit
Vm28 s28 b28 0
Xt28 0 b28 vt 0 tar_unit
Vm29 s29 b29 0
Xt29 0 b29 vt 0 tar_unit
Vm30 s30 b30 0
Xt30 0 b30 vt 0 tar_unit
Vm31 s31 b31 0
Xt31 0 b31 vt 0 tar_unit
Vm32 s32 b32 0
Xt32 0 b32 vt 0 tar_unit
Vtr vt 0 {vtr}
* full-scale reference: one tar_unit driven as the bias core drives the selected cell at M = 255
Xref 0 br vt 0 tar_unit
Xrep rep rep 0 0 npn13G2 Nx=2
Irep 0 rep {3e-3*(temp_corner+273.15)/300.15}
Ev ev 0 rep 0 1
Vmr ev br 0

.control
set noaskquit
set dosleep = 0
* one thread: the tests run several benches side by side (CI has two cores)
set num_threads=1
* scalars in the constants plot (made before any analysis)
let errs = 0
let worst = 0
let leakc = 0
let leak125 = 0
let offb125 = 0
let vmax = 0
let istat = 0
let isleep = 0
let isleep125 = 0
let ncodes = 0
let tmp = 0

* ---- full scale at the corner's temperature, the corner's temperature, the code step
op
let tmp = i(Vmr)
set sifs = "$&tmp"
let tmp = v(tc)
set stc = "$&tmp"
let tmp = v(us)
set ustep = "$&tmp"
let tmp = v(qk)
set quick = "$&tmp"
destroy all
let ifs = $sifs
let lsb = ifs/255
if ifs < 1e-7
  echo "Error: the full-scale reference did not converge (I_B(FS) = $&ifs A)"
  quit 1
end
* full scale at 125 C
option temp=125
op
let tmp = i(Vmr)
set sifs125 = "$&tmp"
destroy all
option temp=$stc
let ifs125 = $sifs125
let lsb125 = ifs125/255
if ifs125 < 1e-7
  echo "Error: the full-scale reference at 125 C did not converge (I_B(FS) = $&ifs125 A)"
  quit 1
end

* runs: 0 = en = 0 (every ustep-th code), 1 = en = 1 (all 64 codes), 2 = low (1 LSB),
* 3 = hot (125 C, full scale), 4 = hot at zero current; each evaluated on whole vectors
set runs = ( 0 1 2 3 4 )
if $quick = 1
  set runs = ( 1 )
end
if $quick = 2
  set runs = ( )
end
if $quick = 3
  set runs = ( 3 4 )
end
if $quick = 4
  set runs = ( 0 2 3 4 )
end
foreach run $runs
  let ia = ifs
  let lsbr = lsb
  if $run = 2
    let ia = lsb
  end
  if $run = 3
    let ia = ifs125
    let lsbr = lsb125
  end
  if $run = 4
    let ia = 0
    let lsbr = lsb125
  end
  set sia = "$&ia"
  set slsbr = "$&lsbr"
  alterparam iin = $sia
  reset
  if $run > 2.5
    option temp=125
  else
    option temp=$stc
  end
  if $run = 0
    dc Vu 0 63 $ustep
  end
  if $run = 1
    dc Vu 64 127 1
  end
  if $run > 1.5
    dc Vu 64 95 $ustep
  end
  * the code on the inputs, the cell it must turn on (0: none)
  let half = v(vdd)/2
  let enx = v(en) gt half
  let code = (v(bit0) gt half) + 2*(v(bit1) gt half) + 4*(v(bit2) gt half) + 8*(v(bit3) gt half) + 16*(v(bit4) gt half) + 32*(v(bit5) gt half)
  let sel = enx*(code gt 31.5)
  let pexp = sel*(code - 31)
  let idl = i(Vmi)
  if $run = 4
    let idl = 0*idl + $sifs125
  end
  if $run < 3.5
    let dev = vecmax(abs(idl - $sia))
    if dev > 0.01*$sia + 1e-12
      echo "Error: run $run: the source delivers up to $&dev A off $sia A (operating point failed?)"
      quit 1
    end
  end
  let non = 0*idl
  let kon = 0*idl
  let ip = 0*idl
  let ileak = 0*idl
  let dleak = 0*idl
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    let ik = i(vm$k)
    let on = ik gt idl/2
    let non = non + on
    let kon = kon + $k*on
    let isk = (pexp gt $k - 0.5)*(pexp lt $k + 0.5)
    let ip = ip + ik*isk
    let ileak = ileak + abs(ik)*(1 - isk)
    if $run = 3
      let h$k = ik
    end
    if $run = 4
      let dleak = dleak + abs({$p3}.h$k - ik)*(1 - isk)
    end
  end
  if $run = 3
    set p3 = "$curplot"
  end
  * one-hot: a selected code turns on exactly its cell, any other code none
  let wrong = (non gt 1.5) + (non lt 0.5) + (kon gt pexp + 0.5) + (kon lt pexp - 0.5)
  let bad = sel*(wrong gt 0.5) + (1 - sel)*(non gt 0.5)
  let e = sel*abs(idl - ip)/$slsbr
  let vi = sel*v(isel)
  let idd = abs(i(Vdd))
  let n = length(idl)
  if $run = 0
    let errs = errs + mean(bad)*length(bad)
    let isleep = vecmax(idd)
  end
  if $run = 1
    let errs = errs + mean(bad)*length(bad)
    let tmp = vecmax(e)
    let worst = (worst + tmp + abs(worst - tmp))/2
    let tmp = vecmax(vi)
    let vmax = (vmax + tmp + abs(vmax - tmp))/2
    let leakc = vecmax(sel*ileak)
    let istat = vecmax(idd)
  end
  if $run = 2
    let tmp = vecmax(e)
    let worst = (worst + tmp + abs(worst - tmp))/2
  end
  if $run = 3
    let errs = errs + mean(bad)*length(bad)
    let tmp = vecmax(e)
    let worst = (worst + tmp + abs(worst - tmp))/2
    let tmp = vecmax(vi)
    let vmax = (vmax + tmp + abs(vmax - tmp))/2
    let offb125 = vecmax(sel*ileak)
  end
  if $run = 4
    let leak125 = vecmax(sel*dleak)
  end
  let ncodes = ncodes + n
  * one DATA line per code: run u en code P_expected n_on P_on I_P/LSB err/LSB leak/nA v_isel idd/nA
  let ipl = ip/$slsbr
  let lkn = ileak*1e9
  if $run = 4
    let lkn = dleak*1e9
  end
  let iddn = idd*1e9
  let j = 0
  let uu = v(u)
  let vis = v(isel)
  while j < n
    let d1 = uu[j]
    let d2 = enx[j]
    let d3 = code[j]
    let d4 = pexp[j]
    let d5 = non[j]
    let d6 = kon[j]
    let d7 = ipl[j]
    let d8 = e[j]
    let d9 = lkn[j]
    let d10 = vis[j]
    let d11 = iddn[j]
    echo "DATA $run $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8 $&d9 $&d10 $&d11"
    if bad[j] > 0.5
      echo "ONEHOT-FAIL run $run u $&d1 en $&d2 code $&d3 expected $&d4 on $&d5 (cell $&d6)"
    end
    let j = j + 1
  end
  if $run < 2.5
    destroy all
  end
end
destroy all

* ---- sleep at 125 C (en = 0, no current from the bias core)
if $quick = 0
  set dosleep = 1
end
if $quick = 2
  set dosleep = 1
end
if $quick = 4
  set dosleep = 1
end
if $dosleep = 1
  alterparam iin = 0
  reset
  option temp=125
  dc Vu 0 63 $ustep
  let isleep125 = vecmax(abs(i(Vdd)))
  destroy all
end

let lk = leak125/lsb125
let x1 = ifs*1e6
let x2 = lsb*1e9
let x3 = ifs125*1e6
let x4 = leak125*1e9
let x5 = istat*1e9
let x6 = isleep*1e9
let x7 = leakc*1e9
let x8 = isleep125*1e9
let x9 = offb125*1e9
* only what the runs made is printed (a quick run leaves the other measures out: a figure it did
* not measure must read MISSING, not 0)
set did0 = 0
set did1 = 0
set did2 = 0
set did3 = 0
set did4 = 0
set didoh = 0
set diderr = 0
foreach run $runs
  if $run = 0
    set did0 = 1
  end
  if $run = 1
    set did1 = 1
  end
  if $run = 2
    set did2 = 1
  end
  if $run = 3
    set did3 = 1
  end
  if $run = 4
    set did4 = 1
  end
end
if $did0 = 1
  set didoh = 1
end
if $did1 = 1
  set didoh = 1
  set diderr = 1
  echo "MEAS steer_leak_na = $&x7"
  echo "MEAS steer_static_na = $&x5"
end
if $did2 = 1
  set diderr = 1
end
if $did3 = 1
  set didoh = 1
  set diderr = 1
  echo "MEAS steer_offbase125_na = $&x9"
end
if $did4 = 1
  echo "MEAS offcell_leak_lsb = $&lk"
  echo "MEAS steer_leak125_na = $&x4"
end
if $did0 = 1
  echo "MEAS steer_sleep_na = $&x6"
end
if $dosleep = 1
  echo "MEAS steer_sleep125_na = $&x8"
end
if $didoh = 1
  echo "MEAS onehot_errors = $&errs"
end
if $diderr = 1
  echo "MEAS steer_error_lsb = $&worst"
  echo "MEAS steer_isel_max_v = $&vmax"
end
echo "MEAS steer_ifs_ua = $&x1"
echo "MEAS steer_lsb_na = $&x2"
echo "MEAS steer_ifs125_ua = $&x3"
echo "MEAS steer_codes_run = $&ncodes"
.endc
.end
