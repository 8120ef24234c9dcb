# bh_seq: self-checking bench and reset test

The sequencer is simulated around the real-number model (bh_model with its
built-in ideal parameters), in Icarus 13 and Verilator 5.046. The bench
(hdl/bh_seq_tb.sv) drives en, a 25 ns clock and a differential sine of 0.4 V
amplitude at 2.1875 MHz (bin 7 of 128), written every 100 ps. It counts the
falling edges of clk after en rises and derives every expected output from the
counts of the operating sequence: a two-flop synchroniser, N_ref = 16,
N_pre = 4 and N_rdy = 2 clocks.

| output | expected high from falling edge | with the counts |
|---|---|---|
| bias_on | 2 | synchroniser |
| run | 22 | 2 + 16 + 4 |
| ready | 24 | 2 + 16 + 4 + 2 |

## Checks

| check | when |
|---|---|
| bias_on, run and ready against the counts | 1 ns after every edge of clk |
| outputs at 0 V | 1 ns after every edge of clk while run is expected low |
| bias_on, run and ready low | 1 ps after en falls |
| no change of bias_on, run or ready while clk is high | every change with en high |
| held differential output within 1 mV of the input at the fall of clk | every rise of clk from ready on |
| output common mode within 1 mV of 0.2 V | every rise of clk from ready on |
| at least 8 held samples checked | after each full wake-up |

The held-output check catches a gain error of a few percent, a sign error and
an output that keeps tracking through the hold, because the input moves by up
to 69 mV over a half period.

The run is a power-down with the clock running, then four wake-ups: from
mid-track to 10 clocks past ready with en falling in mid-track, from mid-hold
with en falling in mid-hold during REF, from mid-track with en falling in
mid-track during PRE, and from mid-hold to 10 clocks past ready with en falling
in mid-hold.

The reset test (hdl/bh_seq_reset_tb.sv, Icarus only, because Verilator has no
unknown values) starts with every flop unknown and resets the sequencer by
taking en from unknown to 0. It counts unknown values of bias_on, run and ready
of the sequencer and ready of the model after the reset with the clock stopped
low, over eight half cycles with en low, after en falls in mid-track, and after
a reset with the clock stopped high.

## Running

`bash hdl/seq_sim.sh` (or `make seq-sim`), from the project root, builds and
runs the bench in both simulators and the reset test, and prints
`failures = N` (the sum over both simulators) and `unknown_outputs = N`. It
exits non-zero when a tool is missing, a build or a run fails, or a run prints
no count. It builds in a fresh seq_sim folder under $SIGNOFF_DIR, or under build/ outside sign-off, and
takes about 10 s, most of it the Verilator build.

| run | checks | failed |
|---|---|---|
| Icarus, bench | 968 | 0 |
| Verilator, bench | 965 | 0 |
| Icarus, reset test | 352 | 0 unknown |

Icarus makes three checks more than Verilator because en going from unknown to
0 at the start is a falling edge there.

## Slips tried

`make seq-slips` (hdl/seq_slips.sh) applies each slip below as a one-line
edit to a copy of hdl/ under build/seq_slips/ and runs `bash hdl/seq_sim.sh`
on that copy. Failures are the sum over Icarus and Verilator; unknown outputs
come from the reset test in Icarus.

| slip | failures | unknown outputs |
|---|---|---|
| RUN_AT one count short (the planted fault) | 12 | 0 |
| READY_AT one count short | 8 | 0 |
| ready left out of the reset | 528 | 176 |
| flops on the rising edge of clk | 32 | 0 |
| one synchroniser flop | 36 | 0 |
| ready set from state[1] instead of state[2] | 0 | 0 |
| model gain 0.9 | 42 | 0 |
| model gain -1 | 44 | 0 |
| model output following the input through the hold | 44 | 0 |

The slip on ready's state is not a fault: the count reaches READY_AT only after RUN has
started, so the sequencer behaves the same.

The planted fault (tests/faults/seq_pre_count_short.patch) gives
`failures = 12` from `bash hdl/seq_sim.sh` in a patched copy of the project,
6 in each simulator, and 0 without the patch.
