v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -140 120 -140 {}
L 4 -120 140 120 140 {}
L 4 -120 -140 -120 140 {}
L 4 120 -140 120 140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -80 -120 -80 {}
L 4 120 -100 140 -100 {}
L 4 120 -80 140 -80 {}
L 4 -140 20 -120 20 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 100 -120 100 {}
L 4 -140 120 -120 120 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
B 5 -142.5 -102.5 -137.5 -97.5 {name=in_p dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=in_n dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=hp dir=inout}
B 5 137.5 -82.5 142.5 -77.5 {name=hn dir=inout}
B 5 -142.5 17.5 -137.5 22.5 {name=ph1 dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=ph1_b dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=ph2 dir=in}
B 5 -142.5 97.5 -137.5 102.5 {name=ph2_b dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=ph1e dir=in}
T {@symname} -60 -20 0 0 0.3 0.3 {}
T {@name} 125 -170 0 0 0.2 0.2 {}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 115 0 0 0.2 0.2 {}
T {in_p} -115 -107 0 0 0.2 0.2 {}
T {in_n} -115 -87 0 0 0.2 0.2 {}
T {hp} 115 -107 0 1 0.2 0.2 {}
T {hn} 115 -87 0 1 0.2 0.2 {}
T {ph1} -115 13 0 0 0.2 0.2 {}
T {ph1_b} -115 33 0 0 0.2 0.2 {}
T {ph2} -115 73 0 0 0.2 0.2 {}
T {ph2_b} -115 93 0 0 0.2 0.2 {}
T {ph1e} -115 113 0 0 0.2 0.2 {}
