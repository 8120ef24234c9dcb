v {xschem version=3.4.4 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vdd dir=inout}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
B 5 -102.5 37.5 -97.5 42.5 {name=in dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=out dir=out}
B 5 -102.5 57.5 -97.5 62.5 {name=vbp dir=in}
L 4 -80 -20 80 -20 {}
L 4 -80 80 80 80 {}
L 4 -80 -20 -80 80 {}
L 4 80 -20 80 80 {}
L 7 -100 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
L 7 -100 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
L 7 -100 40 -80 40 {}
T {in} -75 34 0 0 0.2 0.2 {}
L 7 100 0 80 0 {}
T {out} 75 -6 0 1 0.2 0.2 {}
L 7 -100 60 -80 60 {}
T {vbp} -75 54 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
