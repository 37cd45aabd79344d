v {xschem version=3.4.7 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -90 -20 90 -20 {}
L 4 -90 60 90 60 {}
L 4 -90 -20 -90 60 {}
L 4 90 -20 90 60 {}
B 5 -112.5 -2.5 -107.5 2.5 {name=in dir=in}
B 5 -112.5 17.5 -107.5 22.5 {name=vddhv dir=inout}
B 5 -112.5 37.5 -107.5 42.5 {name=vss dir=inout}
L 4 -110 0 -90 0 {}
T {in} -85 -6 0 0 0.2 0.2 {}
L 4 -110 20 -90 20 {}
T {vddhv} -85 14 0 0 0.2 0.2 {}
L 4 -110 40 -90 40 {}
T {vss} -85 34 0 0 0.2 0.2 {}
T {@symname} -85 70 0 0 0.25 0.25 {}
T {@name} -85 -40 0 0 0.25 0.25 {}
