* Bench: the line ladder alone (tools/gen_line.tcl, leads of zero length), terminated in its own
* sqrt(L'/C').
* dut: build/gen/line31_bare.spice
* measures: line_z0_ohm line_delay_ps
* Holds the generator against the per-metre figures: input impedance at 60 GHz and one-way
* delay from the phase of v(n32)/v(n1). Bench-only: the 1 V AC source with 0 Ohm and the
* termination resistor Rt = line31_zu, the generator's sqrt(L'/C').
.include corner.inc
.include dut.inc
Xl n1 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 n17 n18 n19 n20 n21 n22 n23 n24 n25 n26 n27 n28 n29 n30 n31 n32 n32 0 line31
Vin n1 0 dc 0 ac 1
Rt n32 0 {line31_zu}
.control
ac lin 3 59G 61G
let zin = v(n1)[1]/(-i(Vin)[1])
let zr = real(zin)
let ph = cph(v(n32)/v(n1))
let dl = -ph[1]/(2*pi*60e9)*1e12
echo "MEAS line_z0_ohm = $&zr"
echo "MEAS line_delay_ps = $&dl"
.endc
.end
