* Bench: the RF core's line with all units off, for the Gamma(M,P) table (issue 3 bench 2).
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice
* measures: gline_points (and DATA lines: g0 k t2 f re im / g k P t t2 f re im)
* Gamma at the port as a function of two extra shunt admittances, Y1 at cell node P and Y2 at the
* termination node nt, is a ratio of two multi-affine forms (7 coefficients). For every trim
* code k (0..15) these runs fix it: Y1 = 0 with Y2 in {0, 1/200 Ohm, j w 2 fF} (t2 = 0, 1, 2), and
* for every P: Y1 in {1/100 Ohm, j w 2 fF} (t = 1, 2) with Y2 in {0, 1/200 Ohm} (t2 = 0, 1).
* tools/gamma.tcl then puts Y1 = Y_on(M) - Y_off(k) of the selected cell and Y2 = the termination
* TAR's Y_on(c+1) - Y_off(k) for termination code c (0..15), both from benches/rf_cell.spice.
* (benches/rf_direct.spice checks the result against direct simulations.)
* Bench-only ideal elements: the 50 Ohm port (Vport + Rport), L1 (node A's DC return), the trim bus driver Vtr, and the
* test elements (one or two in circuit at a time, resistors behind 1 nF DC blocks so that the
* operating point never changes; the others 1e15 Ohm / 1e-24 F).
* All bases, the termination TAR's too, are left to their base networks (everything off).
.include corner.inc
.include dut.inc
.param vtrim=0 psel=0 tmode=0 tt2=0
XC rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vt b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt 0 rfcore_cells
XL rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt 0 line31
Vtr vt 0 {vtrim}
Vport src 0 dc 0 ac 1
Rport src rfp 50
* node A's DC return: in the radar the coupler's port 2 goes to ground through L1 (paper Sec.
* III-B); modelled here as an ideal 1 uH to ground (open at 60 GHz, a short at DC)
L1 rfp 0 1u
RtT nt xtT {tt2==1 ? 200 : 1e15}
CkT xtT 0 1n
CtT nt 0 {tt2==2 ? 2e-15 : 1e-24}
Rt1 n1 xt1 {psel==1 && tmode==1 ? 100 : 1e15}
Ck1 xt1 0 1n
Ct1 n1 0 {psel==1 && tmode==2 ? 2e-15 : 1e-24}
Rt2 n2 xt2 {psel==2 && tmode==1 ? 100 : 1e15}
Ck2 xt2 0 1n
Ct2 n2 0 {psel==2 && tmode==2 ? 2e-15 : 1e-24}
Rt3 n3 xt3 {psel==3 && tmode==1 ? 100 : 1e15}
Ck3 xt3 0 1n
Ct3 n3 0 {psel==3 && tmode==2 ? 2e-15 : 1e-24}
Rt4 n4 xt4 {psel==4 && tmode==1 ? 100 : 1e15}
Ck4 xt4 0 1n
Ct4 n4 0 {psel==4 && tmode==2 ? 2e-15 : 1e-24}
Rt5 n5 xt5 {psel==5 && tmode==1 ? 100 : 1e15}
Ck5 xt5 0 1n
Ct5 n5 0 {psel==5 && tmode==2 ? 2e-15 : 1e-24}
Rt6 n6 xt6 {psel==6 && tmode==1 ? 100 : 1e15}
Ck6 xt6 0 1n
Ct6 n6 0 {psel==6 && tmode==2 ? 2e-15 : 1e-24}
Rt7 n7 xt7 {psel==7 && tmode==1 ? 100 : 1e15}
Ck7 xt7 0 1n
Ct7 n7 0 {psel==7 && tmode==2 ? 2e-15 : 1e-24}
Rt8 n8 xt8 {psel==8 && tmode==1 ? 100 : 1e15}
Ck8 xt8 0 1n
Ct8 n8 0 {psel==8 && tmode==2 ? 2e-15 : 1e-24}
Rt9 n9 xt9 {psel==9 && tmode==1 ? 100 : 1e15}
Ck9 xt9 0 1n
Ct9 n9 0 {psel==9 && tmode==2 ? 2e-15 : 1e-24}
Rt10 n10 xt10 {psel==10 && tmode==1 ? 100 : 1e15}
Ck10 xt10 0 1n
Ct10 n10 0 {psel==10 && tmode==2 ? 2e-15 : 1e-24}
Rt11 n11 xt11 {psel==11 && tmode==1 ? 100 : 1e15}
Ck11 xt11 0 1n
Ct11 n11 0 {psel==11 && tmode==2 ? 2e-15 : 1e-24}
Rt12 n12 xt12 {psel==12 && tmode==1 ? 100 : 1e15}
Ck12 xt12 0 1n
Ct12 n12 0 {psel==12 && tmode==2 ? 2e-15 : 1e-24}
Rt13 n13 xt13 {psel==13 && tmode==1 ? 100 : 1e15}
Ck13 xt13 0 1n
Ct13 n13 0 {psel==13 && tmode==2 ? 2e-15 : 1e-24}
Rt14 n14 xt14 {psel==14 && tmode==1 ? 100 : 1e15}
Ck14 xt14 0 1n
Ct14 n14 0 {psel==14 && tmode==2 ? 2e-15 : 1e-24}
Rt15 n15 xt15 {psel==15 && tmode==1 ? 100 : 1e15}
Ck15 xt15 0 1n
Ct15 n15 0 {psel==15 && tmode==2 ? 2e-15 : 1e-24}
Rt16 n16 xt16 {psel==16 && tmode==1 ? 100 : 1e15}
Ck16 xt16 0 1n
Ct16 n16 0 {psel==16 && tmode==2 ? 2e-15 : 1e-24}
Rt17 n17 xt17 {psel==17 && tmode==1 ? 100 : 1e15}
Ck17 xt17 0 1n
Ct17 n17 0 {psel==17 && tmode==2 ? 2e-15 : 1e-24}
Rt18 n18 xt18 {psel==18 && tmode==1 ? 100 : 1e15}
Ck18 xt18 0 1n
Ct18 n18 0 {psel==18 && tmode==2 ? 2e-15 : 1e-24}
Rt19 n19 xt19 {psel==19 && tmode==1 ? 100 : 1e15}
Ck19 xt19 0 1n
Ct19 n19 0 {psel==19 && tmode==2 ? 2e-15 : 1e-24}
Rt20 n20 xt20 {psel==20 && tmode==1 ? 100 : 1e15}
Ck20 xt20 0 1n
Ct20 n20 0 {psel==20 && tmode==2 ? 2e-15 : 1e-24}
Rt21 n21 xt21 {psel==21 && tmode==1 ? 100 : 1e15}
Ck21 xt21 0 1n
Ct21 n21 0 {psel==21 && tmode==2 ? 2e-15 : 1e-24}
Rt22 n22 xt22 {psel==22 && tmode==1 ? 100 : 1e15}
Ck22 xt22 0 1n
Ct22 n22 0 {psel==22 && tmode==2 ? 2e-15 : 1e-24}
Rt23 n23 xt23 {psel==23 && tmode==1 ? 100 : 1e15}
Ck23 xt23 0 1n
Ct23 n23 0 {psel==23 && tmode==2 ? 2e-15 : 1e-24}
Rt24 n24 xt24 {psel==24 && tmode==1 ? 100 : 1e15}
Ck24 xt24 0 1n
Ct24 n24 0 {psel==24 && tmode==2 ? 2e-15 : 1e-24}
Rt25 n25 xt25 {psel==25 && tmode==1 ? 100 : 1e15}
Ck25 xt25 0 1n
Ct25 n25 0 {psel==25 && tmode==2 ? 2e-15 : 1e-24}
Rt26 n26 xt26 {psel==26 && tmode==1 ? 100 : 1e15}
Ck26 xt26 0 1n
Ct26 n26 0 {psel==26 && tmode==2 ? 2e-15 : 1e-24}
Rt27 n27 xt27 {psel==27 && tmode==1 ? 100 : 1e15}
Ck27 xt27 0 1n
Ct27 n27 0 {psel==27 && tmode==2 ? 2e-15 : 1e-24}
Rt28 n28 xt28 {psel==28 && tmode==1 ? 100 : 1e15}
Ck28 xt28 0 1n
Ct28 n28 0 {psel==28 && tmode==2 ? 2e-15 : 1e-24}
Rt29 n29 xt29 {psel==29 && tmode==1 ? 100 : 1e15}
Ck29 xt29 0 1n
Ct29 n29 0 {psel==29 && tmode==2 ? 2e-15 : 1e-24}
Rt30 n30 xt30 {psel==30 && tmode==1 ? 100 : 1e15}
Ck30 xt30 0 1n
Ct30 n30 0 {psel==30 && tmode==2 ? 2e-15 : 1e-24}
Rt31 n31 xt31 {psel==31 && tmode==1 ? 100 : 1e15}
Ck31 xt31 0 1n
Ct31 n31 0 {psel==31 && tmode==2 ? 2e-15 : 1e-24}
Rt32 n32 xt32 {psel==32 && tmode==1 ? 100 : 1e15}
Ck32 xt32 0 1n
Ct32 n32 0 {psel==32 && tmode==2 ? 2e-15 : 1e-24}

.control
set noaskquit
* every run makes a plot; old plots are destroyed (ngspice slows down with hundreds of them)
let npts = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam vtrim = {$k*0.05}
  alterparam psel = 0
  alterparam tmode = 0
  foreach u 0 1 2
    alterparam tt2 = $u
    reset
    ac lin 8 57G 64G
    let g = 2*v(rfp) - 1
    let j = 0
    while j < 8
      let fg = frequency[j]/1e9
      let gr = real(g[j])
      let gi = imag(g[j])
      echo "DATA g0 $k $u $&fg $&gr $&gi"
      let j = j + 1
    end
    let npts = npts + 1
    destroy all
  end
  foreach pp 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    alterparam psel = $pp
    foreach u 0 1
      alterparam tt2 = $u
      foreach t 1 2
        alterparam tmode = $t
        reset
        ac lin 8 57G 64G
        let g = 2*v(rfp) - 1
        let j = 0
        while j < 8
          let fg = frequency[j]/1e9
          let gr = real(g[j])
          let gi = imag(g[j])
          echo "DATA g $k $pp $t $u $&fg $&gr $&gi"
          let j = j + 1
        end
        let npts = npts + 1
        destroy all
      end
    end
  end
end
echo "MEAS gline_points = $&npts"
.endc
.end
