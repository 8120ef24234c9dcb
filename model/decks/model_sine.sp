bursthold model: neighbouring full-scale sine for the sampling instant and the droop
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bursthold.spice
.param bottom_plate=@BOTTOM_PLATE@
.include @ROOT@/benches/chain_fixture.inc

* 40 MHz clock, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* bin 31 of 64 (19.375 MHz), 0.8 Vpp differential around 0.2 V
vsource_p source_p 0 sin(0.2 0.2 19.375meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.375meg 0 0 0)

* the same step bound as the compared record
.tran 250p 2.1u
.save v(out_p) v(out_n) v(xdut.hp) v(xdut.hn)

.control
set wr_singlescale
set wr_vecnames
run
wrdata sine.txt v(out_p)-v(out_n) v(xdut.hp)-v(xdut.hn)
quit
.endc
.end
