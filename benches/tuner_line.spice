* Bench: the RF core's line with all units off and the steering column's loading on every TAR base,
* for the tuner-level Gamma(M,P) table (tools/tuner_gamma.tcl). The network is linear about one
* operating point per trim code, so instead of benches/rf_line.spice's 131 test runs per trim code it
* is characterised per (code, P) by a three-port Z matrix: ngspice sp analysis with ports at the RF
* pin (port 1), cell node P (port 2, a probe node reaching node P through 1 mOhm and every other node
* through 1 TOhm) and the termination node nt (port 3). tools/tuner_gamma.tcl turns it into exactly
* the records rf_line gives (Gamma at the port with the test admittances at node P and nt: Z is the
* network with those ports open, so the 3 x 3 block and the 50 Ohm source give Gamma), and
* tools/gamma.tcl builds the table as for the RF core. (One sp run with a port at every node would do
* it at once, but ngspice's sp analysis slows down steeply with the number of ports.)
* Two differences from rf_line besides the method:
*  - every TAR base b1..b32 carries the decoder/steering column's output admittance in the off
*    state (subckt ys_line: a bench model of the block, one conductance and one capacitance to
*    ground per output, fitted at 60 GHz to the steering netlist's own Y_kk from
*    benches/tuner_yout.spice, sch or extracted view; written by tools/tuner_gamma.tcl into
*    build/tuner/<view>/.../blocks.<corner>.spice);
*  - the trim bus is at the bias core's own trim voltages vt0..vt15 (benches/tuner_law.spice, same
*    generated file), not at k x 50 mV.
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice build/gen/line31.spice build/tuner/sch/blocks.typ.spice
* measures: gline_points (DATA lines: z k P f z11re z11im z12re z12im z22re z22im z13re z13im z23re z23im z33re z33im)
* The termination TAR's base (btt) is left to its base network as in rf_line: tools/gamma.tcl adds
* the termination TAR's on admittance (taken with the bias core's real output on btt) minus its plain
* off admittance (DATA offt of benches/tuner_cell.spice).
* Bench-only ideal elements: L1 (node A's DC return: in the radar the coupler's port 2 goes to ground
* through L1; an ideal 1 uH), the trim bus driver Vtr (at the bias core's measured trim voltages; at
* 60 GHz the real bus is its 1.35 pF decoupling), the steering column's bench model (ys_line), the sp
* ports (DC 0 V: the line's nodes sit at node A's DC return).
.include corner.inc
.include dut.inc
.param vtrim=0 psel=1
XYS b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 0 ys_line
XC rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vt b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt 0 rfcore_cells
XL rfp n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt 0 line31
Vtr vt 0 {vtrim}
L1 rfp 0 1u
Vrf rfp 0 dc 0 ac 0 portnum 1 z0 50
Vpr pr 0 dc 0 ac 0 portnum 2 z0 50
Vnt nt 0 dc 0 ac 0 portnum 3 z0 50
* the probe port reaches node P through 1 mOhm, every other node through 1 TOhm
Rpr1 n1 pr {psel==1 ? 1e-3 : 1e12}
Rpr2 n2 pr {psel==2 ? 1e-3 : 1e12}
Rpr3 n3 pr {psel==3 ? 1e-3 : 1e12}
Rpr4 n4 pr {psel==4 ? 1e-3 : 1e12}
Rpr5 n5 pr {psel==5 ? 1e-3 : 1e12}
Rpr6 n6 pr {psel==6 ? 1e-3 : 1e12}
Rpr7 n7 pr {psel==7 ? 1e-3 : 1e12}
Rpr8 n8 pr {psel==8 ? 1e-3 : 1e12}
Rpr9 n9 pr {psel==9 ? 1e-3 : 1e12}
Rpr10 n10 pr {psel==10 ? 1e-3 : 1e12}
Rpr11 n11 pr {psel==11 ? 1e-3 : 1e12}
Rpr12 n12 pr {psel==12 ? 1e-3 : 1e12}
Rpr13 n13 pr {psel==13 ? 1e-3 : 1e12}
Rpr14 n14 pr {psel==14 ? 1e-3 : 1e12}
Rpr15 n15 pr {psel==15 ? 1e-3 : 1e12}
Rpr16 n16 pr {psel==16 ? 1e-3 : 1e12}
Rpr17 n17 pr {psel==17 ? 1e-3 : 1e12}
Rpr18 n18 pr {psel==18 ? 1e-3 : 1e12}
Rpr19 n19 pr {psel==19 ? 1e-3 : 1e12}
Rpr20 n20 pr {psel==20 ? 1e-3 : 1e12}
Rpr21 n21 pr {psel==21 ? 1e-3 : 1e12}
Rpr22 n22 pr {psel==22 ? 1e-3 : 1e12}
Rpr23 n23 pr {psel==23 ? 1e-3 : 1e12}
Rpr24 n24 pr {psel==24 ? 1e-3 : 1e12}
Rpr25 n25 pr {psel==25 ? 1e-3 : 1e12}
Rpr26 n26 pr {psel==26 ? 1e-3 : 1e12}
Rpr27 n27 pr {psel==27 ? 1e-3 : 1e12}
Rpr28 n28 pr {psel==28 ? 1e-3 : 1e12}
Rpr29 n29 pr {psel==29 ? 1e-3 : 1e12}
Rpr30 n30 pr {psel==30 ? 1e-3 : 1e12}
Rpr31 n31 pr {psel==31 ? 1e-3 : 1e12}
Rpr32 n32 pr {psel==32 ? 1e-3 : 1e12}

.control
set noaskquit
let npts = 0
let j = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam vtrim = {vt$k}
  foreach pp 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32
    alterparam psel = $pp
    reset
    sp lin 8 57G 64G
    let j = 0
    while j < 8
      let fg = real(frequency[j])/1e9
      let a1 = real(z_1_1[j])
      let a2 = imag(z_1_1[j])
      let a3 = real(z_1_2[j])
      let a4 = imag(z_1_2[j])
      let a5 = real(z_2_2[j])
      let a6 = imag(z_2_2[j])
      let a7 = real(z_1_3[j])
      let a8 = imag(z_1_3[j])
      let a9 = real(z_2_3[j])
      let a10 = imag(z_2_3[j])
      let a11 = real(z_3_3[j])
      let a12 = imag(z_3_3[j])
      echo "DATA z $k $pp $&fg $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 $&a9 $&a10 $&a11 $&a12"
      let j = j + 1
    end
    let npts = npts + 1
    destroy all
  end
end
echo "MEAS gline_points = $&npts"
.endc
.end
