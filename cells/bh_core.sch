v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {p side} 0 -1080 0 0 0.4 0.4 {}
T {n side} 0 120 0 0 0.4 0.4 {}
T {switch and dummy 8 um at minimum length, since a longer L leaks more and a smaller gate node opens the switch sooner after ph1 falls} 0 -1040 0 0 0.2 0.2 {}
T {cboost 21 um: vgs 0.887 vdd in track at 0.4 v in, slow, extracted (core_dynamic)} 0 -1010 0 0 0.2 0.2 {}
T {pulldown no wider than its cascode, both wide so the gate falls fast and the sampling instant moves little with the input} 1200 -980 0 0 0.2 0.2 {}
T {mrelease long and weak, so the kick on ph1_b moves control without dragging the top plate. mboost 6 um so the gate rises in about 0.45 ns at slow} 600 -660 0 0 0.2 0.2 {}
T {ckick 7 um kicks control down when track starts, so mboost turns on at once. a larger one lifts control too far over the bottom plate when track ends} 200 -360 0 0 0.2 0.2 {}
T {ccomp 8 um: when ph1 falls it draws the gate down through the cascode, so the switch opens on the phase edge and not on the input-dependent pull-down current. when ph1 rises it lifts the bottom plate through mpulldown before the gate draws its charge from cboost, so the floating bottom plate dips less} 200 -390 0 0 0.2 0.2 {}
T {cbottom 16 um steadies the bottom plate while it floats between recharge and track} 1600 -360 0 0 0.2 0.2 {}
T {mplate 40 um at minimum length: ron 17.1 ohm at slow with its source at vss (16.3 typical, 16.5 fast), so ron x chold is 38 ps, under a tenth of the 427 ps tracking time constant. 16 fingers of 2.5 um keep it no taller than the rest of the device row} 800 -160 0 0 0.2 0.2 {}
C {iopin.sym} -400 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -860 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -800 0 0 {name=p3 lab=in_p}
C {ipin.sym} -400 -760 0 0 {name=p4 lab=in_n}
C {iopin.sym} -400 -700 0 0 {name=p5 lab=hp}
C {iopin.sym} -400 -660 0 0 {name=p6 lab=hn}
C {ipin.sym} -400 -600 0 0 {name=p7 lab=ph1}
C {ipin.sym} -400 -560 0 0 {name=p8 lab=ph1_b}
C {ipin.sym} -400 -520 0 0 {name=p9 lab=ph2}
C {ipin.sym} -400 -480 0 0 {name=p10 lab=ph2_b}
C {ipin.sym} -400 -440 0 0 {name=p75 lab=ph1e}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -800 0 0 {name=Mswitch_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -830 0 1 {name=p11 lab=hp}
C {lab_pin.sym} -20 -800 0 0 {name=p12 lab=gate_p}
C {lab_pin.sym} 20 -770 0 1 {name=p13 lab=in_p}
C {lab_pin.sym} 20 -800 0 1 {name=p14 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -800 0 0 {name=Mdummy_p l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -830 0 1 {name=p15 lab=hp}
C {lab_pin.sym} 280 -800 0 0 {name=p16 lab=vss}
C {lab_pin.sym} 320 -770 0 1 {name=p17 lab=in_n}
C {lab_pin.sym} 320 -800 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -800 0 0 {name=Mtrack_p l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -830 0 1 {name=p19 lab=in_p}
C {lab_pin.sym} 580 -800 0 0 {name=p20 lab=gate_p}
C {lab_pin.sym} 620 -770 0 1 {name=p21 lab=bottom_p}
C {lab_pin.sym} 620 -800 0 1 {name=p22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -800 0 0 {name=Mreset_p l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -830 0 1 {name=p23 lab=bottom_p}
C {lab_pin.sym} 880 -800 0 0 {name=p24 lab=ph2}
C {lab_pin.sym} 920 -770 0 1 {name=p25 lab=vss}
C {lab_pin.sym} 920 -800 0 1 {name=p26 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -800 0 0 {name=Mcascode_p l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -830 0 1 {name=p27 lab=gate_p}
C {lab_pin.sym} 1180 -800 0 0 {name=p28 lab=vdd}
C {lab_pin.sym} 1220 -770 0 1 {name=p29 lab=pull_p}
C {lab_pin.sym} 1220 -800 0 1 {name=p30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -800 0 0 {name=Mpulldown_p l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -830 0 1 {name=p31 lab=pull_p}
C {lab_pin.sym} 1480 -800 0 0 {name=p32 lab=ph1_b}
C {lab_pin.sym} 1520 -770 0 1 {name=p33 lab=bottom_p}
C {lab_pin.sym} 1520 -800 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -800 0 0 {name=Mcontrol_p l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -830 0 1 {name=p35 lab=control_p}
C {lab_pin.sym} 1780 -800 0 0 {name=p36 lab=gate_p}
C {lab_pin.sym} 1820 -770 0 1 {name=p37 lab=bottom_p}
C {lab_pin.sym} 1820 -800 0 1 {name=p38 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -550 0 0 {name=Mcharge_p l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=p39 lab=vdd}
C {lab_pin.sym} -20 -550 0 0 {name=p40 lab=gate_p}
C {lab_pin.sym} 20 -520 0 1 {name=p41 lab=top_p}
C {lab_pin.sym} 20 -550 0 1 {name=p42 lab=top_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -550 0 0 {name=Mboost_p l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -580 0 1 {name=p43 lab=top_p}
C {lab_pin.sym} 280 -550 0 0 {name=p44 lab=control_p}
C {lab_pin.sym} 320 -520 0 1 {name=p45 lab=gate_p}
C {lab_pin.sym} 320 -550 0 1 {name=p46 lab=top_p}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -550 0 0 {name=Mrelease_p l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=p47 lab=top_p}
C {lab_pin.sym} 580 -550 0 0 {name=p48 lab=gate_p}
C {lab_pin.sym} 620 -520 0 1 {name=p49 lab=control_p}
C {lab_pin.sym} 620 -550 0 1 {name=p50 lab=top_p}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=Cboost_p model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 1 {name=p51 lab=top_p}
C {lab_pin.sym} 0 -220 0 1 {name=p52 lab=bottom_p}
C {sg13g2_pr/cap_cmim.sym} 200 -250 0 0 {name=Ckick_p model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -280 0 1 {name=p53 lab=control_p}
C {lab_pin.sym} 200 -220 0 1 {name=p54 lab=ph1_b}
C {sg13g2_pr/cap_cmim.sym} 400 -250 0 0 {name=Ccomp_p model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -280 0 1 {name=p55 lab=pull_p}
C {lab_pin.sym} 400 -220 0 1 {name=p56 lab=ph1}
C {sg13g2_pr/cap_cmim.sym} 600 -250 0 0 {name=Chold_p model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 -280 0 1 {name=p57 lab=hp}
C {lab_pin.sym} 600 -220 0 1 {name=p58 lab=bottom_hp}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=Mswitch_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p111 lab=hn}
C {lab_pin.sym} -20 200 0 0 {name=p112 lab=gate_n}
C {lab_pin.sym} 20 230 0 1 {name=p113 lab=in_n}
C {lab_pin.sym} 20 200 0 1 {name=p114 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 200 0 0 {name=Mdummy_n l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=p115 lab=hn}
C {lab_pin.sym} 280 200 0 0 {name=p116 lab=vss}
C {lab_pin.sym} 320 230 0 1 {name=p117 lab=in_p}
C {lab_pin.sym} 320 200 0 1 {name=p118 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=Mtrack_n l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=p119 lab=in_n}
C {lab_pin.sym} 580 200 0 0 {name=p120 lab=gate_n}
C {lab_pin.sym} 620 230 0 1 {name=p121 lab=bottom_n}
C {lab_pin.sym} 620 200 0 1 {name=p122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=Mreset_n l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=p123 lab=bottom_n}
C {lab_pin.sym} 880 200 0 0 {name=p124 lab=ph2}
C {lab_pin.sym} 920 230 0 1 {name=p125 lab=vss}
C {lab_pin.sym} 920 200 0 1 {name=p126 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=Mcascode_n l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p127 lab=gate_n}
C {lab_pin.sym} 1180 200 0 0 {name=p128 lab=vdd}
C {lab_pin.sym} 1220 230 0 1 {name=p129 lab=pull_n}
C {lab_pin.sym} 1220 200 0 1 {name=p130 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 200 0 0 {name=Mpulldown_n l=0.13u w=10u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=p131 lab=pull_n}
C {lab_pin.sym} 1480 200 0 0 {name=p132 lab=ph1_b}
C {lab_pin.sym} 1520 230 0 1 {name=p133 lab=bottom_n}
C {lab_pin.sym} 1520 200 0 1 {name=p134 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 200 0 0 {name=Mcontrol_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 1 {name=p135 lab=control_n}
C {lab_pin.sym} 1780 200 0 0 {name=p136 lab=gate_n}
C {lab_pin.sym} 1820 230 0 1 {name=p137 lab=bottom_n}
C {lab_pin.sym} 1820 200 0 1 {name=p138 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 450 0 0 {name=Mcharge_n l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=p139 lab=vdd}
C {lab_pin.sym} -20 450 0 0 {name=p140 lab=gate_n}
C {lab_pin.sym} 20 480 0 1 {name=p141 lab=top_n}
C {lab_pin.sym} 20 450 0 1 {name=p142 lab=top_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 450 0 0 {name=Mboost_n l=0.13u w=6u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=p143 lab=top_n}
C {lab_pin.sym} 280 450 0 0 {name=p144 lab=control_n}
C {lab_pin.sym} 320 480 0 1 {name=p145 lab=gate_n}
C {lab_pin.sym} 320 450 0 1 {name=p146 lab=top_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=Mrelease_n l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=p147 lab=top_n}
C {lab_pin.sym} 580 450 0 0 {name=p148 lab=gate_n}
C {lab_pin.sym} 620 480 0 1 {name=p149 lab=control_n}
C {lab_pin.sym} 620 450 0 1 {name=p150 lab=top_n}
C {sg13g2_pr/cap_cmim.sym} 0 750 0 0 {name=Cboost_n model=cap_cmim w=21u l=21u m=1 spiceprefix=X}
C {lab_pin.sym} 0 720 0 1 {name=p151 lab=top_n}
C {lab_pin.sym} 0 780 0 1 {name=p152 lab=bottom_n}
C {sg13g2_pr/cap_cmim.sym} 200 750 0 0 {name=Ckick_n model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 200 720 0 1 {name=p153 lab=control_n}
C {lab_pin.sym} 200 780 0 1 {name=p154 lab=ph1_b}
C {sg13g2_pr/cap_cmim.sym} 400 750 0 0 {name=Ccomp_n model=cap_cmim w=8u l=8u m=1 spiceprefix=X}
C {lab_pin.sym} 400 720 0 1 {name=p155 lab=pull_n}
C {lab_pin.sym} 400 780 0 1 {name=p156 lab=ph1}
C {sg13g2_pr/cap_cmim.sym} 600 750 0 0 {name=Chold_n model=cap_cmim w=36.5u l=36.5u m=1 spiceprefix=X}
C {lab_pin.sym} 600 720 0 1 {name=p157 lab=hn}
C {lab_pin.sym} 600 780 0 1 {name=p158 lab=bottom_hn}
C {sg13g2_pr/cap_cmim.sym} 1600 -250 0 0 {name=Cbottom_p model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -280 0 1 {name=p67 lab=bottom_p}
C {lab_pin.sym} 1600 -220 0 1 {name=p68 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 -250 0 0 {name=Creset_p model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -280 0 1 {name=p69 lab=bottom_p}
C {lab_pin.sym} 1800 -220 0 1 {name=p70 lab=ph2_b}
C {sg13g2_pr/cap_cmim.sym} 1600 750 0 0 {name=Cbottom_n model=cap_cmim w=16u l=16u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 720 0 1 {name=p167 lab=bottom_n}
C {lab_pin.sym} 1600 780 0 1 {name=p168 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 750 0 0 {name=Creset_n model=cap_cmim w=1.14u l=1.14u m=1 spiceprefix=X}
C {lab_pin.sym} 1800 720 0 1 {name=p169 lab=bottom_n}
C {lab_pin.sym} 1800 780 0 1 {name=p170 lab=ph2_b}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -250 0 0 {name=Mplate_p l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -280 0 1 {name=p71 lab=bottom_hp}
C {lab_pin.sym} 880 -250 0 0 {name=p72 lab=ph1e}
C {lab_pin.sym} 920 -220 0 1 {name=p73 lab=vss}
C {lab_pin.sym} 920 -250 0 1 {name=p74 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 750 0 0 {name=Mplate_n l=0.13u w=40u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 920 720 0 1 {name=p171 lab=bottom_hn}
C {lab_pin.sym} 880 750 0 0 {name=p172 lab=ph1e}
C {lab_pin.sym} 920 780 0 1 {name=p173 lab=vss}
C {lab_pin.sym} 920 750 0 1 {name=p174 lab=vss}
