bursthold stress: wake-up, full scale, en falling in mid-track and mid-hold, power-down, wake-up again
.include ../spice/bursthold.spice
.include macro_fixture.inc

vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)

* en rises at 20 ns, falls in mid-track (1006.25 ns), rises at 1100 ns, falls in mid-hold (1818.75 ns)
venable enable_source 0 pwl(0 0 20n 0 21n {vdd} 1006.25n {vdd} 1007.25n 0 1100n 0 1101n {vdd}
+ 1818.75n {vdd} 1819.75n 0)

vsource_p source_p 0 sin(0.2 0.2 19.0625meg 0 0 0)
vsource_n source_n 0 sin(0.2 -0.2 19.0625meg 0 0 0)

.tran 20p 2.5u

.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
