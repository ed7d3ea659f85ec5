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
L 4 -200 80 200 80 {}
L 4 -200 0 -200 80 {}
L 4 200 0 200 80 {}
T {@symname} -60 30 0 0 0.3 0.3 {}
T {@name} 160 -20 0 0 0.2 0.2 {}
L 7 200 20 220 20 {}
T {rf} 190 14 0 1 0.15 0.15 {}
B 5 217.5 17.5 222.5 22.5 {name=rf dir=inout}
L 7 -220 20 -200 20 {}
T {b} -190 14 0 0 0.15 0.15 {}
B 5 -222.5 17.5 -217.5 22.5 {name=b dir=inout}
L 7 -220 40 -200 40 {}
T {vtrim} -190 34 0 0 0.15 0.15 {}
B 5 -222.5 37.5 -217.5 42.5 {name=vtrim dir=inout}
L 7 -220 60 -200 60 {}
T {gnd} -190 54 0 0 0.15 0.15 {}
B 5 -222.5 57.5 -217.5 62.5 {name=gnd dir=inout}
