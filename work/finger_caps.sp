bh finger caps: eight extracted single-finger nmos against one device of eight fingers
* gate and drain capacitance at 1 MHz, from the imaginary part of the source currents

vdrain drain 0 {vdd/2} ac 0
vgate gate 0 0.7 ac 1
vsense_fingers_d drain drain_fingers 0
vsense_merged_d drain drain_merged 0
vsense_fingers_g gate gate_fingers 0
vsense_merged_g gate gate_merged 0

* as Magic writes them, every second finger the other way round
xf1 0 gate_fingers drain_fingers 0 sg13_lv_nmos as=0.38p ps=2.38u ad=0.68p pd=4.68u w=2u l=0.13u pre_layout=0
xf2 drain_fingers gate_fingers 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
xf3 0 gate_fingers drain_fingers 0 sg13_lv_nmos as=0.38p ps=2.38u ad=0.68p pd=4.68u w=2u l=0.13u pre_layout=0
xf4 drain_fingers gate_fingers 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
xf5 0 gate_fingers drain_fingers 0 sg13_lv_nmos as=0.38p ps=2.38u ad=0.68p pd=4.68u w=2u l=0.13u pre_layout=0
xf6 drain_fingers gate_fingers 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0
xf7 0 gate_fingers drain_fingers 0 sg13_lv_nmos as=0.38p ps=2.38u ad=0.68p pd=4.68u w=2u l=0.13u pre_layout=0
xf8 drain_fingers gate_fingers 0 0 sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=0.13u pre_layout=0

* the same eight merged by layout/reduce.py
xmerged drain_merged gate_merged 0 0 sg13_lv_nmos w=16u l=0.13u ng=8 as=4.24p ad=4.24p ps=28.24u pd=28.24u pre_layout=0

.control
op
let id_fingers_ua = i(vsense_fingers_d)*1e6
let id_merged_ua = i(vsense_merged_d)*1e6
print id_fingers_ua id_merged_ua
ac lin 1 1meg 1meg
let cgate_fingers_ff = imag(i(vsense_fingers_g))/(2*pi*1e6)*1e15
let cgate_merged_ff = imag(i(vsense_merged_g))/(2*pi*1e6)*1e15
print cgate_fingers_ff cgate_merged_ff
alter vgate acmag=0
alter vdrain acmag=1
ac lin 1 1meg 1meg
let cdrain_fingers_ff = imag(i(vsense_fingers_d))/(2*pi*1e6)*1e15
let cdrain_merged_ff = imag(i(vsense_merged_d))/(2*pi*1e6)*1e15
print cdrain_fingers_ff cdrain_merged_ff
quit
.endc
.end
