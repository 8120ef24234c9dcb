bursthold model: dc staircase over the chain, tracked and held outputs
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bursthold.spice
.param bottom_plate=@BOTTOM_PLATE@
.include @ROOT@/benches/chain_fixture.inc

* two clocks a step, from 450 ns so that the reference has started at every corner
.param t0=450n tstep=50n nstep=17 vstep={0.8/(nstep-1)}

* 40 MHz clock, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* staircase from -0.4 to +0.4 V differential around 0.2 V, each step ramped over 1 ns at the start of a track phase
bstair stair 0 v = -0.4 + vstep*max(0, min(nstep-1, floor((time-t0)/tstep) - 1 + min(1, ((time-t0)/tstep - floor((time-t0)/tstep))*tstep/1n)))
bsource_p source_p 0 v = 0.2 + 0.5*v(stair)
bsource_n source_n 0 v = 0.2 - 0.5*v(stair)

.tran 50p 1.3u
.save v(in_p) v(in_n) v(out_p) v(out_n) v(xdut.hp) v(xdut.hn)

.control
set wr_singlescale
set wr_vecnames
run
wrdata staircase.txt v(in_p)-v(in_n) v(out_p)-v(out_n) v(xdut.hp)-v(xdut.hn) (v(out_p)+v(out_n))/2
quit
.endc
.end
