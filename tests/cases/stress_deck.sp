stress scan case
.subckt leg vdd in
xmn a in 0 0 sg13_lv_nmos w=1u l=0.13u
xmp a in vdd vdd
+ sg13_lv_pmos w=1u l=0.13u
.ends
x1 vdd in leg
x2 vdd in leg
xmb 0 in 0 nb sg13_lv_nmos w=1u l=0.13u ; bulk on its own node
.end
