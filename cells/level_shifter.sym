v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -20 90 -20 {}
L 4 -90 100 90 100 {}
L 4 -90 -20 -90 100 {}
L 4 90 -20 90 100 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=vdd dir=inout}
B 5 -112.5 17.5 -107.5 22.5 {name=vss dir=inout}
B 5 -112.5 37.5 -107.5 42.5 {name=vddhv dir=inout}
B 5 -112.5 57.5 -107.5 62.5 {name=in dir=in}
B 5 -112.5 77.5 -107.5 82.5 {name=out_en dir=in}
B 5 107.5 -2.5 112.5 2.5 {name=out dir=out}
B 5 107.5 17.5 112.5 22.5 {name=fire dir=out}
L 4 -110 0 -90 0 {}
T {vdd} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {vss} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {vddhv} -85 34 0 0 0.2 0.2 {}
L 4 -110 60 -90 60 {}
T {in} -85 54 0 0 0.2 0.2 {}
L 4 -110 80 -90 80 {}
T {out_en} -85 74 0 0 0.2 0.2 {}
L 4 110 0 90 0 {}
T {out} 85 -6 0 1 0.2 0.2 {}
L 4 110 20 90 20 {}
T {fire} 85 14 0 1 0.2 0.2 {}
T {@symname} -85 110 0 0 0.25 0.25 {}
T {@name} -85 -40 0 0 0.25 0.25 {}
