v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -200 -170 0 0 {name=p2 lab=vddhv}
C {devices/iopin.sym} -200 -140 0 0 {name=p3 lab=vss}
T {first stage of the pulser gate driver} 100 -300 0 0 0.3 0.3 {}
T {pmos twice the nmos for even edges, 48u of gate in all gives about 105 fF at in} 160 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=M1 l=0.45u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=M2 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
T {minimum length, as a fast driver would use} 160 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 80 100 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 120 -130 2 0 {name=l3 lab=vddhv}
C {devices/lab_pin.sym} 120 -100 2 0 {name=l4 lab=vddhv}
C {devices/lab_pin.sym} 120 -70 2 0 {name=l5 lab=drive}
C {devices/lab_pin.sym} 120 70 2 0 {name=l6 lab=drive}
C {devices/lab_pin.sym} 120 100 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 120 130 2 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 100 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
T {next stage wiring} 430 40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 400 70 2 0 {name=l9 lab=drive}
C {devices/lab_pin.sym} 400 130 2 0 {name=l10 lab=vss}
