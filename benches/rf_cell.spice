* Bench: one TAR unit's admittance at the line node, 57-64 GHz, for the Gamma(M,P) table.
* dut: cells/tar/tar.spice
* measures: ycell_points (and DATA lines: off k f re im / on M f re im)
* The unit (tar_unit) is a one-port seen from its emitter: its base is fed only through high
* impedances at 60 GHz. Y_off(k): off, trim bus at k x 50 mV (k = 0..15). Y_on(M): on at
* magnitude code M (1..255), the bias following the DAC's intended transfer until the bias core
* lands: I_T = 2 I_DAC, I_DAC = M/255 x 500 uA x T/300.15 K (PTAT), trim bus at 0 V.
* Bench-only ideal elements: Vp (RF port, DC ground, AC 1 V), Vtr (trim bus driver), Lb (the
* current output's high impedance at 60 GHz), the servo (replica npn13G2 Nx=1 fed by an ideal
* current, ideal transconductor on the base), as in benches/tar_cell.spice.
.include corner.inc
.include dut.inc
.param vtrim=0 mcode=0 on=0
.param idac={mcode/255*500e-6*(temp_corner+273.15)/300.15}

Xu a b vt 0 tar_unit
Vp a 0 dc 0 ac 1
Vtr vt 0 {vtrim}
Lb b bf 1u
Xrep rep rep 0 0 npn13G2 Nx=1
Irep 0 rep {on ? idac : 0}
Gs 0 bf rep b {on ? 1 : 0}
Rfl bf 0 1e12

.control
set noaskquit
* every run makes a plot; old plots are destroyed (ngspice slows down with hundreds of them)
* loop counters live in the constants plot (made before any analysis) so every later plot sees them
let npts = 0
let m = 1
alterparam on=0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam vtrim = {$k*0.05}
  reset
  ac lin 8 57G 64G
  let y = -i(Vp)/v(a)
  let j = 0
  while j < 8
    let fg = frequency[j]/1e9
    let yr = real(y[j])
    let yi = imag(y[j])
    echo "DATA off $k $&fg $&yr $&yi"
    let j = j + 1
  end
  let npts = npts + 1
  destroy all
end
alterparam on=1
alterparam vtrim=0
while m < 256
  set mm = "$&m"
  alterparam mcode = $mm
  reset
  ac lin 8 57G 64G
  let y = -i(Vp)/v(a)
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
  let m = m + 1
end
echo "MEAS ycell_points = $&npts"
.endc
.end
