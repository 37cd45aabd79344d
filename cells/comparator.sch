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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {bias diode: two 5 uA units} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=M2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l5 lab=ibias}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 420 30 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 0 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 780 0 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l11 lab=ibias}
C {devices/lab_pin.sym} 820 0 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l13 lab=nbias}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l16 lab=vdd}
T {5 uA unit} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 0 0 0 {name=M5 l=2u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l20 lab=vss}
T {sink unit: 5 uA} 1660 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M6 l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l21 lab=ncas}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l24 lab=vdd}
T {half unit: 2.5 uA} 2060 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 0 0 0 {name=M7 l=2u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l25 lab=ncas}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l26 lab=ncas}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l28 lab=vss}
T {weak diode: folding nodes near 0.17 V} 2460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M8 l=0.5u w=8u ng=1 m=6 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l30 lab=pbias}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l32 lab=vdd}
T {tail: 30 uA, vdsat under 0.1 V} 2860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=M9 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 330 0 0 {name=l33 lab=fa}
C {devices/lab_pin.sym} -20 300 0 0 {name=l34 lab=inp}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l36 lab=tail}
T {pair: weak inversion, sigma(vos) 1.0 mV} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=M10 l=0.25u w=40u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 330 0 0 {name=l37 lab=fb}
C {devices/lab_pin.sym} 380 300 0 0 {name=l38 lab=inn}
C {devices/lab_pin.sym} 420 270 0 0 {name=l39 lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l40 lab=tail}
T {pair: weak inversion, sigma(vos) 1.0 mV} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M11 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l41 lab=fa}
C {devices/lab_pin.sym} 780 300 0 0 {name=l42 lab=nbias}
C {devices/lab_pin.sym} 820 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 820 300 0 0 {name=l44 lab=vss}
T {sink: 25 uA, sigma(vos) 0.8 mV} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M12 l=2u w=4u ng=1 m=5 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l45 lab=fb}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l46 lab=nbias}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l48 lab=vss}
T {sink: 25 uA, sigma(vos) 0.8 mV} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 300 0 0 {name=M13 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l49 lab=oa}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l50 lab=ncas}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l51 lab=fa}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l52 lab=vss}
T {cascode: short, keeps the folding pole fast} 1660 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 300 0 0 {name=M14 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l53 lab=ob}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l54 lab=ncas}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l55 lab=fb}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l56 lab=vss}
T {cascode: short, keeps the folding pole fast} 2060 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 300 0 0 {name=M15 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l57 lab=oa}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l58 lab=oa}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l60 lab=vdd}
T {load diode: first-stage gain near 15} 2460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=M16 l=0.25u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l61 lab=ob}
C {devices/lab_pin.sym} 2780 300 0 0 {name=l62 lab=ob}
C {devices/lab_pin.sym} 2820 270 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l64 lab=vdd}
T {load diode: first-stage gain near 15} 2860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 600 0 0 {name=M17 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 0 {name=l65 lab=oa}
C {devices/lab_pin.sym} -20 600 0 0 {name=l66 lab=ob}
C {devices/lab_pin.sym} 20 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l68 lab=vdd}
T {cross-coupled: 0.6 of the diode, no hysteresis} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M18 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 630 0 0 {name=l69 lab=ob}
C {devices/lab_pin.sym} 380 600 0 0 {name=l70 lab=oa}
C {devices/lab_pin.sym} 420 570 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 600 0 0 {name=l72 lab=vdd}
T {cross-coupled: 0.6 of the diode, no hysteresis} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 600 0 0 {name=M19 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 630 0 0 {name=l73 lab=tail2}
C {devices/lab_pin.sym} 780 600 0 0 {name=l74 lab=pbias}
C {devices/lab_pin.sym} 820 570 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 820 600 0 0 {name=l76 lab=vdd}
T {tail: 10 uA} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 600 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 630 0 0 {name=l77 lab=sa}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l78 lab=oa}
C {devices/lab_pin.sym} 1220 570 0 0 {name=l79 lab=tail2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l80 lab=tail2}
T {small: light load on the first stage} 1260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 600 0 0 {name=M21 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 630 0 0 {name=l81 lab=sb}
C {devices/lab_pin.sym} 1580 600 0 0 {name=l82 lab=ob}
C {devices/lab_pin.sym} 1620 570 0 0 {name=l83 lab=tail2}
C {devices/lab_pin.sym} 1620 600 0 0 {name=l84 lab=tail2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 600 0 0 {name=M22 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l85 lab=sa}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l86 lab=sa}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l88 lab=vss}
T {diode load: never clips hard} 2060 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 600 0 0 {name=M23 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 570 0 0 {name=l89 lab=sb}
C {devices/lab_pin.sym} 2380 600 0 0 {name=l90 lab=sb}
C {devices/lab_pin.sym} 2420 630 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 600 0 0 {name=M24 l=0.5u w=8u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 630 0 0 {name=l93 lab=tail3}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l94 lab=pbias}
C {devices/lab_pin.sym} 2820 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2820 600 0 0 {name=l96 lab=vdd}
T {tail: 10 uA} 2860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 930 0 0 {name=l97 lab=nd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l98 lab=sa}
C {devices/lab_pin.sym} 20 870 0 0 {name=l99 lab=tail3}
C {devices/lab_pin.sym} 20 900 0 0 {name=l100 lab=tail3}
T {offset divided by about 60} 60 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 900 0 0 {name=M26 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 930 0 0 {name=l101 lab=o3}
C {devices/lab_pin.sym} 380 900 0 0 {name=l102 lab=sb}
C {devices/lab_pin.sym} 420 870 0 0 {name=l103 lab=tail3}
C {devices/lab_pin.sym} 420 900 0 0 {name=l104 lab=tail3}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 900 0 0 {name=M27 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l105 lab=nd}
C {devices/lab_pin.sym} 780 900 0 0 {name=l106 lab=nd}
C {devices/lab_pin.sym} 820 930 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 820 900 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 900 0 0 {name=M28 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l109 lab=o3}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l110 lab=nd}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 900 0 0 {name=M29 l=0.25u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l113 lab=x1}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l114 lab=o3}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l116 lab=vss}
T {replica of the mirror diode: trips at the balance level} 1660 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 900 0 0 {name=M30 l=0.5u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l117 lab=x1}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l118 lab=pbias}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l120 lab=vdd}
T {5 uA unit} 2060 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 900 0 0 {name=M31 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l121 lab=nor}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l122 lab=enb}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 900 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l125 lab=out}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l126 lab=x1}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l127 lab=nor}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 lab=out}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 lab=x1}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1200 0 0 {name=M34 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l133 lab=out}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l134 lab=enb}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l135 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1200 0 0 {name=M35 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l137 lab=enb}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l138 lab=en}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l139 lab=vss}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=M36 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l141 lab=enb}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l142 lab=en}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=M37 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l145 lab=pbias}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l146 lab=en}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 1200 0 0 {name=M38 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l149 lab=nbias}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l150 lab=enb}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l152 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 1200 0 0 {name=M39 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l153 lab=ncas}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l154 lab=enb}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1200 0 0 {name=M40 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l157 lab=oa}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l158 lab=en}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1500 0 0 {name=M41 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l161 lab=ob}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l162 lab=en}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1500 0 0 {name=M42 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 1470 0 0 {name=l165 lab=sa}
C {devices/lab_pin.sym} 380 1500 0 0 {name=l166 lab=enb}
C {devices/lab_pin.sym} 420 1530 0 0 {name=l167 lab=vss}
C {devices/lab_pin.sym} 420 1500 0 0 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1500 0 0 {name=M43 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1470 0 0 {name=l169 lab=sb}
C {devices/lab_pin.sym} 780 1500 0 0 {name=l170 lab=enb}
C {devices/lab_pin.sym} 820 1530 0 0 {name=l171 lab=vss}
C {devices/lab_pin.sym} 820 1500 0 0 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1500 0 0 {name=M44 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 1470 0 0 {name=l173 lab=nd}
C {devices/lab_pin.sym} 1180 1500 0 0 {name=l174 lab=enb}
C {devices/lab_pin.sym} 1220 1530 0 0 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1500 0 0 {name=M45 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1470 0 0 {name=l177 lab=o3}
C {devices/lab_pin.sym} 1580 1500 0 0 {name=l178 lab=enb}
C {devices/lab_pin.sym} 1620 1530 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1620 1500 0 0 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 1500 0 0 {name=M46 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l181 lab=x1}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l182 lab=en}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 0 1700 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 0 1670 0 0 {name=l185 lab=fa}
C {devices/lab_pin.sym} 0 1730 0 0 {name=l186 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 200 1700 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 200 1670 0 0 {name=l187 lab=fb}
C {devices/lab_pin.sym} 200 1730 0 0 {name=l188 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 400 1700 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l189 lab=oa}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l190 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 600 1700 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {devices/lab_pin.sym} 600 1670 0 0 {name=l191 lab=ob}
C {devices/lab_pin.sym} 600 1730 0 0 {name=l192 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 1700 0 0 {name=C5 model=cparasitic C=2f spiceprefix=X}
C {devices/lab_pin.sym} 800 1670 0 0 {name=l193 lab=out}
C {devices/lab_pin.sym} 800 1730 0 0 {name=l194 lab=vss}
