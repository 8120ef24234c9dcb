.include ../spice/bursthold.spice
.include macro_fixture.inc

vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
* the deck's sampling mode on bottom_plate before enable, as the pin may change only while en is low
vbottom bottom_source 0 pwl(0 0 5n 0 6n {vdd*bottom_plate})

* 7 cycles in 32 samples: 8.75 MHz
vsource_p source_p 0 sin(0.2 0.2 8.75meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 8.75meg 0 0 0)

* saves and step bound as in the dynamic bench
.tran 250p 1.56u
.save v(out_p) v(out_n) v(ready) v(xdut.mode)
.meas tran ready_time when v(ready)={vdd/2} rise=1
.meas tran ready_ns param='ready_time*1e9'
.meas tran mode_v avg v(xdut.mode) from=0.7749u to=1.56u
* 1 when the sequencer's registered mode is the deck's over the whole record
.meas tran mode_match param='abs(mode_v - bottom_plate*vdd) < 0.25*vdd ? 1 : 0'

.control
set wr_singlescale
set wr_vecnames
run
wrdata out.txt v(out_p)-v(out_n)
quit
.endc
