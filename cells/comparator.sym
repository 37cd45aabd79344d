v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 -100 40 -80 40 {}
L 4 80 0 100 0 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inp dir=in}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inn dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=ibias dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
T {@symname} -40 -10 0 0 0.25 0.25 {}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {vdd} 5 -75 0 0 0.15 0.15 {}
T {vss} 5 60 0 0 0.15 0.15 {}
T {inp} -75 -47 0 0 0.15 0.15 {}
T {inn} -75 -27 0 0 0.15 0.15 {}
T {ibias} -75 13 0 0 0.15 0.15 {}
T {en} -75 33 0 0 0.15 0.15 {}
T {out} 50 -7 0 0 0.15 0.15 {}
