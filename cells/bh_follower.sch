v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MAP l=0.3u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=midp}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MBP l=0.3u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=outp}
C {lab_pin.sym} -20 -180 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -210 0 1 {name=l14 lab=midp}
C {lab_pin.sym} 20 -180 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MFP l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=outp}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=outp}
C {sg13g2_pr/cap_cpara.sym} 160 -100 0 0 {name=CWP model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 160 -130 0 0 {name=l20 lab=outp}
C {lab_pin.sym} 160 -70 0 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -300 0 0 {name=MAN l=0.3u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -270 0 1 {name=l22 lab=midn}
C {lab_pin.sym} 380 -300 0 0 {name=l23 lab=vbp}
C {lab_pin.sym} 420 -330 0 1 {name=l24 lab=vdd}
C {lab_pin.sym} 420 -300 0 1 {name=l25 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -180 0 0 {name=MBN l=0.3u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -150 0 1 {name=l26 lab=outn}
C {lab_pin.sym} 380 -180 0 0 {name=l27 lab=vbp}
C {lab_pin.sym} 420 -210 0 1 {name=l28 lab=midn}
C {lab_pin.sym} 420 -180 0 1 {name=l29 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=MFN l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 380 0 0 0 {name=l31 lab=inn}
C {lab_pin.sym} 420 -30 0 1 {name=l32 lab=outn}
C {lab_pin.sym} 420 0 0 1 {name=l33 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 560 -100 0 0 {name=CWN model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 560 -130 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 560 -70 0 0 {name=l35 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -240 0 0 {name=CWV model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 800 -270 0 0 {name=l36 lab=vbp}
C {lab_pin.sym} 800 -210 0 0 {name=l37 lab=vss}
T {stacked on vbp to cut power-down leakage} 80 -360 0 0 0.2 0.2 {}
T {5 um fingers, as the 1:10 diode in bh_bias} 80 -340 0 0 0.2 0.2 {}
T {w/l 800 keeps vsg under 0.5 v at slow} 80 40 0 0 0.2 0.2 {}
T {n-well on the source, cgd about 90 ff} 80 60 0 0 0.2 0.2 {}
T {wire loads} 800 -160 0 0 0.2 0.2 {}
