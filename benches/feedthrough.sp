bursthold feedthrough: full-scale 19.0625 MHz tone at the outputs while held
.include $ROOT/spice/bursthold.spice
.param bottom_plate=0
.include chain_fixture.inc

* 40 MHz clock, seven periods, so the sample taken at 162.5 ns stays held
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n 7)

* 0.8 Vpp differential around 0.2 V
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)

* the record runs 16 tone periods past 0.45 us, after the reference's 400 ns
* start limit, so the followers have settled at every corner and sample
.tran 20p 1.295u

.control
set wr_singlescale
set wr_vecnames
run
wrdata ft.txt v(out_p)-v(out_n)
quit
.endc
.end
