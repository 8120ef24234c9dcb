v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -300 120 0 0 {name=p4 lab=run}
C {ipin.sym} -300 160 0 0 {name=p9 lab=mode}
C {opin.sym} -300 200 0 0 {name=p5 lab=ph1}
C {opin.sym} -300 240 0 0 {name=p6 lab=ph1_b}
C {opin.sym} -300 280 0 0 {name=p7 lab=ph2}
C {opin.sym} -300 320 0 0 {name=p8 lab=ph2_b}
C {opin.sym} -300 360 0 0 {name=p10 lab=ph1e}
T {clock gating} 0 -120 0 0 0.3 0.3 {}
T {run low forces clkg low, the same as a clk fall} 0 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNgatea l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=clkg_b}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=clk}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=gate_mid}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 0 0 0 {name=MNgateb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l13 lab=gate_mid}
C {lab_pin.sym} 140 0 0 0 {name=l14 lab=run}
C {lab_pin.sym} 180 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 180 0 0 1 {name=l16 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 100 0 0 {name=MPgatea l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 70 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 300 100 0 0 {name=l18 lab=clk}
C {lab_pin.sym} 340 130 0 1 {name=l19 lab=clkg_b}
C {lab_pin.sym} 340 100 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 100 0 0 {name=MPgateb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 70 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 460 100 0 0 {name=l22 lab=run}
C {lab_pin.sym} 500 130 0 1 {name=l23 lab=clkg_b}
C {lab_pin.sym} 500 100 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=MNclkg l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -30 0 1 {name=l25 lab=clkg}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=clkg_b}
C {lab_pin.sym} 660 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 660 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MPclkg l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 70 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 780 100 0 0 {name=l30 lab=clkg_b}
C {lab_pin.sym} 820 130 0 1 {name=l31 lab=clkg}
C {lab_pin.sym} 820 100 0 1 {name=l32 lab=vdd}
T {phase 1} 0 140 0 0 0.3 0.3 {}
T {drivers 12/24 um give a ph1 fall under 100 ps into 160 fF at the slow corner} 0 180 0 0 0.2 0.2 {}
T {the 2.5/5 um stage ahead keeps their input edge slow to limit the miller kick on the line} 0 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=MNlatch1a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=x1}
C {lab_pin.sym} -20 260 0 0 {name=l34 lab=clkg}
C {lab_pin.sym} 20 290 0 1 {name=l35 lab=latch1_mid}
C {lab_pin.sym} 20 260 0 1 {name=l36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 260 0 0 {name=MNlatch1b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 230 0 1 {name=l37 lab=latch1_mid}
C {lab_pin.sym} 140 260 0 0 {name=l38 lab=ph2_fb}
C {lab_pin.sym} 180 290 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 180 260 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 360 0 0 {name=MPlatch1a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 330 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 300 360 0 0 {name=l42 lab=clkg}
C {lab_pin.sym} 340 390 0 1 {name=l43 lab=x1}
C {lab_pin.sym} 340 360 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 360 0 0 {name=MPlatch1b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 330 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 460 360 0 0 {name=l46 lab=ph2_fb}
C {lab_pin.sym} 500 390 0 1 {name=l47 lab=x1}
C {lab_pin.sym} 500 360 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 260 0 0 {name=MNpre1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 230 0 1 {name=l49 lab=pre1}
C {lab_pin.sym} 620 260 0 0 {name=l50 lab=x1}
C {lab_pin.sym} 660 290 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 660 260 0 1 {name=l52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 360 0 0 {name=MPpre1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 780 360 0 0 {name=l54 lab=x1}
C {lab_pin.sym} 820 390 0 1 {name=l55 lab=pre1}
C {lab_pin.sym} 820 360 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 260 0 0 {name=MNmid1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 230 0 1 {name=l57 lab=mid1}
C {lab_pin.sym} 940 260 0 0 {name=l58 lab=pre1}
C {lab_pin.sym} 980 290 0 1 {name=l59 lab=vss}
C {lab_pin.sym} 980 260 0 1 {name=l60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 360 0 0 {name=MPmid1 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 330 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1100 360 0 0 {name=l62 lab=pre1}
C {lab_pin.sym} 1140 390 0 1 {name=l63 lab=mid1}
C {lab_pin.sym} 1140 360 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 260 0 0 {name=MNdrv1 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 230 0 1 {name=l65 lab=ph1}
C {lab_pin.sym} 1260 260 0 0 {name=l66 lab=mid1}
C {lab_pin.sym} 1300 290 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1300 260 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 360 0 0 {name=MPdrv1 l=0.13u w=24.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 330 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1420 360 0 0 {name=l70 lab=mid1}
C {lab_pin.sym} 1460 390 0 1 {name=l71 lab=ph1}
C {lab_pin.sym} 1460 360 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 260 0 0 {name=MNcpre1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 230 0 1 {name=l73 lab=cpre1}
C {lab_pin.sym} 1580 260 0 0 {name=l74 lab=pre1}
C {lab_pin.sym} 1620 290 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1620 260 0 1 {name=l76 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 360 0 0 {name=MPcpre1 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 330 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1740 360 0 0 {name=l78 lab=pre1}
C {lab_pin.sym} 1780 390 0 1 {name=l79 lab=cpre1}
C {lab_pin.sym} 1780 360 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 260 0 0 {name=MNcmid1 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 230 0 1 {name=l81 lab=cmid1}
C {lab_pin.sym} 1900 260 0 0 {name=l82 lab=cpre1}
C {lab_pin.sym} 1940 290 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 1940 260 0 1 {name=l84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 360 0 0 {name=MPcmid1 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 330 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2060 360 0 0 {name=l86 lab=cpre1}
C {lab_pin.sym} 2100 390 0 1 {name=l87 lab=cmid1}
C {lab_pin.sym} 2100 360 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 260 0 0 {name=MNcdrv1 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 230 0 1 {name=l89 lab=ph1_b}
C {lab_pin.sym} 2220 260 0 0 {name=l90 lab=cmid1}
C {lab_pin.sym} 2260 290 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 2260 260 0 1 {name=l92 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 360 0 0 {name=MPcdrv1 l=0.13u w=24.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 330 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 2380 360 0 0 {name=l94 lab=cmid1}
C {lab_pin.sym} 2420 390 0 1 {name=l95 lab=ph1_b}
C {lab_pin.sym} 2420 360 0 1 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 260 0 0 {name=MNdly1_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 230 0 1 {name=l97 lab=dly1_1}
C {lab_pin.sym} 2540 260 0 0 {name=l98 lab=ph1_b}
C {lab_pin.sym} 2580 290 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 2580 260 0 1 {name=l100 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 360 0 0 {name=MPdly1_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 330 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 2700 360 0 0 {name=l102 lab=ph1_b}
C {lab_pin.sym} 2740 390 0 1 {name=l103 lab=dly1_1}
C {lab_pin.sym} 2740 360 0 1 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 260 0 0 {name=MNdly1_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 230 0 1 {name=l105 lab=ph1_fb}
C {lab_pin.sym} 2860 260 0 0 {name=l106 lab=dly1_1}
C {lab_pin.sym} 2900 290 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2900 260 0 1 {name=l108 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 360 0 0 {name=MPdly1_2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 330 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 3020 360 0 0 {name=l110 lab=dly1_1}
C {lab_pin.sym} 3060 390 0 1 {name=l111 lab=ph1_fb}
C {lab_pin.sym} 3060 360 0 1 {name=l112 lab=vdd}
T {phase 2} 0 400 0 0 0.3 0.3 {}
T {ph1_b and ph2_b switch one stage after ph1 and ph2 and feed the other latch input, so the gap holds for all four lines} 0 440 0 0 0.2 0.2 {}
T {two 0.5/1 um inverters set the gap (150 ps fast to 600 ps slow)} 0 460 0 0 0.2 0.2 {}
T {the 5 um pmos of the mid stages has 2 fingers, because 3 fingers of 1.667 um are off the layout grid} 0 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=MNlatch2a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 490 0 1 {name=l113 lab=x2}
C {lab_pin.sym} -20 520 0 0 {name=l114 lab=clkg_b}
C {lab_pin.sym} 20 550 0 1 {name=l115 lab=latch2_mid}
C {lab_pin.sym} 20 520 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 520 0 0 {name=MNlatch2b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 490 0 1 {name=l117 lab=latch2_mid}
C {lab_pin.sym} 140 520 0 0 {name=l118 lab=ph1_fb}
C {lab_pin.sym} 180 550 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 180 520 0 1 {name=l120 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 620 0 0 {name=MPlatch2a l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 590 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 300 620 0 0 {name=l122 lab=clkg_b}
C {lab_pin.sym} 340 650 0 1 {name=l123 lab=x2}
C {lab_pin.sym} 340 620 0 1 {name=l124 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 620 0 0 {name=MPlatch2b l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 590 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 460 620 0 0 {name=l126 lab=ph1_fb}
C {lab_pin.sym} 500 650 0 1 {name=l127 lab=x2}
C {lab_pin.sym} 500 620 0 1 {name=l128 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 520 0 0 {name=MNpre2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 490 0 1 {name=l129 lab=pre2}
C {lab_pin.sym} 620 520 0 0 {name=l130 lab=x2}
C {lab_pin.sym} 660 550 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 660 520 0 1 {name=l132 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 620 0 0 {name=MPpre2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 590 0 1 {name=l133 lab=vdd}
C {lab_pin.sym} 780 620 0 0 {name=l134 lab=x2}
C {lab_pin.sym} 820 650 0 1 {name=l135 lab=pre2}
C {lab_pin.sym} 820 620 0 1 {name=l136 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 520 0 0 {name=MNmid2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 490 0 1 {name=l137 lab=mid2}
C {lab_pin.sym} 940 520 0 0 {name=l138 lab=pre2}
C {lab_pin.sym} 980 550 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 980 520 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 620 0 0 {name=MPmid2 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 590 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 1100 620 0 0 {name=l142 lab=pre2}
C {lab_pin.sym} 1140 650 0 1 {name=l143 lab=mid2}
C {lab_pin.sym} 1140 620 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 520 0 0 {name=MNdrv2 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1300 490 0 1 {name=l145 lab=ph2}
C {lab_pin.sym} 1260 520 0 0 {name=l146 lab=mid2}
C {lab_pin.sym} 1300 550 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 1300 520 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 620 0 0 {name=MPdrv2 l=0.13u w=24.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1460 590 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 1420 620 0 0 {name=l150 lab=mid2}
C {lab_pin.sym} 1460 650 0 1 {name=l151 lab=ph2}
C {lab_pin.sym} 1460 620 0 1 {name=l152 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 520 0 0 {name=MNcpre2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 490 0 1 {name=l153 lab=cpre2}
C {lab_pin.sym} 1580 520 0 0 {name=l154 lab=pre2}
C {lab_pin.sym} 1620 550 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 1620 520 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 620 0 0 {name=MPcpre2 l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 590 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1740 620 0 0 {name=l158 lab=pre2}
C {lab_pin.sym} 1780 650 0 1 {name=l159 lab=cpre2}
C {lab_pin.sym} 1780 620 0 1 {name=l160 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 520 0 0 {name=MNcmid2 l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1940 490 0 1 {name=l161 lab=cmid2}
C {lab_pin.sym} 1900 520 0 0 {name=l162 lab=cpre2}
C {lab_pin.sym} 1940 550 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 1940 520 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2080 620 0 0 {name=MPcmid2 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2100 590 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2060 620 0 0 {name=l166 lab=cpre2}
C {lab_pin.sym} 2100 650 0 1 {name=l167 lab=cmid2}
C {lab_pin.sym} 2100 620 0 1 {name=l168 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 520 0 0 {name=MNcdrv2 l=0.13u w=12.0u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 490 0 1 {name=l169 lab=ph2_b}
C {lab_pin.sym} 2220 520 0 0 {name=l170 lab=cmid2}
C {lab_pin.sym} 2260 550 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 2260 520 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 620 0 0 {name=MPcdrv2 l=0.13u w=24.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 590 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 2380 620 0 0 {name=l174 lab=cmid2}
C {lab_pin.sym} 2420 650 0 1 {name=l175 lab=ph2_b}
C {lab_pin.sym} 2420 620 0 1 {name=l176 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 520 0 0 {name=MNdly2_1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2580 490 0 1 {name=l177 lab=dly2_1}
C {lab_pin.sym} 2540 520 0 0 {name=l178 lab=ph2_b}
C {lab_pin.sym} 2580 550 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2580 520 0 1 {name=l180 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2720 620 0 0 {name=MPdly2_1 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2740 590 0 1 {name=l181 lab=vdd}
C {lab_pin.sym} 2700 620 0 0 {name=l182 lab=ph2_b}
C {lab_pin.sym} 2740 650 0 1 {name=l183 lab=dly2_1}
C {lab_pin.sym} 2740 620 0 1 {name=l184 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 520 0 0 {name=MNdly2_2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2900 490 0 1 {name=l185 lab=ph2_fb}
C {lab_pin.sym} 2860 520 0 0 {name=l186 lab=dly2_1}
C {lab_pin.sym} 2900 550 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 2900 520 0 1 {name=l188 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3040 620 0 0 {name=MPdly2_2 l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3060 590 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 3020 620 0 0 {name=l190 lab=dly2_1}
C {lab_pin.sym} 3060 650 0 1 {name=l191 lab=ph2_fb}
C {lab_pin.sym} 3060 620 0 1 {name=l192 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 800 0 0 {name=MPgatem l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -280 830 0 1 {name=l200 lab=gate_mid}
C {lab_pin.sym} -320 800 0 0 {name=l201 lab=run}
C {lab_pin.sym} -280 770 0 1 {name=l202 lab=vdd}
C {lab_pin.sym} -280 800 0 1 {name=l203 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 800 0 0 {name=MPlatch1m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -180 830 0 1 {name=l204 lab=latch1_mid}
C {lab_pin.sym} -220 800 0 0 {name=l205 lab=ph2_fb}
C {lab_pin.sym} -180 770 0 1 {name=l206 lab=vdd}
C {lab_pin.sym} -180 800 0 1 {name=l207 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 800 0 0 {name=MPlatch2m l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 830 0 1 {name=l208 lab=latch2_mid}
C {lab_pin.sym} -120 800 0 0 {name=l209 lab=ph1_fb}
C {lab_pin.sym} -80 770 0 1 {name=l210 lab=vdd}
C {lab_pin.sym} -80 800 0 1 {name=l211 lab=vdd}
T {each stack node is pulled to vdd while its lower nmos is off, so it never floats and cannot be kicked below vss} -340 740 0 0 0.2 0.2 {}
T {early phase for the second mode} 0 860 0 0 0.3 0.3 {}
T {ph1e = clk or not armed, armed = mode and ph2_b: with mode low it stays at vdd, with mode high it falls with clk and rises one inverter after ph2_b, 370 to 765 ps after ph1} 0 900 0 0 0.2 0.2 {}
T {two stages from clk where ph1 has six, so the lead is the delay of the clock gate, clkg, latch and pre stages less the slower nand driver, and it tracks the corner} 0 920 0 0 0.2 0.2 {}
T {the 2.5 um early pmos sets the lead on the drawn cell: 115 ps at ff, 1.32 V, -40 C and 247 ps at slow with the core as its load; the schematic reads 10 to 35 ps less, because the pre-layout overlap estimate of the 32 um stack exceeds the drawn one} 0 940 0 0 0.2 0.2 {}
T {32 um stack and 24 um pmos: ph1e falls in 59 ps into 220 fF at typical on the drawn cell; the pmos on early only holds ph1e in track} 1440 1160 0 0 0.2 0.2 {}
T {drive_mid is pulled to vss while armed is low, so it stays still in the first mode and in the hold; a pull-up on early would swing it every cycle and kick armed below vss through the 32 um gate} 1440 1180 0 0 0.2 0.2 {}
T {the 2 um pull-down holds the kick from the fall of early to 60 mV below vss, and the 2 um nmos of early holds early when drive_mid is discharged in mid-track, as when run falls in the second mode} 1440 1200 0 0 0.2 0.2 {}
T {mode on the lower nmos of the modegate nand: in the second mode its stack node sits at vss, so ph2_b edges do not reach the mode line; the 2/4 um armed inverter loads armed_b against the ph2_b edges and holds armed against the stack node's swing} 0 1160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1000 0 0 {name=MNmodegatea l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l301 lab=armed_b}
C {lab_pin.sym} -20 1000 0 0 {name=l302 lab=ph2_b}
C {lab_pin.sym} 20 1030 0 1 {name=l303 lab=modegate_mid}
C {lab_pin.sym} 20 1000 0 1 {name=l304 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1000 0 0 {name=MNmodegateb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 970 0 1 {name=l305 lab=modegate_mid}
C {lab_pin.sym} 140 1000 0 0 {name=l306 lab=mode}
C {lab_pin.sym} 180 1030 0 1 {name=l307 lab=vss}
C {lab_pin.sym} 180 1000 0 1 {name=l308 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1100 0 0 {name=MPmodegatea l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 340 1070 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 300 1100 0 0 {name=l310 lab=ph2_b}
C {lab_pin.sym} 340 1130 0 1 {name=l311 lab=armed_b}
C {lab_pin.sym} 340 1100 0 1 {name=l312 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 480 1100 0 0 {name=MPmodegateb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 500 1070 0 1 {name=l313 lab=vdd}
C {lab_pin.sym} 460 1100 0 0 {name=l314 lab=mode}
C {lab_pin.sym} 500 1130 0 1 {name=l315 lab=armed_b}
C {lab_pin.sym} 500 1100 0 1 {name=l316 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1100 0 0 {name=MPmodegatem l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 660 1070 0 1 {name=l317 lab=vdd}
C {lab_pin.sym} 620 1100 0 0 {name=l318 lab=mode}
C {lab_pin.sym} 660 1130 0 1 {name=l319 lab=modegate_mid}
C {lab_pin.sym} 660 1100 0 1 {name=l320 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1000 0 0 {name=MNarmed l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 970 0 1 {name=l321 lab=armed}
C {lab_pin.sym} 780 1000 0 0 {name=l322 lab=armed_b}
C {lab_pin.sym} 820 1030 0 1 {name=l323 lab=vss}
C {lab_pin.sym} 820 1000 0 1 {name=l324 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1100 0 0 {name=MParmed l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1070 0 1 {name=l325 lab=vdd}
C {lab_pin.sym} 940 1100 0 0 {name=l326 lab=armed_b}
C {lab_pin.sym} 980 1130 0 1 {name=l327 lab=armed}
C {lab_pin.sym} 980 1100 0 1 {name=l328 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 1000 0 0 {name=MNearly l=0.13u w=2.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 970 0 1 {name=l329 lab=early}
C {lab_pin.sym} 1100 1000 0 0 {name=l330 lab=clk}
C {lab_pin.sym} 1140 1030 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1140 1000 0 1 {name=l332 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1100 0 0 {name=MPearly l=0.13u w=2.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1300 1070 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 1260 1100 0 0 {name=l334 lab=clk}
C {lab_pin.sym} 1300 1130 0 1 {name=l335 lab=early}
C {lab_pin.sym} 1300 1100 0 1 {name=l336 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 1000 0 0 {name=MNdrivea l=0.13u w=32.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 970 0 1 {name=l337 lab=ph1e}
C {lab_pin.sym} 1420 1000 0 0 {name=l338 lab=armed}
C {lab_pin.sym} 1460 1030 0 1 {name=l339 lab=drive_mid}
C {lab_pin.sym} 1460 1000 0 1 {name=l340 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1000 0 0 {name=MNdriveb l=0.13u w=32.0u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 970 0 1 {name=l341 lab=drive_mid}
C {lab_pin.sym} 1580 1000 0 0 {name=l342 lab=early}
C {lab_pin.sym} 1620 1030 0 1 {name=l343 lab=vss}
C {lab_pin.sym} 1620 1000 0 1 {name=l344 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 1100 0 0 {name=MPdrivea l=0.13u w=24.0u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1780 1070 0 1 {name=l345 lab=vdd}
C {lab_pin.sym} 1740 1100 0 0 {name=l346 lab=armed}
C {lab_pin.sym} 1780 1130 0 1 {name=l347 lab=ph1e}
C {lab_pin.sym} 1780 1100 0 1 {name=l348 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1100 0 0 {name=MPdriveb l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 1070 0 1 {name=l349 lab=vdd}
C {lab_pin.sym} 1900 1100 0 0 {name=l350 lab=early}
C {lab_pin.sym} 1940 1130 0 1 {name=l351 lab=ph1e}
C {lab_pin.sym} 1940 1100 0 1 {name=l352 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2080 1000 0 0 {name=MNdrivem l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2100 970 0 1 {name=l353 lab=drive_mid}
C {lab_pin.sym} 2060 1000 0 0 {name=l354 lab=armed_b}
C {lab_pin.sym} 2100 1030 0 1 {name=l355 lab=vss}
C {lab_pin.sym} 2100 1000 0 1 {name=l356 lab=vss}
