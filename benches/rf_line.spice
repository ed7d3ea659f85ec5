* Bench: the RF core's line with all 32 units off, for the Gamma(M,P) table (issue 3 bench 2).
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice
* measures: gline_points (and DATA lines: g0 k f re im / g k P t f re im)
* For every trim code k (0..15): Gamma_off (no test element), and for every node P (1..32) Gamma
* with a test admittance at node P: t = 1: 100 Ohm, t = 2: 2 fF. Gamma at the port as a function
* of an extra shunt admittance dY at node P is a bilinear (Moebius) map, so these three points
* give it exactly; tools/gamma.tcl then puts dY = Y_on(M) - Y_off(k) from benches/rf_cell.spice.
* (A direct check against full simulations is benches/rf_direct.spice.)
* Bench-only ideal elements: the 50 Ohm port (Vport + Rport), the trim bus driver Vtr, and the
* test elements Rt*, Ct* (one of them in circuit at a time; the others 1e15 Ohm / 1e-24 F).
* The bases b1..b32 are left to their base networks (steering all off: high impedance).
.include corner.inc
.include dut.inc
.param vtrim=0 psel=0 tmode=0
XC n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vt b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 0 rfcore_cells
XL rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt 0 line31
Vtr vt 0 {vtrim}
Vport src 0 dc 0 ac 1
Rport src rfp 50
Rt1 n1 0 {psel==1 && tmode==1 ? 100 : 1e15}
Ct1 n1 0 {psel==1 && tmode==2 ? 2e-15 : 1e-24}
Rt2 n2 0 {psel==2 && tmode==1 ? 100 : 1e15}
Ct2 n2 0 {psel==2 && tmode==2 ? 2e-15 : 1e-24}
Rt3 n3 0 {psel==3 && tmode==1 ? 100 : 1e15}
Ct3 n3 0 {psel==3 && tmode==2 ? 2e-15 : 1e-24}
Rt4 n4 0 {psel==4 && tmode==1 ? 100 : 1e15}
Ct4 n4 0 {psel==4 && tmode==2 ? 2e-15 : 1e-24}
Rt5 n5 0 {psel==5 && tmode==1 ? 100 : 1e15}
Ct5 n5 0 {psel==5 && tmode==2 ? 2e-15 : 1e-24}
Rt6 n6 0 {psel==6 && tmode==1 ? 100 : 1e15}
Ct6 n6 0 {psel==6 && tmode==2 ? 2e-15 : 1e-24}
Rt7 n7 0 {psel==7 && tmode==1 ? 100 : 1e15}
Ct7 n7 0 {psel==7 && tmode==2 ? 2e-15 : 1e-24}
Rt8 n8 0 {psel==8 && tmode==1 ? 100 : 1e15}
Ct8 n8 0 {psel==8 && tmode==2 ? 2e-15 : 1e-24}
Rt9 n9 0 {psel==9 && tmode==1 ? 100 : 1e15}
Ct9 n9 0 {psel==9 && tmode==2 ? 2e-15 : 1e-24}
Rt10 n10 0 {psel==10 && tmode==1 ? 100 : 1e15}
Ct10 n10 0 {psel==10 && tmode==2 ? 2e-15 : 1e-24}
Rt11 n11 0 {psel==11 && tmode==1 ? 100 : 1e15}
Ct11 n11 0 {psel==11 && tmode==2 ? 2e-15 : 1e-24}
Rt12 n12 0 {psel==12 && tmode==1 ? 100 : 1e15}
Ct12 n12 0 {psel==12 && tmode==2 ? 2e-15 : 1e-24}
Rt13 n13 0 {psel==13 && tmode==1 ? 100 : 1e15}
Ct13 n13 0 {psel==13 && tmode==2 ? 2e-15 : 1e-24}
Rt14 n14 0 {psel==14 && tmode==1 ? 100 : 1e15}
Ct14 n14 0 {psel==14 && tmode==2 ? 2e-15 : 1e-24}
Rt15 n15 0 {psel==15 && tmode==1 ? 100 : 1e15}
Ct15 n15 0 {psel==15 && tmode==2 ? 2e-15 : 1e-24}
Rt16 n16 0 {psel==16 && tmode==1 ? 100 : 1e15}
Ct16 n16 0 {psel==16 && tmode==2 ? 2e-15 : 1e-24}
Rt17 n17 0 {psel==17 && tmode==1 ? 100 : 1e15}
Ct17 n17 0 {psel==17 && tmode==2 ? 2e-15 : 1e-24}
Rt18 n18 0 {psel==18 && tmode==1 ? 100 : 1e15}
Ct18 n18 0 {psel==18 && tmode==2 ? 2e-15 : 1e-24}
Rt19 n19 0 {psel==19 && tmode==1 ? 100 : 1e15}
Ct19 n19 0 {psel==19 && tmode==2 ? 2e-15 : 1e-24}
Rt20 n20 0 {psel==20 && tmode==1 ? 100 : 1e15}
Ct20 n20 0 {psel==20 && tmode==2 ? 2e-15 : 1e-24}
Rt21 n21 0 {psel==21 && tmode==1 ? 100 : 1e15}
Ct21 n21 0 {psel==21 && tmode==2 ? 2e-15 : 1e-24}
Rt22 n22 0 {psel==22 && tmode==1 ? 100 : 1e15}
Ct22 n22 0 {psel==22 && tmode==2 ? 2e-15 : 1e-24}
Rt23 n23 0 {psel==23 && tmode==1 ? 100 : 1e15}
Ct23 n23 0 {psel==23 && tmode==2 ? 2e-15 : 1e-24}
Rt24 n24 0 {psel==24 && tmode==1 ? 100 : 1e15}
Ct24 n24 0 {psel==24 && tmode==2 ? 2e-15 : 1e-24}
Rt25 n25 0 {psel==25 && tmode==1 ? 100 : 1e15}
Ct25 n25 0 {psel==25 && tmode==2 ? 2e-15 : 1e-24}
Rt26 n26 0 {psel==26 && tmode==1 ? 100 : 1e15}
Ct26 n26 0 {psel==26 && tmode==2 ? 2e-15 : 1e-24}
Rt27 n27 0 {psel==27 && tmode==1 ? 100 : 1e15}
Ct27 n27 0 {psel==27 && tmode==2 ? 2e-15 : 1e-24}
Rt28 n28 0 {psel==28 && tmode==1 ? 100 : 1e15}
Ct28 n28 0 {psel==28 && tmode==2 ? 2e-15 : 1e-24}
Rt29 n29 0 {psel==29 && tmode==1 ? 100 : 1e15}
Ct29 n29 0 {psel==29 && tmode==2 ? 2e-15 : 1e-24}
Rt30 n30 0 {psel==30 && tmode==1 ? 100 : 1e15}
Ct30 n30 0 {psel==30 && tmode==2 ? 2e-15 : 1e-24}
Rt31 n31 0 {psel==31 && tmode==1 ? 100 : 1e15}
Ct31 n31 0 {psel==31 && tmode==2 ? 2e-15 : 1e-24}
Rt32 n32 0 {psel==32 && tmode==1 ? 100 : 1e15}
Ct32 n32 0 {psel==32 && tmode==2 ? 2e-15 : 1e-24}

.control
set noaskquit
* every run makes a plot; old plots are destroyed (ngspice slows down with hundreds of them)
* loop counters in the constants plot
let npts = 0
let p = 1
let t = 1
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam vtrim = {$k*0.05}
  alterparam psel = 0
  alterparam tmode = 0
  reset
  ac lin 8 57G 64G
  let g = 2*v(rfp) - 1
  let j = 0
  while j < 8
    let fg = frequency[j]/1e9
    let gr = real(g[j])
    let gi = imag(g[j])
    echo "DATA g0 $k $&fg $&gr $&gi"
    let j = j + 1
  end
  let npts = npts + 1
  destroy all
  let p = 1
  while p <= 32
    set pp = "$&p"
    alterparam psel = $pp
    let t = 1
    while t <= 2
      set tt = "$&t"
      alterparam tmode = $tt
      reset
      ac lin 8 57G 64G
      let g = 2*v(rfp) - 1
      let j = 0
      while j < 8
        let fg = frequency[j]/1e9
        let gr = real(g[j])
        let gi = imag(g[j])
        echo "DATA g $k $pp $tt $&fg $&gr $&gi"
        let j = j + 1
      end
      let npts = npts + 1
  destroy all
      let t = t + 1
    end
    let p = p + 1
  end
end
echo "MEAS gline_points = $&npts"
.endc
.end
