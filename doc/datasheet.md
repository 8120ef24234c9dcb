# bursthold datasheet

bursthold is a differential track-and-hold hard macro on IHP SG13G2 for the
baseband ADC of a burst-mode receiver. It samples at 40 MS/s, takes 0.8 Vpp
differential around a 0.2 V common mode, and drives 1 pF on each output. Each
sampling switch is an sg13_lv NMOS whose gate is bootstrapped from a precharged
cap_cmim, so its gate-source voltage stays near the supply over the input
range. Cross-coupled dummy switches cancel the hold-mode feedthrough, and PMOS
source followers buffer the 2 pF hold capacitors. Between packets the macro
sits in power-down and returns through a counted wake-up of 24 clocks.

## Pins

| pin | direction | function |
|---|---|---|
| vdd | supply | 1.14 to 1.32 V |
| vss | supply | ground |
| in_p, in_n | analog in | differential input, 0 to 0.4 V each around 0.2 V |
| clk | logic in | 40 MHz sample clock; high is track; the sample is taken when ph1 falls (ph1e in the second mode), a clock-generator delay after clk falls |
| en | logic in | high runs the macro, low is power-down and resets the sequencer at once. en must be low while vdd comes up: with en high at power-up, the sequencer can hold ready high with the switches off until en is taken low |
| bottom_plate | logic in | sampling mode, taken at each wake-up: low samples on the hold capacitors' top plates (first mode, the default), high on their bottom plates (second mode); may change only while en is low |
| out_p, out_n | analog out | held differential output, each loaded by 1 pF |
| ready | logic out | high once the output is valid after a wake-up |

Logic levels are 0 and vdd.

## Operating conditions

| quantity | range |
|---|---|
| supply | 1.14 to 1.32 V |
| temperature | -40 to 85 C |
| sample rate | 40 MS/s |
| input | 0.8 Vpp differential, 0.2 V common mode, through 100 ohm differential |
| load | 1 pF, fixed, on each output |

Every bench that measures at the outputs loads each with a 1 pF cap_cmim that
is never switched. A sampling capacitor that is switched onto the outputs at the
fall of clk and keeps its previous sample fails the SFDR row at slow and fast
in the first mode: until ph1 falls it pulls each output towards its previous
sample while the sampling switch still conducts, so the held charge depends on
the previous sample. The run that showed this is not kept in the project, and
the second mode was not run with such a load.

The corners of the results are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V,
-40 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives).

## Sampling modes

In the first mode each hold capacitor's bottom plate stays on vss, and the
sample is taken when the bootstrapped switch opens at the fall of ph1. In the
second mode an NMOS switch from each bottom plate to vss (40 um, about 16 ohm)
opens first, on ph1e, 100 to 250 ps before ph1 falls. Its source is at vss and
its gate swing does not depend on the input, so the instant at which the
charge on each hold capacitor is frozen does not move with the input. ph1e
rises again 300 ps to 2 ns after ph1 falls, and the hold node then steps by
nearly the whole excursion of the floating bottom plate, in common mode. Both
outputs settle before the end of the hold.

The sequencer registers bottom_plate on its step from OFF to REF, the second
falling clock edge after en rises, and keeps it until en falls. A change of the
pin while en is high, a glitch included, does nothing until the next wake-up.
The registered mode goes to the clock generator, which holds ph1e high in the
first mode.

| signal | first mode | second mode |
|---|---|---|
| ph1e | high | falls 100 to 250 ps before ph1, rises 300 ps to 2 ns after ph1 falls |
| sampling instant | fall of the bootstrapped switch's gate, which moves with the input | fall of ph1e at the bottom-plate switch |
| held common mode | | a few mV higher, from the bottom-plate switch's charge |

Both modes at each corner, from `signoff run signoff/bursthold.toml` (the first
mode's SFDR on the macro, the second mode's on the analog chain):

| figure | first mode (typical / slow / fast) | second mode (typical / slow / fast) |
|---|---|---|
| SFDR, 128 samples, bin 61 (dBc), at least 60 | 77.27 / 76.06 / 72.60 | 77.41 / 76.45 / 73.28 |
| hold step from its line (mV), at most 0.5 | 0.0006 / 0.105 / 0.039 | 0.0019 / 0.107 / 0.035 |
| output noise at 85 C, estimate (uV rms), at most 180 | 156.7 / 149.4 / 165.3 | 157.1 / 149.8 / 165.9 |
| function, 32-sample sine fit (mV), at most 4 | 0.051 / 0.055 / 0.100 | 0.051 / 0.056 / 0.093 |
| differential output's change over the last 4 ns of the hold (uV), second mode at most 100 | 0.3 / 29.8 / 33.8 | 2.9 / 33.8 / 30.9 |
| common-mode rise of the held outputs over track (mV) | -2.5 / 0.2 / -3.3 | 3.8 / 5.9 / 4.0 |
| ph1e falling ahead of ph1 (ps), 100 to 250 | | 177.3 / 247.0 / 125.0 |
| ph1e rising after ph1 falls (ps), 300 to 2000 | | 555.3 / 757.8 / 394.6 |

The third harmonic sets the SFDR in both modes. It comes mostly from the
follower's static transfer curve, which both modes share, so the second mode
gains 0.1 to 0.7 dB. The first mode's record runs at reltol 1e-3 and the
second's at 1e-4; with both at 1e-4 the gain was 0.2 to 0.8 dB.

## Wake-up

en is synchronised to clk by two flops, and the sequencer then counts falling
clock edges.

| state | bias_on | run | ready | length |
|---|---|---|---|---|
| OFF | 0 | 0 | 0 | until en rises, then 2 clocks of synchroniser |
| REF | 1 | 0 | 0 | 16 clocks: the reference and the follower bias settle |
| PRE | 1 | 0 | 0 | 4 clocks: the boost capacitors charge |
| RUN | 1 | 1 | 0 then 1 | ready after 2 track-and-hold cycles, and stays |

In the wakeup bench en rises at 20 ns, ready at 613 ns, and the held
differential output is within 1 mV of its final value 579.9 ns after en at
every corner (`make plots`, which runs the wakeup and hold_step benches at the
three corners). The plot marks the rise of ready with a dotted line.
In power-down the clock generator holds the recharge phase, so the boost
capacitors stay charged.

![wake-up](wakeup.png)

## Results

Every figure is marked with the circuit that made it: model (the real-number
SystemVerilog model, with parameters fitted at that corner from the chain with
every analog cell extracted), drawn cells extracted (bh_core, bh_follower,
bh_bias and bh_clkgen from their extracted layouts, capacitance only, with
parallel fingers merged, the sequencer as the kit's standard-cell transistors
and the wires between blocks as estimates), RTL (the sequencer's bench) or
routed gates (the sequencer's OpenROAD flow). A value is the worst over the
mismatch samples where a row has them. The status is signoff's own. It says
"on the schematic" wherever a bench holds the sequencer, whose transistors come
from its netlist and not from a layout. The row names and limits are the
specification's: sfdr is the 128-sample SFDR at bin 61 at the pins, noise the
output noise estimate at 85 C, feedthrough the hold-mode feedthrough at 19 MHz
over six mismatch samples, hold_step the held step's distance from its line,
wakeup the time from en to an output within 1 mV, pd_current the power-down
current, stress the largest voltage across two terminals of any device, and
ref_start the reference's start-up time. core_sfdr and the four rows after it
are those of the drawn cells, each on a bench whose cells are all extracted,
and macro_function is the function record on the whole macro extracted.

<!-- results: generated by make datasheet (doc/datasheet.py) from signoff's spec/values.csv -->

Generated by make datasheet (doc/datasheet.py) from the spec folders of `signoff run signoff/bursthold.toml` and `signoff run signoff/core.toml` and `signoff run signoff/macro.toml`.

| row | limit | unit | typical | slow | fast | from | signoff's status |
|---|---|---|---|---|---|---|---|
| sfdr | at least 60 | dBc | 77.27 | 76.06 | 72.6 | drawn cells extracted | met on the schematic |
| noise | at most 180 | uV | 156.7 | 149.4 | 165.3 | drawn cells extracted | met |
| feedthrough | at most -60 | dB | -87.84 | -88.62 | -86.93 | drawn cells extracted | met |
| hold_step | at most 0.5 | mV | 0.0006273 | 0.1049 | 0.03865 | drawn cells extracted | met |
| wakeup | at most 1000 | ns | 579.9 | 579.9 | 579.9 | drawn cells extracted | met on the schematic |
| pd_current | at most 2 | uA |  |  | 1.179 | drawn cells extracted | met on the schematic |
| power | at most 1.6 | mW | 0.5751 |  |  | drawn cells extracted | met on the schematic |
| stress | at most 1.32 | V | 1.516 | 1.567 | 1.55 | drawn cells extracted | missed on the schematic |
| ref_start | at most 400 | ns | 177.5 | 248.1 | 132.9 | drawn cells extracted | met |
| function_typical | at most 4 | mV | 0.05089 |  |  | drawn cells extracted | met on the schematic |
| function | at most 4 | mV | 0.05089 | 0.05476 | 0.09985 | drawn cells extracted | met on the schematic |
| model_agreement | at most 3 | dB | 0.5836 | 1.269 | 0.4634 | model | met |
| model_sfdr_4096 | at least 60 | dBc | 78.38 | 77.79 | 73.35 | model | met |
| seq_bench | at most 0 |  | 0 |  |  | RTL | met |
| seq_reset | at most 0 |  | 0 |  |  | RTL | met |
| flow_setup | at least 0 | ns | 4.396 |  |  | routed gates | met |
| flow_hold | at least 0 | ns | 0.015 |  |  | routed gates | met |
| flow_violations | at most 0 |  | 0 |  |  | routed gates | met |
| sfdr_stretch | at least 66 (stretch) | dBc | 77.27 | 76.06 | 72.6 | drawn cells extracted | met on the schematic (stretch) |
| noise_stretch | at most 140 (stretch) | uV | 156.7 | 149.4 | 165.3 | drawn cells extracted | missed (stretch) |
| model_sndr_4096 | printed | dB | 65.39 | 66.83 | 63.8 | model | measured (stretch) |
| stress_core | at most 1.32 | V | 1.23 | 1.19 | 1.342 | drawn cells extracted | missed on the schematic |
| stress_follower | at most 1.32 | V | 1.101 | 0.9954 | 1.277 | drawn cells extracted | met on the schematic |
| stress_bias | at most 1.32 | V | 1.218 | 1.166 | 1.343 | drawn cells extracted | missed on the schematic |
| stress_clkgen | at most 1.32 | V | 1.285 | 1.253 | 1.391 | drawn cells extracted | missed on the schematic |
| function_bottom | at most 4 | mV | 0.05087 | 0.05608 | 0.09333 | drawn cells extracted | met on the schematic |
| function_bottom_mode | at least 1, at most 1 |  | 1 | 1 | 1 | drawn cells extracted | met on the schematic |
| sfdr_bottom | at least 60 | dBc | 77.41 | 76.45 | 73.28 | drawn cells extracted | met |
| hold_step_bottom | at most 0.5 | mV | 0.001938 | 0.1065 | 0.03532 | drawn cells extracted | met |
| settle_bottom | at most 100 | uV | 2.9 | 33.8 | 30.9 | drawn cells extracted | met |
| noise_bottom | at most 180 | uV | 157.1 | 149.8 | 165.9 | drawn cells extracted | met |
| ph1e_lead | at least 100, at most 250 | ps | 177.3 | 247 | 125 | drawn cells extracted | met |
| ph1e_return | at least 300, at most 2000 | ps | 555.3 | 757.8 | 394.6 | drawn cells extracted | met |
| core_sfdr | at least 60 | dBc | 76.93 | 75.98 | 72.19 | drawn cells extracted | met |
| follower_settle | at most 12 | ns | 5.32 | 7.682 | 3.685 | drawn cells extracted | met |
| reference_start | at most 400 | ns | 177.5 | 248.1 | 132.9 | drawn cells extracted | met |
| clkgen_nonoverlap | at least 150, at most 600 | ps | 279.5 | 383.9 | 198.5 | drawn cells extracted | met |
| clkgen_nonoverlap_track | at least 150, at most 600 | ps | 301.5 | 414.7 | 213.5 | drawn cells extracted | met |
| macro_function | at most 4 | mV | 0.05209 | 0.05796 | 0.1004 | whole macro extracted | met |

<!-- end of generated results -->

The noise row is an estimate, because ngspice has no periodic noise analysis.
It adds the sampled noise, from .noise at the hold nodes in track, to the
follower's noise, from .noise at the outputs in hold.

### Spectra

The model's 4096-sample record at bin 1951 (19.05 MHz) with its noise on, and
the transistors' 128-sample record at bin 61 (19.06 MHz) from the model bench,
at each corner (`make model-spectra`, which runs `make model-bench`). The third
harmonic sets the SFDR of the transistor record at every corner.

| corner | first mode | second mode |
|---|---|---|
| typical | ![first mode, typical](spectrum_typical.png) | ![second mode, typical](spectrum_bottom_typical.png) |
| slow | ![first mode, slow](spectrum_slow.png) | ![second mode, slow](spectrum_bottom_slow.png) |
| fast | ![first mode, fast](spectrum_fast.png) | ![second mode, fast](spectrum_bottom_fast.png) |

The second mode's spectra come from the same bench run with `--mode bottom`
(`make model-bottom-spectra`, which runs `make model-bottom`). The first mode's
were made before the macro was drawn and before the second mode.

### Hold step

The hold step is the held output less the tracked output at each step of a DC
staircase over the input range. Its distance from a straight line is the
hold_step row.

![hold step](hold_step.png)

## Model

hdl/bh_model.sv is a real-number SystemVerilog model with the macro's ports,
for chip-level simulation in Icarus and Verilator. In track the output follows
the input through one pole with time constant tau. At the fall of clk the model
takes the tracked input at fall + a(v), with v the input at the fall, and holds
g(u) + p(u), with u the tracked value, g the transfer curve and p the pedestal.
Over the hold the output droops at d0 + d1 times the held value + d2 times the
input. Seeded Gaussian kT/C noise and follower noise are added to each sample.
ready and the output follow the sequencer's counts and the reference's start
time. The model bench fits every parameter at each corner from block benches on
the chain, and its rows compare the model with the transistors
(doc/notes/model-bench.md). The model takes bottom_plate and holds a parameter
set for each mode (+bh_params and +bh_params_bottom), and uses the set of the
mode that its sequencer registers at wake-up. The second mode's set is fitted
by the same block benches run in that mode (`make model-bottom`, outside CI).

## Sequencer

The sequencer (hdl/bh_seq.sv) is synthesised to sg13g2_stdcell and routed by
the stock OpenROAD flow on a 50.40 um by 49.14 um block with the slow and fast
Liberty corners, a 5% derate and fill cells only. It registers bottom_plate as
mode on its step from OFF to REF; the rows flow_setup,
flow_hold and flow_violations (from routed gates) judge it. The macro's
transistor benches and the macro's LVS schematic use that routed netlist
(cells/bh_seq.spice).

## Area

The macro measures 266.08 um by 156.99 um (41 771 um2), DRC-clean with the
kit's deck, LVS-matched with netgen and with a LEF abstract that signoff's lef
check accepts (`signoff run signoff/macro.toml`). Its leaf cells are each
DRC-clean and LVS-matched as well (`signoff run signoff/core.toml`).

| cell | width (um) | height (um) | area (um2) |
|---|---|---|---|
| bursthold | 266.08 | 156.99 | 41 771 |
| bh_core | 179.2 | 78.5 | 14 075 |
| bh_follower (placed twice) | 39.4 | 41.2 | 1 623 |
| bh_bias | 91.0 | 39.2 | 3 561 |
| bh_clkgen | 67.0 | 18.9 | 1 265 |
| bh_seq (routed block) | 50.4 | 49.1 | 2 477 |

| pin | edge | metal |
|---|---|---|
| in_p, in_n | bottom | Metal3 |
| out_p | left | Metal3 |
| out_n | right | Metal3 |
| clk, en, bottom_plate, ready | top | Metal3 |
| vdd, vss | rails across the whole width, reachable from above | TopMetal2 |

![bursthold layout](bursthold_layout.png)

![bh_core layout](bh_core_layout.png)

![bh_follower layout](bh_follower_layout.png)
![bh_bias layout](bh_bias_layout.png)
![bh_clkgen layout](bh_clkgen_layout.png)

## Whole macro extracted

signoff/macro.toml simulates the macro extracted as one netlist, its wires
included, from enable with a full-scale 8.75 MHz sine. Beside it are the same
figures on the drawn cells with estimated wires, from signoff/bursthold.toml
(function, and wakeup with a 0.3 V DC input).

| figure | typical | slow | fast | drawn cells, wires estimated (typical / slow / fast) |
|---|---|---|---|---|
| function, 32-sample sine fit (mV), at most 4 | 0.052 | 0.058 | 0.100 | 0.051 / 0.055 / 0.100 |
| function in the second mode (mV), at most 4, `make macro-bottom` | 0.052 | 0.056 | 0.094 | 0.051 / 0.056 / 0.093 |
| ready (ns) | 613.0 | 613.2 | 612.9 | 613 / 613 / 613 |
| output within 1 mV of its final course (ns) | 579.9 | 579.9 | 579.9 | 579.9 / 579.9 / 579.9 |

## What is not met

The device-voltage row (at most 1.32 V across any two terminals of a device) is
not met: 1.516 V at typical, 1.567 V at slow and 1.550 V at fast. Its worst
comes from the sequencer's kit cells, whose stacked inner nodes float and are
kicked by charge division. Its three recorded attempts make it out of reach, so
it is printed as unmet and may stand at a release. At the fast corner, edges
at the 1.32 V supply overshoot their rail by Miller coupling in the core
(1.342 V), the reference (1.343 V) and the clock generator (1.391 V), which miss
the project's own 1.32 V rows for those blocks; the follower meets its row.
Each mechanism has three recorded attempts in the design notes, and the rows
are listed in signoff/pending with their figures.

The noise stretch goal (140 uV) is missed at every corner; the noise row
(180 uV) is met.
