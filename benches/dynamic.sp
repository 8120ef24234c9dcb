bursthold dynamic: 128 held samples of bin 61 at 40 MS/s, full scale
.include ../spice/bursthold.spice
.include macro_fixture.inc

* 40 MHz clock, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
venable enable_source 0 pwl(0 0 20n 0 21n {vdd})
vbottom bottom_source 0 0

* 19.0625 MHz, 0.8 Vpp differential around 0.2 V
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)

* only what is read is saved, and steps are bounded at 250 ps; at slow the SFDR holds to about
* 0.6 dB against other bounds (doc/notes/bench-run-time.md, --at step_bound=100p)
.param step_bound=250p
* reltol 1e-3 in place of the configuration's 1e-4 halves the run; SFDR moves by at most
* 0.08 dB and power by at most 0.2 % at every corner (doc/notes/bench-run-time.md)
.option reltol=1e-3
.tran {step_bound} 3.96u
.save v(out_p) v(out_n) v(ready) v(vdd) i(vdd)
.meas tran supply_current avg i(vdd) from=0.7749u to=3.9499u
.meas tran power_mw param='-supply_current*vdd*1e3'
.meas tran ready_time when v(ready)={vdd/2} rise=1
.meas tran ready_ns param='ready_time*1e9'

.control
set wr_singlescale
set wr_vecnames
run
let higher = (v(out_p) + v(out_n) + abs(v(out_p) - v(out_n))) / 2
let headroom = (v(vdd) - higher) * 1e3
meas tran source_vsd_mv min headroom from=0.7749u to=3.9499u
wrdata out.txt v(out_p)-v(out_n)
quit
.endc
.end
