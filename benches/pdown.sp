bursthold pdown: supply current in power-down, clock stopped low and then high
.include ../spice/bursthold.spice
.include macro_fixture.inc

* three clocks, then stopped low until 300 ns and high after it
vclock clock_source 0 pwl(0 0 12.5n 0 12.55n {vdd} 25n {vdd} 25.05n 0 37.5n 0 37.55n {vdd} 50n {vdd} 50.05n 0
+ 62.5n 0 62.55n {vdd} 75n {vdd} 75.05n 0 300n 0 300.05n {vdd})
venable enable_source 0 0
vbottom bottom_source 0 0

vsource_p source_p 0 0.2
vsource_n source_n 0 0.2

.tran 200p 500n
.save i(vdd)
.meas tran current_low avg i(vdd) from=200n to=300n
.meas tran current_high avg i(vdd) from=400n to=500n
.meas tran idd_low_ua param='-current_low*1e6'
.meas tran idd_high_ua param='-current_high*1e6'
.meas tran idd_ua param='max(idd_low_ua, idd_high_ua)'
.end
