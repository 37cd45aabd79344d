v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -570 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -540 0 0 {name=p3 lab=istr}
C {devices/ipin.sym} -200 -510 0 0 {name=p4 lab=tap5}
C {devices/ipin.sym} -200 -480 0 0 {name=p5 lab=tap4}
C {devices/ipin.sym} -200 -450 0 0 {name=p6 lab=tap3}
C {devices/ipin.sym} -200 -420 0 0 {name=p7 lab=tap2}
C {devices/ipin.sym} -200 -390 0 0 {name=p8 lab=tap1}
C {devices/ipin.sym} -200 -360 0 0 {name=p9 lab=tap0}
C {devices/opin.sym} -200 -330 0 0 {name=p10 lab=vtap}
T {string: 129 equal rppd halves of 234.5 ohm, two per step} 200 -160 0 0 0.3 0.3 {}
T {w=2u holds tap 32 to 0.025 step sigma against the end points} 200 -120 0 0 0.3 0.3 {}
T {n[2k+2] is tap k, tap 63 is istr, n[1:0] are the foot} 200 -80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R[128:0] w=2u l=1.545u model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 200 -30 2 0 {name=l1 lab=istr,n[127:0]}
C {devices/lab_pin.sym} 200 30 2 0 {name=l2 lab=n[127:0],vss}
T {tap filter 1 pF} 230 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 300 0 0 {name=C1 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 270 2 0 {name=l3 lab=vtap}
C {devices/lab_pin.sym} 200 330 2 0 {name=l4 lab=vss}
T {vtap route to the comparator} 490 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 460 300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {devices/lab_pin.sym} 460 270 2 0 {name=l5 lab=vtap}
C {devices/lab_pin.sym} 460 330 2 0 {name=l6 lab=vss}
T {group buses and fine lines run the length of the string} 700 160 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 720 300 0 0 {name=C3[7:0] model=cparasitic C=8f spiceprefix=X}
C {devices/lab_pin.sym} 720 270 2 0 {name=l7 lab=group[7:0]}
C {devices/lab_pin.sym} 720 330 2 0 {name=l8 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 980 300 0 0 {name=C4[7:0] model=cparasitic C=10f spiceprefix=X}
C {devices/lab_pin.sym} 980 270 2 0 {name=l9 lab=fine[7:0]}
C {devices/lab_pin.sym} 980 330 2 0 {name=l10 lab=vss}
T {level 1: 1u switches, about 2.2 kohm at slow, far below the 30 kohm of the string at tap 63} 200 460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 600 0 0 {name=M1[63:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 0 {name=l11 lab=istr,n[126:2:2]}
C {devices/lab_pin.sym} 180 600 0 0 {name=l12 lab=8*fine[7:0]}
C {devices/lab_pin.sym} 220 630 0 0 {name=l13 lab=group[7:0]*8}
C {devices/lab_pin.sym} 220 600 0 0 {name=l14 lab=vss}
T {level 2: 2u switches at l=0.26u to cut the leakage of seven idle groups into vtap} 200 760 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 900 0 0 {name=M2[7:0] l=0.26u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 870 0 0 {name=l15 lab=group[7:0]}
C {devices/lab_pin.sym} 180 900 0 0 {name=l16 lab=coarse[7:0]}
C {devices/lab_pin.sym} 220 930 0 0 {name=l17 lab=vtap}
C {devices/lab_pin.sym} 220 900 0 0 {name=l18 lab=vss}
T {decoders: nand3 and inverter per line, near minimum size because the tap moves once per wake-up} 200 1060 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1200 0 0 {name=M3[5:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1170 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 180 1200 0 0 {name=l20 lab=tap5,tap4,tap3,tap2,tap1,tap0}
C {devices/lab_pin.sym} 220 1230 0 0 {name=l21 lab=tap5_bar,tap4_bar,tap3_bar,tap2_bar,tap1_bar,tap0_bar}
C {devices/lab_pin.sym} 220 1200 0 0 {name=l22 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 1200 0 0 {name=M4[5:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1170 0 0 {name=l23 lab=tap5_bar,tap4_bar,tap3_bar,tap2_bar,tap1_bar,tap0_bar}
C {devices/lab_pin.sym} 440 1200 0 0 {name=l24 lab=tap5,tap4,tap3,tap2,tap1,tap0}
C {devices/lab_pin.sym} 480 1230 0 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l26 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1500 0 0 {name=M5[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1470 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 180 1500 0 0 {name=l28 lab=tap2*4,tap2_bar*4}
C {devices/lab_pin.sym} 220 1530 0 0 {name=l29 lab=fine_bar[7:0]}
C {devices/lab_pin.sym} 220 1500 0 0 {name=l30 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1500 0 0 {name=M6[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1470 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 440 1500 0 0 {name=l32 lab=2*(tap1*2,tap1_bar*2)}
C {devices/lab_pin.sym} 480 1530 0 0 {name=l33 lab=fine_bar[7:0]}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l34 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1500 0 0 {name=M7[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1470 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 700 1500 0 0 {name=l36 lab=4*(tap0,tap0_bar)}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l37 lab=fine_bar[7:0]}
C {devices/lab_pin.sym} 740 1500 0 0 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1500 0 0 {name=M8[7:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1470 0 0 {name=l39 lab=fine_bar[7:0]}
C {devices/lab_pin.sym} 960 1500 0 0 {name=l40 lab=tap2*4,tap2_bar*4}
C {devices/lab_pin.sym} 1000 1530 0 0 {name=l41 lab=fine_s1[7:0]}
C {devices/lab_pin.sym} 1000 1500 0 0 {name=l42 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1500 0 0 {name=M9[7:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1470 0 0 {name=l43 lab=fine_s1[7:0]}
C {devices/lab_pin.sym} 1220 1500 0 0 {name=l44 lab=2*(tap1*2,tap1_bar*2)}
C {devices/lab_pin.sym} 1260 1530 0 0 {name=l45 lab=fine_s2[7:0]}
C {devices/lab_pin.sym} 1260 1500 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=M10[7:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l47 lab=fine_s2[7:0]}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l48 lab=4*(tap0,tap0_bar)}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1500 0 0 {name=M11[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1470 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1740 1500 0 0 {name=l52 lab=fine_bar[7:0]}
C {devices/lab_pin.sym} 1780 1530 0 0 {name=l53 lab=fine[7:0]}
C {devices/lab_pin.sym} 1780 1500 0 0 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1500 0 0 {name=M12[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 1470 0 0 {name=l55 lab=fine[7:0]}
C {devices/lab_pin.sym} 2000 1500 0 0 {name=l56 lab=fine_bar[7:0]}
C {devices/lab_pin.sym} 2040 1530 0 0 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2040 1500 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1900 0 0 {name=M13[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 1870 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 180 1900 0 0 {name=l60 lab=tap5*4,tap5_bar*4}
C {devices/lab_pin.sym} 220 1930 0 0 {name=l61 lab=coarse_bar[7:0]}
C {devices/lab_pin.sym} 220 1900 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 460 1900 0 0 {name=M14[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 1870 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 440 1900 0 0 {name=l64 lab=2*(tap4*2,tap4_bar*2)}
C {devices/lab_pin.sym} 480 1930 0 0 {name=l65 lab=coarse_bar[7:0]}
C {devices/lab_pin.sym} 480 1900 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 1900 0 0 {name=M15[7:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 1870 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 700 1900 0 0 {name=l68 lab=4*(tap3,tap3_bar)}
C {devices/lab_pin.sym} 740 1930 0 0 {name=l69 lab=coarse_bar[7:0]}
C {devices/lab_pin.sym} 740 1900 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 1900 0 0 {name=M16[7:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 1870 0 0 {name=l71 lab=coarse_bar[7:0]}
C {devices/lab_pin.sym} 960 1900 0 0 {name=l72 lab=tap5*4,tap5_bar*4}
C {devices/lab_pin.sym} 1000 1930 0 0 {name=l73 lab=coarse_s1[7:0]}
C {devices/lab_pin.sym} 1000 1900 0 0 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 1900 0 0 {name=M17[7:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 1870 0 0 {name=l75 lab=coarse_s1[7:0]}
C {devices/lab_pin.sym} 1220 1900 0 0 {name=l76 lab=2*(tap4*2,tap4_bar*2)}
C {devices/lab_pin.sym} 1260 1930 0 0 {name=l77 lab=coarse_s2[7:0]}
C {devices/lab_pin.sym} 1260 1900 0 0 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1900 0 0 {name=M18[7:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 1870 0 0 {name=l79 lab=coarse_s2[7:0]}
C {devices/lab_pin.sym} 1480 1900 0 0 {name=l80 lab=4*(tap3,tap3_bar)}
C {devices/lab_pin.sym} 1520 1930 0 0 {name=l81 lab=vss}
C {devices/lab_pin.sym} 1520 1900 0 0 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1900 0 0 {name=M19[7:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 1870 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1740 1900 0 0 {name=l84 lab=coarse_bar[7:0]}
C {devices/lab_pin.sym} 1780 1930 0 0 {name=l85 lab=coarse[7:0]}
C {devices/lab_pin.sym} 1780 1900 0 0 {name=l86 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 1900 0 0 {name=M20[7:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2040 1870 0 0 {name=l87 lab=coarse[7:0]}
C {devices/lab_pin.sym} 2000 1900 0 0 {name=l88 lab=coarse_bar[7:0]}
C {devices/lab_pin.sym} 2040 1930 0 0 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2040 1900 0 0 {name=l90 lab=vss}
