* Bench: the RF core with one unit on, simulated directly (no bilinear shortcut), 57-64 GHz.
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice
* measures: gline_points (and DATA lines: direct P M f re im)
* Checks tools/gamma.tcl's table: the same (M,P) simulated with the real on-cell in the line.
* Codes: P in plist, M in mlist (set below). Trim bus at vtrim (pass -param vtrim=...).
* Bench-only ideal elements: the 50 Ohm port (Vport + Rport), the trim bus driver Vtr, the bias
* until the bias core lands: replica npn13G2 Nx=1 fed by the DAC's intended current, an ideal
* transconductor on the selected base through a 1 uH choke (the current output's high impedance
* at 60 GHz) and ideal steering (Rsw: 1 Ohm selected, 1 GOhm otherwise).
.include corner.inc
.include dut.inc
.param vtrim=0 psel=1 mcode=96
.param idac={mcode/255*500e-6*(temp_corner+273.15)/300.15}
XC n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vt b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 0 rfcore_cells
XL rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt 0 line31
Vtr vt 0 {vtrim}
Vport src 0 dc 0 ac 1
Rport src rfp 50
Xrep rep rep 0 0 npn13G2 Nx=1
Irep 0 rep {idac}
Bsel bs 0 V = (psel==1)*v(b1) + (psel==2)*v(b2) + (psel==3)*v(b3) + (psel==4)*v(b4) + (psel==5)*v(b5) + (psel==6)*v(b6) + (psel==7)*v(b7) + (psel==8)*v(b8) + (psel==9)*v(b9) + (psel==10)*v(b10) + (psel==11)*v(b11) + (psel==12)*v(b12) + (psel==13)*v(b13) + (psel==14)*v(b14) + (psel==15)*v(b15) + (psel==16)*v(b16) + (psel==17)*v(b17) + (psel==18)*v(b18) + (psel==19)*v(b19) + (psel==20)*v(b20) + (psel==21)*v(b21) + (psel==22)*v(b22) + (psel==23)*v(b23) + (psel==24)*v(b24) + (psel==25)*v(b25) + (psel==26)*v(b26) + (psel==27)*v(b27) + (psel==28)*v(b28) + (psel==29)*v(b29) + (psel==30)*v(b30) + (psel==31)*v(b31) + (psel==32)*v(b32)
Gs 0 bc rep bs 1
Lb bc bf 1u
Rfl bf 0 1e12
Rsw1 bf b1 {psel==1 ? 1 : 1e9}
Rsw2 bf b2 {psel==2 ? 1 : 1e9}
Rsw3 bf b3 {psel==3 ? 1 : 1e9}
Rsw4 bf b4 {psel==4 ? 1 : 1e9}
Rsw5 bf b5 {psel==5 ? 1 : 1e9}
Rsw6 bf b6 {psel==6 ? 1 : 1e9}
Rsw7 bf b7 {psel==7 ? 1 : 1e9}
Rsw8 bf b8 {psel==8 ? 1 : 1e9}
Rsw9 bf b9 {psel==9 ? 1 : 1e9}
Rsw10 bf b10 {psel==10 ? 1 : 1e9}
Rsw11 bf b11 {psel==11 ? 1 : 1e9}
Rsw12 bf b12 {psel==12 ? 1 : 1e9}
Rsw13 bf b13 {psel==13 ? 1 : 1e9}
Rsw14 bf b14 {psel==14 ? 1 : 1e9}
Rsw15 bf b15 {psel==15 ? 1 : 1e9}
Rsw16 bf b16 {psel==16 ? 1 : 1e9}
Rsw17 bf b17 {psel==17 ? 1 : 1e9}
Rsw18 bf b18 {psel==18 ? 1 : 1e9}
Rsw19 bf b19 {psel==19 ? 1 : 1e9}
Rsw20 bf b20 {psel==20 ? 1 : 1e9}
Rsw21 bf b21 {psel==21 ? 1 : 1e9}
Rsw22 bf b22 {psel==22 ? 1 : 1e9}
Rsw23 bf b23 {psel==23 ? 1 : 1e9}
Rsw24 bf b24 {psel==24 ? 1 : 1e9}
Rsw25 bf b25 {psel==25 ? 1 : 1e9}
Rsw26 bf b26 {psel==26 ? 1 : 1e9}
Rsw27 bf b27 {psel==27 ? 1 : 1e9}
Rsw28 bf b28 {psel==28 ? 1 : 1e9}
Rsw29 bf b29 {psel==29 ? 1 : 1e9}
Rsw30 bf b30 {psel==30 ? 1 : 1e9}
Rsw31 bf b31 {psel==31 ? 1 : 1e9}
Rsw32 bf b32 {psel==32 ? 1 : 1e9}

.control
set noaskquit
set plist = ( 1 8 16 24 32 )
set mlist = ( 32 96 255 )
let npts = 0
foreach pp $plist
  alterparam psel = $pp
  foreach mm $mlist
    alterparam mcode = $mm
    reset
    ac lin 8 57G 64G
    let g = 2*v(rfp) - 1
    let j = 0
    while j < 8
      let fg = frequency[j]/1e9
      let gr = real(g[j])
      let gi = imag(g[j])
      echo "DATA direct $pp $mm $&fg $&gr $&gi"
      let j = j + 1
    end
    let npts = npts + 1
    destroy all
  end
end
echo "MEAS gline_points = $&npts"
.endc
.end
