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

bh_core is simulated from its extracted layout (capacitance only) in every
bench, and the other blocks from their xschem schematics, the sequencer as the
kit's standard-cell transistors. The figures below come from `signoff sim
signoff/bursthold.toml BENCH --corner typical,slow,fast -j 4` on this design,
and the feedthrough row with the record as kept (doc/notes/feedthrough-record-start.md).
Corners are typical (tt, 1.20 V, 27 C), slow (ss, 1.14 V, -40 C, worst-case
passives) and fast (ff, 1.32 V, 85 C, best-case passives). The datasheet
(doc/datasheet.md) gives every row with the run that made it.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| SFDR, 128 samples, bin 61 (dBc) | at least 60 | 77.06 | 76.20 | 72.26 | met |
| third harmonic, same record (dBc) | printed | -77.06 | -76.20 | -72.26 | |
| second harmonic, same record (dBc) | printed | -116.6 | -115.9 | -123.7 | |
| output noise at 85 C, estimate (uV rms) | at most 180 | 157.3 | 150.1 | 166.0 | met |
| hold-mode feedthrough, worst of 6 mismatch samples (dB) | at most -60 | -87.95 | -88.71 | -87.05 | met |
| hold step from its line (mV) | at most 0.5 | 0.0003 | 0.071 | 0.034 | met |
| droop over the hold (mV) | printed | 0.025 | 0.047 | 0.097 | |
| wake-up to 1 mV (ns) | at most 1000 | 580 | 580 | 580 | met |
| power-down current (uA) | at most 2, fast only | 0.031 | 0.007 | 0.94 | met |
| power (mW) | at most 1.6, typical only | 0.57 | 0.35 | 0.96 | met |
| largest device voltage (V) | at most 1.32 | 1.514 | 1.567 | 1.563 | not met |
| reference start (ns) | at most 400 | 174 | 250 | 128 | met |
| function, 32-sample sine fit (mV) | at most 4 | 0.055 | 0.057 | 0.102 | met |

The function record is the proof that the whole circuit works: the macro with
every analog block as transistors and the sequencer as kit cells wakes from
enable and tracks and holds a full-scale sine at each corner. The dynamic record
runs the same circuit, because the SFDR row reads the macro at its pins.

The noise row is an estimate, because ngspice has no periodic noise analysis.
It adds the sampled noise, from .noise at the hold nodes in track, to the
follower's noise, from .noise at the outputs in hold, each integrated from
100 kHz to 20 GHz.

The largest device voltage comes from the sequencer's kit cells, whose stacked
inner nodes float. The project's own blocks reach, at typical, slow and fast:

| block | typical (V) | slow (V) | fast (V) | own row at 1.32 V |
|---|---|---|---|---|
| bh_core | 1.240 | 1.209 | 1.349 | not met at fast |
| bh_follower | 1.112 | 1.038 | 1.278 | met |
| bh_bias | 1.216 | 1.162 | 1.332 | not met at fast |
| bh_clkgen | 1.297 | 1.266 | 1.400 | not met at fast |
| bh_seq (kit cells) | 1.514 | 1.567 | 1.563 | |

What remains at fast is edge overshoot at the 1.32 V supply. Each remaining
mechanism has three recorded attempts in doc/notes/ (stress-kit-cell-stacks,
stress-edge-overshoot, clkgen-overshoot, stress-bias-enables), and each row that
is not met is in `signoff/pending` with its best figure.

### The drawn core

bh_core measures 179.2 um by 77.3 um (13 860 um2). The kit's KLayout DRC finds
no error and netgen LVS matches (`signoff run signoff/core.toml`). The core alone,
extracted and loaded by bh_follower with its 1 pF per side, gives 76.9 dBc at
typical, 75.9 at slow and 71.9 at fast (core_dynamic). Each hold node sees its
two inputs within 0.091 fF of each other (delta_cds_ff, twin 0.082 fF).

![bh_core layout](doc/bh_core_layout.png)

Only bh_core is drawn. layout/bh_core.py, run with KLayout's Python by `make
layout`, reads the sizes and nets from build/cells/bh_core.spice and places the
kit's PCells (nmos, pmos, cmim, ptap1, ntap1, via_stack). One half is drawn and
placed twice, mirrored. Each switch is interleaved finger by finger with the
dummy that shares its hold node. The hold capacitors sit at the outer sides
with nothing routed over them, and the boost loop sits beside its switch. A
ptap1 row and well rings tie the substrate. Supplies and phases enter at the
top centre and the inputs at the bottom, and hp and hn are labelled on the hold
capacitors' top plates. `make layout-rules` measures LU.b and the wide-metal
spacing rules on the GDS, and `make layout-png` draws the picture.

### The sequencer

The wake-up sequencer's RTL (hdl/bh_seq.sv) runs inside the model in a
self-checking testbench in Icarus and Verilator, which checks bias_on, run and
ready against the counts of every wake-up and power-down, and the held output
after ready. A reset test in Icarus counts unknown outputs. Both give zero
(bench seq_sim). `make seq-slips`, outside CI, runs the bench on
copies of the RTL and the model with one-line slips, and
doc/notes/seq-bench.md lists what each gives. The stock OpenROAD flow takes the RTL through Yosys with
read_slang to a routed block on sg13g2_stdcell (bench seq_flow,
flow/seq_flow.sh), with the slow and fast corners and a 5% derate: the worst
setup slack is 4.30 ns, the worst hold slack 0.019 ns, and there is no DRC,
antenna or unrouted violation (doc/notes/seq-flow.md).

The macro benches simulate the sequencer as synthesised by flow/seq_netlist.sh
(42 cells, one clock inverter, no buffers), while the routed block that the
flow rows judge has 36 gates of the same kinds in place of 31, one clock
inverter for each register, three clock-tree buffers, a fanout buffer on en, a
tie cell and fill cells. The two netlists have not been checked for
equivalence.

### The model

hdl/bh_model.sv is a real-number SystemVerilog model of the macro with its
ports, which runs in Icarus and Verilator: a one-pole track, a sampling instant
that moves with the input, a transfer curve, a pedestal and a droop, seeded
kT/C and follower noise, and the wake-up from the sequencer's counts and the
reference's start. The model bench (`python3 -m model.bench`, bench model)
fits its parameters at each corner from block benches on the chain: a DC
staircase, a full-scale sine at bin 31 of 64, a step in track, the two .noise
runs and the reference's start. It then compares the model, with its noise
off, against its own 128-sample transistor record at bin 61, which it was not
fitted on. From `make model-bench` (doc/notes/model-bench.md):

| figure | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| model against transistors, 128 samples (dB) | at most 3 | 0.77 | 1.05 | 0.96 | met |
| model SFDR, 4096 samples, bin 1951, noise on (dBc) | at least 60 | 78.41 | 77.91 | 73.73 | met |
| model SNDR, same record (dB) | printed | 65.34 | 66.78 | 63.80 | |

Icarus and Verilator give the same 128 samples. The spectra at each corner,
model and transistors, are in doc/spectrum_typical.png, doc/spectrum_slow.png
and doc/spectrum_fast.png.

### Mismatch and crossings

`make mismatch` runs the dynamic record and the hold step with six mismatch
samples at typical and slow (doc/mismatch.md). The worst SFDR is 75.69 dBc at
slow and the worst second harmonic -87.6 dBc, and the hold step stays within
0.146 mV of its line.

`make crossings` runs each block's shortest bench at ss with 1.32 V and -40 C,
ff with 1.14 V and 85 C, ff with 1.32 V and -40 C, and with the passives against
the transistors (doc/crossings.md). Every row that those benches read is met
there.

Rows that are not met are listed in `signoff/pending`, which CI prints, with
core_sfdr, which the extracted core meets at every corner but signoff holds
open because the row's bench also holds the follower and the bias, its load,
which have no layout; only bh_core is drawn (bursthold: architecture and
budgets, Layout), so its pending row says this is signoff's limit.

## Running

The main job runs the whole macro at the typical corner:

```
make dynamic
```

It builds the cells, the sequencer and the core's layout, then runs the
function record, whose figures come within about 4 minutes of one core, and
then the dynamic record (128 held samples of a full-scale 19.0625 MHz tone at
40 MS/s), which takes about 11 minutes more.

The tests of the measurement code and of the layout rules:

```
make test
```

Both commands install the Python packages that the project imports
(requirements.txt) and make xschem's folder under HOME. `make signoff` runs the
whole sign-off of the macro and of the drawn core, `make datasheet` writes the
datasheet's results table from those two runs, and `.ci/run` does what CI does: it builds
everything, runs the tests and the layout rules, and runs signoff/bursthold.toml
and signoff/core.toml together.

## Requirements

| tool | use |
|---|---|
| signoff | the project's sign-off; required |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Yosys with read_slang | the sequencer, mapped to sg13g2_stdcell |
| KLayout, with its Python module in $PYTHON_EXE | the core's layout script, its picture, the own layout rules and the flow's GDS merge |
| OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2) | the sequencer's flow (`make seq-flow`, bench seq_flow) |
| Magic and netgen | extraction and LVS, run by signoff |
| Icarus Verilog and Verilator | the model and the sequencer's benches |
| Python 3 | measurements and their tests; `make setup` installs NumPy, pytest, Matplotlib and the klayout module from requirements.txt |
| IHP SG13G2 PDK under $PDK_ROOT | models, cells, PCells, xschem symbols and the DRC deck |

signoff judges every row of the specification at every corner. Its last line is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list.

## Simulation time

The benches run one ngspice thread each. Times are the wall time of one run
with eight runs sharing the eight cores of this machine, from `signoff sim
signoff/bursthold.toml BENCH --corner typical,slow,fast -j 4` and the stress
and feedthrough runs named in their notes.

| bench | circuit | simulated | minutes a run |
|---|---|---|---|
| dynamic | macro | 3.96 us | 9.4 to 10.7 |
| function | macro | 1.56 us | 3.5 to 4.0 |
| wakeup | macro | 1.51 us | 3.1 to 3.3 |
| stress | macro | 2.5 us | 5.0 to 5.7 |
| pdown | macro | 0.5 us | 0.3 |
| feedthrough | chain | 1.295 us | 0.8 to 1.0 a mismatch sample, 6 a corner |
| hold_step | chain | 1.85 us | 2.0 |
| noise | chain | operating points and .noise | seconds |
| startup | bh_bias into bh_follower | 1 us | seconds |
| model | chain, six block decks, then the model | 0.575 to 3.7 us a deck | 5.2 to 6.0 a corner (doc/notes/model-bench.md) |
| seq_sim | RTL in Icarus and Verilator | | 0.3 (`bash hdl/seq_sim.sh`, 20 s) |
| seq_flow | the sequencer through OpenROAD | | about 1.3 (doc/notes/seq-flow.md) |

The macro decks save only the vectors that they read, and bound their time step
no tighter than their figures need (doc/notes/bench-run-time.md and
doc/notes/stress-run-time.md). Most of a macro bench's time goes into the
sequencer's kit cells (464 of the macro's 554 PSP instances), which is why the
chain benches leave them out.

`.ci/run` prints its own wall time at the end.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells and symbols, and the generated sequencer netlist |
| layout/ | the core's layout script, its picture and the own layout rules |
| spice/ | the macro over the leaf cells |
| hdl/ | the wake-up sequencer, the real-number model and their testbenches |
| model/ | the model bench: block decks, fits and the spectra plots |
| flow/ | synthesis of the sequencer to kit cells, and its OpenROAD flow |
| benches/ | ngspice decks |
| measure/ | FFT, fits, settling and the device-voltage scan |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tests/ | tests of the measurements, their cases and the planted faults |
| doc/ | datasheet and its generator, design review, design notes, mismatch and crossings tables, plots and their script |
