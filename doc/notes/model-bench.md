# Model bench: parameters from the chain and the comparison

The model bench (`python3 -m model.bench`, bench `model` of the sign-off
configuration) runs once per corner. It simulates the analog chain (every
leaf cell from its extracted layout, with parallel fingers merged, and
bh_analog of the macro with the chain benches' fixture) in six
plain ngspice decks, one after the other, each on one thread. It fits the
parameters of the SystemVerilog model from them, writes them to bh_params.txt
in its run folder, runs the model and compares it with its own transistor
record. Nothing is read from another bench or from an earlier run.

## Block benches

The decks are templates in model/decks/. The bench fills in the corner's
header and netlist and the project's root. The clock is the chain benches'
40 MHz pulse through 50 ohm, so its fall crosses 50 % at 12.525 ns + k x 25 ns.
Every held sample is read 0.1 ns before the next rise of the clock.

| deck | stimulus | simulated | read | parameters |
|---|---|---|---|---|
| model_staircase | 17 DC steps from -0.4 to +0.4 V differential, two clocks each, from 450 ns | 1.3 us | output 0.2 ns before the fall (tracked) and at the end of the hold (held), hold nodes 3 ns after the fall and at the end | g0 to g5, p0 to p5, vcm_out, follower gain |
| model_sine | full-scale sine at bin 31 of 64 (19.375 MHz), 64 held samples from 500 ns | 2.1 us | output at the end of each hold, hold nodes 3 ns after the fall and at the end | d0 to d2, a0 to a3 |
| model_step | 0.4 V differential steps with 50 ps ramps, 3 ns into the track phases at 500 and 550 ns | 0.575 us | hold nodes | tau |
| model_record | full-scale sine at bin 61 of 128 (19.0625 MHz), 128 held samples from 500 ns | 3.7 us | output at the end of each hold | transistor SFDR |
| model_noise | the noise bench's two .noise runs, at the corner's own temperature | operating points | integrated noise, 100 kHz to 20 GHz | sigma_sampled, sigma_follower |
| model_startup | the startup bench | 1 us | start_ns | t_ref |

The sine and the record bound their step at 250 ps, as the macro's dynamic
record does. The model is never fitted on the bin-61 record that it is compared
with.

## Fits

The fits are in model/fit.py and follow the model's own arithmetic.

| parameter | fit |
|---|---|
| tau | area between each hold-node step and its final value over the step height, less half the ramp, averaged over the rising and the falling step |
| g0 to g5 | least-squares polynomial of the tracked output against the input |
| d0 to d2 | droop rate at the outputs (hold-node change from 3 ns after the fall to the read, times the follower gain, over that time) against the held output and the mean input over the same window |
| p0 to p5 | held minus tracked output less the model's droop over the hold, as a polynomial of the input |
| a0 to a3 | Gauss-Newton fit of the held samples of the sine to (g + p) of the one-pole tracked sine at fall + a(v), plus the model's droop, with v the input at the fall of the clock |
| sigma_sampled | sampled noise at the hold nodes times the follower gain |
| sigma_follower | follower noise at the outputs in hold |
| t_ref | start_ns of the startup deck |

The chain's gain at 19 MHz is 0.04 % to 0.14 % above what g and the one-pole
track path give, which a(v) cannot carry. The sampling-instant fit therefore
takes a gain error of the whole transfer beside a(v). It is in phase with the
signal, so it leaves a(v) and every spur alone, and the bench prints it
(dynamic_gain_error_ppm) with the residual of the fit.

The model then runs with noise off for 128 samples at bin 61 in Icarus and in
Verilator, and with noise on (seed 1) for 4096 samples at bin 1951 in Icarus.

## Results

From `make model-bench` (`signoff sim signoff/bursthold.toml model --corner
typical,slow,fast -j 3`), in run folder build/model-spectra. Every analog cell
is extracted, with parallel fingers merged.

| figure | typical | slow | fast |
|---|---|---|---|
| transistor SFDR, 128 samples (dBc) | 77.06 | 76.42 | 72.46 |
| model SFDR, 128 samples, noise off (dBc) | 77.87 | 77.32 | 73.03 |
| sfdr_delta_db (dB) | 0.81 | 0.90 | 0.57 |
| sfdr4096_dbc, noise on (dBc) | 78.39 | 77.84 | 73.37 |
| sndr4096_db (dB) | 65.55 | 66.97 | 63.96 |
| tau (ps) | 364.7 | 426.8 | 318.2 |
| a0 (ps) | 355.6 | 459.8 | 272.8 |
| sigma_sampled (uV) | 64.8 | 55.9 | 73.6 |
| sigma_follower (uV) | 124.1 | 102.8 | 144.2 |
| t_ref (ns) | 177.5 | 248.1 | 132.9 |
| residual of the sampling-instant fit (uV rms) | 7.5 | 10.3 | 5.7 |
| gain error beside a(v) (ppm) | 846 | 1291 | 451 |

Icarus and Verilator gave the same 128 samples to the last printed digit at
every corner (simulators_delta_uv = 0). The third harmonic (bin 55 of 128) sets
the SFDR of the transistor record at every corner.

The spectra in doc/spectrum_typical.png, doc/spectrum_slow.png and
doc/spectrum_fast.png are drawn from this run by model/plot_spectra.py
(`make model-spectra` runs the bench and draws them again).

## Run time

One ngspice thread a run. Times are wall time of each step at each corner in
the run above (from the times at which its files were written), with the three
corners running together on the eight cores. signoff's own extraction before
the command is not included.

| step | typical (s) | slow (s) | fast (s) |
|---|---|---|---|
| model_staircase | 46 | 47 | 46 |
| model_sine | 47 | 49 | 43 |
| model_step | 29 | 30 | 30 |
| model_record | 97 | 101 | 89 |
| model_noise and model_startup | 4 | 3 | 4 |
| model in Icarus and Verilator | 21 | 21 | 23 |
| whole command | 244 | 251 | 235 |

A corner costs about 4 minutes of one core.

## Noise operating point at -40 C

The first run at slow stopped in model_noise: the operating point at full
supply ended in NaN at -40 C (`doAnalyses: OP: Timestep too small; trouble
with node "clk"`). The project's noise bench never met this, because it runs at
85 C alone. The deck now sets its own shunts, tried at slow in this order:

| shunt to ground on every node | design at slow | boost capacitor fault at slow |
|---|---|---|
| 100 Gohm (configuration) | no operating point | no operating point |
| 1 Gohm | hold point fails the deck's check that the hold nodes sit at the sampled level | |
| 10 Gohm | both points found | no operating point |
| 3 Gohm | both points found | both points found |

The model deck keeps `.options rshunt=3e9`. Against the configuration's
shunts it raises the noise total at typical from 143.07 to 143.40 uV and at
fast from 165.97 to 166.11 uV.

With every cell drawn, the hold point of the boost capacitor fault at slow
ended in NaN again with 3 Gohm (`signoff run signoff/bursthold.toml`, faults),
while 2, 5 and 10 Gohm found it. The deck now adds `noopiter`, which skips the
first Newton iteration and starts with gmin stepping. Run on the netlists of
that sign-off, the design and the fault each found both points at typical,
slow and fast, and the totals moved by less than 1 ppm against the runs
without it (typical 139.946 uV, slow 117.041 uV, fast 161.931 uV, design).

## What the model leaves out

The model's track path is one pole with a fixed time constant. When the switch
is weak its time constant follows the input, and the tracked sine loses
amplitude near its peaks, where a shift of the sampling instant moves nothing.
The boost capacitor fault (tests/faults/boost_cap_too_small.patch, Cboost
10 um by 10 um) shows it. In `signoff run signoff/bursthold.toml`, which plants
the fault in a copy and runs the model bench at the three corners, the step
gives tau = 837, 1095 and 468 ps at typical, slow and fast, the
sampling-instant fit leaves 664, 730 and 596 uV rms, and the model reads 63.5,
67.3 and 59.9 dBc against 52.1, 51.0 and 51.8 dBc on the transistors, so
model_agreement fails by 11.4, 16.3 and 8.1 dB. On the design as drawn the same
fit leaves 7 to 8 uV rms and the model is within 1.1 dB at every corner.

## Second sampling mode

`python3 -m model.bench --mode bottom` fits the parameter set of the
bottom-plate mode. It runs as bench model_bottom of the design-work
configuration work/model_bottom.toml, which has the cells of the sign-off
configuration and no rows of its own, and `make model-bottom` runs it at the
three corners into build/model-bottom. Without `--mode`, or with
`--mode first`, the bench is the one described above.

The staircase, sine, step and record decks run with bottom_plate=1, so the
chain fixture raises mode with the supply and the clock generator runs the
second mode's phases from the start. The startup deck has no mode and is the
same. The noise deck is model_noise_bottom, which holds the runs of the
noise_bottom bench with the first mode deck's shunts and `noopiter`, and prints
the two responses behind the share (below) for the bench to divide. The
parameters go to bh_params_bottom.txt and bh_params_bottom_quiet.txt. The model
then runs as `hdl/run_model.sh --bottom-plate SET SIM SET N K OUT`, with the
same file as both sets. The runner needs a first set, and the model never uses
it, because the sequencer registers the mode 20 clocks before the model starts
to track. The 128-sample transistor record at bin 61 is model_record in the
second mode, and the figures keep the first mode's names.

### Second sample

In the second mode the hold node takes a second sample when the top switch
opens after the bottom plate. The noise deck integrates the hold node's noise
with ph1e held low and the top switch on (the island), and measures the share
of it that the hold node keeps once the bottom plate is back on vss. A unit
current is injected into each hold node in hold at 10 MHz, with the bottom plate
floating and then grounded, and the ratio of the two responses is
C_eff / (C_top + Ch). The bench computes

sigma_sampled = gain x sqrt(first^2 + (share x island)^2)

where first is the noise across the hold capacitors in track, as in the first
mode, and gain is the follower's gain at 1 MHz. A share above 1 or a response
that is not positive stops the bench.

| figure | typical | slow | fast |
|---|---|---|---|
| first sample, across the hold capacitors (uV) | 67.10 | 57.79 | 76.65 |
| island, hold nodes with the bottom plate floating (uV) | 183.4 | 189.3 | 191.2 |
| share C_eff / (C_top + Ch) | 0.0639 | 0.0580 | 0.0712 |
| second sample, share x island (uV) | 11.7 | 11.0 | 13.6 |
| follower gain at 1 MHz | 0.9839 | 0.9853 | 0.9824 |

Every figure is differential. At the fast corner (85 C) the second sample is
13.6 uV, about 9.6 uV a side, and it raises sigma_sampled by 1.6% over the
first sample alone (1.5% at typical, 1.8% at slow).

### Fit

The fits are those of the first mode. The sampling instant a(v) now stands
for the fall of ph1e together with the share of the input's change that
reaches the held value before ph1 falls. On the same clock generator at
typical, a0 is 214.6 ps in the second mode and 339.8 ps in the first (the
first-mode run at the end of this section).

### Results

From `make model-bottom` and `make model-bottom-spectra` (run folder
build/model-bottom), with every analog cell extracted, the drawn clock
generator with ph1e included, and parallel fingers merged.

| figure | typical | slow | fast |
|---|---|---|---|
| transistor SFDR, 128 samples (dBc) | 77.41 | 76.45 | 73.28 |
| model SFDR, 128 samples, noise off (dBc) | 77.71 | 77.28 | 73.22 |
| sfdr_delta_db (dB) | 0.30 | 0.84 | 0.07 |
| sfdr4096_dbc, noise on (dBc) | 78.18 | 77.69 | 73.56 |
| sndr4096_db (dB) | 65.36 | 66.79 | 63.79 |
| tau (ps) | 364.6 | 426.5 | 318.2 |
| a0 (ps) | 212.6 | 258.9 | 171.3 |
| a1 (ps/V) | 0.013 | -0.020 | -0.012 |
| a2 (ps/V2) | -1.86 | -3.70 | -3.22 |
| a3 (ps/V3) | 0.044 | 0.362 | 0.216 |
| sigma_sampled (uV) | 67.0 | 58.0 | 76.5 |
| sigma_follower (uV) | 126.3 | 104.6 | 147.3 |
| t_ref (ns) | 177.5 | 248.1 | 132.9 |
| residual of the sampling-instant fit (uV rms) | 2.9 | 6.4 | 1.1 |
| gain error beside a(v) (ppm) | 338 | 128 | 226 |

The second sample's terms of that run are those of the table under Second
sample.

Icarus and Verilator gave the same 128 samples at every corner
(simulators_delta_uv = 0). The spectra are in doc/spectrum_bottom_typical.png,
doc/spectrum_bottom_slow.png and doc/spectrum_bottom_fast.png.

An earlier run of the same target, with a schematic stand-in for the clock
generator before it was drawn, took 5.3 to 5.6 minutes of wall time a corner,
with the three corners running together beside other work on the machine.
model_record took 118 to 131 s, model_staircase and model_sine 66 to 70 s each,
model_step 36 s, the noise and startup decks 4 to 5 s, and the model in both
simulators 25 to 27 s.

In the first mode, `signoff run signoff/bursthold.toml` with the bottom-plate
switches in the core and the drawn clock generator gives sfdr_delta_db of
0.58, 1.27 and 0.46 dB at typical, slow and fast. The fit of the bench as
changed for the second mode, run on the deck outputs of a first-mode run,
writes its parameter file byte for byte as the bench did before the change.
