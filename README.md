# bursthold

bursthold is a differential track-and-hold hard macro on IHP SG13G2 for the
baseband ADC of a burst-mode receiver. It samples at 40 MS/s, takes 0.8 Vpp
differential around a 0.2 V common mode and drives the next stage's 1 pF
sampling load on each output. Each sampling switch is an sg13_lv NMOS whose
gate is bootstrapped from a precharged cap_cmim, with a cascoded gate pull-down,
the recharge PMOS's n-well on the boosted node and cross-coupled dummy switches.
Between packets the macro sits in power-down and comes back through a counted
wake-up.

```
   en, clk ──►┌─────────┐──────────────────────────────────────► ready
              │ bh_seq  │  bias_on   ┌─────────┐
              │ (logic) ├───────────►│ bh_bias ├──── vbp ────┐
              └────┬────┘            └─────────┘             │
                   │ run         ┌───────────┐               │
                   └────────────►│ bh_clkgen │◄── clk        │
                                 └─────┬─────┘               │
                             ph1 ph1_b │ ph2 ph2_b           ▼
   in_p ─────────────────────►┌────────┴────┐  hp  ┌─────────────┐──► out_p ─┤ 1 pF
   in_n ─────────────────────►│   bh_core   ├─────►│ bh_follower │──► out_n ─┤ 1 pF
                              └─────────────┘  hn  └─────────────┘
```

## Results

Every figure below is from the schematic (xschem leaf cells with estimated
wire loads, the sequencer as the kit's standard-cell transistors), and all of
them come from the `signoff run signoff/bursthold.toml` that `.ci/run` makes on
this revision. Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V,
-40 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives).
No layout has been drawn yet, so no figure is from an extracted layout, and
there is no behavioural model yet.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| SFDR, 128 samples, bin 61 (dBc) | at least 60 | 68.2 | 61.5 | 70.3 | met |
| output noise at 85 C, estimate (uV rms) | at most 180 | 157.3 | 150.0 | 166.0 | met |
| hold-mode feedthrough, worst of 6 mismatch samples (dB) | at most -60 | -121.0 | -115.1 | -112.6 | met |
| hold step from its line (mV) | at most 0.5 | 0.011 | 0.003 | 0.054 | met |
| wake-up to 1 mV (ns) | at most 1000 | 580 | 580 | 580 | met |
| power-down current (uA) | at most 2, fast only | | | 0.87 | met |
| power (mW) | at most 1.6, typical only | 0.56 | | | met |
| largest device voltage (V) | at most 1.32 | 1.571 | 1.593 | 1.640 | not met |
| reference start (ns) | at most 400 | 121 | 180 | 89 | met |
| function, 32-sample sine fit (mV) | at most 4 | 0.090 | 0.171 | 0.106 | met |

The noise row is an estimate, because ngspice has no periodic noise analysis.
It adds the sampled noise, from .noise at the hold nodes in track, to the
follower's noise, from .noise at the outputs in hold, each integrated from
100 kHz to 20 GHz.

Rows that are not met, and parts that are not built yet, are listed in
`signoff/pending`, which CI prints.

## Running

The main job is the dynamic bench (128 held samples of a full-scale 19.0625 MHz
tone at 40 MS/s) at the typical corner:

```
make dynamic
```

The measurement code has its own tests:

```
make test
```

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does.

## Requirements

| tool | use |
|---|---|
| signoff | the project's sign-off; required |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Yosys with read_slang | the sequencer, mapped to sg13g2_stdcell |
| Python 3 with NumPy and pytest | measurements and their tests |
| IHP SG13G2 PDK under $PDK_ROOT | models, cells and xschem symbols |

signoff judges every row of the specification at every corner. Its last line is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list.

## Simulation time

The benches run one ngspice thread each. Times are the CPU time of one run on
this machine.

| bench | circuit | simulated | CPU time of one run |
|---|---|---|---|
| dynamic | macro | 3.96 us | 28.4 min (slow, first-cut core sizes) |
| function | macro | 1.56 us | 11.3 to 11.5 min (slow, fast) |
| wakeup | macro | 1.51 us | 9.8 to 11.2 min |
| stress | macro | 2.5 us | 14.4 min (typical) |
| pdown | macro | 0.5 us | 0.9 to 1.3 min |
| feedthrough | chain | 1.045 us | 0.85 min a mismatch sample, 6 a corner |
| hold_step | chain | 1.85 us | 1.9 to 2.1 min |
| noise | chain | operating points and .noise | 5 to 9 s |
| startup | bh_bias into bh_follower | 1 us | 3.5 s |

Each time is the user time of `signoff sim signoff/bursthold.toml BENCH --corner
CORNER`, at the corner given. A whole `signoff run` of this configuration took
29 minutes of wall time and 193 minutes of CPU on 8 cores, with the planted
fault. Most of a macro bench's time goes into the sequencer's kit cells (464 of
the macro's 554 PSP instances), which is why the chain benches leave them out.

`.ci/run` prints its own wall time at the end. On a clean clone it took
28 minutes.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells and symbols, and the generated sequencer netlist |
| spice/ | the macro over the leaf cells |
| hdl/ | the wake-up sequencer |
| flow/ | synthesis of the sequencer to kit cells |
| benches/ | ngspice decks |
| measure/ | FFT, fits, settling and the device-voltage scan |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurements, their cases and the planted faults |
| doc/ | design review and design notes |
