# bursthold layout: inter-block wires against the bench estimates

## What was found

The first drawn macro (layout/bursthold.py, 266.08 um by 154.78 um, with the
sequencer's 50.40 um by 49.14 um block) passed `signoff run
work/draw_macro.toml --only drc,lvs,pex,lef`. Each route's capacitance below
is the net's total in that run's extraction
(build/signoff/draw_macro/netlists/bursthold.spice), ground and coupling
alike, less the same net's total in the extraction of each cell it joins
(build/extracted/ for the analog cells, `signoff extract` of the routed block
alone for bh_seq).

| net | drawn (um) | route (fF) | estimate (fF) |
|---|---|---|---|
| ph1, ph1_b, ph2, ph2_b | 17.9 each | 2.0, 2.1, 2.1, 1.8 | 12 |
| hp, hn | 4.9 each | 0.60 each | 4 |
| vbp | 321.2 | 73.9 | 8 |
| run | 83.9 | 5.1 | 10 |
| bias_on | 200.2 | 17.1 | 10 |
| out_p, out_n | 1.5 each | 0.19 each | 30 |

Two routes are over their estimates. bias_on crosses the macro from the
sequencer in the upper left corner to the reference's enable at the upper
right, and vbp runs from the reference to the centre line and out to both
followers between two vdd guards at 0.44 um, which add most of its
capacitance. The guard capacitance loads vbp to vdd, the rail that vbp is
referred to.

## Bench estimates

The estimates of vbp and bias_on were raised to the drawn values, 74 fF
(benches/analog_loads.inc) and 17 fF (benches/macro_fixture.inc), and the
routes stay as drawn. The followers sit beside the hold capacitors at the
two sides of the macro, with their vbp pins 193.6 um apart, and vbp must reach
both in equal lengths between its vdd guards. That branch alone carries about
45 fF at the route's 0.23 fF/um, so no placement of the reference brings vbp
near 8 fF. Placing bh_bias above bh_clkgen on the centre line would shorten
bias_on by about 100 um, at the cost of a channel between the two blocks for
clk and run. bias_on is a static enable, and the layout was left alone.
The vbp estimate stays a capacitor to vss, as the fixtures place every wire
load, although most of the drawn route's capacitance is to vdd.

With the raised estimates, `signoff sim signoff/bursthold.toml function
wakeup hold_step pdown stress --corner typical,slow,fast -j 4` gave the
figures below. The same hold_step runs at typical and slow with vbp back at
8 fF gave 0.00096 and 0.092 mV, so the drawn vbp moves the hold step at slow by
0.013 mV, against a limit of 0.5 mV. The README's table comes from the last
whole run with the old estimates. Besides the hold step, only the bias block's
stress at fast (1.346 V there) moved, and the other figures agree with that
table to its printed digits.

| figure | typical | slow | fast |
|---|---|---|---|
| function fit_err_mv | 0.0525 | 0.0542 | 0.1011 |
| wakeup settle_ns | 579.9 | 579.9 | 579.9 |
| hold_step step_fit_mv | 0.00065 | 0.105 | 0.0387 |
| pdown idd_ua | 0.024 | 0.0065 | 0.913 |
| stress vmax_bias_v | 1.219 | 1.166 | 1.344 |
| stress vmax_core_v | 1.230 | 1.190 | 1.342 |

The estimates serve signoff/bursthold.toml only. The benches of
signoff/macro.toml simulate the extracted macro, which carries every drawn
route.
