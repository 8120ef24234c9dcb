bursthold stress_seq: sequencer through wake-up, ready, en falling in mid-track and mid-hold, and wake-up again
vdd vdd 0 pwl(0 0 10n {vdd})

* clock and enable as in the macro stress bench, through their source resistances
vclock clock_source 0 pulse(0 {vdd} 0 50p 50p 12.45n 25n)
rclk clock_source clk 50
venable enable_source 0 pwl(0 0 20n 0 21n {vdd} 706.25n {vdd} 707.25n 0 800n 0 801n {vdd}
+ 1518.75n {vdd} 1519.75n 0)
* enable_r slows the en edge for trials (--at enable_r=5k)
.param enable_r=200
ren enable_source en {enable_r}

xseq vdd 0 clk en bias_on run ready bh_seq

* wires and the gates they drive in the macro
xwire_bias_on bias_on 0 cparasitic c=15f
xwire_run run 0 cparasitic c=13f
xload_ready ready 0 cparasitic c=20f

.tran 20p 1.6u 0 100p

.control
set filetype=binary
run
write stress.raw
quit
.endc
.end
