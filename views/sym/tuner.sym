v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -200 0 200 0 {}
L 4 -200 560 200 560 {}
L 4 -200 0 -200 560 {}
L 4 200 0 200 560 {}
T {@symname} -60 270 0 0 0.3 0.3 {}
T {@name} 160 -20 0 0 0.2 0.2 {}
L 7 200 20 220 20 {}
T {rf} 190 14 0 1 0.15 0.15 {}
B 5 217.5 17.5 222.5 22.5 {name=rf dir=inout}
L 7 -220 20 -200 20 {}
T {gnd} -190 14 0 0 0.15 0.15 {}
B 5 -222.5 17.5 -217.5 22.5 {name=gnd dir=inout}
L 7 -220 40 -200 40 {}
T {vdd} -190 34 0 0 0.15 0.15 {}
B 5 -222.5 37.5 -217.5 42.5 {name=vdd dir=inout}
L 7 -220 60 -200 60 {}
T {en} -190 54 0 0 0.15 0.15 {}
B 5 -222.5 57.5 -217.5 62.5 {name=en dir=inout}
L 7 -220 80 -200 80 {}
T {bit0} -190 74 0 0 0.15 0.15 {}
B 5 -222.5 77.5 -217.5 82.5 {name=bit0 dir=inout}
L 7 -220 100 -200 100 {}
T {bit1} -190 94 0 0 0.15 0.15 {}
B 5 -222.5 97.5 -217.5 102.5 {name=bit1 dir=inout}
L 7 -220 120 -200 120 {}
T {bit2} -190 114 0 0 0.15 0.15 {}
B 5 -222.5 117.5 -217.5 122.5 {name=bit2 dir=inout}
L 7 -220 140 -200 140 {}
T {bit3} -190 134 0 0 0.15 0.15 {}
B 5 -222.5 137.5 -217.5 142.5 {name=bit3 dir=inout}
L 7 -220 160 -200 160 {}
T {bit4} -190 154 0 0 0.15 0.15 {}
B 5 -222.5 157.5 -217.5 162.5 {name=bit4 dir=inout}
L 7 -220 180 -200 180 {}
T {bit5} -190 174 0 0 0.15 0.15 {}
B 5 -222.5 177.5 -217.5 182.5 {name=bit5 dir=inout}
L 7 -220 200 -200 200 {}
T {a0} -190 194 0 0 0.15 0.15 {}
B 5 -222.5 197.5 -217.5 202.5 {name=a0 dir=inout}
L 7 -220 220 -200 220 {}
T {a1} -190 214 0 0 0.15 0.15 {}
B 5 -222.5 217.5 -217.5 222.5 {name=a1 dir=inout}
L 7 -220 240 -200 240 {}
T {a2} -190 234 0 0 0.15 0.15 {}
B 5 -222.5 237.5 -217.5 242.5 {name=a2 dir=inout}
L 7 -220 260 -200 260 {}
T {a3} -190 254 0 0 0.15 0.15 {}
B 5 -222.5 257.5 -217.5 262.5 {name=a3 dir=inout}
L 7 -220 280 -200 280 {}
T {a4} -190 274 0 0 0.15 0.15 {}
B 5 -222.5 277.5 -217.5 282.5 {name=a4 dir=inout}
L 7 -220 300 -200 300 {}
T {a5} -190 294 0 0 0.15 0.15 {}
B 5 -222.5 297.5 -217.5 302.5 {name=a5 dir=inout}
L 7 -220 320 -200 320 {}
T {a6} -190 314 0 0 0.15 0.15 {}
B 5 -222.5 317.5 -217.5 322.5 {name=a6 dir=inout}
L 7 -220 340 -200 340 {}
T {a7} -190 334 0 0 0.15 0.15 {}
B 5 -222.5 337.5 -217.5 342.5 {name=a7 dir=inout}
L 7 -220 360 -200 360 {}
T {c0} -190 354 0 0 0.15 0.15 {}
B 5 -222.5 357.5 -217.5 362.5 {name=c0 dir=inout}
L 7 -220 380 -200 380 {}
T {c1} -190 374 0 0 0.15 0.15 {}
B 5 -222.5 377.5 -217.5 382.5 {name=c1 dir=inout}
L 7 -220 400 -200 400 {}
T {c2} -190 394 0 0 0.15 0.15 {}
B 5 -222.5 397.5 -217.5 402.5 {name=c2 dir=inout}
L 7 -220 420 -200 420 {}
T {c3} -190 414 0 0 0.15 0.15 {}
B 5 -222.5 417.5 -217.5 422.5 {name=c3 dir=inout}
L 7 -220 440 -200 440 {}
T {c4} -190 434 0 0 0.15 0.15 {}
B 5 -222.5 437.5 -217.5 442.5 {name=c4 dir=inout}
L 7 -220 460 -200 460 {}
T {c5} -190 454 0 0 0.15 0.15 {}
B 5 -222.5 457.5 -217.5 462.5 {name=c5 dir=inout}
L 7 -220 480 -200 480 {}
T {t0} -190 474 0 0 0.15 0.15 {}
B 5 -222.5 477.5 -217.5 482.5 {name=t0 dir=inout}
L 7 -220 500 -200 500 {}
T {t1} -190 494 0 0 0.15 0.15 {}
B 5 -222.5 497.5 -217.5 502.5 {name=t1 dir=inout}
L 7 -220 520 -200 520 {}
T {t2} -190 514 0 0 0.15 0.15 {}
B 5 -222.5 517.5 -217.5 522.5 {name=t2 dir=inout}
L 7 -220 540 -200 540 {}
T {t3} -190 534 0 0 0.15 0.15 {}
B 5 -222.5 537.5 -217.5 542.5 {name=t3 dir=inout}
