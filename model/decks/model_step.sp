bursthold model: input step in track for the tracking time constant
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bursthold.spice
.param bottom_plate=@BOTTOM_PLATE@
.include @ROOT@/benches/chain_fixture.inc

* 40 MHz clock, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* 0.4 V differential steps with 50 ps ramps, 3 ns into the track phases at 500 and 550 ns, up and back down
vsource_p source_p 0 pwl(0 0.1 503n 0.1 503.05n 0.3 553n 0.3 553.05n 0.1)
vsource_n source_n 0 pwl(0 0.3 503n 0.3 503.05n 0.1 553n 0.1 553.05n 0.3)

.tran 25p 575n
.save v(xdut.hp) v(xdut.hn)

.control
set wr_singlescale
set wr_vecnames
run
wrdata step.txt v(xdut.hp)-v(xdut.hn)
quit
.endc
.end
