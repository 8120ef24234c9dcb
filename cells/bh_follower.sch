v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=in}
C {opin.sym} -400 120 0 0 {name=p4 lab=out}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MA l=0.3u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -270 0 1 {name=l8 lab=mid}
C {lab_pin.sym} -20 -300 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 20 -330 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 20 -300 0 1 {name=l11 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MB l=0.3u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l12 lab=out}
C {lab_pin.sym} -20 -180 0 0 {name=l13 lab=vbp}
C {lab_pin.sym} 20 -210 0 1 {name=l14 lab=mid}
C {lab_pin.sym} 20 -180 0 1 {name=l15 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MF l=0.3u w=240u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l17 lab=in}
C {lab_pin.sym} 20 -30 0 1 {name=l18 lab=out}
C {lab_pin.sym} 20 0 0 1 {name=l19 lab=out}
T {stacked on vbp to cut power-down leakage} 80 -360 0 0 0.2 0.2 {}
T {5 um fingers, as the 1:10 diode in bh_bias} 80 -340 0 0 0.2 0.2 {}
T {w/l 800 keeps vsg under 0.5 v at slow} 80 40 0 0 0.2 0.2 {}
T {n-well on the source, cgd about 90 ff} 80 60 0 0 0.2 0.2 {}
