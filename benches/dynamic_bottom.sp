bursthold dynamic_bottom: 128 held samples of bin 61 at 40 MS/s, full scale, sampled on the bottom plates
.include $ROOT/spice/bursthold.spice
.param bottom_plate=1
.include chain_fixture.inc

* 40 MHz clock, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* 19.0625 MHz, 0.8 Vpp differential around 0.2 V
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)

* the analog chain with the mode from a source, so the record starts once the reference has
* settled (bias_on at 12 ns) rather than after the sequencer's count; saves and step bound as in
* the dynamic bench
.param step_bound=250p
.tran {step_bound} 3.68u
.save v(out_p) v(out_n) v(vdd)

.control
set wr_singlescale
set wr_vecnames
run
let higher = (v(out_p) + v(out_n) + abs(v(out_p) - v(out_n))) / 2
let headroom = (v(vdd) - higher) * 1e3
meas tran source_vsd_mv min headroom from=0.4749u to=3.6749u
wrdata out.txt v(out_p)-v(out_n)
quit
.endc
.end
