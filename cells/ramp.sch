v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=release}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=ramp}
T {reset drive} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=rst}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=release}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=rst}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=release}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
T {reset switch and dummy} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -100 0 0 {name=M3 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=ramp}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l11 lab=rst}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=vss}
T {ron under 100 ohm at slow} 460 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=M4 l=0.13u w=6.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l13 lab=ramp}
C {devices/lab_pin.sym} 420 130 0 0 {name=l14 lab=ramp}
C {devices/lab_pin.sym} 380 100 0 0 {name=l15 lab=release}
C {devices/lab_pin.sym} 420 100 0 0 {name=l16 lab=vss}
T {dummy in antiphase, 0.65 of the switch: it turns on one inverter delay before the switch opens, so vss supplies part of its charge} 460 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 0 0 0 {name=C1 model=cap_cmim w=17u l=17u m=4 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l17 lab=ramp}
C {devices/lab_pin.sym} 800 30 0 0 {name=l18 lab=vss}
T {cr 1.73 pf, 2.0 pf with the wiring estimate} 860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1100 0 0 0 {name=C2 model=cparasitic C=200f spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l19 lab=ramp}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l20 lab=vss}
T {ramp node wiring estimate} 1160 -20 0 0 0.2 0.2 {}
