bursthold stress_seq: sequencer through a wake-up with bottom_plate high, ready and en falling in mid-track, then a wake-up with it low, ready and en falling in mid-hold
vdd vdd 0 pwl(0 0 10n {vdd})

* clock and enable as in the macro stress bench, through their source resistances
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
rclk clock_source clk 50
venable enable_source 0 pwl(0 0 20n 0 21n {vdd} 706.25n {vdd} 707.25n 0 800n 0 801n {vdd}
+ 1518.75n {vdd} 1519.75n 0)
* enable_r slows the en edge for trials (--at enable_r=5k)
.param enable_r=200
ren enable_source en {enable_r}

* bottom_plate high for the first wake-up, so mode holds a one when en falls in mid-track, and
* low from the power-down on, so the second wake-up is in the first mode
vplate plate_source 0 pwl(0 0 10n {vdd} 750n {vdd} 751n 0)
rplate plate_source bottom_plate 200

xseq vdd 0 clk en bottom_plate bias_on run ready mode bh_seq

* wires and the gates they drive in the macro
xwire_bias_on bias_on 0 cparasitic c=15f
xwire_run run 0 cparasitic c=13f
* mode runs beside run to bh_clkgen
xwire_mode mode 0 cparasitic c=13f
xload_ready ready 0 cparasitic c=20f

.tran 20p 1.6u 0 100p

.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
