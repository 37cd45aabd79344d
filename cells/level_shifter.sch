v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=vddhv}
C {devices/ipin.sym} -200 -510 0 0 {name=p4 lab=in}
C {devices/ipin.sym} -200 -480 0 0 {name=p5 lab=out_en}
C {devices/opin.sym} -200 -450 0 0 {name=p6 lab=out}
C {devices/opin.sym} -200 -420 0 0 {name=p7 lab=fire}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 200 0 0 {name=M1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 170 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 180 200 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 220 230 2 0 {name=l3 lab=in_bar}
C {devices/lab_pin.sym} 220 200 2 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 200 0 0 {name=M2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 170 2 0 {name=l5 lab=in_bar}
C {devices/lab_pin.sym} 480 200 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 520 230 2 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 520 200 2 0 {name=l8 lab=vss}
T {input buffer, 4.5u on the and gate} 560 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 200 0 0 {name=M3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 170 2 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 780 200 0 0 {name=l10 lab=in_bar}
C {devices/lab_pin.sym} 820 230 2 0 {name=l11 lab=in_buf}
C {devices/lab_pin.sym} 820 200 2 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=M4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 170 2 0 {name=l13 lab=in_buf}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l14 lab=in_bar}
C {devices/lab_pin.sym} 1120 230 2 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1120 200 2 0 {name=l16 lab=vss}
T {drives the 16u pull-down} 1160 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 640 0 0 {name=M5 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 610 2 0 {name=l17 lab=level_bar}
C {devices/lab_pin.sym} 180 640 0 0 {name=l18 lab=in_buf}
C {devices/lab_pin.sym} 220 670 2 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 220 640 2 0 {name=l20 lab=vss}
T {pull-down: wide, its gate swings to vdd only} 260 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 640 0 0 {name=M6 l=0.45u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 610 2 0 {name=l21 lab=level}
C {devices/lab_pin.sym} 480 640 0 0 {name=l22 lab=in_bar}
C {devices/lab_pin.sym} 520 670 2 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 520 640 2 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 640 0 0 {name=M7 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 610 2 0 {name=l25 lab=vddhv}
C {devices/lab_pin.sym} 780 640 0 0 {name=l26 lab=level}
C {devices/lab_pin.sym} 820 670 2 0 {name=l27 lab=level_bar}
C {devices/lab_pin.sym} 820 640 2 0 {name=l28 lab=vddhv}
T {weak load, it sets the 1.1 ns fall} 860 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 640 0 0 {name=M8 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 610 2 0 {name=l29 lab=vddhv}
C {devices/lab_pin.sym} 1080 640 0 0 {name=l30 lab=level_bar}
C {devices/lab_pin.sym} 1120 670 2 0 {name=l31 lab=level}
C {devices/lab_pin.sym} 1120 640 2 0 {name=l32 lab=vddhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1080 0 0 {name=M9 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1050 2 0 {name=l33 lab=vddhv}
C {devices/lab_pin.sym} 180 1080 0 0 {name=l34 lab=level_bar}
C {devices/lab_pin.sym} 220 1110 2 0 {name=l35 lab=level_buf}
C {devices/lab_pin.sym} 220 1080 2 0 {name=l36 lab=vddhv}
T {buffers level_bar, which falls against the load} 260 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1080 0 0 {name=M10 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1050 2 0 {name=l37 lab=level_buf}
C {devices/lab_pin.sym} 480 1080 0 0 {name=l38 lab=level_bar}
C {devices/lab_pin.sym} 520 1110 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 520 1080 2 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1080 0 0 {name=M11 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1050 2 0 {name=l41 lab=vddhv}
C {devices/lab_pin.sym} 780 1080 0 0 {name=l42 lab=level_buf}
C {devices/lab_pin.sym} 820 1110 2 0 {name=l43 lab=drive_bar}
C {devices/lab_pin.sym} 820 1080 2 0 {name=l44 lab=vddhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 1080 0 0 {name=M12 l=0.45u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1050 2 0 {name=l45 lab=vddhv}
C {devices/lab_pin.sym} 1080 1080 0 0 {name=l46 lab=enable}
C {devices/lab_pin.sym} 1120 1110 2 0 {name=l47 lab=drive_bar}
C {devices/lab_pin.sym} 1120 1080 2 0 {name=l48 lab=vddhv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 1080 0 0 {name=M13 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1050 2 0 {name=l49 lab=drive_bar}
C {devices/lab_pin.sym} 1380 1080 0 0 {name=l50 lab=level_buf}
C {devices/lab_pin.sym} 1420 1110 2 0 {name=l51 lab=gate_mid}
C {devices/lab_pin.sym} 1420 1080 2 0 {name=l52 lab=vss}
T {nand: late input at the output} 1460 1020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 1080 0 0 {name=M14 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1050 2 0 {name=l53 lab=gate_mid}
C {devices/lab_pin.sym} 1680 1080 0 0 {name=l54 lab=enable}
C {devices/lab_pin.sym} 1720 1110 2 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 1720 1080 2 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1300 0 0 {name=M15 l=0.45u w=12u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1270 2 0 {name=l57 lab=vddhv}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l58 lab=drive_bar}
C {devices/lab_pin.sym} 220 1330 2 0 {name=l59 lab=out}
C {devices/lab_pin.sym} 220 1300 2 0 {name=l60 lab=vddhv}
T {driver: 100 fF pulser input in about 0.2 ns} 260 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1300 0 0 {name=M16 l=0.45u w=6u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1270 2 0 {name=l61 lab=out}
C {devices/lab_pin.sym} 480 1300 0 0 {name=l62 lab=drive_bar}
C {devices/lab_pin.sym} 520 1330 2 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 520 1300 2 0 {name=l64 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 1740 0 0 {name=M17 l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1710 2 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 180 1740 0 0 {name=l66 lab=level_bar}
C {devices/lab_pin.sym} 220 1770 2 0 {name=l67 lab=return}
C {devices/lab_pin.sym} 220 1740 2 0 {name=l68 lab=vdd}
T {thick oxide inverter on vdd takes the 3.3 V gate, pmos wide for its 1.08 V drive} 260 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 1740 0 0 {name=M18 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 1710 2 0 {name=l69 lab=return}
C {devices/lab_pin.sym} 480 1740 0 0 {name=l70 lab=level_bar}
C {devices/lab_pin.sym} 520 1770 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 1740 2 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1740 0 0 {name=M19 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 1710 2 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 780 1740 0 0 {name=l74 lab=return}
C {devices/lab_pin.sym} 820 1770 2 0 {name=l75 lab=fire_bar}
C {devices/lab_pin.sym} 820 1740 2 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1740 0 0 {name=M20 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 1710 2 0 {name=l77 lab=fire_bar}
C {devices/lab_pin.sym} 1080 1740 0 0 {name=l78 lab=return}
C {devices/lab_pin.sym} 1120 1770 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1120 1740 2 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1740 0 0 {name=M21 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 1710 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1380 1740 0 0 {name=l82 lab=fire_bar}
C {devices/lab_pin.sym} 1420 1770 2 0 {name=l83 lab=fire}
C {devices/lab_pin.sym} 1420 1740 2 0 {name=l84 lab=vdd}
T {two stages keep the polarity of out} 1460 1680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 1740 0 0 {name=M22 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 1710 2 0 {name=l85 lab=fire}
C {devices/lab_pin.sym} 1680 1740 0 0 {name=l86 lab=fire_bar}
C {devices/lab_pin.sym} 1720 1770 2 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1720 1740 2 0 {name=l88 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 2180 0 0 {name=M23 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2150 2 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 180 2180 0 0 {name=l90 lab=out_en}
C {devices/lab_pin.sym} 220 2210 2 0 {name=l91 lab=out_en_bar}
C {devices/lab_pin.sym} 220 2180 2 0 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2180 0 0 {name=M24 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2150 2 0 {name=l93 lab=out_en_bar}
C {devices/lab_pin.sym} 480 2180 0 0 {name=l94 lab=out_en}
C {devices/lab_pin.sym} 520 2210 2 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 520 2180 2 0 {name=l96 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 2180 0 0 {name=M25 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2150 2 0 {name=l97 lab=enable_bar}
C {devices/lab_pin.sym} 780 2180 0 0 {name=l98 lab=out_en}
C {devices/lab_pin.sym} 820 2210 2 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 820 2180 2 0 {name=l100 lab=vss}
T {static path, small} 860 2120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2180 0 0 {name=M26 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2150 2 0 {name=l101 lab=enable}
C {devices/lab_pin.sym} 1080 2180 0 0 {name=l102 lab=out_en_bar}
C {devices/lab_pin.sym} 1120 2210 2 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1120 2180 2 0 {name=l104 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 2180 0 0 {name=M27 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2150 2 0 {name=l105 lab=vddhv}
C {devices/lab_pin.sym} 1380 2180 0 0 {name=l106 lab=enable}
C {devices/lab_pin.sym} 1420 2210 2 0 {name=l107 lab=enable_bar}
C {devices/lab_pin.sym} 1420 2180 2 0 {name=l108 lab=vddhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 2180 0 0 {name=M28 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 2150 2 0 {name=l109 lab=vddhv}
C {devices/lab_pin.sym} 1680 2180 0 0 {name=l110 lab=enable_bar}
C {devices/lab_pin.sym} 1720 2210 2 0 {name=l111 lab=enable}
C {devices/lab_pin.sym} 1720 2180 2 0 {name=l112 lab=vddhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 2620 0 0 {name=M29 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 2590 2 0 {name=l113 lab=vddhv}
C {devices/lab_pin.sym} 180 2620 0 0 {name=l114 lab=bias_top}
C {devices/lab_pin.sym} 220 2650 2 0 {name=l115 lab=bias_top}
C {devices/lab_pin.sym} 220 2620 2 0 {name=l116 lab=vddhv}
T {two diodes and a gate at vdd keep the bias near 20 nA at fast} 260 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 2620 0 0 {name=M30 l=1u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 2590 2 0 {name=l117 lab=bias_top}
C {devices/lab_pin.sym} 480 2620 0 0 {name=l118 lab=bias_mid}
C {devices/lab_pin.sym} 520 2650 2 0 {name=l119 lab=bias_mid}
C {devices/lab_pin.sym} 520 2620 2 0 {name=l120 lab=vddhv}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 2620 0 0 {name=M31 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 2590 2 0 {name=l121 lab=bias_mid}
C {devices/lab_pin.sym} 780 2620 0 0 {name=l122 lab=vdd}
C {devices/lab_pin.sym} 820 2650 2 0 {name=l123 lab=absent}
C {devices/lab_pin.sym} 820 2620 2 0 {name=l124 lab=vddhv}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 2620 0 0 {name=M32 l=0.45u w=0.6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 2590 2 0 {name=l125 lab=absent}
C {devices/lab_pin.sym} 1080 2620 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 1120 2650 2 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1120 2620 2 0 {name=l128 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 2620 0 0 {name=M33 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 2590 2 0 {name=l129 lab=enable}
C {devices/lab_pin.sym} 1380 2620 0 0 {name=l130 lab=absent}
C {devices/lab_pin.sym} 1420 2650 2 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1420 2620 2 0 {name=l132 lab=vss}
T {clamp: flips the enable latch low while vdd is absent} 1460 2560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 3060 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 200 3030 2 0 {name=l133 lab=out}
C {devices/lab_pin.sym} 200 3090 2 0 {name=l134 lab=vss}
T {out route to the pulser} 230 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 500 3060 0 0 {name=C2 model=cparasitic C=3f spiceprefix=X}
C {devices/lab_pin.sym} 500 3030 2 0 {name=l135 lab=level_bar}
C {devices/lab_pin.sym} 500 3090 2 0 {name=l136 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 3060 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 800 3030 2 0 {name=l137 lab=fire}
C {devices/lab_pin.sym} 800 3090 2 0 {name=l138 lab=vss}
T {fire route to the sampler} 830 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 3060 0 0 {name=C4 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 3030 0 0 {name=l200 lab=vddhv}
C {devices/lab_pin.sym} 1100 3090 0 0 {name=l201 lab=drive_bar}
T {keeps the driver off while vddhv ramps with vdd absent} 1130 3000 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 3060 0 0 {name=C5 model=cap_cmim w=5.7u l=5.7u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 1400 3030 0 0 {name=l202 lab=out}
C {devices/lab_pin.sym} 1400 3090 0 0 {name=l203 lab=vss}
T {holds out against the pulser gate's coupling to vddhv} 1430 3000 0 0 0.2 0.2 {}
