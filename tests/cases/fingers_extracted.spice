* three fingers of one device, one drawn the other way round, and a shorted dummy
.subckt pair vdd vss in out
X0 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
X1 vss in out vss sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X2 out in vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X3 out vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0
X4 vss vss vss vss sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0
X5 out vdd vdd vdd sg13_lv_pmos ad=0.5p pd=3u as=0.5p ps=3u w=4u l=0.13u pre_layout=0
X6 out vss cap_cmim l=5u w=5u
Cw0 in out 1.5e-15
.ends pair
