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
wire loads, the sequencer as the kit's standard-cell transistors) and comes from
`signoff sim signoff/bursthold.toml BENCH --corner CORNER`, one run per bench and
corner, on the sources of this revision. Corners are typical (tt, 1.20 V, 27 C),
slow (ss, 1.14 V, -40 C, worst-case passives) and fast (ff, 1.32 V, 85 C,
best-case passives). No layout has been drawn yet, so no figure is from an
extracted layout, and there is no behavioural model yet.

RESULTS_TABLE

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
this machine, taken from the runs named above.

TIME_TABLE

The last `.ci/run` took CI_TIME of wall time on 8 cores.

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
