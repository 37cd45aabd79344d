v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=pdac}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=pcas}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=trim7}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=trim6}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=trim5}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=trim4}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=trim3}
C {devices/iopin.sym} -400 -330 0 0 {name=p10 lab=trim2}
C {devices/iopin.sym} -400 -300 0 0 {name=p11 lab=trim1}
C {devices/iopin.sym} -400 -270 0 0 {name=p12 lab=trim0}
C {devices/iopin.sym} -400 -240 0 0 {name=p13 lab=iout}
T {always-on units, centre the trim range} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=M1 l=10u w=0.5u ng=1 m=97 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l2 lab=a_on}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l3 lab=pdac}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 lab=vdd}
T {unit: sigma(i) 1.7 % at 20 na} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M2 l=0.3u w=0.5u ng=1 m=97 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l5 lab=a_on}
C {devices/lab_pin.sym} 20 30 0 0 {name=l6 lab=iout}
C {devices/lab_pin.sym} -20 0 0 0 {name=l7 lab=pcas}
C {devices/lab_pin.sym} 20 0 0 0 {name=l8 lab=vdd}
T {bit 0} 400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -100 0 0 {name=M10 l=10u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l10 lab=a0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l11 lab=pdac}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M11 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l13 lab=a0}
C {devices/lab_pin.sym} 420 30 0 0 {name=l14 lab=c0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=pcas}
C {devices/lab_pin.sym} 420 0 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 lab=c0}
C {devices/lab_pin.sym} 420 130 0 0 {name=l18 lab=iout}
C {devices/lab_pin.sym} 380 100 0 0 {name=l19 lab=trimb0}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M13 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l21 lab=c0}
C {devices/lab_pin.sym} 620 130 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 580 100 0 0 {name=l23 lab=trim0}
C {devices/lab_pin.sym} 620 100 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 250 0 0 {name=M14 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 220 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 420 280 0 0 {name=l26 lab=trimb0}
C {devices/lab_pin.sym} 380 250 0 0 {name=l27 lab=trim0}
C {devices/lab_pin.sym} 420 250 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 330 0 0 {name=M15 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 300 0 0 {name=l29 lab=trimb0}
C {devices/lab_pin.sym} 420 360 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 380 330 0 0 {name=l31 lab=trim0}
C {devices/lab_pin.sym} 420 330 0 0 {name=l32 lab=vss}
T {bit 1} 800 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=M20 l=10u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l34 lab=a1}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l35 lab=pdac}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M21 l=0.3u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l37 lab=a1}
C {devices/lab_pin.sym} 820 30 0 0 {name=l38 lab=c1}
C {devices/lab_pin.sym} 780 0 0 0 {name=l39 lab=pcas}
C {devices/lab_pin.sym} 820 0 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=M22 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 70 0 0 {name=l41 lab=c1}
C {devices/lab_pin.sym} 820 130 0 0 {name=l42 lab=iout}
C {devices/lab_pin.sym} 780 100 0 0 {name=l43 lab=trimb1}
C {devices/lab_pin.sym} 820 100 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=M23 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 70 0 0 {name=l45 lab=c1}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 980 100 0 0 {name=l47 lab=trim1}
C {devices/lab_pin.sym} 1020 100 0 0 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 250 0 0 {name=M24 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 220 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 820 280 0 0 {name=l50 lab=trimb1}
C {devices/lab_pin.sym} 780 250 0 0 {name=l51 lab=trim1}
C {devices/lab_pin.sym} 820 250 0 0 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 330 0 0 {name=M25 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 300 0 0 {name=l53 lab=trimb1}
C {devices/lab_pin.sym} 820 360 0 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 780 330 0 0 {name=l55 lab=trim1}
C {devices/lab_pin.sym} 820 330 0 0 {name=l56 lab=vss}
T {bit 2} 1200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -100 0 0 {name=M30 l=10u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l58 lab=a2}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l59 lab=pdac}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M31 l=0.3u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l61 lab=a2}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l62 lab=c2}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l63 lab=pcas}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=M32 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 70 0 0 {name=l65 lab=c2}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l66 lab=iout}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l67 lab=trimb2}
C {devices/lab_pin.sym} 1220 100 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 70 0 0 {name=l69 lab=c2}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1380 100 0 0 {name=l71 lab=trim2}
C {devices/lab_pin.sym} 1420 100 0 0 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=M34 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 220 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 1220 280 0 0 {name=l74 lab=trimb2}
C {devices/lab_pin.sym} 1180 250 0 0 {name=l75 lab=trim2}
C {devices/lab_pin.sym} 1220 250 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 330 0 0 {name=M35 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l77 lab=trimb2}
C {devices/lab_pin.sym} 1220 360 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1180 330 0 0 {name=l79 lab=trim2}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l80 lab=vss}
T {bit 3} 1600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -100 0 0 {name=M40 l=10u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l82 lab=a3}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l83 lab=pdac}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M41 l=0.3u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l85 lab=a3}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l86 lab=c3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l87 lab=pcas}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=M42 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 70 0 0 {name=l89 lab=c3}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l90 lab=iout}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l91 lab=trimb3}
C {devices/lab_pin.sym} 1620 100 0 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 100 0 0 {name=M43 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 70 0 0 {name=l93 lab=c3}
C {devices/lab_pin.sym} 1820 130 0 0 {name=l94 lab=vss}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l95 lab=trim3}
C {devices/lab_pin.sym} 1820 100 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 250 0 0 {name=M44 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 220 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l98 lab=trimb3}
C {devices/lab_pin.sym} 1580 250 0 0 {name=l99 lab=trim3}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l100 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 330 0 0 {name=M45 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l101 lab=trimb3}
C {devices/lab_pin.sym} 1620 360 0 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 1580 330 0 0 {name=l103 lab=trim3}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l104 lab=vss}
T {bit 4} 2000 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -100 0 0 {name=M50 l=10u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -130 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 2020 -70 0 0 {name=l106 lab=a4}
C {devices/lab_pin.sym} 1980 -100 0 0 {name=l107 lab=pdac}
C {devices/lab_pin.sym} 2020 -100 0 0 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 0 0 0 {name=M51 l=0.3u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l109 lab=a4}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l110 lab=c4}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l111 lab=pcas}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l112 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 100 0 0 {name=M52 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l113 lab=c4}
C {devices/lab_pin.sym} 2020 130 0 0 {name=l114 lab=iout}
C {devices/lab_pin.sym} 1980 100 0 0 {name=l115 lab=trimb4}
C {devices/lab_pin.sym} 2020 100 0 0 {name=l116 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=M53 l=0.13u w=0.5u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2220 70 0 0 {name=l117 lab=c4}
C {devices/lab_pin.sym} 2220 130 0 0 {name=l118 lab=vss}
C {devices/lab_pin.sym} 2180 100 0 0 {name=l119 lab=trim4}
C {devices/lab_pin.sym} 2220 100 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 250 0 0 {name=M54 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 220 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 2020 280 0 0 {name=l122 lab=trimb4}
C {devices/lab_pin.sym} 1980 250 0 0 {name=l123 lab=trim4}
C {devices/lab_pin.sym} 2020 250 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 330 0 0 {name=M55 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l125 lab=trimb4}
C {devices/lab_pin.sym} 2020 360 0 0 {name=l126 lab=vss}
C {devices/lab_pin.sym} 1980 330 0 0 {name=l127 lab=trim4}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l128 lab=vss}
T {bit 5} 2400 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -100 0 0 {name=M60 l=10u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -130 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 2420 -70 0 0 {name=l130 lab=a5}
C {devices/lab_pin.sym} 2380 -100 0 0 {name=l131 lab=pdac}
C {devices/lab_pin.sym} 2420 -100 0 0 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M61 l=0.3u w=0.5u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 -30 0 0 {name=l133 lab=a5}
C {devices/lab_pin.sym} 2420 30 0 0 {name=l134 lab=c5}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l135 lab=pcas}
C {devices/lab_pin.sym} 2420 0 0 0 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 100 0 0 {name=M62 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 70 0 0 {name=l137 lab=c5}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l138 lab=iout}
C {devices/lab_pin.sym} 2380 100 0 0 {name=l139 lab=trimb5}
C {devices/lab_pin.sym} 2420 100 0 0 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 100 0 0 {name=M63 l=0.13u w=0.5u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2620 70 0 0 {name=l141 lab=c5}
C {devices/lab_pin.sym} 2620 130 0 0 {name=l142 lab=vss}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l143 lab=trim5}
C {devices/lab_pin.sym} 2620 100 0 0 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=M64 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 220 0 0 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 2420 280 0 0 {name=l146 lab=trimb5}
C {devices/lab_pin.sym} 2380 250 0 0 {name=l147 lab=trim5}
C {devices/lab_pin.sym} 2420 250 0 0 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 330 0 0 {name=M65 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l149 lab=trimb5}
C {devices/lab_pin.sym} 2420 360 0 0 {name=l150 lab=vss}
C {devices/lab_pin.sym} 2380 330 0 0 {name=l151 lab=trim5}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l152 lab=vss}
T {bit 6} 2800 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -100 0 0 {name=M70 l=10u w=0.5u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -130 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2820 -70 0 0 {name=l154 lab=a6}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l155 lab=pdac}
C {devices/lab_pin.sym} 2820 -100 0 0 {name=l156 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 0 0 0 {name=M71 l=0.3u w=0.5u ng=1 m=64 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 0 {name=l157 lab=a6}
C {devices/lab_pin.sym} 2820 30 0 0 {name=l158 lab=c6}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l159 lab=pcas}
C {devices/lab_pin.sym} 2820 0 0 0 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 100 0 0 {name=M72 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 70 0 0 {name=l161 lab=c6}
C {devices/lab_pin.sym} 2820 130 0 0 {name=l162 lab=iout}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l163 lab=trimb6}
C {devices/lab_pin.sym} 2820 100 0 0 {name=l164 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 100 0 0 {name=M73 l=0.13u w=0.5u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 70 0 0 {name=l165 lab=c6}
C {devices/lab_pin.sym} 3020 130 0 0 {name=l166 lab=vss}
C {devices/lab_pin.sym} 2980 100 0 0 {name=l167 lab=trim6}
C {devices/lab_pin.sym} 3020 100 0 0 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 250 0 0 {name=M74 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 220 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 2820 280 0 0 {name=l170 lab=trimb6}
C {devices/lab_pin.sym} 2780 250 0 0 {name=l171 lab=trim6}
C {devices/lab_pin.sym} 2820 250 0 0 {name=l172 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 330 0 0 {name=M75 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2820 300 0 0 {name=l173 lab=trimb6}
C {devices/lab_pin.sym} 2820 360 0 0 {name=l174 lab=vss}
C {devices/lab_pin.sym} 2780 330 0 0 {name=l175 lab=trim6}
C {devices/lab_pin.sym} 2820 330 0 0 {name=l176 lab=vss}
T {bit 7} 3200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -100 0 0 {name=M80 l=10u w=0.5u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -130 0 0 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 3220 -70 0 0 {name=l178 lab=a7}
C {devices/lab_pin.sym} 3180 -100 0 0 {name=l179 lab=pdac}
C {devices/lab_pin.sym} 3220 -100 0 0 {name=l180 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=M81 l=0.3u w=0.5u ng=1 m=128 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 -30 0 0 {name=l181 lab=a7}
C {devices/lab_pin.sym} 3220 30 0 0 {name=l182 lab=c7}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l183 lab=pcas}
C {devices/lab_pin.sym} 3220 0 0 0 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 100 0 0 {name=M82 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 70 0 0 {name=l185 lab=c7}
C {devices/lab_pin.sym} 3220 130 0 0 {name=l186 lab=iout}
C {devices/lab_pin.sym} 3180 100 0 0 {name=l187 lab=trimb7}
C {devices/lab_pin.sym} 3220 100 0 0 {name=l188 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 100 0 0 {name=M83 l=0.13u w=0.5u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3420 70 0 0 {name=l189 lab=c7}
C {devices/lab_pin.sym} 3420 130 0 0 {name=l190 lab=vss}
C {devices/lab_pin.sym} 3380 100 0 0 {name=l191 lab=trim7}
C {devices/lab_pin.sym} 3420 100 0 0 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 250 0 0 {name=M84 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 220 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 3220 280 0 0 {name=l194 lab=trimb7}
C {devices/lab_pin.sym} 3180 250 0 0 {name=l195 lab=trim7}
C {devices/lab_pin.sym} 3220 250 0 0 {name=l196 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 330 0 0 {name=M85 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3220 300 0 0 {name=l197 lab=trimb7}
C {devices/lab_pin.sym} 3220 360 0 0 {name=l198 lab=vss}
C {devices/lab_pin.sym} 3180 330 0 0 {name=l199 lab=trim7}
C {devices/lab_pin.sym} 3220 330 0 0 {name=l200 lab=vss}
