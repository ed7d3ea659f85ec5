* Bench: steer code changes (issue 5, bench 2): neighbouring and far codes, B5 on/off and a far
* change with skewed input edges; the largest current two cells take together, the settling time
* of the steered current, the decoder's switching charge and peak supply current.
* dut: cells/tar/tar.spice cells/steer/steer.spice
*
* Load and sources as in benches/steer_onehot.spice: the real tar_unit at every output (trim bus at
* vtr = 0.40 V), the bias core's output an ideal current source at I_B(FS) (M = 255, the worst
* case for the full-scale limit) with a clamp diode at the supply (a PMOS source's compliance).
* Sequence (holds of 100 ns, input edges 0.2 ns; code = B5..B0, en = 1):
*   t = 0: 32 (P1); 0.1 us: 63 (P32, far); 0.2: 32 (P1, far); 0.3: 47 (P16); 0.4: 48 (P17,
*   neighbour, six bits change); 0.5: 47 (P16); 0.6: 0 (B5 = 0, no cell); 0.7: 32 (P1);
*   0.8: 63 (P32) with the six bits changing 1 ns apart (B0 first): intermediate codes pass.
* "Cells take current": a TAR cell's state follows its base junction bias, so the current a cell
* takes at a moment is its DC base current at its base voltage at that moment (charging current of
* the base capacitance excluded). The bench fits the DC base current of a reference tar_unit
* (DC sweep of its base voltage): the network part (linear, from 0.5 V) plus an exponential for
* the junction through the full-scale point and +20 mV (the local slope, so that any excursion
* above full scale is counted at least at its real size), and applies it to each of the 32
* base voltages. Normalised to the settled sum at the end of the first hold.
* Measures (MEAS):
*   steer_overlap_fs   largest sum of the two largest cells' currents at the moments when two cells
*                      conduct (the second one at least 1 LSB), / full scale; 0 if never
*   steer_second_fs    largest current of the second-largest cell / full scale
*   steer_peak_fs      largest current of any one cell / full scale (the settling overshoot)
*   steer_pin_peak_fs  largest sum of the positive base-pin currents (capacitive currents included)
*                      / delivered current: reported, not held (see notes.md)
*   steer_settle_ns    longest time from a code edge until the current into the newly selected
*                      cell stays within 1/2 LSB of its final value (final: mean of the hold's last
*                      10 ns): the last moment it is outside; a transition that does not settle
*                      reports about 98 ns
*   steer_switch_pc    largest charge drawn from vdd by the decoder in one code change (50 ns window)
*   steer_idd_peak_ma  peak decoder supply current
* Bench-only ideal elements: Vdd, Vds, the input drivers (PWL), Ven, Iin and Dcl (bias core
* output), Vtr (trim bus), Vm1..Vm32 and Vmi (ammeters), the reference (Vrb; Irep, Ev, Vmr).
.include corner.inc
.include dut.inc
.param vtr=0.4 quick=0
.option klu method=gear
Vdd vdd 0 {vdd_corner}
Vds vds 0 {vdd_corner}
Ven en 0 {vdd_corner}
Vtc tc 0 {temp_corner}
* quick = 1 (the planted-fault runs of tests/block_steer.tcl only): the first code change alone
* (P1 -> P32, to 200 ns); every measure then covers that change only
Vqk qk 0 {quick}
Vb0 bit0 0 PWL(0n {0*vdd_corner} 100n {0*vdd_corner} 100.2n {1*vdd_corner} 200n {1*vdd_corner} 200.2n {0*vdd_corner} 300n {0*vdd_corner} 300.2n {1*vdd_corner} 400n {1*vdd_corner} 400.2n {0*vdd_corner} 500n {0*vdd_corner} 500.2n {1*vdd_corner} 600n {1*vdd_corner} 600.2n {0*vdd_corner} 800n {0*vdd_corner} 800.2n {1*vdd_corner})
Vb1 bit1 0 PWL(0n {0*vdd_corner} 100n {0*vdd_corner} 100.2n {1*vdd_corner} 200n {1*vdd_corner} 200.2n {0*vdd_corner} 300n {0*vdd_corner} 300.2n {1*vdd_corner} 400n {1*vdd_corner} 400.2n {0*vdd_corner} 500n {0*vdd_corner} 500.2n {1*vdd_corner} 600n {1*vdd_corner} 600.2n {0*vdd_corner} 801n {0*vdd_corner} 801.2n {1*vdd_corner})
Vb2 bit2 0 PWL(0n {0*vdd_corner} 100n {0*vdd_corner} 100.2n {1*vdd_corner} 200n {1*vdd_corner} 200.2n {0*vdd_corner} 300n {0*vdd_corner} 300.2n {1*vdd_corner} 400n {1*vdd_corner} 400.2n {0*vdd_corner} 500n {0*vdd_corner} 500.2n {1*vdd_corner} 600n {1*vdd_corner} 600.2n {0*vdd_corner} 802n {0*vdd_corner} 802.2n {1*vdd_corner})
Vb3 bit3 0 PWL(0n {0*vdd_corner} 100n {0*vdd_corner} 100.2n {1*vdd_corner} 200n {1*vdd_corner} 200.2n {0*vdd_corner} 300n {0*vdd_corner} 300.2n {1*vdd_corner} 400n {1*vdd_corner} 400.2n {0*vdd_corner} 500n {0*vdd_corner} 500.2n {1*vdd_corner} 600n {1*vdd_corner} 600.2n {0*vdd_corner} 803n {0*vdd_corner} 803.2n {1*vdd_corner})
Vb4 bit4 0 PWL(0n {0*vdd_corner} 100n {0*vdd_corner} 100.2n {1*vdd_corner} 200n {1*vdd_corner} 200.2n {0*vdd_corner} 400n {0*vdd_corner} 400.2n {1*vdd_corner} 500n {1*vdd_corner} 500.2n {0*vdd_corner} 804n {0*vdd_corner} 804.2n {1*vdd_corner})
Vb5 bit5 0 PWL(0n {1*vdd_corner} 600n {1*vdd_corner} 600.2n {0*vdd_corner} 700n {0*vdd_corner} 700.2n {1*vdd_corner})
Iin vds im {ifs}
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
* full-scale reference (as in steer_onehot) and the DC fit reference
Xref 0 br vt 0 tar_unit
Xrep rep rep 0 0 npn13G2 Nx=2
Irep 0 rep {3e-3*(temp_corner+273.15)/300.15}
Ev ev 0 rep 0 1
Vmr ev br 0
Vrb rb 0 0.5
Xfit 0 rb vt 0 tar_unit
.param ifs=10u

.control
set noaskquit
* one thread: the tests run several benches side by side (CI has two cores)
set num_threads=1
let tmp = 0
* ---- full scale, the trim level, the network conductance of a tar_unit
op
let tmp = i(Vmr)
set sifs = "$&tmp"
let tmp = v(vt)
set svt = "$&tmp"
let tmp = -i(Vrb)/(0.5-v(vt))
set sgnet = "$&tmp"
let tmp = v(qk)
set quick = "$&tmp"
set tend = 900n
if $quick = 1
  set tend = 200n
end
destroy all
* ---- the DC base current of a tar_unit against its base voltage
dc Vrb 0.5 1.3 0.001
let itot = -i(Vrb)
meas dc vfs when itot=$sifs
let ih = itot - (v(rb)-$svt)*$sgnet
let ihfs = $sifs - (vfs-$svt)*$sgnet
let vup = vfs+0.02
meas dc ihup find ih at=vup
let nvt = 0.02/ln(ihup/ihfs)
set svfs = "$&vfs"
set snvt = "$&nvt"
set sihfs = "$&ihfs"
destroy all
alterparam ifs = $sifs
reset
tran 0.1n $tend 0 1n
let t1c = 0*time
let t2c = 0*time
let ipos = 0*time
let icn = 0*time
let ipos = ipos + (i(vm1)+abs(i(vm1)))/2
let ck = $sihfs*exp((v(b1)-$svfs)/$snvt) + (v(b1)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm2)+abs(i(vm2)))/2
let ck = $sihfs*exp((v(b2)-$svfs)/$snvt) + (v(b2)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm3)+abs(i(vm3)))/2
let ck = $sihfs*exp((v(b3)-$svfs)/$snvt) + (v(b3)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm4)+abs(i(vm4)))/2
let ck = $sihfs*exp((v(b4)-$svfs)/$snvt) + (v(b4)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm5)+abs(i(vm5)))/2
let ck = $sihfs*exp((v(b5)-$svfs)/$snvt) + (v(b5)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm6)+abs(i(vm6)))/2
let ck = $sihfs*exp((v(b6)-$svfs)/$snvt) + (v(b6)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm7)+abs(i(vm7)))/2
let ck = $sihfs*exp((v(b7)-$svfs)/$snvt) + (v(b7)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm8)+abs(i(vm8)))/2
let ck = $sihfs*exp((v(b8)-$svfs)/$snvt) + (v(b8)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm9)+abs(i(vm9)))/2
let ck = $sihfs*exp((v(b9)-$svfs)/$snvt) + (v(b9)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm10)+abs(i(vm10)))/2
let ck = $sihfs*exp((v(b10)-$svfs)/$snvt) + (v(b10)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm11)+abs(i(vm11)))/2
let ck = $sihfs*exp((v(b11)-$svfs)/$snvt) + (v(b11)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm12)+abs(i(vm12)))/2
let ck = $sihfs*exp((v(b12)-$svfs)/$snvt) + (v(b12)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm13)+abs(i(vm13)))/2
let ck = $sihfs*exp((v(b13)-$svfs)/$snvt) + (v(b13)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm14)+abs(i(vm14)))/2
let ck = $sihfs*exp((v(b14)-$svfs)/$snvt) + (v(b14)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm15)+abs(i(vm15)))/2
let ck = $sihfs*exp((v(b15)-$svfs)/$snvt) + (v(b15)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm16)+abs(i(vm16)))/2
let ck = $sihfs*exp((v(b16)-$svfs)/$snvt) + (v(b16)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm17)+abs(i(vm17)))/2
let ck = $sihfs*exp((v(b17)-$svfs)/$snvt) + (v(b17)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm18)+abs(i(vm18)))/2
let ck = $sihfs*exp((v(b18)-$svfs)/$snvt) + (v(b18)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm19)+abs(i(vm19)))/2
let ck = $sihfs*exp((v(b19)-$svfs)/$snvt) + (v(b19)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm20)+abs(i(vm20)))/2
let ck = $sihfs*exp((v(b20)-$svfs)/$snvt) + (v(b20)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm21)+abs(i(vm21)))/2
let ck = $sihfs*exp((v(b21)-$svfs)/$snvt) + (v(b21)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm22)+abs(i(vm22)))/2
let ck = $sihfs*exp((v(b22)-$svfs)/$snvt) + (v(b22)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm23)+abs(i(vm23)))/2
let ck = $sihfs*exp((v(b23)-$svfs)/$snvt) + (v(b23)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm24)+abs(i(vm24)))/2
let ck = $sihfs*exp((v(b24)-$svfs)/$snvt) + (v(b24)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm25)+abs(i(vm25)))/2
let ck = $sihfs*exp((v(b25)-$svfs)/$snvt) + (v(b25)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm26)+abs(i(vm26)))/2
let ck = $sihfs*exp((v(b26)-$svfs)/$snvt) + (v(b26)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm27)+abs(i(vm27)))/2
let ck = $sihfs*exp((v(b27)-$svfs)/$snvt) + (v(b27)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm28)+abs(i(vm28)))/2
let ck = $sihfs*exp((v(b28)-$svfs)/$snvt) + (v(b28)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm29)+abs(i(vm29)))/2
let ck = $sihfs*exp((v(b29)-$svfs)/$snvt) + (v(b29)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm30)+abs(i(vm30)))/2
let ck = $sihfs*exp((v(b30)-$svfs)/$snvt) + (v(b30)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm31)+abs(i(vm31)))/2
let ck = $sihfs*exp((v(b31)-$svfs)/$snvt) + (v(b31)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
let ipos = ipos + (i(vm32)+abs(i(vm32)))/2
let ck = $sihfs*exp((v(b32)-$svfs)/$snvt) + (v(b32)-$svt)*$sgnet
let icn = icn + ck
let mn = (t1c+ck-abs(t1c-ck))/2
let t2c = (t2c+mn+abs(t2c-mn))/2
let t1c = (t1c+ck+abs(t1c-ck))/2
meas tran cref avg icn from=85n to=98n
meas tran idel avg i(Vmi) from=85n to=98n
let lsbc = cref/255
let two = t2c ge lsbc
let ov2 = two*(t1c+t2c)/cref
let sec = t2c/cref
let one = t1c/cref
meas tran pk1 max one from=95n to=$tend
let opin = ipos/idel
meas tran ovl max ov2 from=95n to=$tend
meas tran sec2 max sec from=95n to=$tend
meas tran pinpk max opin from=95n to=$tend
let idd = -i(Vdd)
meas tran iddpk max idd from=95n to=$tend
meas tran iddst avg idd from=80n to=98n
let tol = $sifs/255/2
let worst = 0
let qmax = 0
meas tran fin1 avg i(vm32) from=190n to=199n
let late1 = (abs(i(vm32) - fin1) gt tol)*(time - 100e-9)
meas tran ts1 max late1 from=100n to=198n
let s1 = ts1*1e9
if s1 > worst
  let worst = s1
end
echo "DATA settle 1 P32 $&s1"
if $quick = 0
meas tran fin2 avg i(vm1) from=290n to=299n
let late2 = (abs(i(vm1) - fin2) gt tol)*(time - 200e-9)
meas tran ts2 max late2 from=200n to=298n
let s2 = ts2*1e9
if s2 > worst
  let worst = s2
end
echo "DATA settle 2 P1 $&s2"
meas tran fin3 avg i(vm16) from=390n to=399n
let late3 = (abs(i(vm16) - fin3) gt tol)*(time - 300e-9)
meas tran ts3 max late3 from=300n to=398n
let s3 = ts3*1e9
if s3 > worst
  let worst = s3
end
echo "DATA settle 3 P16 $&s3"
meas tran fin4 avg i(vm17) from=490n to=499n
let late4 = (abs(i(vm17) - fin4) gt tol)*(time - 400e-9)
meas tran ts4 max late4 from=400n to=498n
let s4 = ts4*1e9
if s4 > worst
  let worst = s4
end
echo "DATA settle 4 P17 $&s4"
meas tran fin5 avg i(vm16) from=590n to=599n
let late5 = (abs(i(vm16) - fin5) gt tol)*(time - 500e-9)
meas tran ts5 max late5 from=500n to=598n
let s5 = ts5*1e9
if s5 > worst
  let worst = s5
end
echo "DATA settle 5 P16 $&s5"
meas tran fin7 avg i(vm1) from=790n to=799n
let late7 = (abs(i(vm1) - fin7) gt tol)*(time - 700e-9)
meas tran ts7 max late7 from=700n to=798n
let s7 = ts7*1e9
if s7 > worst
  let worst = s7
end
echo "DATA settle 7 P1 $&s7"
meas tran fin8 avg i(vm32) from=890n to=899n
let late8 = (abs(i(vm32) - fin8) gt tol)*(time - 800e-9)
meas tran ts8 max late8 from=800n to=898n
let s8 = ts8*1e9
if s8 > worst
  let worst = s8
end
echo "DATA settle 8 P32 $&s8"
end
meas tran q1 integ idd from=100n to=150n
let qq = q1 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 1 $&qq"
if $quick = 0
meas tran q2 integ idd from=200n to=250n
let qq = q2 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 2 $&qq"
meas tran q3 integ idd from=300n to=350n
let qq = q3 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 3 $&qq"
meas tran q4 integ idd from=400n to=450n
let qq = q4 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 4 $&qq"
meas tran q5 integ idd from=500n to=550n
let qq = q5 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 5 $&qq"
meas tran q6 integ idd from=600n to=650n
let qq = q6 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 6 $&qq"
meas tran q7 integ idd from=700n to=750n
let qq = q7 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 7 $&qq"
meas tran q8 integ idd from=800n to=850n
let qq = q8 - iddst*50e-9
if qq > qmax
  let qmax = qq
end
echo "DATA charge 8 $&qq"
end
let x1 = qmax*1e12
let x2 = iddpk*1e3
echo "MEAS steer_overlap_fs = $&ovl"
echo "MEAS steer_second_fs = $&sec2"
echo "MEAS steer_peak_fs = $&pk1"
echo "MEAS steer_pin_peak_fs = $&pinpk"
echo "MEAS steer_settle_ns = $&worst"
echo "MEAS steer_switch_pc = $&x1"
echo "MEAS steer_idd_peak_ma = $&x2"
.endc
.end
