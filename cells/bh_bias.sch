v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 80 0 0 {name=p3 lab=en}
C {opin.sym} -600 120 0 0 {name=p4 lab=vbp}
T {enable inverter} -440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 -160 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 -130 0 1 {name=l5 lab=en_b}
C {lab_pin.sym} -420 -160 0 0 {name=l6 lab=en_d}
C {lab_pin.sym} -380 -190 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -380 -160 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 -40 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -70 0 1 {name=l9 lab=en_b}
C {lab_pin.sym} -420 -40 0 0 {name=l10 lab=en_d}
C {lab_pin.sym} -380 -10 0 1 {name=l11 lab=vss}
C {lab_pin.sym} -380 -40 0 1 {name=l12 lab=vss}
C {sg13g2_pr/rhigh.sym} -380 140 0 0 {name=RE w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 110 0 0 {name=l94 lab=en}
C {lab_pin.sym} -380 170 0 0 {name=l95 lab=en_d}
C {sg13g2_pr/cap_cmim.sym} -260 200 0 0 {name=CE model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} -260 170 0 0 {name=l96 lab=en_d}
C {lab_pin.sym} -260 230 0 0 {name=l97 lab=vss}
T {en_d follows en through an rc of about 2 ns, so every switch but the footer turns on and off slowly} -440 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -380 420 0 0 {name=RD w=0.5u l=20u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -380 390 0 0 {name=l102 lab=en_b}
C {lab_pin.sym} -380 450 0 0 {name=l103 lab=en_bd}
C {sg13g2_pr/cap_cmim.sym} -260 480 0 0 {name=CD model=cap_cmim w=4u l=4u m=1 spiceprefix=X}
C {lab_pin.sym} -260 450 0 0 {name=l104 lab=en_bd}
C {lab_pin.sym} -260 510 0 0 {name=l105 lab=vss}
T {en_bd lags en_b by another 2 ns, so mc4 holds st at vss while ms1 turns on} -440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 680 0 0 {name=MI3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 710 0 1 {name=l118 lab=en_dd}
C {lab_pin.sym} -420 680 0 0 {name=l119 lab=en_bd}
C {lab_pin.sym} -380 650 0 1 {name=l120 lab=vdd}
C {lab_pin.sym} -380 680 0 1 {name=l121 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 800 0 0 {name=MI4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 770 0 1 {name=l122 lab=en_dd}
C {lab_pin.sym} -420 800 0 0 {name=l123 lab=en_bd}
C {lab_pin.sym} -380 830 0 1 {name=l124 lab=vss}
C {lab_pin.sym} -380 800 0 1 {name=l125 lab=vss}
T {en_dd falls last, so msw holds vx at vss while mc3 pulls nb down} -440 860 0 0 0.2 0.2 {}
T {constant-gm core} -40 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MP1 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 1 {name=l13 lab=nb}
C {lab_pin.sym} -20 -160 0 0 {name=l14 lab=pb}
C {lab_pin.sym} 20 -190 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 20 -160 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -160 0 0 {name=MP2 l=2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -130 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 180 -160 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 220 -190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 220 -160 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l21 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l24 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MN2 l=2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l25 lab=pb}
C {lab_pin.sym} 180 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 220 30 0 1 {name=l27 lab=ns}
C {lab_pin.sym} 220 0 0 1 {name=l28 lab=vss}
C {sg13g2_pr/rppd.sym} 220 120 0 0 {name=R1 w=1u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 220 90 0 0 {name=l29 lab=ns}
C {lab_pin.sym} 220 150 0 0 {name=l30 lab=nf}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 240 0 0 {name=MF l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l31 lab=nf}
C {lab_pin.sym} 180 240 0 0 {name=l32 lab=en}
C {lab_pin.sym} 220 270 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 220 240 0 1 {name=l34 lab=vss}
T {k = 4, long l for supply rejection} 260 60 0 0 0.2 0.2 {}
T {r1 sets about 18 uA at typical} 260 100 0 0 0.2 0.2 {}
T {footer opens the core in power-down, so mn2 and ms3} 260 220 0 0 0.2 0.2 {}
T {leak through a stack of two off devices} 260 240 0 0 0.2 0.2 {}
T {gate on en, so the footer opens while the core still runs and nf charges up} 260 260 0 0 0.2 0.2 {}
T {mirror to vbp, 1:10} 560 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MDA l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -170 0 1 {name=l35 lab=dmid}
C {lab_pin.sym} 580 -200 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 620 -230 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l38 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -80 0 0 {name=MDB l=0.3u w=40u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -50 0 1 {name=l39 lab=vbp}
C {lab_pin.sym} 580 -80 0 0 {name=l40 lab=vbp}
C {lab_pin.sym} 620 -110 0 1 {name=l41 lab=dmid}
C {lab_pin.sym} 620 -80 0 1 {name=l42 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 60 0 0 {name=MSW l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l43 lab=vbp}
C {lab_pin.sym} 580 60 0 0 {name=l44 lab=en_dd}
C {lab_pin.sym} 620 90 0 1 {name=l45 lab=vx}
C {lab_pin.sym} 620 60 0 1 {name=l46 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 180 0 0 {name=MN3 l=2u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 150 0 1 {name=l47 lab=vx}
C {lab_pin.sym} 580 180 0 0 {name=l48 lab=nb}
C {lab_pin.sym} 620 210 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 620 180 0 1 {name=l50 lab=vss}
T {one tenth of the follower's current-source stack} 660 -220 0 0 0.2 0.2 {}
T {cuts the leakage of mn3 while vbp is clamped} 660 40 0 0 0.2 0.2 {}
T {start-up} 860 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -160 0 0 {name=MS1 l=10u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -130 0 1 {name=l51 lab=st}
C {lab_pin.sym} 880 -160 0 0 {name=l52 lab=en_b}
C {lab_pin.sym} 920 -190 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 920 -160 0 1 {name=l54 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -40 0 0 {name=MS2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -70 0 1 {name=l55 lab=st}
C {lab_pin.sym} 880 -40 0 0 {name=l56 lab=nb}
C {lab_pin.sym} 920 -10 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 920 -40 0 1 {name=l58 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -40 0 0 {name=MS3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -70 0 1 {name=l59 lab=pb}
C {lab_pin.sym} 1080 -40 0 0 {name=l60 lab=st}
C {lab_pin.sym} 1120 -10 0 1 {name=l61 lab=nf}
C {lab_pin.sym} 1120 -40 0 1 {name=l62 lab=vss}
T {weak pull-up, under 1 uA once running} 960 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -160 0 0 {name=MS4 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1120 -190 0 1 {name=l126 lab=vdd}
C {lab_pin.sym} 1080 -160 0 0 {name=l127 lab=st}
C {lab_pin.sym} 1120 -130 0 1 {name=l128 lab=nb}
C {lab_pin.sym} 1120 -160 0 1 {name=l129 lab=vss}
T {ms4 lifts nb while ms3 pulls pb down, so the coupling through mn2 cannot drag nb below vss} 1140 -230 0 0 0.2 0.2 {}
T {power-down clamps} 1260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -160 0 0 {name=MC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 1 {name=l63 lab=pb}
C {lab_pin.sym} 1280 -160 0 0 {name=l64 lab=en_d}
C {lab_pin.sym} 1320 -190 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1320 -160 0 1 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -160 0 0 {name=MC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -130 0 1 {name=l67 lab=vbp}
C {lab_pin.sym} 1480 -160 0 0 {name=l68 lab=en_d}
C {lab_pin.sym} 1520 -190 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1520 -160 0 1 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -40 0 0 {name=MC3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 -70 0 1 {name=l71 lab=nb}
C {lab_pin.sym} 1280 -40 0 0 {name=l72 lab=en_b}
C {lab_pin.sym} 1320 -10 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1320 -40 0 1 {name=l74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -40 0 0 {name=MC4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -70 0 1 {name=l75 lab=st}
C {lab_pin.sym} 1480 -40 0 0 {name=l76 lab=en_bd}
C {lab_pin.sym} 1520 -10 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1520 -40 0 1 {name=l78 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 -40 0 0 {name=MC5 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -70 0 1 {name=l110 lab=st}
C {lab_pin.sym} 1680 -40 0 0 {name=l111 lab=en_b}
C {lab_pin.sym} 1720 -10 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 1720 -40 0 1 {name=l113 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1100 120 0 0 {name=CS model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1100 90 0 0 {name=l116 lab=st}
C {lab_pin.sym} 1100 150 0 0 {name=l117 lab=vss}
T {cs slows the rise of st, so the kick pulls pb down over tens of ns} 1140 120 0 0 0.2 0.2 {}
T {mc5 holds st while ms1 turns off} 1660 20 0 0 0.2 0.2 {}
T {minimum l, the lowest-leakage length in this kit} 1260 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 220 360 0 0 {name=CF model=cap_cmim w=10u l=10u m=1 spiceprefix=X}
C {lab_pin.sym} 220 330 0 0 {name=l114 lab=nf}
C {lab_pin.sym} 220 390 0 0 {name=l115 lab=vss}
T {cf holds nf while the footer is open} 260 360 0 0 0.2 0.2 {}
