# bh_seq: self-checking bench and reset test

The sequencer is simulated around the real-number model (bh_model) in Icarus 13
and Verilator 5.046. The model reads hdl/seq_params.txt, which holds its
built-in values for an ideal track-and-hold, as the parameter set of both
sampling modes. The bench checks the sequencer, not the analog figures, so the
ideal set stands in for the fitted bottom-plate set as well. The bench (hdl/bh_seq_tb.sv) drives en,
bottom_plate, a 25 ns clock and a differential sine of 0.4 V amplitude at
2.1875 MHz (bin 7 of 128), written every 100 ps. It counts the falling edges of
clk after en rises and derives every expected output from the counts of the
operating sequence: a two-flop synchroniser, N_ref = 16, N_pre = 4 and
N_rdy = 2 clocks.

| output | expected high from falling edge | with the counts |
|---|---|---|
| bias_on | 2 | synchroniser |
| mode | 2, if bottom_plate was high when en rose | the step from OFF to REF |
| run | 22 | 2 + 16 + 4 |
| ready | 24 | 2 + 16 + 4 + 2 |

bottom_plate may change only while en is low, so the bench takes its value at
the rise of en as the mode expected for that wake-up.

## Checks

| check | when |
|---|---|
| bias_on, run, ready and mode against the counts, and mode low while en is low | 1 ns after every edge of clk |
| outputs at 0 V | 1 ns after every edge of clk while run is expected low |
| bias_on, run, ready and mode low | 1 ps after en falls |
| no change of bias_on, run, ready or mode while clk is high | every change with en high |
| no change of mode except on the second falling edge after en | every change of mode with en high |
| held differential output within 1 mV of the input at the fall of clk | every rise of clk from ready on |
| output common mode within 1 mV of 0.2 V | every rise of clk from ready on |
| at least 8 held samples checked | after each full wake-up |

The held-output check catches a gain error of a few percent, a sign error and
an output that keeps tracking through the hold, because the input moves by up
to 69 mV over a half period.

The run is a power-down with the clock running, then five wake-ups:

| wake-up | bottom_plate | en falls | while en is high |
|---|---|---|---|
| 1, from mid-track | low | in mid-track, 10 clocks past ready | a one-period pulse of bottom_plate from mid-track, across one fall of clk, 4 clocks past ready |
| 2, from mid-hold | raised while en was low | in mid-hold, during REF | |
| 3, from mid-track | high | in mid-hold, 10 clocks past ready | a one-period pulse low 2 clocks past ready, then bottom_plate falls and stays low |
| 4, from mid-track | low, from the fall during wake-up 3 | in mid-track, during PRE | |
| 5, from mid-hold | low | in mid-hold, 10 clocks past ready | |

Wake-up 3 runs to its held samples in the bottom-plate mode, with the model on
its second parameter set. The pulses and the fall of bottom_plate during
wake-up 3 must leave mode and every output as they were, and the fall takes
effect at wake-up 4.

The reset test (hdl/bh_seq_reset_tb.sv, Icarus only, because Verilator has no
unknown values) starts with every flop unknown and resets the sequencer by
taking en from unknown to 0. bottom_plate is high from the reset on, so mode is
loaded high before each later reset. The test counts unknown values of bias_on,
run, ready and mode of the sequencer and ready of the model after the reset
with the clock stopped low, over eight half cycles with en low, after en falls
in mid-track, and after a reset with the clock stopped high.

A third run checks that the model refuses the bottom-plate mode without its
parameter set: the Icarus bench runs again with +bh_params alone and must stop
with the model's $fatal, which names +bh_params_bottom, at wake-up 2. A run
that goes on counts as one failure.

## Running

`bash hdl/seq_sim.sh` (or `make seq-sim`), from the project root, builds and
runs the bench in both simulators, the reset test and the refusal run, and
prints `failures = N` (the sum over both simulators, plus one for a refusal
that did not happen) and `unknown_outputs = N`. It exits non-zero when a tool
is missing, a build or a run fails, or a run prints no count. Run on its own, it
also exits non-zero when a check fails or an output is unknown. Under signoff
($SIGNOFF_DIR set) it exits 0 once both counts are printed, because the rows
seq_bench and seq_reset judge them and a command that exits non-zero gives
them no value (doc/notes/seq-sim-exit-status.md). It builds in a fresh seq_sim
folder under $SIGNOFF_DIR, or under build/ outside sign-off, and takes about
20 s, most of it the Verilator build.

| run | checks | failed |
|---|---|---|
| Icarus, bench | 1576 | 0 |
| Verilator, bench | 1572 | 0 |
| Icarus, reset test | 440 | 0 unknown |
| Icarus, bench without +bh_params_bottom | | stopped at wake-up 2 |

Icarus makes four checks more than Verilator because en going from unknown to
0 at the start is a falling edge there. The figures come from
`bash hdl/seq_sim.sh` and from the command bench in signoff
(`signoff sim signoff/bursthold.toml seq_sim --out build/sim/seq_sim`, which
printed failures = 0 and unknown_outputs = 0).

## Slips tried

`make seq-slips` (hdl/seq_slips.sh) applies each slip below as a one-line
edit to a copy of hdl/ under build/seq_slips/ and runs `bash hdl/seq_sim.sh`
on that copy. Failures are the sum over Icarus and Verilator; unknown outputs
come from the reset test in Icarus.

| slip | failures | unknown outputs |
|---|---|---|
| RUN_AT one count short (the planted fault) | 18 | 0 |
| READY_AT one count short | 12 | 0 |
| ready left out of the reset | 741 | 176 |
| flops on the rising edge of clk | 50 | 0 |
| one synchroniser flop | 207 | 0 |
| ready set from state[1] instead of state[2] | 0 | 0 |
| mode loaded on every falling edge | 48 | 0 |
| mode loaded whenever state[0] is low, so on en's release too | 12 | 0 |
| mode left out of the reset | 55 | 12 |
| mode loaded with 0 | 157 | 0 |
| model running the bottom-plate mode without its set | 1 | 0 |
| model gain 0.9 (g1 in hdl/seq_params.txt) | 60 | 0 |
| model gain -1 | 62 | 0 |
| model output following the input through the hold | 60 | 0 |

The slip on ready's state is not a fault: the count reaches READY_AT only after RUN has
started, so the sequencer behaves the same.

The planted fault (tests/faults/seq_pre_count_short.patch, whose hunk now
starts at line 13) applies with `patch --dry-run -p1` and gives
`failures = 18` from `bash hdl/seq_sim.sh` in a patched copy of the project,
9 in each simulator, with exit status 1, and 0 without the patch. In the same
copy, `signoff sim signoff/bursthold.toml seq_sim` read failures = 18 and
reported the row seq_bench as missed.
