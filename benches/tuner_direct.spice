* Bench: the whole tuner (schematic: bias core, decoder and steering, RF core on the line ladder)
* at chosen codes, DC operating point then 57-64 GHz: Gamma at the RF pin, with the real bias.
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice cells/steer/steer.spice cells/bias/bias.spice cells/tuner/tuner.spice
* measures: direct_points (DATA lines: tuner M P f re im idd_ua)
* Codes: (M,P) pairs in the two compose lines (a runner may rewrite them); trim code tcode and
* termination code ccode as -param. The code bits are set by altering the input sources, so each
* operating point starts from the last one (about 8 s an operating point and 1 s a frequency point
* at typ: the whole tuner is a slow netlist; this bench checks, it does not build tables).
* Bench-only ideal elements: the 50 Ohm port (Vport + Rport), L1 (node A's DC return: in the radar
* the coupler's port 2 goes to ground through L1), Vdd, and the control inputs (ideal 0/vdd levels).
.include corner.inc
.include dut.inc
.option klu
.param mcode=0 pcode=0 tcode=0 ccode=32
* bit levels of the codes (b5 = 1 when pcode > 0; B4..B0 = pcode - 1)
.param pc={max(pcode-1,0)} en5={pcode > 0 ? 1 : 0}
.func bit(x,k) {floor(x/pow(2,k)) - 2*floor(x/pow(2,k+1))}
Vdd vdd 0 {vdd_corner}
Ven en 0 {vdd_corner}
Vb0 bit0 0 {vdd_corner*bit(pc,0)}
Vb1 bit1 0 {vdd_corner*bit(pc,1)}
Vb2 bit2 0 {vdd_corner*bit(pc,2)}
Vb3 bit3 0 {vdd_corner*bit(pc,3)}
Vb4 bit4 0 {vdd_corner*bit(pc,4)}
Vb5 bit5 0 {vdd_corner*en5}
Va0 a0 0 {vdd_corner*bit(mcode,0)}
Va1 a1 0 {vdd_corner*bit(mcode,1)}
Va2 a2 0 {vdd_corner*bit(mcode,2)}
Va3 a3 0 {vdd_corner*bit(mcode,3)}
Va4 a4 0 {vdd_corner*bit(mcode,4)}
Va5 a5 0 {vdd_corner*bit(mcode,5)}
Va6 a6 0 {vdd_corner*bit(mcode,6)}
Va7 a7 0 {vdd_corner*bit(mcode,7)}
Vc0 c0 0 {vdd_corner*bit(ccode,0)}
Vc1 c1 0 {vdd_corner*bit(ccode,1)}
Vc2 c2 0 {vdd_corner*bit(ccode,2)}
Vc3 c3 0 {vdd_corner*bit(ccode,3)}
Vc4 c4 0 {vdd_corner*bit(ccode,4)}
Vc5 c5 0 {vdd_corner*bit(ccode,5)}
Vt0 t0 0 {vdd_corner*bit(tcode,0)}
Vt1 t1 0 {vdd_corner*bit(tcode,1)}
Vt2 t2 0 {vdd_corner*bit(tcode,2)}
Vt3 t3 0 {vdd_corner*bit(tcode,3)}
XT rfp 0 vdd en bit0 bit1 bit2 bit3 bit4 bit5 a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 tuner
Vport src 0 dc 0 ac 1
Rport src rfp 50
L1 rfp 0 1u
.control
set noaskquit
* (M,P) pairs: the runner replaces the two compose lines (tools/tuner_gamma.tcl); the code bits are
* set by altering the input sources, so each operating point starts from the previous one
compose mlist values 255 96 32 0
compose plist values 16 8 30 0
let n = length(mlist)
let k = 0
op
let vdv = v(vdd)
set vds = "$&vdv"
destroy all
while k < n
  let mm = mlist[k]
  let pp = plist[k]
  let pc = pp - 1
  let e5 = 0
  if pp > 0
    let e5 = 1
  else
    let pc = 0
  end
  let lv = $vds*e5
  alter vb5 dc = $&lv
  let q = 0
  while q < 5
    let lv = $vds*(floor(pc/2^q) - 2*floor(pc/2^(q+1)))
    alter vb$&q dc = $&lv
    let q = q + 1
  end
  let q = 0
  while q < 8
    let lv = $vds*(floor(mm/2^q) - 2*floor(mm/2^(q+1)))
    alter va$&q dc = $&lv
    let q = q + 1
  end
  op
  let idd = -i(Vdd)*1e6
  set idds = "$&idd"
  ac lin 8 57G 64G
  let g = 2*v(rfp) - 1
  let j = 0
  while j < 8
    let fg = frequency[j]/1e9
    let gr = real(g[j])
    let gi = imag(g[j])
    echo "DATA tuner $&mm $&pp $&fg $&gr $&gi $idds"
    let j = j + 1
  end
  destroy all
  let k = k + 1
end
echo "MEAS direct_points = $&n"
.endc
.end
