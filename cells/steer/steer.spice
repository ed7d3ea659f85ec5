* Glancel phase decoder and bias steering (issue 5), schematic. sg13_hv devices at 3.3 V, gates
* drawn by us (no standard cells); kit rhigh resistors. No ideal element. Design, sizes and the
* measured figures: cells/steer/notes.md.
*
* Top cell: steer
*   bit0..bit4  phase code B0..B4 (bit0 = LSB); cell P = code + 1 is selected when bit5 = 1
*   bit5        B5, phase enable: bit5 = 0 -> no cell on (tuner = 50 Ohm match through R_T)
*   en          global enable EN: en = 0 is sleep (no cell on, the decoder draws leakage only)
*   isel        the selected cell's base current from the bias core (high-impedance source)
*   b1..b32     to the TAR bases (cells/rfcore/rfcore.spice rfcore_cells pins b1..b32)
*   vtrim       the off-state trim bus (bias core output): the off cells' level
*   vdd, gnd    3.3 V supply, ground
* The inputs are named bit0..bit5 and en, not B0..B5 and EN: SPICE and the LVS deck do not tell
* node names by case, and B1 would be b1 (output 1).
* Inputs: 3.3 V CMOS (static CMOS, switching threshold 1.45..1.67 V over the corners; low <= 1.0 V,
* high >= 2.1 V); every control input of the tuner (EN, A0-A7, B0-B5, trim) is a 3.3 V pin, the tuner
* has one supply and no level shifter (notes.md says why).
*
* Architecture
*   steer_pre: input inverters (complement c, true t); act = en AND bit5 (NAND2 + INV);
*     predecoder A: 4 x NAND3(bit0, bit1 true/complement, act) -> na0..na3 (active low, the
*     enable folded in); predecoder B: 8 x NAND3(bit2..bit4) -> nb0..nb7 (active low).
*   steer_row (x32), output P = 1 + i + 4 j for code = i + 4 j, inputs na_i, nb_j:
*     h = NOR2(na, nb) (1 = selected) with weak pull-down: h rises in about 1 ns, falls slowly;
*     g = INV(h) with a weak pull-up: g falls fast, rises slowly;
*     transmission gate isel -> s (pmos gate g, nmos gate h): closes fast, opens slowly;
*     pull-down pair s -> vtrim (nmos gates na, nb, in parallel): on as soon as the row is
*     deselected, off as soon as it is selected;
*     series isolation resistor s -> out (kit rhigh 0.5 x 2 um): keeps the switch node off the
*     TAR base at 60 GHz.
*     Order of a code change: the old row's pull-down turns on at once and empties the old cell's
*     base into vtrim while the old gate still conducts (isel dumps into vtrim, never floats);
*     the new row's gate closes within about 1 ns; the old gate then opens over several ns and
*     the current moves to the new cell; the old cell's current has mostly gone when the new
*     one's rises (together below full scale: benches/steer_switch.spice).
*     An off output: gate open, s held at vtrim, so the base sits at the trim level and the
*     switch leakage flows into vtrim, not into the cell.
*   steer_dummy: when act = 0 (bit5 = 0 or en = 0) the same gate routes isel through the same
*     resistor into a diode-connected nmos (3 um), so the bias core's output stays in regulation;
*     off (act = 1) its switch node is held at vtrim.
* Devices: nmos L >= 0.45 um, pmos L >= 0.40 um; w = total width, ng = fingers.

.subckt steer_inv a y vdd gnd
XMP y a vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMN y a gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
.ends steer_inv

.subckt steer_nand2 a b y vdd gnd
XMPA y a vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMPB y b vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMNA y a x gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=2
XMNB x b gnd gnd sg13_hv_nmos w=2e-6 l=0.45e-6 ng=2
.ends steer_nand2

.subckt steer_nand3 a b c y vdd gnd
XMPA y a vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMPB y b vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMPC y c vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMNA y a x1 gnd sg13_hv_nmos w=3e-6 l=0.45e-6 ng=2
XMNB x1 b x2 gnd sg13_hv_nmos w=3e-6 l=0.45e-6 ng=2
XMNC x2 c gnd gnd sg13_hv_nmos w=3e-6 l=0.45e-6 ng=2
.ends steer_nand3

* one output: decode, timed gate, transmission gate, pull-down to vtrim, isolation resistor
.subckt steer_row na nb isel out vtrim vdd gnd
XMPA m na vdd vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMPB h nb m vdd sg13_hv_pmos w=2e-6 l=0.4e-6 ng=2
XMNA h na gnd gnd sg13_hv_nmos w=0.5e-6 l=8e-6 ng=1
XMNB h nb gnd gnd sg13_hv_nmos w=0.5e-6 l=8e-6 ng=1
XMP1 g h vdd vdd sg13_hv_pmos w=0.5e-6 l=8e-6 ng=1
XMN1 g h gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
XMS s g isel vdd sg13_hv_pmos w=6e-6 l=0.4e-6 ng=2
XMT s h isel gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
XMDA s na vtrim gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
XMDB s nb vtrim gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
XR s out gnd rhigh w=0.5e-6 l=2e-6
.ends steer_row

* where isel goes when no cell is selected (act = 0)
.subckt steer_dummy act isel vtrim vdd gnd
XMPH h act vdd vdd sg13_hv_pmos w=1e-6 l=0.4e-6 ng=2
XMNH h act gnd gnd sg13_hv_nmos w=0.5e-6 l=8e-6 ng=1
XMP1 g h vdd vdd sg13_hv_pmos w=0.5e-6 l=8e-6 ng=1
XMN1 g h gnd gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
XMS s g isel vdd sg13_hv_pmos w=6e-6 l=0.4e-6 ng=2
XMT s h isel gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
XMD s act vtrim gnd sg13_hv_nmos w=1e-6 l=0.45e-6 ng=2
XR s bd gnd rhigh w=0.5e-6 l=2e-6
XMQ bd bd gnd gnd sg13_hv_nmos w=3e-6 l=0.45e-6 ng=6
.ends steer_dummy

* input buffers, enable, predecoders
.subckt steer_pre bit0 bit1 bit2 bit3 bit4 bit5 en na0 na1 na2 na3 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 act vdd gnd
XI0 bit0 c0 vdd gnd steer_inv
XI1 bit1 c1 vdd gnd steer_inv
XI2 bit2 c2 vdd gnd steer_inv
XI3 bit3 c3 vdd gnd steer_inv
XI4 bit4 c4 vdd gnd steer_inv
XT0 c0 t0 vdd gnd steer_inv
XT1 c1 t1 vdd gnd steer_inv
XT2 c2 t2 vdd gnd steer_inv
XT3 c3 t3 vdd gnd steer_inv
XT4 c4 t4 vdd gnd steer_inv
XGE en bit5 actn vdd gnd steer_nand2
XIE actn act vdd gnd steer_inv
XGA0 c0 c1 act na0 vdd gnd steer_nand3
XGA1 t0 c1 act na1 vdd gnd steer_nand3
XGA2 c0 t1 act na2 vdd gnd steer_nand3
XGA3 t0 t1 act na3 vdd gnd steer_nand3
XGB0 c2 c3 c4 nb0 vdd gnd steer_nand3
XGB1 t2 c3 c4 nb1 vdd gnd steer_nand3
XGB2 c2 t3 c4 nb2 vdd gnd steer_nand3
XGB3 t2 t3 c4 nb3 vdd gnd steer_nand3
XGB4 c2 c3 t4 nb4 vdd gnd steer_nand3
XGB5 t2 c3 t4 nb5 vdd gnd steer_nand3
XGB6 c2 t3 t4 nb6 vdd gnd steer_nand3
XGB7 t2 t3 t4 nb7 vdd gnd steer_nand3
.ends steer_pre

.subckt steer bit0 bit1 bit2 bit3 bit4 bit5 en isel b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 vtrim vdd gnd
XPRE bit0 bit1 bit2 bit3 bit4 bit5 en na0 na1 na2 na3 nb0 nb1 nb2 nb3 nb4 nb5 nb6 nb7 act vdd gnd steer_pre
XD act isel vtrim vdd gnd steer_dummy
XR1 na0 nb0 isel b1 vtrim vdd gnd steer_row
XR2 na1 nb0 isel b2 vtrim vdd gnd steer_row
XR3 na2 nb0 isel b3 vtrim vdd gnd steer_row
XR4 na3 nb0 isel b4 vtrim vdd gnd steer_row
XR5 na0 nb1 isel b5 vtrim vdd gnd steer_row
XR6 na1 nb1 isel b6 vtrim vdd gnd steer_row
XR7 na2 nb1 isel b7 vtrim vdd gnd steer_row
XR8 na3 nb1 isel b8 vtrim vdd gnd steer_row
XR9 na0 nb2 isel b9 vtrim vdd gnd steer_row
XR10 na1 nb2 isel b10 vtrim vdd gnd steer_row
XR11 na2 nb2 isel b11 vtrim vdd gnd steer_row
XR12 na3 nb2 isel b12 vtrim vdd gnd steer_row
XR13 na0 nb3 isel b13 vtrim vdd gnd steer_row
XR14 na1 nb3 isel b14 vtrim vdd gnd steer_row
XR15 na2 nb3 isel b15 vtrim vdd gnd steer_row
XR16 na3 nb3 isel b16 vtrim vdd gnd steer_row
XR17 na0 nb4 isel b17 vtrim vdd gnd steer_row
XR18 na1 nb4 isel b18 vtrim vdd gnd steer_row
XR19 na2 nb4 isel b19 vtrim vdd gnd steer_row
XR20 na3 nb4 isel b20 vtrim vdd gnd steer_row
XR21 na0 nb5 isel b21 vtrim vdd gnd steer_row
XR22 na1 nb5 isel b22 vtrim vdd gnd steer_row
XR23 na2 nb5 isel b23 vtrim vdd gnd steer_row
XR24 na3 nb5 isel b24 vtrim vdd gnd steer_row
XR25 na0 nb6 isel b25 vtrim vdd gnd steer_row
XR26 na1 nb6 isel b26 vtrim vdd gnd steer_row
XR27 na2 nb6 isel b27 vtrim vdd gnd steer_row
XR28 na3 nb6 isel b28 vtrim vdd gnd steer_row
XR29 na0 nb7 isel b29 vtrim vdd gnd steer_row
XR30 na1 nb7 isel b30 vtrim vdd gnd steer_row
XR31 na2 nb7 isel b31 vtrim vdd gnd steer_row
XR32 na3 nb7 isel b32 vtrim vdd gnd steer_row
.ends steer
