bursthold wakeup: from enable, 0.3 V differential DC input
.include ../spice/bursthold.spice
.include macro_fixture.inc

vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
vbottom bottom_source 0 0

vsource_p source_p 0 0.35
vsource_n source_n 0 0.05

* saves and step bound as in the dynamic bench
.tran 250p 1.51u
.save v(out_p) v(out_n) v(ready)
.meas tran ready_time when v(ready)={vdd/2} rise=1
.meas tran ready_ns param='ready_time*1e9'

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out_p)-v(out_n)
quit
.endc
.end
