v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 5 -122.5 -2.5 -117.5 2.5 {name=vdd dir=inout}
B 5 -122.5 17.5 -117.5 22.5 {name=vss dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=clk dir=in}
B 5 -122.5 57.5 -117.5 62.5 {name=run dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=mode dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=ph1 dir=out}
B 5 117.5 17.5 122.5 22.5 {name=ph1_b dir=out}
B 5 117.5 37.5 122.5 42.5 {name=ph2 dir=out}
B 5 117.5 57.5 122.5 62.5 {name=ph2_b dir=out}
B 5 117.5 77.5 122.5 82.5 {name=ph1e dir=out}
B 4 -80 -20 80 120 {}
L 4 -120 0 -80 0 {}
T {vdd} -75 -6 0 0 0.2 0.2 {}
L 4 -120 20 -80 20 {}
T {vss} -75 14 0 0 0.2 0.2 {}
L 4 -120 40 -80 40 {}
T {clk} -75 34 0 0 0.2 0.2 {}
L 4 -120 60 -80 60 {}
T {run} -75 54 0 0 0.2 0.2 {}
L 4 -120 80 -80 80 {}
T {mode} -75 74 0 0 0.2 0.2 {}
L 4 80 0 120 0 {}
T {ph1} 75 -6 0 1 0.2 0.2 {}
L 4 80 20 120 20 {}
T {ph1_b} 75 14 0 1 0.2 0.2 {}
L 4 80 40 120 40 {}
T {ph2} 75 34 0 1 0.2 0.2 {}
L 4 80 60 120 60 {}
T {ph2_b} 75 54 0 1 0.2 0.2 {}
L 4 80 80 120 80 {}
T {ph1e} 75 74 0 1 0.2 0.2 {}
T {@symname} -40 104 0 0 0.2 0.2 {}
T {@name} -80 -36 0 0 0.2 0.2 {}
