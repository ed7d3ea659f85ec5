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
L 4 -200 720 200 720 {}
L 4 -200 0 -200 720 {}
L 4 200 0 200 720 {}
T {@symname} -60 350 0 0 0.3 0.3 {}
T {@name} 160 -20 0 0 0.2 0.2 {}
L 7 200 20 220 20 {}
T {rf} 190 14 0 1 0.15 0.15 {}
B 5 217.5 17.5 222.5 22.5 {name=rf dir=inout}
L 7 -220 20 -200 20 {}
T {vtrim} -190 14 0 0 0.15 0.15 {}
B 5 -222.5 17.5 -217.5 22.5 {name=vtrim dir=inout}
L 7 -220 40 -200 40 {}
T {b1} -190 34 0 0 0.15 0.15 {}
B 5 -222.5 37.5 -217.5 42.5 {name=b1 dir=inout}
L 7 -220 60 -200 60 {}
T {b2} -190 54 0 0 0.15 0.15 {}
B 5 -222.5 57.5 -217.5 62.5 {name=b2 dir=inout}
L 7 -220 80 -200 80 {}
T {b3} -190 74 0 0 0.15 0.15 {}
B 5 -222.5 77.5 -217.5 82.5 {name=b3 dir=inout}
L 7 -220 100 -200 100 {}
T {b4} -190 94 0 0 0.15 0.15 {}
B 5 -222.5 97.5 -217.5 102.5 {name=b4 dir=inout}
L 7 -220 120 -200 120 {}
T {b5} -190 114 0 0 0.15 0.15 {}
B 5 -222.5 117.5 -217.5 122.5 {name=b5 dir=inout}
L 7 -220 140 -200 140 {}
T {b6} -190 134 0 0 0.15 0.15 {}
B 5 -222.5 137.5 -217.5 142.5 {name=b6 dir=inout}
L 7 -220 160 -200 160 {}
T {b7} -190 154 0 0 0.15 0.15 {}
B 5 -222.5 157.5 -217.5 162.5 {name=b7 dir=inout}
L 7 -220 180 -200 180 {}
T {b8} -190 174 0 0 0.15 0.15 {}
B 5 -222.5 177.5 -217.5 182.5 {name=b8 dir=inout}
L 7 -220 200 -200 200 {}
T {b9} -190 194 0 0 0.15 0.15 {}
B 5 -222.5 197.5 -217.5 202.5 {name=b9 dir=inout}
L 7 -220 220 -200 220 {}
T {b10} -190 214 0 0 0.15 0.15 {}
B 5 -222.5 217.5 -217.5 222.5 {name=b10 dir=inout}
L 7 -220 240 -200 240 {}
T {b11} -190 234 0 0 0.15 0.15 {}
B 5 -222.5 237.5 -217.5 242.5 {name=b11 dir=inout}
L 7 -220 260 -200 260 {}
T {b12} -190 254 0 0 0.15 0.15 {}
B 5 -222.5 257.5 -217.5 262.5 {name=b12 dir=inout}
L 7 -220 280 -200 280 {}
T {b13} -190 274 0 0 0.15 0.15 {}
B 5 -222.5 277.5 -217.5 282.5 {name=b13 dir=inout}
L 7 -220 300 -200 300 {}
T {b14} -190 294 0 0 0.15 0.15 {}
B 5 -222.5 297.5 -217.5 302.5 {name=b14 dir=inout}
L 7 -220 320 -200 320 {}
T {b15} -190 314 0 0 0.15 0.15 {}
B 5 -222.5 317.5 -217.5 322.5 {name=b15 dir=inout}
L 7 -220 340 -200 340 {}
T {b16} -190 334 0 0 0.15 0.15 {}
B 5 -222.5 337.5 -217.5 342.5 {name=b16 dir=inout}
L 7 -220 360 -200 360 {}
T {b17} -190 354 0 0 0.15 0.15 {}
B 5 -222.5 357.5 -217.5 362.5 {name=b17 dir=inout}
L 7 -220 380 -200 380 {}
T {b18} -190 374 0 0 0.15 0.15 {}
B 5 -222.5 377.5 -217.5 382.5 {name=b18 dir=inout}
L 7 -220 400 -200 400 {}
T {b19} -190 394 0 0 0.15 0.15 {}
B 5 -222.5 397.5 -217.5 402.5 {name=b19 dir=inout}
L 7 -220 420 -200 420 {}
T {b20} -190 414 0 0 0.15 0.15 {}
B 5 -222.5 417.5 -217.5 422.5 {name=b20 dir=inout}
L 7 -220 440 -200 440 {}
T {b21} -190 434 0 0 0.15 0.15 {}
B 5 -222.5 437.5 -217.5 442.5 {name=b21 dir=inout}
L 7 -220 460 -200 460 {}
T {b22} -190 454 0 0 0.15 0.15 {}
B 5 -222.5 457.5 -217.5 462.5 {name=b22 dir=inout}
L 7 -220 480 -200 480 {}
T {b23} -190 474 0 0 0.15 0.15 {}
B 5 -222.5 477.5 -217.5 482.5 {name=b23 dir=inout}
L 7 -220 500 -200 500 {}
T {b24} -190 494 0 0 0.15 0.15 {}
B 5 -222.5 497.5 -217.5 502.5 {name=b24 dir=inout}
L 7 -220 520 -200 520 {}
T {b25} -190 514 0 0 0.15 0.15 {}
B 5 -222.5 517.5 -217.5 522.5 {name=b25 dir=inout}
L 7 -220 540 -200 540 {}
T {b26} -190 534 0 0 0.15 0.15 {}
B 5 -222.5 537.5 -217.5 542.5 {name=b26 dir=inout}
L 7 -220 560 -200 560 {}
T {b27} -190 554 0 0 0.15 0.15 {}
B 5 -222.5 557.5 -217.5 562.5 {name=b27 dir=inout}
L 7 -220 580 -200 580 {}
T {b28} -190 574 0 0 0.15 0.15 {}
B 5 -222.5 577.5 -217.5 582.5 {name=b28 dir=inout}
L 7 -220 600 -200 600 {}
T {b29} -190 594 0 0 0.15 0.15 {}
B 5 -222.5 597.5 -217.5 602.5 {name=b29 dir=inout}
L 7 -220 620 -200 620 {}
T {b30} -190 614 0 0 0.15 0.15 {}
B 5 -222.5 617.5 -217.5 622.5 {name=b30 dir=inout}
L 7 -220 640 -200 640 {}
T {b31} -190 634 0 0 0.15 0.15 {}
B 5 -222.5 637.5 -217.5 642.5 {name=b31 dir=inout}
L 7 -220 660 -200 660 {}
T {b32} -190 654 0 0 0.15 0.15 {}
B 5 -222.5 657.5 -217.5 662.5 {name=b32 dir=inout}
L 7 -220 680 -200 680 {}
T {btt} -190 674 0 0 0.15 0.15 {}
B 5 -222.5 677.5 -217.5 682.5 {name=btt dir=inout}
L 7 -220 700 -200 700 {}
T {gnd} -190 694 0 0 0.15 0.15 {}
B 5 -222.5 697.5 -217.5 702.5 {name=gnd dir=inout}
