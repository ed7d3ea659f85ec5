* Bench: small-signal output admittance of the steering column at every TAR base and of the bias
* core's termination output at btt, 57-64 GHz (the bench models of the blocks' loading used by the
* tuner-level Gamma table, tools/tuner_gamma.tcl).
* dut: cells/steer/steer.spice cells/bias/bias.spice cells/tar/tar.spice
* measures: ysteer_points (DATA lines: ys STATE OUT f re im; STATE on|off|itt, OUT 1..32, 33 = btt; mutual r)
* The bias core and the steering column as in cells/tuner/tuner.spice, at magnitude code mref,
* termination code ccal, trim code tcal. Every output b1..b32 and btt is an S-parameter port (ngspice
* sp analysis, ports z0 = 50 Ohm: outputs 1, 2, 3, 16, 17, 31, 32 and btt; ngspice's sp slows down
* steeply beyond about 8 ports; the other outputs are held by plain sources at the same level, which is
* an AC short as the Y definition wants; tools/tuner_gamma.tcl gives them the nearest measured output's
* admittance) whose DC level is the TAR base voltage there: the selected output
* at vbon, the off outputs at vboff (the trim bus level: an off TAR base carries no current), btt at
* vbtt (values from benches/tuner_law.spice at the same codes, passed as -param). The ports take the
* DC currents the TAR bases would take. Y_kk is the admittance the block puts on base k with the other
* bases AC-grounded; the mutual Y_jk (coupling between bases through the block) are printed as the
* largest |Y_jk|/|Y_kk| for the record and are not used.
* Two runs: cell 1 selected (b1 on, b2..b32 off) and cell 2 selected (b1 off, b2 on).
* Bench-only ideal elements: Vdd, Ven, the code inputs, the ports.
.include corner.inc
.include dut.inc
.option klu
.param vsup={vdd_corner} tcal=8 ccal=32 mref=128 vbon=0.85 vboff=0.4 vbtt=0.8
.func bit(x,k) {floor(x/pow(2,k)) - 2*floor(x/pow(2,k+1))}
Vdd vdd 0 {vsup}
Ven en 0 {vsup}
Vb0 bit0 0 0
Vb1 bit1 0 0
Vb2 bit2 0 0
Vb3 bit3 0 0
Vb4 bit4 0 0
Vb5 bit5 0 {vsup}
Va0 a0 0 {vsup*bit(mref,0)}
Va1 a1 0 {vsup*bit(mref,1)}
Va2 a2 0 {vsup*bit(mref,2)}
Va3 a3 0 {vsup*bit(mref,3)}
Va4 a4 0 {vsup*bit(mref,4)}
Va5 a5 0 {vsup*bit(mref,5)}
Va6 a6 0 {vsup*bit(mref,6)}
Va7 a7 0 {vsup*bit(mref,7)}
Vc0 c0 0 {vsup*bit(ccal,0)}
Vc1 c1 0 {vsup*bit(ccal,1)}
Vc2 c2 0 {vsup*bit(ccal,2)}
Vc3 c3 0 {vsup*bit(ccal,3)}
Vc4 c4 0 {vsup*bit(ccal,4)}
Vc5 c5 0 {vsup*bit(ccal,5)}
Vt0 t0 0 {vsup*bit(tcal,0)}
Vt1 t1 0 {vsup*bit(tcal,1)}
Vt2 t2 0 {vsup*bit(tcal,2)}
Vt3 t3 0 {vsup*bit(tcal,3)}
XB vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim bias
XS bit0 bit1 bit2 bit3 bit4 bit5 en isel b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 vtrim vdd 0 steer
Vq1 b1 0 dc {vbon} ac 0 portnum 1 z0 50
Vq2 b2 0 dc {vboff} ac 0 portnum 2 z0 50
Vq3 b3 0 dc {vboff} ac 0 portnum 3 z0 50
Vq4 b4 0 dc {vboff}
Vq5 b5 0 dc {vboff}
Vq6 b6 0 dc {vboff}
Vq7 b7 0 dc {vboff}
Vq8 b8 0 dc {vboff}
Vq9 b9 0 dc {vboff}
Vq10 b10 0 dc {vboff}
Vq11 b11 0 dc {vboff}
Vq12 b12 0 dc {vboff}
Vq13 b13 0 dc {vboff}
Vq14 b14 0 dc {vboff}
Vq15 b15 0 dc {vboff}
Vq16 b16 0 dc {vboff} ac 0 portnum 4 z0 50
Vq17 b17 0 dc {vboff} ac 0 portnum 5 z0 50
Vq18 b18 0 dc {vboff}
Vq19 b19 0 dc {vboff}
Vq20 b20 0 dc {vboff}
Vq21 b21 0 dc {vboff}
Vq22 b22 0 dc {vboff}
Vq23 b23 0 dc {vboff}
Vq24 b24 0 dc {vboff}
Vq25 b25 0 dc {vboff}
Vq26 b26 0 dc {vboff}
Vq27 b27 0 dc {vboff}
Vq28 b28 0 dc {vboff}
Vq29 b29 0 dc {vboff}
Vq30 b30 0 dc {vboff}
Vq31 b31 0 dc {vboff} ac 0 portnum 6 z0 50
Vq32 b32 0 dc {vboff} ac 0 portnum 7 z0 50
Vq33 itt 0 dc {vbtt} ac 0 portnum 8 z0 50

.control
set noaskquit
let npts = 0
let mut = 0
let run = 0
let i = 0
let k = 0
let ol = vector(8)
compose ol values 1 2 3 16 17 31 32 33
while run < 2
  if run = 1
* cell 2 selected: B0 = 1; b1 to the off level, b2 to the on level
    let x = 0
    op
    let x0 = v(vdd)
    let x1 = v(b1)
    let x2 = v(b2)
    set s0 = "$&x0"
    set s1 = "$&x1"
    set s2 = "$&x2"
    destroy all
    alter vb0 dc = $s0
    alter vq1 dc = $s2
    alter vq2 dc = $s1
  end
  sp lin 8 57G 64G
  let i = 1
  while i <= 8
    set ii = "$&i"
    let k = ol[i-1]
    let y = y_{$ii}_{$ii}
    let j = 0
    while j < 8
      let fg = real(frequency[j])/1e9
      let yr = real(y[j])
      let yi = imag(y[j])
      if k = 33
        echo "DATA ys itt 33 $&fg $&yr $&yi"
      else
        if k = run + 1
          echo "DATA ys on $&k $&fg $&yr $&yi"
        else
          echo "DATA ys off $&k $&fg $&yr $&yi"
        end
      end
      let j = j + 1
    end
    let npts = npts + 1
    let i = i + 1
  end
* largest mutual admittance between neighbouring measured outputs (1-2, 2-3, 16-17, 31-32), 60 GHz
  foreach pr 1_2 2_3 4_5 6_7
    let r = abs(y_{$pr}[3])/abs(y_1_1[3])
    if r > mut
      let mut = r
    end
  end
  destroy all
  let run = run + 1
end
echo "DATA mutual $&mut"
echo "MEAS ysteer_points = $&npts"
.endc
.end
