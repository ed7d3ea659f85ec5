* Bench: noise at node A with the tuner on (I_BIAS = I_T = 1 mA) and off (issue 3 bench 5).
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice
* measures: noise_on_pv noise_off_pv noise_on_minus_off_pv noise_on_p1_pv noise_on_p32_pv
* As the paper's Fig. 12: the coupler's port 3 is a noiseless 50 Ohm (a voltage-controlled current
* source, which ngspice gives no noise) at node A, the tuner's RF pin. On: cell 1 (nearest) and
* cell 32 (farthest) each biased at I_T = 1 mA, the worse of the two is reported; off: no cell on
* (B5 = 0). Trim and termination codes as tools/gamma.tcl picked them (-param vtrim, ttc).
* Bench-only ideal elements: the noiseless port, the test current, the trim bus driver and the
* bias (replica npn13G2 copied onto the selected base through a 1 uH choke), as in rf_direct.
.include corner.inc
.include dut.inc
* the selected cell at high current is hard for the first Newton run: go to gmin stepping at once
.option noopiter
* termination TAR bias (ideal, the bias core's law): replica npn13G2 sized as the TAR (Nx=2) carrying I_T,tt =
* (ttc+1)/2 LSB of the main DAC ((ttc+1)/2/255 x 3 mA x T/300.15 K), its voltage copied onto btt
* through a 1 uH choke (as for the cells below)
.param ttc=0
Xrtt rtt rtt 0 0 npn13G2 Nx=2 selft=0
Irtt 0 rtt {(ttc+1)/2/255*3e-3*(temp_corner+273.15)/300.15}
Ett ett 0 rtt 0 1
Rtts ett bttc 1e-3
Ltt bttc btt 1u
.param vtrim=0 psel=1 mcode=96
.param idac=1e-3
XC rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vt b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt 0 rfcore_cells
XL rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt 0 line31
Vtr vt 0 {vtrim}
* the coupler's port 3 seen from node A: a noiseless 50 Ohm (paper Fig. 12), and a test current
Gport rfp 0 rfp 0 0.02
* node A's DC return through the coupler and L1 (paper Sec. III-B): an ideal 1 uH to ground
L1 rfp 0 1u
Iin 0 rfp dc 0 ac 1
Xrep rep rep 0 0 npn13G2 Nx=2 selft=0
Irep 0 rep {idac}
Ev1 ev1 0 rep 0 1
Rs1 ev1 bc1 {psel==1 ? 1e-3 : 1e9}
Lb1 bc1 b1 1u
Ev2 ev2 0 rep 0 1
Rs2 ev2 bc2 {psel==2 ? 1e-3 : 1e9}
Lb2 bc2 b2 1u
Ev3 ev3 0 rep 0 1
Rs3 ev3 bc3 {psel==3 ? 1e-3 : 1e9}
Lb3 bc3 b3 1u
Ev4 ev4 0 rep 0 1
Rs4 ev4 bc4 {psel==4 ? 1e-3 : 1e9}
Lb4 bc4 b4 1u
Ev5 ev5 0 rep 0 1
Rs5 ev5 bc5 {psel==5 ? 1e-3 : 1e9}
Lb5 bc5 b5 1u
Ev6 ev6 0 rep 0 1
Rs6 ev6 bc6 {psel==6 ? 1e-3 : 1e9}
Lb6 bc6 b6 1u
Ev7 ev7 0 rep 0 1
Rs7 ev7 bc7 {psel==7 ? 1e-3 : 1e9}
Lb7 bc7 b7 1u
Ev8 ev8 0 rep 0 1
Rs8 ev8 bc8 {psel==8 ? 1e-3 : 1e9}
Lb8 bc8 b8 1u
Ev9 ev9 0 rep 0 1
Rs9 ev9 bc9 {psel==9 ? 1e-3 : 1e9}
Lb9 bc9 b9 1u
Ev10 ev10 0 rep 0 1
Rs10 ev10 bc10 {psel==10 ? 1e-3 : 1e9}
Lb10 bc10 b10 1u
Ev11 ev11 0 rep 0 1
Rs11 ev11 bc11 {psel==11 ? 1e-3 : 1e9}
Lb11 bc11 b11 1u
Ev12 ev12 0 rep 0 1
Rs12 ev12 bc12 {psel==12 ? 1e-3 : 1e9}
Lb12 bc12 b12 1u
Ev13 ev13 0 rep 0 1
Rs13 ev13 bc13 {psel==13 ? 1e-3 : 1e9}
Lb13 bc13 b13 1u
Ev14 ev14 0 rep 0 1
Rs14 ev14 bc14 {psel==14 ? 1e-3 : 1e9}
Lb14 bc14 b14 1u
Ev15 ev15 0 rep 0 1
Rs15 ev15 bc15 {psel==15 ? 1e-3 : 1e9}
Lb15 bc15 b15 1u
Ev16 ev16 0 rep 0 1
Rs16 ev16 bc16 {psel==16 ? 1e-3 : 1e9}
Lb16 bc16 b16 1u
Ev17 ev17 0 rep 0 1
Rs17 ev17 bc17 {psel==17 ? 1e-3 : 1e9}
Lb17 bc17 b17 1u
Ev18 ev18 0 rep 0 1
Rs18 ev18 bc18 {psel==18 ? 1e-3 : 1e9}
Lb18 bc18 b18 1u
Ev19 ev19 0 rep 0 1
Rs19 ev19 bc19 {psel==19 ? 1e-3 : 1e9}
Lb19 bc19 b19 1u
Ev20 ev20 0 rep 0 1
Rs20 ev20 bc20 {psel==20 ? 1e-3 : 1e9}
Lb20 bc20 b20 1u
Ev21 ev21 0 rep 0 1
Rs21 ev21 bc21 {psel==21 ? 1e-3 : 1e9}
Lb21 bc21 b21 1u
Ev22 ev22 0 rep 0 1
Rs22 ev22 bc22 {psel==22 ? 1e-3 : 1e9}
Lb22 bc22 b22 1u
Ev23 ev23 0 rep 0 1
Rs23 ev23 bc23 {psel==23 ? 1e-3 : 1e9}
Lb23 bc23 b23 1u
Ev24 ev24 0 rep 0 1
Rs24 ev24 bc24 {psel==24 ? 1e-3 : 1e9}
Lb24 bc24 b24 1u
Ev25 ev25 0 rep 0 1
Rs25 ev25 bc25 {psel==25 ? 1e-3 : 1e9}
Lb25 bc25 b25 1u
Ev26 ev26 0 rep 0 1
Rs26 ev26 bc26 {psel==26 ? 1e-3 : 1e9}
Lb26 bc26 b26 1u
Ev27 ev27 0 rep 0 1
Rs27 ev27 bc27 {psel==27 ? 1e-3 : 1e9}
Lb27 bc27 b27 1u
Ev28 ev28 0 rep 0 1
Rs28 ev28 bc28 {psel==28 ? 1e-3 : 1e9}
Lb28 bc28 b28 1u
Ev29 ev29 0 rep 0 1
Rs29 ev29 bc29 {psel==29 ? 1e-3 : 1e9}
Lb29 bc29 b29 1u
Ev30 ev30 0 rep 0 1
Rs30 ev30 bc30 {psel==30 ? 1e-3 : 1e9}
Lb30 bc30 b30 1u
Ev31 ev31 0 rep 0 1
Rs31 ev31 bc31 {psel==31 ? 1e-3 : 1e9}
Lb31 bc31 b31 1u
Ev32 ev32 0 rep 0 1
Rs32 ev32 bc32 {psel==32 ? 1e-3 : 1e9}
Lb32 bc32 b32 1u

.control
set noaskquit
let von1 = 0
let von32 = 0
let voff = 0
foreach pp 0 1 32
  alterparam psel = $pp
  reset
  noise v(rfp) Iin lin 2 60G 61G
  setplot previous
  let vn = onoise_spectrum[0]*1e12
  if $pp = 0
    let voff = vn
  end
  if $pp = 1
    let von1 = vn
  end
  if $pp = 32
    let von32 = vn
  end
  destroy all
end
let von = von1
if von32 > von1
  let von = von32
end
let dlt = von - voff
echo "MEAS noise_on_p1_pv = $&von1"
echo "MEAS noise_on_p32_pv = $&von32"
echo "MEAS noise_on_pv = $&von"
echo "MEAS noise_off_pv = $&voff"
echo "MEAS noise_on_minus_off_pv = $&dlt"
.endc
.end
