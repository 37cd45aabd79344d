v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 100 80 100 {}
L 4 -80 -20 -80 100 {}
L 4 80 -20 80 100 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
L 4 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 4 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=iref dir=inout}
L 4 -100 40 -80 40 {}
T {iref} -75 34 0 0 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=bias_en dir=inout}
L 4 -100 60 -80 60 {}
T {bias_en} -75 54 0 0 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=pre dir=inout}
L 4 -100 80 -80 80 {}
T {pre} -75 74 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=istr dir=inout}
L 4 100 0 80 0 {}
T {istr} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=icomp dir=inout}
L 4 100 20 80 20 {}
T {icomp} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=pdac dir=inout}
L 4 100 40 80 40 {}
T {pdac} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=pcas dir=inout}
L 4 100 60 80 60 {}
T {pcas} 75 54 0 1 0.15 0.15 {}
T {@symname} -40 105 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
