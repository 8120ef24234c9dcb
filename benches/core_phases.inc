* phases of bh_clkgen from bench sources, for the core benches

* edges of the extracted bh_clkgen at the slow corner, one set for every corner, from
* signoff sim signoff/core.toml clkgen_edges --corner slow, with the extracted core
* as its load; take them again whenever the generator or the core's load on a phase changes.
* Delays are from the clock edge at 50 %, full ramps are 10-90 % / 0.8.
.param clock_rise=25p clock_fall=12.525n
.param ph1_up=0.733n ph1_down=0.379n ph1_tr=110.1p ph1_tf=108.0p
.param ph1_b_down=0.777n ph1_b_up=0.432n ph1_b_tf=67.5p ph1_b_tr=69.9p
.param ph2_down=0.324n ph2_up=0.761n ph2_tf=46.4p ph2_tr=48.8p
.param ph2_b_up=0.381n ph2_b_down=0.822n ph2_b_tr=51.7p ph2_b_tf=50.5p

* recharge until start, then track while the clock is high
vph1 ph1 0 pulse(0 {vdd} {start+clock_rise+ph1_up-ph1_tr/2} {ph1_tr} {ph1_tf}
+ {clock_fall+ph1_down-ph1_tf/2-clock_rise-ph1_up-ph1_tr/2} {period})
vph1_b ph1_b 0 pulse({vdd} 0 {start+clock_rise+ph1_b_down-ph1_b_tf/2} {ph1_b_tf} {ph1_b_tr}
+ {clock_fall+ph1_b_up-ph1_b_tr/2-clock_rise-ph1_b_down-ph1_b_tf/2} {period})
vph2 ph2 0 pulse({vdd} 0 {start+clock_rise+ph2_down-ph2_tf/2} {ph2_tf} {ph2_tr}
+ {clock_fall+ph2_up-ph2_tr/2-clock_rise-ph2_down-ph2_tf/2} {period})
vph2_b ph2_b 0 pulse(0 {vdd} {start+clock_rise+ph2_b_up-ph2_b_tr/2} {ph2_b_tr} {ph2_b_tf}
+ {clock_fall+ph2_b_down-ph2_b_tf/2-clock_rise-ph2_b_up-ph2_b_tr/2} {period})

* ph1e for the bottom-plate switches: held at vdd unless bottom_plate=1, which opens them
* ph1e_lead before the fall of ph1 and closes them ph1e_return after it, on ph1's ramps;
* lead and return from the same slow run
.param bottom_plate=0 ph1e_lead=247p ph1e_return=758p
vph1e ph1e 0 pulse({vdd} {vdd*(1-bottom_plate)} {start+clock_fall+ph1_down-ph1e_lead-ph1_tf/2} {ph1_tf} {ph1_tr}
+ {ph1e_lead+ph1e_return-ph1_tf/2-ph1_tr/2} {period})
