v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 -60 80 {}
L 4 -60 -80 80 0 {}
L 4 -60 80 80 0 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=in_pos dir=in}
T {in_pos} -95 -52 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=in_neg dir=in}
T {in_neg} -95 28 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=out dir=out}
T {out} 125 -12 0 0 0.2 0.2 {}
B 5 -22.5 97.5 -17.5 102.5 {name=ibias dir=in}
T {ibias} -15 88 0 0 0.2 0.2 {}
B 5 17.5 97.5 22.5 102.5 {name=en dir=in}
T {en} 25 88 0 0 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -112 0 0 0.2 0.2 {}
B 5 37.5 97.5 42.5 102.5 {name=vss dir=inout}
T {vss} 45 88 0 0 0.2 0.2 {}
L 4 -100 -40 -60 -40 {}
L 4 -100 40 -60 40 {}
L 4 80 0 120 0 {}
L 4 0 -100 0 -45.714 {}
L 4 -20 100 -20 57.143 {}
L 4 20 100 20 34.286 {}
L 4 40 100 40 22.857 {}
T {@symname} -50 -6 0 0 0.3 0.3 {}
T {@name} -50 -100 0 0 0.2 0.2 {}
