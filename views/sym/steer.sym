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
L 4 -200 780 200 780 {}
L 4 -200 0 -200 780 {}
L 4 200 0 200 780 {}
T {@symname} -60 380 0 0 0.3 0.3 {}
T {@name} 160 -20 0 0 0.2 0.2 {}
L 7 200 20 220 20 {}
T {bit0} 190 14 0 1 0.15 0.15 {}
B 5 217.5 17.5 222.5 22.5 {name=bit0 dir=inout}
L 7 200 40 220 40 {}
T {bit1} 190 34 0 1 0.15 0.15 {}
B 5 217.5 37.5 222.5 42.5 {name=bit1 dir=inout}
L 7 200 60 220 60 {}
T {bit2} 190 54 0 1 0.15 0.15 {}
B 5 217.5 57.5 222.5 62.5 {name=bit2 dir=inout}
L 7 200 80 220 80 {}
T {bit3} 190 74 0 1 0.15 0.15 {}
B 5 217.5 77.5 222.5 82.5 {name=bit3 dir=inout}
L 7 200 100 220 100 {}
T {bit4} 190 94 0 1 0.15 0.15 {}
B 5 217.5 97.5 222.5 102.5 {name=bit4 dir=inout}
L 7 200 120 220 120 {}
T {bit5} 190 114 0 1 0.15 0.15 {}
B 5 217.5 117.5 222.5 122.5 {name=bit5 dir=inout}
L 7 -220 20 -200 20 {}
T {en} -190 14 0 0 0.15 0.15 {}
B 5 -222.5 17.5 -217.5 22.5 {name=en dir=inout}
L 7 -220 40 -200 40 {}
T {isel} -190 34 0 0 0.15 0.15 {}
B 5 -222.5 37.5 -217.5 42.5 {name=isel dir=inout}
L 7 200 140 220 140 {}
T {b1} 190 134 0 1 0.15 0.15 {}
B 5 217.5 137.5 222.5 142.5 {name=b1 dir=inout}
L 7 200 160 220 160 {}
T {b2} 190 154 0 1 0.15 0.15 {}
B 5 217.5 157.5 222.5 162.5 {name=b2 dir=inout}
L 7 200 180 220 180 {}
T {b3} 190 174 0 1 0.15 0.15 {}
B 5 217.5 177.5 222.5 182.5 {name=b3 dir=inout}
L 7 200 200 220 200 {}
T {b4} 190 194 0 1 0.15 0.15 {}
B 5 217.5 197.5 222.5 202.5 {name=b4 dir=inout}
L 7 200 220 220 220 {}
T {b5} 190 214 0 1 0.15 0.15 {}
B 5 217.5 217.5 222.5 222.5 {name=b5 dir=inout}
L 7 200 240 220 240 {}
T {b6} 190 234 0 1 0.15 0.15 {}
B 5 217.5 237.5 222.5 242.5 {name=b6 dir=inout}
L 7 200 260 220 260 {}
T {b7} 190 254 0 1 0.15 0.15 {}
B 5 217.5 257.5 222.5 262.5 {name=b7 dir=inout}
L 7 200 280 220 280 {}
T {b8} 190 274 0 1 0.15 0.15 {}
B 5 217.5 277.5 222.5 282.5 {name=b8 dir=inout}
L 7 200 300 220 300 {}
T {b9} 190 294 0 1 0.15 0.15 {}
B 5 217.5 297.5 222.5 302.5 {name=b9 dir=inout}
L 7 200 320 220 320 {}
T {b10} 190 314 0 1 0.15 0.15 {}
B 5 217.5 317.5 222.5 322.5 {name=b10 dir=inout}
L 7 200 340 220 340 {}
T {b11} 190 334 0 1 0.15 0.15 {}
B 5 217.5 337.5 222.5 342.5 {name=b11 dir=inout}
L 7 200 360 220 360 {}
T {b12} 190 354 0 1 0.15 0.15 {}
B 5 217.5 357.5 222.5 362.5 {name=b12 dir=inout}
L 7 200 380 220 380 {}
T {b13} 190 374 0 1 0.15 0.15 {}
B 5 217.5 377.5 222.5 382.5 {name=b13 dir=inout}
L 7 200 400 220 400 {}
T {b14} 190 394 0 1 0.15 0.15 {}
B 5 217.5 397.5 222.5 402.5 {name=b14 dir=inout}
L 7 200 420 220 420 {}
T {b15} 190 414 0 1 0.15 0.15 {}
B 5 217.5 417.5 222.5 422.5 {name=b15 dir=inout}
L 7 200 440 220 440 {}
T {b16} 190 434 0 1 0.15 0.15 {}
B 5 217.5 437.5 222.5 442.5 {name=b16 dir=inout}
L 7 200 460 220 460 {}
T {b17} 190 454 0 1 0.15 0.15 {}
B 5 217.5 457.5 222.5 462.5 {name=b17 dir=inout}
L 7 200 480 220 480 {}
T {b18} 190 474 0 1 0.15 0.15 {}
B 5 217.5 477.5 222.5 482.5 {name=b18 dir=inout}
L 7 200 500 220 500 {}
T {b19} 190 494 0 1 0.15 0.15 {}
B 5 217.5 497.5 222.5 502.5 {name=b19 dir=inout}
L 7 200 520 220 520 {}
T {b20} 190 514 0 1 0.15 0.15 {}
B 5 217.5 517.5 222.5 522.5 {name=b20 dir=inout}
L 7 200 540 220 540 {}
T {b21} 190 534 0 1 0.15 0.15 {}
B 5 217.5 537.5 222.5 542.5 {name=b21 dir=inout}
L 7 200 560 220 560 {}
T {b22} 190 554 0 1 0.15 0.15 {}
B 5 217.5 557.5 222.5 562.5 {name=b22 dir=inout}
L 7 200 580 220 580 {}
T {b23} 190 574 0 1 0.15 0.15 {}
B 5 217.5 577.5 222.5 582.5 {name=b23 dir=inout}
L 7 200 600 220 600 {}
T {b24} 190 594 0 1 0.15 0.15 {}
B 5 217.5 597.5 222.5 602.5 {name=b24 dir=inout}
L 7 200 620 220 620 {}
T {b25} 190 614 0 1 0.15 0.15 {}
B 5 217.5 617.5 222.5 622.5 {name=b25 dir=inout}
L 7 200 640 220 640 {}
T {b26} 190 634 0 1 0.15 0.15 {}
B 5 217.5 637.5 222.5 642.5 {name=b26 dir=inout}
L 7 200 660 220 660 {}
T {b27} 190 654 0 1 0.15 0.15 {}
B 5 217.5 657.5 222.5 662.5 {name=b27 dir=inout}
L 7 200 680 220 680 {}
T {b28} 190 674 0 1 0.15 0.15 {}
B 5 217.5 677.5 222.5 682.5 {name=b28 dir=inout}
L 7 200 700 220 700 {}
T {b29} 190 694 0 1 0.15 0.15 {}
B 5 217.5 697.5 222.5 702.5 {name=b29 dir=inout}
L 7 200 720 220 720 {}
T {b30} 190 714 0 1 0.15 0.15 {}
B 5 217.5 717.5 222.5 722.5 {name=b30 dir=inout}
L 7 200 740 220 740 {}
T {b31} 190 734 0 1 0.15 0.15 {}
B 5 217.5 737.5 222.5 742.5 {name=b31 dir=inout}
L 7 200 760 220 760 {}
T {b32} 190 754 0 1 0.15 0.15 {}
B 5 217.5 757.5 222.5 762.5 {name=b32 dir=inout}
L 7 -220 60 -200 60 {}
T {vtrim} -190 54 0 0 0.15 0.15 {}
B 5 -222.5 57.5 -217.5 62.5 {name=vtrim dir=inout}
L 7 -220 80 -200 80 {}
T {vdd} -190 74 0 0 0.15 0.15 {}
B 5 -222.5 77.5 -217.5 82.5 {name=vdd dir=inout}
L 7 -220 100 -200 100 {}
T {gnd} -190 94 0 0 0.15 0.15 {}
B 5 -222.5 97.5 -217.5 102.5 {name=gnd dir=inout}
