bursthold model: 128 held samples of bin 61 at 40 MS/s on the chain, full scale
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/bursthold.spice
.param bottom_plate=@BOTTOM_PLATE@
.include @ROOT@/benches/chain_fixture.inc

* 40 MHz clock, high is track
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* 19.0625 MHz, 0.8 Vpp differential around 0.2 V
vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)

* the step bound of the macro's dynamic record
.tran 250p 3.7u
.save v(out_p) v(out_n)

.control
set wr_singlescale
set wr_vecnames
run
wrdata record.txt v(out_p)-v(out_n)
quit
.endc
.end
