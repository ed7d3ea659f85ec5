* Bench: off capacitance at every line node of the RF core's cells (issue 3, capacitance check).
* dut: cells/tar/tar.spice cells/rfcore/rfcore.spice
* measures: node_coff_min_ff node_coff_max_ff node_coff_spread_pct
* rfcore_cells without the line: every cell node n1..n32 driven by its own 1 V AC source at DC
* ground, so each node's admittance is read separately (the nodes share only ground and the trim
* bus). All cells off, trim bus at vtrim. The 32 nodes must carry the same capacitance: the
* spread (largest deviation from the median) guards the line's uniformity; one cell flipped to
* the standard connection doubles its node's capacitance.
* Bench-only ideal elements: the 32 sources, the trim bus driver Vtr, the RF pin and the
* termination node held at AC ground (their capacitors are not part of the node check).
.include corner.inc
.include dut.inc
.param vtrim=0.4
XC rf n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 nt vt b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 btt 0 rfcore_cells
Vtr vt 0 {vtrim}
Vrf rf 0 0
Vnt nt 0 0
V1 n1 0 dc 0 ac 1
V2 n2 0 dc 0 ac 1
V3 n3 0 dc 0 ac 1
V4 n4 0 dc 0 ac 1
V5 n5 0 dc 0 ac 1
V6 n6 0 dc 0 ac 1
V7 n7 0 dc 0 ac 1
V8 n8 0 dc 0 ac 1
V9 n9 0 dc 0 ac 1
V10 n10 0 dc 0 ac 1
V11 n11 0 dc 0 ac 1
V12 n12 0 dc 0 ac 1
V13 n13 0 dc 0 ac 1
V14 n14 0 dc 0 ac 1
V15 n15 0 dc 0 ac 1
V16 n16 0 dc 0 ac 1
V17 n17 0 dc 0 ac 1
V18 n18 0 dc 0 ac 1
V19 n19 0 dc 0 ac 1
V20 n20 0 dc 0 ac 1
V21 n21 0 dc 0 ac 1
V22 n22 0 dc 0 ac 1
V23 n23 0 dc 0 ac 1
V24 n24 0 dc 0 ac 1
V25 n25 0 dc 0 ac 1
V26 n26 0 dc 0 ac 1
V27 n27 0 dc 0 ac 1
V28 n28 0 dc 0 ac 1
V29 n29 0 dc 0 ac 1
V30 n30 0 dc 0 ac 1
V31 n31 0 dc 0 ac 1
V32 n32 0 dc 0 ac 1
.control
set noaskquit
ac lin 3 59G 61G
let cmin = 1
let cmax = 0
let k = 1
let cs = vector(32)
let cs[0] = imag(-i(V1)[1])/(2*pi*60e9)*1e15
let cs[1] = imag(-i(V2)[1])/(2*pi*60e9)*1e15
let cs[2] = imag(-i(V3)[1])/(2*pi*60e9)*1e15
let cs[3] = imag(-i(V4)[1])/(2*pi*60e9)*1e15
let cs[4] = imag(-i(V5)[1])/(2*pi*60e9)*1e15
let cs[5] = imag(-i(V6)[1])/(2*pi*60e9)*1e15
let cs[6] = imag(-i(V7)[1])/(2*pi*60e9)*1e15
let cs[7] = imag(-i(V8)[1])/(2*pi*60e9)*1e15
let cs[8] = imag(-i(V9)[1])/(2*pi*60e9)*1e15
let cs[9] = imag(-i(V10)[1])/(2*pi*60e9)*1e15
let cs[10] = imag(-i(V11)[1])/(2*pi*60e9)*1e15
let cs[11] = imag(-i(V12)[1])/(2*pi*60e9)*1e15
let cs[12] = imag(-i(V13)[1])/(2*pi*60e9)*1e15
let cs[13] = imag(-i(V14)[1])/(2*pi*60e9)*1e15
let cs[14] = imag(-i(V15)[1])/(2*pi*60e9)*1e15
let cs[15] = imag(-i(V16)[1])/(2*pi*60e9)*1e15
let cs[16] = imag(-i(V17)[1])/(2*pi*60e9)*1e15
let cs[17] = imag(-i(V18)[1])/(2*pi*60e9)*1e15
let cs[18] = imag(-i(V19)[1])/(2*pi*60e9)*1e15
let cs[19] = imag(-i(V20)[1])/(2*pi*60e9)*1e15
let cs[20] = imag(-i(V21)[1])/(2*pi*60e9)*1e15
let cs[21] = imag(-i(V22)[1])/(2*pi*60e9)*1e15
let cs[22] = imag(-i(V23)[1])/(2*pi*60e9)*1e15
let cs[23] = imag(-i(V24)[1])/(2*pi*60e9)*1e15
let cs[24] = imag(-i(V25)[1])/(2*pi*60e9)*1e15
let cs[25] = imag(-i(V26)[1])/(2*pi*60e9)*1e15
let cs[26] = imag(-i(V27)[1])/(2*pi*60e9)*1e15
let cs[27] = imag(-i(V28)[1])/(2*pi*60e9)*1e15
let cs[28] = imag(-i(V29)[1])/(2*pi*60e9)*1e15
let cs[29] = imag(-i(V30)[1])/(2*pi*60e9)*1e15
let cs[30] = imag(-i(V31)[1])/(2*pi*60e9)*1e15
let cs[31] = imag(-i(V32)[1])/(2*pi*60e9)*1e15
let cmed = mean(cs)
let cmin = vecmin(cs)
let cmax = vecmax(cs)
* the reference is the mean of the 32 nodes (one outlier moves it by 1/32 of its own deviation)
let dev = max(abs(cmax - cmed), abs(cmed - cmin))/cmed*100
echo "MEAS node_coff_min_ff = $&cmin"
echo "MEAS node_coff_max_ff = $&cmax"
echo "MEAS node_coff_spread_pct = $&dev"
.endc
.end
