v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -540 0 0 {name=p3 lab=iref}
C {devices/iopin.sym} -400 -510 0 0 {name=p4 lab=bias_en}
C {devices/iopin.sym} -400 -480 0 0 {name=p5 lab=pre}
C {devices/iopin.sym} -400 -450 0 0 {name=p6 lab=istr}
C {devices/iopin.sym} -400 -420 0 0 {name=p7 lab=icomp}
C {devices/iopin.sym} -400 -390 0 0 {name=p8 lab=pdac}
C {devices/iopin.sym} -400 -360 0 0 {name=p9 lab=pcas}
T {control inverters} 0 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=M1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l2 lab=enb}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l3 lab=bias_en}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -620 0 0 {name=M2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -650 0 0 {name=l5 lab=enb}
C {devices/lab_pin.sym} 20 -590 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} -20 -620 0 0 {name=l7 lab=bias_en}
C {devices/lab_pin.sym} 20 -620 0 0 {name=l8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -700 0 0 {name=M3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -730 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l10 lab=preb}
C {devices/lab_pin.sym} 280 -700 0 0 {name=l11 lab=pre}
C {devices/lab_pin.sym} 320 -700 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -620 0 0 {name=M4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -650 0 0 {name=l13 lab=preb}
C {devices/lab_pin.sym} 320 -590 0 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l15 lab=pre}
C {devices/lab_pin.sym} 320 -620 0 0 {name=l16 lab=vss}
T {nmos reference and self-cascoded sinks} -300 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M5 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l17 lab=sm5}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l19 lab=iref}
C {devices/lab_pin.sym} 20 -400 0 0 {name=l20 lab=vss}
T {diode: 1.25 ua per finger, long for matching} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -400 0 0 {name=M40 l=1u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -430 0 0 {name=l21 lab=iref}
C {devices/lab_pin.sym} -280 -370 0 0 {name=l22 lab=sm5}
C {devices/lab_pin.sym} -320 -400 0 0 {name=l23 lab=iref}
C {devices/lab_pin.sym} -280 -400 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M6 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l25 lab=sm6}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l27 lab=iref}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l28 lab=vss}
T {string diode feed 10 ua} 60 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -300 0 0 {name=M41 l=1u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -330 0 0 {name=l29 lab=pstr}
C {devices/lab_pin.sym} -280 -270 0 0 {name=l30 lab=sm6}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l31 lab=iref}
C {devices/lab_pin.sym} -280 -300 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=M7 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l33 lab=sm7}
C {devices/lab_pin.sym} 20 -170 0 0 {name=l34 lab=vss}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l35 lab=iref}
C {devices/lab_pin.sym} 20 -200 0 0 {name=l36 lab=vss}
T {comparator bias 10 ua} 60 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -200 0 0 {name=M42 l=1u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -230 0 0 {name=l37 lab=icomp}
C {devices/lab_pin.sym} -280 -170 0 0 {name=l38 lab=sm7}
C {devices/lab_pin.sym} -320 -200 0 0 {name=l39 lab=iref}
C {devices/lab_pin.sym} -280 -200 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=M8 l=2u w=1u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l41 lab=sm8}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l43 lab=iref}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l44 lab=vss}
T {dac diode feed, sets iu} 60 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -100 0 0 {name=M43 l=1u w=8u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -130 0 0 {name=l45 lab=pdac}
C {devices/lab_pin.sym} -280 -70 0 0 {name=l46 lab=sm8}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l47 lab=iref}
C {devices/lab_pin.sym} -280 -100 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M9 l=2u w=1u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l49 lab=sm9}
C {devices/lab_pin.sym} 20 30 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l51 lab=iref}
C {devices/lab_pin.sym} 20 0 0 0 {name=l52 lab=vss}
T {cascode line feed} 60 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 0 0 0 {name=M44 l=1u w=8u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -30 0 0 {name=l53 lab=pcas}
C {devices/lab_pin.sym} -280 30 0 0 {name=l54 lab=sm9}
C {devices/lab_pin.sym} -320 0 0 0 {name=l55 lab=iref}
C {devices/lab_pin.sym} -280 0 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M10 l=2u w=1u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l57 lab=sm10}
C {devices/lab_pin.sym} 20 130 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} -20 100 0 0 {name=l59 lab=iref}
C {devices/lab_pin.sym} 20 100 0 0 {name=l60 lab=vss}
T {precharge sink, 40 ua: the dac line slews five times faster and lands just below its final level} 60 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 100 0 0 {name=M45 l=1u w=8u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 70 0 0 {name=l61 lab=boost}
C {devices/lab_pin.sym} -280 130 0 0 {name=l62 lab=sm10}
C {devices/lab_pin.sym} -320 100 0 0 {name=l63 lab=iref}
C {devices/lab_pin.sym} -280 100 0 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=M11 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 170 0 0 {name=l65 lab=pdac}
C {devices/lab_pin.sym} 20 230 0 0 {name=l66 lab=boost}
C {devices/lab_pin.sym} -20 200 0 0 {name=l67 lab=pre}
C {devices/lab_pin.sym} 20 200 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M12 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l69 lab=iref}
C {devices/lab_pin.sym} 20 330 0 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l71 lab=enb}
C {devices/lab_pin.sym} 20 300 0 0 {name=l72 lab=vss}
T {power-down clamp} 60 280 0 0 0.2 0.2 {}
T {degenerated string source} 600 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -400 0 0 {name=R1 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -430 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l74 lab=sd}
T {degeneration: about 0.16 v at 10 ua} 660 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -300 0 0 {name=M13 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -330 0 0 {name=l75 lab=sd}
C {devices/lab_pin.sym} 620 -270 0 0 {name=l76 lab=pstr}
C {devices/lab_pin.sym} 580 -300 0 0 {name=l77 lab=pstr}
C {devices/lab_pin.sym} 620 -300 0 0 {name=l78 lab=vdd}
C {sg13g2_pr/rppd.sym} 900 -400 0 0 {name=R2 w=0.5u l=30u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 900 -430 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 900 -370 0 0 {name=l80 lab=so}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -300 0 0 {name=M14 l=2u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l81 lab=so}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l82 lab=istr}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l83 lab=pstr}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=M15 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=l86 lab=pstr}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=l87 lab=bias_en}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=l88 lab=vdd}
T {cascode line} 600 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -100 0 0 {name=M16 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -130 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 620 -70 0 0 {name=l90 lab=pcas}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l91 lab=pcas}
C {devices/lab_pin.sym} 620 -100 0 0 {name=l92 lab=vdd}
T {unit vds about 0.3 v} 660 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -100 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -130 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 920 -70 0 0 {name=l94 lab=pcas}
C {devices/lab_pin.sym} 880 -100 0 0 {name=l95 lab=bias_en}
C {devices/lab_pin.sym} 920 -100 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=M29 l=1u w=2u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -630 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 620 -570 0 0 {name=l98 lab=pb}
C {devices/lab_pin.sym} 580 -600 0 0 {name=l99 lab=pcas}
C {devices/lab_pin.sym} 620 -600 0 0 {name=l100 lab=vdd}
T {holds the cascode line while pdac slews} 660 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -500 0 0 {name=M30 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -530 0 0 {name=l101 lab=pb}
C {devices/lab_pin.sym} 620 -470 0 0 {name=l102 lab=pcas}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l103 lab=preb}
C {devices/lab_pin.sym} 620 -500 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -500 0 0 {name=M31 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l105 lab=pcas}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l106 lab=nb}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l107 lab=iref}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -600 0 0 {name=M32 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l109 lab=nb}
C {devices/lab_pin.sym} 920 -570 0 0 {name=l110 lab=vss}
C {devices/lab_pin.sym} 880 -600 0 0 {name=l111 lab=pre}
C {devices/lab_pin.sym} 920 -600 0 0 {name=l112 lab=vss}
T {dac diode} 600 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 100 0 0 {name=M18 l=10u w=0.5u ng=1 m=494 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 70 0 0 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 620 130 0 0 {name=l114 lab=dd}
C {devices/lab_pin.sym} 580 100 0 0 {name=l115 lab=pdac}
C {devices/lab_pin.sym} 620 100 0 0 {name=l116 lab=vdd}
T {dac unit, 494 of them at 10 ua, 20.2 na each} 660 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M19 l=0.3u w=0.5u ng=1 m=494 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=l117 lab=dd}
C {devices/lab_pin.sym} 620 230 0 0 {name=l118 lab=pdac}
C {devices/lab_pin.sym} 580 200 0 0 {name=l119 lab=pcas}
C {devices/lab_pin.sym} 620 200 0 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 100 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 70 0 0 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 920 130 0 0 {name=l122 lab=pdac}
C {devices/lab_pin.sym} 880 100 0 0 {name=l123 lab=bias_en}
C {devices/lab_pin.sym} 920 100 0 0 {name=l124 lab=vdd}
C {sg13g2_pr/cap_cpara.sym} 2100 100 0 0 {name=C2 model=cparasitic C=50f spiceprefix=X}
C {devices/lab_pin.sym} 2100 70 0 0 {name=l161 lab=pdac}
C {devices/lab_pin.sym} 2100 130 0 0 {name=l162 lab=vss}
T {dac gate line wiring} 2160 80 0 0 0.2 0.2 {}
