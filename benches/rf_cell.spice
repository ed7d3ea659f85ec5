* Bench: one TAR unit's admittance at the line node, 57-64 GHz, for the Gamma(M,P) table.
* dut: cells/tar/tar.spice
* measures: ycell_points (and DATA lines: off k f re im / on M f re im / tt c f re im)
* The unit (tar_unit) is a one-port seen from its emitter: its base is fed only through high
* impedances at 60 GHz. Y_off(k): off, trim bus at k x 50 mV (k = 0..15). Y_on(M): on at
* magnitude code M (1..255), the bias following the DAC's intended transfer until the bias core
* lands: I_T = M/255 x 3 mA x T/300.15 K (PTAT; the replica here carries I_T itself, the bias
* core's replica, Nx = 1, carries I_T/16 with a V_T ln 8 offset), trim bus at 0 V. Y_tt(c): the
* termination TAR on at (c+1)/2 LSB, c = 0..63.
* Bench-only ideal elements: Vp (RF port, DC ground, AC 1 V), Vtr (trim bus driver), Lb (the
* current output's high impedance at 60 GHz), the servo (replica npn13G2 sized as the TAR (Nx=2) fed by an ideal
* current; an ideal voltage copy of its V_be drives the base through the choke: at DC the base
* sits at the replica's voltage, at 60 GHz the choke leaves it floating. NB: a transconductor
* there instead would force its AC current through the choke and ground the base at 60 GHz), as in benches/tar_cell.spice.
.include corner.inc
.include dut.inc
.param vtrim=0 mcode=0 on=0
.param idac={mcode/255*3e-3*(temp_corner+273.15)/300.15}

Xu a b vt 0 tar_unit
Vp a 0 dc 0 ac 1
Vtr vt 0 {vtrim}
Lb b bf 1u
Xrep rep rep 0 0 npn13G2 Nx=2 selft=0
Irep 0 rep {on ? idac : 0}
Ev ev 0 rep 0 1
Rsw ev bf {on ? 1e-3 : 1e9}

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
* termination TAR: codes c = 0..63 at (c+1)/2 LSB (6-bit termination code, half-LSB steps)
let m = 0
while m < 64
  let mh = (m+1)/2
  set mm = "$&mh"
  alterparam mcode = $mm
  reset
  ac lin 8 57G 64G
  let y = -i(Vp)/v(a)
  let j = 0
  while j < 8
    let fg = frequency[j]/1e9
    let yr = real(y[j])
    let yi = imag(y[j])
    echo "DATA tt $&m $&fg $&yr $&yi"
    let j = j + 1
  end
  let npts = npts + 1
  destroy all
  let m = m + 1
end
echo "MEAS ycell_points = $&npts"
.endc
.end
