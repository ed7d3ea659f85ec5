* Bench: the whole bias core at 24 magnitude codes (issue 4, bench 1, top level): the transport
* current each code gives the selected TAR through the servo against the ideal law the RF tables
* assumed, and the DNL of the major carries with every block of the top in place (also the DNL
* bench of the extracted view).
* dut: cells/bias/bias.spice cells/tar/tar.spice
* Codes: 0 1 2 3 4 7 8 15 16 31 32 63 64 95 96 127 128 159 160 191 192 223 224 255 (operating point
* at each): every carry class of the segmented DAC (benches/bias_mc.spice) and the law's span.
*   I_DAC     the DAC output current (emitter current of the replica diode QR)
*   I_T,eff   the transport current the RF tables' law assigns to the base voltage the bias core
*             gives the selected TAR: an npn13G2 Nx=2 diode held at that base voltage (law meter)
*   I_T,ideal M/255 x 3 mA x T/300.15 K (tools/rfcore.tcl, benches/rf_cell.spice)
* DATA 'top M idac_ua it_ua itideal_ua isel_ua vsel'. Measures: bias_top_dnl_max_lsb (the twelve
* carries 0->1 .. 15->16 and 32k-1 -> 32k on I_DAC), bias_law_err_max_lsb (largest |I_T,eff - I_T,ideal| in LSB of
* I_T, codes >= 1), bias_law_gain_err_pct (at 255), bias_law_shape_err_lsb (after the gain error
* is removed), bias_fs_it_ua, bias_isel_fs_ua (the selected base current at 255).
* Bench-only ideal elements: Vdd (supply at the corner), Ven and the code inputs (the controller's
* levels), Rsw/Rswt (the steering block's on path: transmission gate + rhigh isolation resistor,
* rsw Ohm), Eit (ideal voltage copy of the load's base voltage onto the law meter). Loads: tar_unit
* (emitter at DC ground, the line's DC return).
.include corner.inc
.include dut.inc
.param rsw=8k vsup={vdd_corner} tcode=15 trimc=8
* rshunt: 1e12 Ohm from every node to ground (1 pA at 1 V, under 1e-5 of an LSB per node): a DC
* path for nodes held only by leakage, so that the operating points converge
.option noopiter rshunt=1e12

Vdd vdd 0 {vsup}
Ven en 0 {vsup}
Va0 a0 0 0
Va1 a1 0 0
Va2 a2 0 0
Va3 a3 0 0
Va4 a4 0 0
Va5 a5 0 0
Va6 a6 0 0
Va7 a7 0 0
Vc0 c0 0 {vsup*(floor(tcode/1)-2*floor(tcode/2))}
Vc1 c1 0 {vsup*(floor(tcode/2)-2*floor(tcode/4))}
Vc2 c2 0 {vsup*(floor(tcode/4)-2*floor(tcode/8))}
Vc3 c3 0 {vsup*(floor(tcode/8)-2*floor(tcode/16))}
Vc4 c4 0 {vsup*(floor(tcode/16)-2*floor(tcode/32))}
Vc5 c5 0 {vsup*(floor(tcode/32)-2*floor(tcode/64))}
Vt0 t0 0 {vsup*(floor(trimc/1)-2*floor(trimc/2))}
Vt1 t1 0 {vsup*(floor(trimc/2)-2*floor(trimc/4))}
Vt2 t2 0 {vsup*(floor(trimc/4)-2*floor(trimc/8))}
Vt3 t3 0 {vsup*(floor(trimc/8)-2*floor(trimc/16))}
XB vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 t0 t1 t2 t3 isel itt vtrim bias
Vms isel ism 0
Rsw ism bl {rsw}
XL 0 bl vtrim 0 tar_unit
Rswt itt blt {rsw}
XLT 0 blt vtrim 0 tar_unit
Eit mi 0 bl 0 1
Vmi mi mq 0
XQM mq mq 0 0 npn13G2 Nx=2
Vtk tk 0 {temp_corner+273.15}
Rtk tk 0 1meg

.control
set noaskquit
let seq = vector(24)
let seq[0] = 0
let seq[1] = 1
let seq[2] = 2
let seq[3] = 3
let seq[4] = 4
let seq[5] = 7
let seq[6] = 8
let seq[7] = 15
let seq[8] = 16
let seq[9] = 31
let seq[10] = 32
let seq[11] = 63
let seq[12] = 64
let seq[13] = 95
let seq[14] = 96
let seq[15] = 127
let seq[16] = 128
let seq[17] = 159
let seq[18] = 160
let seq[19] = 191
let seq[20] = 192
let seq[21] = 223
let seq[22] = 224
let seq[23] = 255
let idac = vector(24)
let it = vector(24)
let iti = vector(24)
let isl = vector(24)
let cst = vector(2)
op
let cst[0] = v(vdd)
let cst[1] = v(tk)
destroy all
let vs = cst[0]
let i = 0
while i < 24
  let m = seq[i]
  let v0 = vs*(floor(m/1) - 2*floor(m/2))
  alter va0 dc = $&v0
  let v1 = vs*(floor(m/2) - 2*floor(m/4))
  alter va1 dc = $&v1
  let v2 = vs*(floor(m/4) - 2*floor(m/8))
  alter va2 dc = $&v2
  let v3 = vs*(floor(m/8) - 2*floor(m/16))
  alter va3 dc = $&v3
  let v4 = vs*(floor(m/16) - 2*floor(m/32))
  alter va4 dc = $&v4
  let v5 = vs*(floor(m/32) - 2*floor(m/64))
  alter va5 dc = $&v5
  let v6 = vs*(floor(m/64) - 2*floor(m/128))
  alter va6 dc = $&v6
  let v7 = vs*(floor(m/128) - 2*floor(m/256))
  alter va7 dc = $&v7
  op
  let idac[i] = -@q.xb.xc.xtm.xqr.qnpn13g2[ie]
  let it[i] = i(vmi)
  let iti[i] = m/255*3e-3*cst[1]/300.15
  let isl[i] = i(vms)
  let a1 = idac[i]*1e6
  let a2 = it[i]*1e6
  let a3 = iti[i]*1e6
  let a4 = isl[i]*1e6
  let a5 = v(isel)
  echo "DATA top $&m $&a1 $&a2 $&a3 $&a4 $&a5"
  destroy all
  let i = i + 1
end
let n = 23
let lsb = (idac[n] - idac[0])/255
let dd = vector(12)
let dd[0] = (idac[1] - idac[0])/lsb - 1
let dd[1] = (idac[2] - idac[1])/lsb - 1
let dd[2] = (idac[4] - idac[3])/lsb - 1
let dd[3] = (idac[6] - idac[5])/lsb - 1
let dd[4] = (idac[8] - idac[7])/lsb - 1
let dd[5] = (idac[10] - idac[9])/lsb - 1
let dd[6] = (idac[12] - idac[11])/lsb - 1
let dd[7] = (idac[14] - idac[13])/lsb - 1
let dd[8] = (idac[16] - idac[15])/lsb - 1
let dd[9] = (idac[18] - idac[17])/lsb - 1
let dd[10] = (idac[20] - idac[19])/lsb - 1
let dd[11] = (idac[22] - idac[21])/lsb - 1
let dmax = vecmax(abs(dd))
let lsbt = iti[n]/255
let lawe = (it[1,n] - iti[1,n])/lsbt
let lawmax = vecmax(abs(lawe))
let gain = 100*(it[n]/iti[n] - 1)
let shape = 255*(it[1,n]/it[n] - iti[1,n]/iti[n])
let shapemax = vecmax(abs(shape))
let fsit = it[n]*1e6
let isfs = isl[n]*1e6
echo "MEAS bias_top_dnl_max_lsb = $&dmax"
echo "MEAS bias_law_err_max_lsb = $&lawmax"
echo "MEAS bias_law_gain_err_pct = $&gain"
echo "MEAS bias_law_shape_err_lsb = $&shapemax"
echo "MEAS bias_fs_it_ua = $&fsit"
echo "MEAS bias_isel_fs_ua = $&isfs"
.endc
.end
