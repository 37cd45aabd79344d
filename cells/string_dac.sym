v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -20 90 -20 {}
L 4 -90 180 90 180 {}
L 4 -90 -20 -90 180 {}
L 4 90 -20 90 180 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=vdd dir=inout}
B 5 -112.5 17.5 -107.5 22.5 {name=vss dir=inout}
B 5 -112.5 37.5 -107.5 42.5 {name=istr dir=inout}
B 5 -112.5 57.5 -107.5 62.5 {name=tap5 dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=tap4 dir=in}
B 5 -112.5 97.5 -107.5 102.5 {name=tap3 dir=in}
B 5 -112.5 117.5 -107.5 122.5 {name=tap2 dir=in}
B 5 -112.5 137.5 -107.5 142.5 {name=tap1 dir=in}
B 5 -112.5 157.5 -107.5 162.5 {name=tap0 dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=vtap dir=out}
L 4 -110 0 -90 0 {}
T {vdd} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {vss} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {istr} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {tap5} -85 54 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
T {tap4} -85 74 0 0 0.2 0.2 {}
L 4 -110 100 -90 100 {}
T {tap3} -85 94 0 0 0.2 0.2 {}
L 4 -110 120 -90 120 {}
T {tap2} -85 114 0 0 0.2 0.2 {}
L 4 -110 140 -90 140 {}
T {tap1} -85 134 0 0 0.2 0.2 {}
L 4 -110 160 -90 160 {}
T {tap0} -85 154 0 0 0.2 0.2 {}
L 4 110 0 90 0 {}
T {vtap} 85 -6 0 1 0.2 0.2 {}
T {@symname} -85 190 0 0 0.25 0.25 {}
T {@name} -85 -40 0 0 0.25 0.25 {}
