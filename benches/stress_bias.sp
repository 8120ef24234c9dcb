bursthold stress_bias: reference and follower through the macro stress bench's enable events
.include $ROOT/benches/wells.inc
* bias_on follows the sequencer: up two clock falls after en, down at once when en falls

vdd vdd 0 pwl(0 0 10n {vdd})

* bias_on from a flop's output stage, with the macro's wire
venable_b enable_b 0 pwl(0 {vdd} 62.5n {vdd} 62.6n 0 1006.25n 0 1006.75n {vdd} 1162.5n {vdd} 1162.6n 0
+ 1818.75n 0 1819.25n {vdd})
xdriver bias_on enable_b vdd 0 sg13g2_inv_1
xwire_bias_on bias_on 0 cparasitic c=10f

* hold nodes at both ends of the range
vhold_p hold_source_p 0 0.4
vhold_n hold_source_n 0 0
rhold_p hold_source_p hp 50
rhold_n hold_source_n hn 50

xbias vdd 0 bias_on vbp bh_bias
xwire_vbp vbp 0 cparasitic c=8f
xfollower_p vdd 0 hp out_p vbp bh_follower
xfollower_n vdd 0 hn out_n vbp bh_follower
xload_p out_p 0 cap_cmim w=25.8u l=25.8u
xload_n out_n 0 cap_cmim w=25.8u l=25.8u
xroute_p out_p 0 cparasitic c=30f
xroute_n out_n 0 cparasitic c=30f
xfollower_wells out_p out_n 0 bh_follower_wells

.control
set filetype=binary
tran 20p 2u
write stress.raw
quit
.endc
.end
