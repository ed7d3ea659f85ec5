* Bench: bias core DC transfer of the DACs (issue 4, bench 1): all 256 magnitude codes and all 64
* termination codes, nominal devices.
* dut: cells/bias/bias.spice
* Device under test: bias_core, the cell of the top (cells/bias/bias.spice) that sets the DAC
* currents: enable buffer, PTAT reference with start-up, the 8-bit magnitude DAC and the 6-bit
* termination DAC on their gate line, and the replica-diode targets that load the DAC outputs (the
* very subcircuit the top instantiates; the servos and the trim are not in the DAC current's path,
* and their loops make a DC sweep of the digital code converge slowly: the whole top is held at
* 20 codes by benches/bias_top.spice).
* Method: a DC sweep of the code (index 0..255, 0.1 steps; the bits that change ramp over
* code + 0.1 .. + 0.9). I_DAC = the emitter current of the magnitude target's replica diode QR
* (the DAC current's only path to ground), read where the sweep value is the integer code. A second sweep steps the
* termination code 0..63 (magnitude code 128): I_DACT = the termination target's replica pair.
* Measures: full scale (I_DAC(255), ideal 3 mA/16 x T/300.15 K), INL (end-point line), DNL,
* non-monotonic codes; the same DNL and monotonicity for the termination DAC. DATA lines
* 'mag M idac_ua' and 'term c idact_ua'.
* Bench-only ideal elements: Vdd (supply at the corner), Ven, Ba*/Bc* (the controller's code
* inputs, 3.3 V CMOS levels, as functions of the swept code), Vtk (the temperature in K as a node).
.include corner.inc
.include dut.inc
.param vsup={vdd_corner}
* rshunt: 1e12 Ohm from every node to ground (1 pA at 1 V, under 1e-5 of an LSB per node): a DC
* path for nodes held only by leakage, so that the operating points converge
.option noopiter rshunt=1e12

Vdd vdd 0 {vsup}
Ven en 0 {vsup}
Vcode code 0 0
Ba0 a0 0 V={vsup}*((floor((floor(v(code)+1e-6))/1) - 2*floor((floor(v(code)+1e-6))/2)) + ((floor((floor(v(code)+1e-6)+1)/1) - 2*floor((floor(v(code)+1e-6)+1)/2)) - (floor((floor(v(code)+1e-6))/1) - 2*floor((floor(v(code)+1e-6))/2)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Ba1 a1 0 V={vsup}*((floor((floor(v(code)+1e-6))/2) - 2*floor((floor(v(code)+1e-6))/4)) + ((floor((floor(v(code)+1e-6)+1)/2) - 2*floor((floor(v(code)+1e-6)+1)/4)) - (floor((floor(v(code)+1e-6))/2) - 2*floor((floor(v(code)+1e-6))/4)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Ba2 a2 0 V={vsup}*((floor((floor(v(code)+1e-6))/4) - 2*floor((floor(v(code)+1e-6))/8)) + ((floor((floor(v(code)+1e-6)+1)/4) - 2*floor((floor(v(code)+1e-6)+1)/8)) - (floor((floor(v(code)+1e-6))/4) - 2*floor((floor(v(code)+1e-6))/8)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Ba3 a3 0 V={vsup}*((floor((floor(v(code)+1e-6))/8) - 2*floor((floor(v(code)+1e-6))/16)) + ((floor((floor(v(code)+1e-6)+1)/8) - 2*floor((floor(v(code)+1e-6)+1)/16)) - (floor((floor(v(code)+1e-6))/8) - 2*floor((floor(v(code)+1e-6))/16)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Ba4 a4 0 V={vsup}*((floor((floor(v(code)+1e-6))/16) - 2*floor((floor(v(code)+1e-6))/32)) + ((floor((floor(v(code)+1e-6)+1)/16) - 2*floor((floor(v(code)+1e-6)+1)/32)) - (floor((floor(v(code)+1e-6))/16) - 2*floor((floor(v(code)+1e-6))/32)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Ba5 a5 0 V={vsup}*((floor((floor(v(code)+1e-6))/32) - 2*floor((floor(v(code)+1e-6))/64)) + ((floor((floor(v(code)+1e-6)+1)/32) - 2*floor((floor(v(code)+1e-6)+1)/64)) - (floor((floor(v(code)+1e-6))/32) - 2*floor((floor(v(code)+1e-6))/64)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Ba6 a6 0 V={vsup}*((floor((floor(v(code)+1e-6))/64) - 2*floor((floor(v(code)+1e-6))/128)) + ((floor((floor(v(code)+1e-6)+1)/64) - 2*floor((floor(v(code)+1e-6)+1)/128)) - (floor((floor(v(code)+1e-6))/64) - 2*floor((floor(v(code)+1e-6))/128)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Ba7 a7 0 V={vsup}*((floor((floor(v(code)+1e-6))/128) - 2*floor((floor(v(code)+1e-6))/256)) + ((floor((floor(v(code)+1e-6)+1)/128) - 2*floor((floor(v(code)+1e-6)+1)/256)) - (floor((floor(v(code)+1e-6))/128) - 2*floor((floor(v(code)+1e-6))/256)))*min(1,max(0,(v(code)-floor(v(code)+1e-6)-0.1)/0.8)))
Vtc tc 0 15
Bc0 c0 0 V={vsup}*((floor((floor(v(tc)+1e-6))/1) - 2*floor((floor(v(tc)+1e-6))/2)) + ((floor((floor(v(tc)+1e-6)+1)/1) - 2*floor((floor(v(tc)+1e-6)+1)/2)) - (floor((floor(v(tc)+1e-6))/1) - 2*floor((floor(v(tc)+1e-6))/2)))*min(1,max(0,(v(tc)-floor(v(tc)+1e-6)-0.1)/0.8)))
Bc1 c1 0 V={vsup}*((floor((floor(v(tc)+1e-6))/2) - 2*floor((floor(v(tc)+1e-6))/4)) + ((floor((floor(v(tc)+1e-6)+1)/2) - 2*floor((floor(v(tc)+1e-6)+1)/4)) - (floor((floor(v(tc)+1e-6))/2) - 2*floor((floor(v(tc)+1e-6))/4)))*min(1,max(0,(v(tc)-floor(v(tc)+1e-6)-0.1)/0.8)))
Bc2 c2 0 V={vsup}*((floor((floor(v(tc)+1e-6))/4) - 2*floor((floor(v(tc)+1e-6))/8)) + ((floor((floor(v(tc)+1e-6)+1)/4) - 2*floor((floor(v(tc)+1e-6)+1)/8)) - (floor((floor(v(tc)+1e-6))/4) - 2*floor((floor(v(tc)+1e-6))/8)))*min(1,max(0,(v(tc)-floor(v(tc)+1e-6)-0.1)/0.8)))
Bc3 c3 0 V={vsup}*((floor((floor(v(tc)+1e-6))/8) - 2*floor((floor(v(tc)+1e-6))/16)) + ((floor((floor(v(tc)+1e-6)+1)/8) - 2*floor((floor(v(tc)+1e-6)+1)/16)) - (floor((floor(v(tc)+1e-6))/8) - 2*floor((floor(v(tc)+1e-6))/16)))*min(1,max(0,(v(tc)-floor(v(tc)+1e-6)-0.1)/0.8)))
Bc4 c4 0 V={vsup}*((floor((floor(v(tc)+1e-6))/16) - 2*floor((floor(v(tc)+1e-6))/32)) + ((floor((floor(v(tc)+1e-6)+1)/16) - 2*floor((floor(v(tc)+1e-6)+1)/32)) - (floor((floor(v(tc)+1e-6))/16) - 2*floor((floor(v(tc)+1e-6))/32)))*min(1,max(0,(v(tc)-floor(v(tc)+1e-6)-0.1)/0.8)))
Bc5 c5 0 V={vsup}*((floor((floor(v(tc)+1e-6))/32) - 2*floor((floor(v(tc)+1e-6))/64)) + ((floor((floor(v(tc)+1e-6)+1)/32) - 2*floor((floor(v(tc)+1e-6)+1)/64)) - (floor((floor(v(tc)+1e-6))/32) - 2*floor((floor(v(tc)+1e-6))/64)))*min(1,max(0,(v(tc)-floor(v(tc)+1e-6)-0.1)/0.8)))
XC vdd 0 en a0 a1 a2 a3 a4 a5 a6 a7 c0 c1 c2 c3 c4 c5 tm tt pg q1 enp enb bias_core
Vtk tk 0 {temp_corner+273.15}
Rtk tk 0 1meg

.control
set noaskquit
save all @q.xc.xtm.xqr.qnpn13g2[ie] @q.xc.xtt.xqra.qnpn13g2[ie] @q.xc.xtt.xqrb.qnpn13g2[ie]
dc vcode 0 255.05 0.1
let ie = -@q.xc.xtm.xqr.qnpn13g2[ie]
let npts = length(ie)
let tk0 = v(tk)[0]
let idac = vector(256)
let m = 0
let sw = v(code)
let swend = sw[npts-1]
let j = 0
* a sweep that stopped early leaves idac at 0 from there on: the end-point LSB and the DNL show it.
* Codes are read where the sweep value is the integer code (ngspice may insert points where a
* step does not converge, so the index is searched, not computed)
if swend > 254.9
  while m < 256
    while sw[j] < m - 1e-3
      let j = j + 1
    end
    let idac[m] = ie[j]
    let a1 = idac[m]*1e6
    echo "DATA mag $&m $&a1"
    let m = m + 1
  end
end
let ok = swend gt 254.9
echo "MEAS bias_dc_sweep_ok = $&ok"
let code = vector(256)
let lsb = (idac[255] - idac[0])/255
let inl = (idac - idac[0] - code*lsb)/lsb
let dnl = (idac[1,255] - idac[0,254])/lsb - 1
let inlmax = vecmax(abs(inl))
let dnlmax = vecmax(abs(dnl))
let monof = mean(dnl lt -1)*255
let fsi = idac[255]*1e6
let fsid = 3e-3/16*tk0/300.15*1e6
let fserr = 100*(idac[255]/(3e-3/16*tk0/300.15) - 1)
let zs = idac[0]/lsb
echo "MEAS bias_fs_idac_ua = $&fsi"
echo "MEAS bias_fs_idac_ideal_ua = $&fsid"
echo "MEAS bias_fs_err_pct = $&fserr"
echo "MEAS bias_zero_lsb = $&zs"
echo "MEAS bias_inl_max_lsb = $&inlmax"
echo "MEAS bias_dnl_max_lsb = $&dnlmax"
echo "MEAS bias_mono_fail_codes = $&monof"
destroy all
alter vcode dc = 128
dc vtc 0 63.05 0.1
let iet = -@q.xc.xtt.xqra.qnpn13g2[ie] - @q.xc.xtt.xqrb.qnpn13g2[ie]
let npt = length(iet)
let idt = vector(64)
let c = 0
let swt = v(tc)
let swtend = swt[npt-1]
let j = 0
if swtend > 62.9
  while c < 64
    while swt[j] < c - 1e-3
      let j = j + 1
    end
    let idt[c] = iet[j]
    let a1 = idt[c]*1e6
    echo "DATA term $&c $&a1"
    let c = c + 1
  end
end
let okt = swtend gt 62.9
echo "MEAS bias_dc_tsweep_ok = $&okt"
let tlsb = (idt[63] - idt[0])/63
let tdnl = (idt[1,63] - idt[0,62])/tlsb - 1
let tdnlmax = vecmax(abs(tdnl))
let tmonof = mean(tdnl lt -1)*63
let tz = idt[0]/tlsb
echo "MEAS bias_tdac_dnl_max_lsb = $&tdnlmax"
echo "MEAS bias_tdac_mono_fail_codes = $&tmonof"
echo "MEAS bias_tdac_zero_lsb = $&tz"
.endc
.end
