* wire and well loads on the chain xdut (bh_analog)
.include analog_loads.inc
xloads xdut.ph1 xdut.ph1_b xdut.ph2 xdut.ph2_b xdut.ph1e xdut.vbp xdut.hp xdut.hn out_p out_n
+ xdut.xcore.top_p xdut.xcore.top_n 0 bh_analog_loads
