* Bench: the whole tuner (schematic: bias core, decoder and steering, RF core on the line ladder)
* at chosen codes, DC operating point then 57-64 GHz: Gamma at the RF pin, with the real bias.
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice cells/steer/steer.spice cells/bias/bias.spice cells/tuner/tuner.spice
* measures: direct_points (DATA lines: tuner M P f re im idd_ua)
* Codes: up to 8 (M,P) pairs as -param npair=N vm1=M vp1=P ... (tools/tuner_gamma.tcl passes them;
* default 255/16, 96/8, 32/30, 0/0); trim code tcode and termination code ccode as -param. The code bits are set by altering the input sources, so each
* operating point starts from the last one (about 8 s an operating point and 1 s a frequency point
* at typ: the whole tuner is a slow netlist; this bench checks, it does not build tables).
* Bench-only ideal elements: the 50 Ohm port (Vport + Rport), L1 (node A's DC return: in the radar
* the coupler's port 2 goes to ground through L1), Vdd, and the control inputs (ideal 0/vdd levels).
.include corner.inc
.include dut.inc
.option klu noopiter rshunt=1e15
.param mcode=0 pcode=0 tcode=0 ccode=32
.param npair=4 vm1=255 vp1=16 vm2=96 vp2=8 vm3=32 vp3=30 vm4=0 vp4=0 vm5=0 vp5=0 vm6=0 vp6=0 vm7=0 vp7=0 vm8=0 vp8=0
* the (M,P) list as node voltages for the control script (bench-only sources)
Vnp pnp 0 {npair}
Rnp pnp 0 1meg
Vpm1 pm1 0 {vm1}
Rpm1 pm1 0 1meg
Vpp1 pp1 0 {vp1}
Rpp1 pp1 0 1meg
Vpm2 pm2 0 {vm2}
Rpm2 pm2 0 1meg
Vpp2 pp2 0 {vp2}
Rpp2 pp2 0 1meg
Vpm3 pm3 0 {vm3}
Rpm3 pm3 0 1meg
Vpp3 pp3 0 {vp3}
Rpp3 pp3 0 1meg
Vpm4 pm4 0 {vm4}
Rpm4 pm4 0 1meg
Vpp4 pp4 0 {vp4}
Rpp4 pp4 0 1meg
Vpm5 pm5 0 {vm5}
Rpm5 pm5 0 1meg
Vpp5 pp5 0 {vp5}
Rpp5 pp5 0 1meg
Vpm6 pm6 0 {vm6}
Rpm6 pm6 0 1meg
Vpp6 pp6 0 {vp6}
Rpp6 pp6 0 1meg
Vpm7 pm7 0 {vm7}
Rpm7 pm7 0 1meg
Vpp7 pp7 0 {vp7}
Rpp7 pp7 0 1meg
Vpm8 pm8 0 {vm8}
Rpm8 pm8 0 1meg
Vpp8 pp8 0 {vp8}
Rpp8 pp8 0 1meg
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
* (M,P) pairs from the parameters; the code bits are set by altering the input sources
let mlist = vector(8)
let plist = vector(8)
let n = 0
let k = 0
op
let vdv = v(vdd)
set vds = "$&vdv"
let x = v(pnp)
set sn = "$&x"
let x = v(pm1)
set sm1 = "$&x"
let x = v(pp1)
set sp1 = "$&x"
let x = v(pm2)
set sm2 = "$&x"
let x = v(pp2)
set sp2 = "$&x"
let x = v(pm3)
set sm3 = "$&x"
let x = v(pp3)
set sp3 = "$&x"
let x = v(pm4)
set sm4 = "$&x"
let x = v(pp4)
set sp4 = "$&x"
let x = v(pm5)
set sm5 = "$&x"
let x = v(pp5)
set sp5 = "$&x"
let x = v(pm6)
set sm6 = "$&x"
let x = v(pp6)
set sp6 = "$&x"
let x = v(pm7)
set sm7 = "$&x"
let x = v(pp7)
set sp7 = "$&x"
let x = v(pm8)
set sm8 = "$&x"
let x = v(pp8)
set sp8 = "$&x"
destroy all
let n = floor($sn + 0.5)
let mlist[0] = floor($sm1 + 0.5)
let plist[0] = floor($sp1 + 0.5)
let mlist[1] = floor($sm2 + 0.5)
let plist[1] = floor($sp2 + 0.5)
let mlist[2] = floor($sm3 + 0.5)
let plist[2] = floor($sp3 + 0.5)
let mlist[3] = floor($sm4 + 0.5)
let plist[3] = floor($sp4 + 0.5)
let mlist[4] = floor($sm5 + 0.5)
let plist[4] = floor($sp5 + 0.5)
let mlist[5] = floor($sm6 + 0.5)
let plist[5] = floor($sp6 + 0.5)
let mlist[6] = floor($sm7 + 0.5)
let plist[6] = floor($sp7 + 0.5)
let mlist[7] = floor($sm8 + 0.5)
let plist[7] = floor($sp8 + 0.5)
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
