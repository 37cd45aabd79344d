v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -310 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -400 -280 0 0 {name=p5 lab=ibias}
C {devices/ipin.sym} -400 -250 0 0 {name=p6 lab=en}
C {devices/opin.sym} -400 -220 0 0 {name=p7 lab=out}
T {bias and enable} -20 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {bias diode: two 5 uA units} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 820 30 0 0 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {5 uA unit} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {sink unit: 5 uA} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l23 lab=ncas}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {half unit: 2.5 uA} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M7 l=2u w=0.17u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l25 lab=ncas}
C {devices/lab_pin.sym} -20 300 0 0 {name=l26 lab=ncas}
C {devices/lab_pin.sym} 20 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l28 lab=vss}
T {narrow diode: folding nodes 0.19 V at slow and 0.25 V at fast, sinks clear of triode} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 lab=enb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 lab=en}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 780 300 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 820 330 0 0 {name=l35 lab=enb}
C {devices/lab_pin.sym} 820 300 0 0 {name=l36 lab=vdd}
T {folded-cascode first stage} -20 680 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=M8 l=0.5u w=8u ng=1 m=7 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l38 lab=pbias}
C {devices/lab_pin.sym} 20 830 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 20 800 0 0 {name=l40 lab=vdd}
T {tail: 35 uA, vdsat under 0.1 V} 60 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 800 0 0 {name=M9 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 380 800 0 0 {name=l42 lab=inp}
C {devices/lab_pin.sym} 420 830 0 0 {name=l43 lab=fa}
C {devices/lab_pin.sym} 420 800 0 0 {name=l44 lab=vdd}
T {pair: weak inversion, sigma(vos) 1.0 mV. The bulk is on vdd so that body effect lifts the tail and keeps the pair saturated at -10 mV at fast.} 460 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 800 0 0 {name=M10 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l45 lab=tail}
C {devices/lab_pin.sym} 780 800 0 0 {name=l46 lab=inn}
C {devices/lab_pin.sym} 820 830 0 0 {name=l47 lab=fb}
C {devices/lab_pin.sym} 820 800 0 0 {name=l48 lab=vdd}
T {pair: weak inversion, sigma(vos) 1.0 mV} 860 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M11 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l49 lab=fa}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l50 lab=nbias}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l52 lab=vss}
T {sink: 25 uA, sigma(vos) 0.8 mV} 1260 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 800 0 0 {name=M12 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 770 0 0 {name=l53 lab=fb}
C {devices/lab_pin.sym} 1580 800 0 0 {name=l54 lab=nbias}
C {devices/lab_pin.sym} 1620 830 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1620 800 0 0 {name=l56 lab=vss}
T {sink: 25 uA, sigma(vos) 0.8 mV} 1660 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 770 0 0 {name=l57 lab=oa}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l58 lab=ncas}
C {devices/lab_pin.sym} 2020 830 0 0 {name=l59 lab=fa}
C {devices/lab_pin.sym} 2020 800 0 0 {name=l60 lab=vss}
T {cascode: short, keeps the folding pole fast} 2060 740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1070 0 0 {name=l61 lab=ob}
C {devices/lab_pin.sym} -20 1100 0 0 {name=l62 lab=ncas}
C {devices/lab_pin.sym} 20 1130 0 0 {name=l63 lab=fb}
C {devices/lab_pin.sym} 20 1100 0 0 {name=l64 lab=vss}
T {cascode: short, keeps the folding pole fast} 60 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1100 0 0 {name=M15 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1070 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 380 1100 0 0 {name=l66 lab=oa}
C {devices/lab_pin.sym} 420 1130 0 0 {name=l67 lab=oa}
C {devices/lab_pin.sym} 420 1100 0 0 {name=l68 lab=vdd}
T {load diode: first-stage gain 16 to 20} 460 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1100 0 0 {name=M16 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1070 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 780 1100 0 0 {name=l70 lab=ob}
C {devices/lab_pin.sym} 820 1130 0 0 {name=l71 lab=ob}
C {devices/lab_pin.sym} 820 1100 0 0 {name=l72 lab=vdd}
T {load diode: first-stage gain 16 to 20} 860 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=M17 l=0.25u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l74 lab=ob}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l75 lab=oa}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l76 lab=vdd}
T {cross-coupled: 0.54 of the diode, no hysteresis} 1260 1040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=M18 l=0.25u w=0.27u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1070 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 1580 1100 0 0 {name=l78 lab=oa}
C {devices/lab_pin.sym} 1620 1130 0 0 {name=l79 lab=ob}
C {devices/lab_pin.sym} 1620 1100 0 0 {name=l80 lab=vdd}
T {cross-coupled: 0.54 of the diode, no hysteresis} 1660 1040 0 0 0.2 0.2 {}
T {second stage} -20 1480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1600 0 0 {name=M19 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l82 lab=pbias}
C {devices/lab_pin.sym} 20 1630 0 0 {name=l83 lab=tail2}
C {devices/lab_pin.sym} 20 1600 0 0 {name=l84 lab=vdd}
T {tail: 10 uA} 60 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 1600 0 0 {name=M20 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1570 0 0 {name=l85 lab=tail2}
C {devices/lab_pin.sym} 380 1600 0 0 {name=l86 lab=oa}
C {devices/lab_pin.sym} 420 1630 0 0 {name=l87 lab=sa}
C {devices/lab_pin.sym} 420 1600 0 0 {name=l88 lab=tail2}
T {small: light load on the first stage} 460 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1600 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 0 {name=l89 lab=tail2}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l90 lab=ob}
C {devices/lab_pin.sym} 820 1630 0 0 {name=l91 lab=sb}
C {devices/lab_pin.sym} 820 1600 0 0 {name=l92 lab=tail2}
T {small: light load on the first stage} 860 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1600 0 0 {name=M22 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1570 0 0 {name=l93 lab=sa}
C {devices/lab_pin.sym} 1180 1600 0 0 {name=l94 lab=sa}
C {devices/lab_pin.sym} 1220 1630 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1220 1600 0 0 {name=l96 lab=vss}
T {diode load: never clips hard} 1260 1540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1600 0 0 {name=M23 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1570 0 0 {name=l97 lab=sb}
C {devices/lab_pin.sym} 1580 1600 0 0 {name=l98 lab=sb}
C {devices/lab_pin.sym} 1620 1630 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1620 1600 0 0 {name=l100 lab=vss}
T {diode load: never clips hard} 1660 1540 0 0 0.2 0.2 {}
T {current-mirror output and balance detector} -20 1980 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2100 0 0 {name=M24 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l101 lab=x1}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l102 lab=sa}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l104 lab=vss}
T {twice the diode: 10 uA at balance} 60 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2100 0 0 {name=M25 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2070 0 0 {name=l105 lab=pd}
C {devices/lab_pin.sym} 380 2100 0 0 {name=l106 lab=sb}
C {devices/lab_pin.sym} 420 2130 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 420 2100 0 0 {name=l108 lab=vss}
T {twice the diode: 10 uA at balance} 460 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 2100 0 0 {name=M26 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2070 0 0 {name=l109 lab=vdd}
C {devices/lab_pin.sym} 780 2100 0 0 {name=l110 lab=pd}
C {devices/lab_pin.sym} 820 2130 0 0 {name=l111 lab=pd}
C {devices/lab_pin.sym} 820 2100 0 0 {name=l112 lab=vdd}
T {short mirror: little load on x1} 860 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2100 0 0 {name=M27 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2070 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 1180 2100 0 0 {name=l114 lab=pd}
C {devices/lab_pin.sym} 1220 2130 0 0 {name=l115 lab=x1}
C {devices/lab_pin.sym} 1220 2100 0 0 {name=l116 lab=vdd}
T {short mirror: little load on x1} 1260 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2100 0 0 {name=M28 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2070 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 1580 2100 0 0 {name=l118 lab=x1}
C {devices/lab_pin.sym} 1620 2130 0 0 {name=l119 lab=x3}
C {devices/lab_pin.sym} 1620 2100 0 0 {name=l120 lab=vdd}
T {replica of m27: conducts the balanced current when x1 reaches pd} 1660 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2100 0 0 {name=M29 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2070 0 0 {name=l121 lab=x3}
C {devices/lab_pin.sym} 1980 2100 0 0 {name=l122 lab=sa}
C {devices/lab_pin.sym} 2020 2130 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2020 2100 0 0 {name=l124 lab=vss}
T {m29 and m30 together sink the balanced current at any input} 2060 2040 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=M30 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 0 {name=l125 lab=x3}
C {devices/lab_pin.sym} -20 2400 0 0 {name=l126 lab=sb}
C {devices/lab_pin.sym} 20 2430 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 2400 0 0 {name=M31 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2370 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l130 lab=x3}
C {devices/lab_pin.sym} 420 2430 0 0 {name=l131 lab=x4}
C {devices/lab_pin.sym} 420 2400 0 0 {name=l132 lab=vdd}
T {low threshold: early on the rising x3} 460 2340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2400 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 0 {name=l133 lab=x4}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l134 lab=x3}
C {devices/lab_pin.sym} 820 2430 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 820 2400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2400 0 0 {name=M33 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2370 0 0 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 1180 2400 0 0 {name=l138 lab=x4}
C {devices/lab_pin.sym} 1220 2430 0 0 {name=l139 lab=out}
C {devices/lab_pin.sym} 1220 2400 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 2400 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2370 0 0 {name=l141 lab=out}
C {devices/lab_pin.sym} 1580 2400 0 0 {name=l142 lab=x4}
C {devices/lab_pin.sym} 1620 2430 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 1620 2400 0 0 {name=l144 lab=vss}
T {power-down clamps} -20 2780 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2900 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2870 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} -20 2900 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 20 2930 0 0 {name=l147 lab=pbias}
C {devices/lab_pin.sym} 20 2900 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 2900 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 2870 0 0 {name=l149 lab=nbias}
C {devices/lab_pin.sym} 380 2900 0 0 {name=l150 lab=enb}
C {devices/lab_pin.sym} 420 2930 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 420 2900 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 2900 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2870 0 0 {name=l153 lab=ncas}
C {devices/lab_pin.sym} 780 2900 0 0 {name=l154 lab=enb}
C {devices/lab_pin.sym} 820 2930 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 820 2900 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2900 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 2870 0 0 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 1180 2900 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 1220 2930 0 0 {name=l159 lab=oa}
C {devices/lab_pin.sym} 1220 2900 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 2900 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 2870 0 0 {name=l161 lab=vdd}
C {devices/lab_pin.sym} 1580 2900 0 0 {name=l162 lab=en}
C {devices/lab_pin.sym} 1620 2930 0 0 {name=l163 lab=ob}
C {devices/lab_pin.sym} 1620 2900 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 2900 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 2870 0 0 {name=l165 lab=sa}
C {devices/lab_pin.sym} 1980 2900 0 0 {name=l166 lab=enb}
C {devices/lab_pin.sym} 2020 2930 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 2020 2900 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3200 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 3170 0 0 {name=l169 lab=sb}
C {devices/lab_pin.sym} -20 3200 0 0 {name=l170 lab=enb}
C {devices/lab_pin.sym} 20 3230 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 20 3200 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 3200 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 3170 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 380 3200 0 0 {name=l174 lab=en}
C {devices/lab_pin.sym} 420 3230 0 0 {name=l175 lab=x1}
C {devices/lab_pin.sym} 420 3200 0 0 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 3200 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 3170 0 0 {name=l177 lab=x3}
C {devices/lab_pin.sym} 780 3200 0 0 {name=l178 lab=enb}
C {devices/lab_pin.sym} 820 3230 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 820 3200 0 0 {name=l180 lab=vss}
T {estimated wiring} -20 3580 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 3700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 3670 0 0 {name=l181 lab=fa}
C {devices/lab_pin.sym} 0 3730 0 0 {name=l182 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 3700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 3670 0 0 {name=l183 lab=fb}
C {devices/lab_pin.sym} 200 3730 0 0 {name=l184 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 3700 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 3670 0 0 {name=l185 lab=oa}
C {devices/lab_pin.sym} 400 3730 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 3700 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 3670 0 0 {name=l187 lab=ob}
C {devices/lab_pin.sym} 600 3730 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 3670 0 0 {name=l189 lab=out}
C {devices/lab_pin.sym} 800 3730 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 3700 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1000 3670 0 0 {name=l191 lab=sa}
C {devices/lab_pin.sym} 1000 3730 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1200 3700 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1200 3670 0 0 {name=l193 lab=sb}
C {devices/lab_pin.sym} 1200 3730 0 0 {name=l194 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1400 3700 0 0 {name=C8 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1400 3670 0 0 {name=l195 lab=x1}
C {devices/lab_pin.sym} 1400 3730 0 0 {name=l196 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1600 3700 0 0 {name=C9 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1600 3670 0 0 {name=l197 lab=pd}
C {devices/lab_pin.sym} 1600 3730 0 0 {name=l198 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1800 3700 0 0 {name=C10 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 1800 3670 0 0 {name=l199 lab=x3}
C {devices/lab_pin.sym} 1800 3730 0 0 {name=l200 lab=vss}
