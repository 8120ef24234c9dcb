# bursthold

bursthold is a differential track-and-hold hard macro on IHP SG13G2 for the
baseband ADC of a burst-mode receiver. It samples at 40 MS/s, takes 0.8 Vpp
differential around a 0.2 V common mode and drives 1 pF on each output. Each
sampling switch is an sg13_lv NMOS whose gate is bootstrapped from a precharged
cap_cmim, with a cascoded gate pull-down, the recharge PMOS's n-well on the
boosted node and cross-coupled dummy switches. Between packets the macro sits
in power-down and comes back through a counted wake-up. The pin bottom_plate
chooses, at each wake-up, whether the samples are taken on the hold capacitors'
top plates (the first mode, the default) or on their bottom plates (the second
mode, The second mode below).

```
   en, clk,     ┌─────────┐────────────────────────────────────► ready
   bottom_plate►│ bh_seq  │  bias_on   ┌─────────┐
                │ (logic) ├───────────►│ bh_bias ├──── vbp ────┐
                └────┬────┘            └─────────┘             │
                     │ run, mode   ┌───────────┐               │
                     └────────────►│ bh_clkgen │◄── clk        │
                                   └─────┬─────┘               │
                         ph1 ph1_b ph2 ph2_b ph1e              ▼
   in_p ───────────────────────►┌────────┴────┐  hp  ┌─────────────┐──► out_p ─┤ 1 pF
   in_n ───────────────────────►│   bh_core   ├─────►│ bh_follower │──► out_n ─┤ 1 pF
                                └─────────────┘  hn  └─────────────┘
```

## Results

The four analog leaf cells are drawn, and every bench simulates them from
their extracted layouts (capacitance only, with each group of parallel fingers
merged into one device, doc/notes/extraction-parallel-fingers.md). The
sequencer is simulated as the kit's transistor cells of its routed block, and
the wires between the blocks are estimates (benches/analog_loads.inc), set to
the drawn routes where those are longer. signoff/macro.toml runs the whole
macro extracted as one netlist (The macro, below). The figures below
come from `signoff run signoff/bursthold.toml` on this design, the feedthrough
row's worst over its six mismatch samples. Corners are typical (tt, 1.20 V,
27 C), slow (ss, 1.14 V, -40 C, worst-case passives) and fast (ff, 1.32 V,
85 C, best-case passives). The datasheet (doc/datasheet.md) gives every row
with the run that made it.

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| SFDR, 128 samples, bin 61 (dBc) | at least 60 | 77.27 | 76.06 | 72.60 | met |
| third harmonic, same record (dBc) | printed | -77.27 | -76.06 | -72.60 | |
| second harmonic, same record (dBc) | printed | -111.2 | -104.6 | -119.6 | |
| output noise at 85 C, estimate (uV rms) | at most 180 | 156.7 | 149.4 | 165.3 | met |
| hold-mode feedthrough, worst of 6 mismatch samples (dB) | at most -60 | -87.84 | -88.62 | -86.93 | met |
| hold step from its line (mV) | at most 0.5 | 0.0006 | 0.105 | 0.039 | met |
| droop over the hold (mV) | printed | 0.015 | 0.036 | 0.091 | |
| wake-up to 1 mV (ns) | at most 1000 | 580 | 580 | 580 | met |
| power-down current (uA) | at most 2, fast only | | | 1.18 | met |
| power (mW) | at most 1.6, typical only | 0.575 | 0.358 | 0.964 | met |
| largest device voltage (V) | at most 1.32 | 1.516 | 1.567 | 1.550 | not met, out of reach |
| reference start (ns) | at most 400 | 177.5 | 248.1 | 132.9 | met |
| function, 32-sample sine fit (mV) | at most 4 | 0.051 | 0.055 | 0.100 | met |

The function record is the proof that the whole circuit works: the macro with
every analog block as extracted transistors and the sequencer as kit cells
wakes from enable and tracks and holds a full-scale sine at each corner. The
dynamic record runs the same circuit, because the SFDR row reads the macro at
its pins. The third harmonic sets the SFDR at every corner. It comes mostly
from the follower's static transfer curve, and at fast the top switch's charge
left on the hold node adds to it; the sampling instant's move with the input
costs at most 0.84 dB there (doc/notes/sfdr-slow-corner.md and
doc/notes/sfdr-second-mode.md).

The noise row is an estimate, because ngspice has no periodic noise analysis.
It adds the sampled noise, from .noise across the hold capacitors in track, to
the follower's noise, from .noise at the outputs in hold, each integrated from
100 kHz to 20 GHz.

The stress bench wakes the macro twice, the second time in the second mode.
The largest device voltage comes from the sequencer's kit cells, whose stacked
inner nodes float. Its three recorded attempts make it out of reach, so it is
printed as unmet and may stand at a release. The project's own blocks reach,
at typical, slow and fast:

| block | typical (V) | slow (V) | fast (V) | worst device | own row at 1.32 V |
|---|---|---|---|---|---|
| bh_core | 1.230 | 1.190 | 1.342 | Mreset, gate to drain | not met at fast |
| bh_follower | 1.101 | 0.995 | 1.277 | MB | met |
| bh_bias | 1.218 | 1.166 | 1.343 | MS1, MS3 | not met at fast |
| bh_clkgen | 1.285 | 1.253 | 1.391 | MNlatch1b, drain to source | not met at fast |
| bh_seq (kit cells) | 1.516 | 1.567 | 1.550 | nand2b_1 while counting, a flop's reset stack at slow | |

What remains at fast is edge overshoot at the 1.32 V supply. Each remaining
mechanism has three recorded attempts in doc/notes/ (stress-kit-cell-stacks,
stress-edge-overshoot, clkgen-overshoot, stress-bias-enables), and each row that
is not met is in `signoff/pending` with its figure.

### The second mode

With bottom_plate high at a wake-up, each hold capacitor's bottom plate is
opened by its own NMOS switch to vss (40 um, 16 ohm, 7 to 9% of the tracking
time constant) on ph1e, which falls ahead of ph1. The charge on the capacitor
is frozen by a switch whose source is at vss, so the instant does not move
with the input. ph1e rises again once the top switch is open, and the hold
node then steps by nearly the whole excursion of the floating bottom plate,
in common mode. The pin may change only while en is low: the sequencer
registers it on its step from OFF to REF and keeps it until en falls, so a
change or a glitch while running does nothing until the next wake-up. In the
first mode ph1e stays high, and every row above is met with the bottom-plate
switches in place.

The project's own rows for the second mode are in signoff/bursthold.toml. The
SFDR runs on the analog chain with the mode from a source and the clock
through bh_clkgen (dynamic_bottom), because a macro record costs about 10
minutes of one core a corner; the whole macro in the second mode is shown by a
function record from enable with bottom_plate high. `make macro-bottom`,
outside CI, runs the same record on the macro extracted whole. Figures from
the same `signoff run` as above, with the first mode's beside them:

| row | limit | typical | slow | fast | first mode (typical / slow / fast) | status |
|---|---|---|---|---|---|---|
| SFDR, 128 samples, bin 61 (dBc) | at least 60 | 77.41 | 76.45 | 73.28 | 77.27 / 76.06 / 72.60 (macro) | met |
| hold step from its line (mV) | at most 0.5 | 0.0019 | 0.107 | 0.035 | 0.0006 / 0.105 / 0.039 | met |
| differential output's change over the last 4 ns of the hold (uV) | at most 100 | 2.9 | 33.8 | 30.9 | 0.3 / 29.8 / 33.8 | met |
| each output's own change there, p / n (uV) | printed | 54 / 51 | 584 / 550 | 64 / 64 | 21 / 514 / 42 (p) | |
| common-mode rise of the held outputs over track (mV) | printed | 3.76 | 5.87 | 4.02 | -2.53 / 0.24 / -3.30 | |
| least source-drain voltage of the follower's current source (mV) | printed | 379.0 | 260.3 | 557.4 | 383.3 / 264.8 / 561.6 | |
| output noise at 85 C with the second sample, estimate (uV rms) | at most 180 | 157.1 | 149.8 | 165.9 | 156.7 / 149.4 / 165.3 | met |
| ph1e falling ahead of ph1 (ps) | 100 to 250 | 177.3 | 247.0 | 125.0 | | met |
| ph1e rising after ph1 falls (ps) | 300 to 2000 | 555.3 | 757.8 | 394.6 | | met |
| function, 32-sample sine fit, macro with extracted cells (mV) | at most 4 | 0.051 | 0.056 | 0.093 | 0.051 / 0.055 / 0.100 | met |
| function, macro extracted whole, `make macro-bottom` (mV) | at most 4 | 0.052 | 0.056 | 0.094 | 0.052 / 0.058 / 0.100 | met |

The second mode's SFDR is above the first mode's at every corner, by 0.1 to
0.7 dB (the first mode's record runs at reltol 1e-3, the second's at 1e-4;
with both at 1e-4 the gain was 0.2 to 0.8 dB), because the third harmonic
comes mostly from the follower's static curve, which both modes share
(doc/notes/sfdr-second-mode.md). The common-mode
step of ph1e's return raises the held outputs by about 6 mV over the first
mode, which comes out of the current source's headroom: 260.3 mV is left at
slow, against 264.8 mV in the first mode. Each output is still moving by about
0.5 mV at slow at the end of the hold, in both modes, while their difference is
within 34 uV. The ph1e lead stays between 114.8 ps (ff, 1.32 V, -40 C) and
245.1 ps (ss with best-case passives) over the five crossings of the
specification's ranges (`signoff sim work/blocks.toml clkgen_edges --corner
ss_high_cold,ff_low_hot,ff_high_cold,ss_bcs_passives,ff_wcs_passives`, the
clock generator's bench of `make crossings`; doc/crossings.md was made before
the second mode), and within 3 ps of its 250 ps bound at slow. The planted fault tests/faults/ph1e_lead_inverted.patch feeds
ph1e's early inverter from ph1, so ph1e falls after ph1, and the lead row
catches it.

### The drawn cells

Each analog leaf cell is drawn by a short KLayout script that reads its sizes
and nets from the cell's xschem netlist and places the kit's PCells
(layout/bh_core.py, bh_follower.py, bh_bias.py and bh_clkgen.py, sharing
layout/drawing.py). The kit's KLayout DRC finds no error in any of them and
netgen LVS matches each (`signoff run signoff/core.toml`).

| cell | width (um) | height (um) | area (um2) | matching |
|---|---|---|---|---|
| bh_core | 179.2 | 78.5 | 14 075 | halves mirrored, each switch interleaved finger by finger with the dummy on its hold node, each bottom-plate switch under the inner edge of its hold capacitor |
| bh_follower | 39.4 | 41.2 | 1 623 | placed twice, mirrored, one beside each hold capacitor; MF in its own n-well on its source |
| bh_bias | 91.0 | 39.2 | 3 561 | the 1:4 pair as one row with a dummy at each end, R1 between two dummy segments |
| bh_clkgen | 67.0 | 18.9 | 1 265 | the two phases mirrored about the centre line, ph1e's driver to the left, the five phases leaving at 1 um pitch at the bottom |

signoff/core.toml holds one row on each drawn cell, every bench on extracted
cells:

| row | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| core_sfdr, the core alone loaded by the followers (dBc) | at least 60 | 76.93 | 75.98 | 72.19 | met |
| follower_settle, 0.8 V step to 0.1 mV (ns) | at most 12 | 5.32 | 7.68 | 3.68 | met |
| reference_start (ns) | at most 400 | 177.5 | 248.1 | 132.9 | met |
| clkgen_nonoverlap, hold entry (ps) | 150 to 600 | 279.5 | 383.9 | 198.5 | met |
| clkgen_nonoverlap_track, track entry (ps) | 150 to 600 | 301.5 | 414.7 | 213.5 | met |

Each hold node sees its two inputs within 0.091 fF of each other (delta_cds_ff
of core_dynamic, twin 0.082 fF). The boost n-wells on the core's top plates
(11.8 fF each) and the follower n-wells on the outputs (48 fF each) are
junctions that neither the MOS model nor the extraction carries, so the bench
fixtures add them (benches/wells.inc). `make layout-rules` measures LU.b and the
wide-metal spacing rules on each GDS, and `make layout-png` draws the pictures.

![bh_core layout](doc/bh_core_layout.png)

| bh_follower | bh_bias | bh_clkgen |
|---|---|---|
| ![bh_follower layout](doc/bh_follower_layout.png) | ![bh_bias layout](doc/bh_bias_layout.png) | ![bh_clkgen layout](doc/bh_clkgen_layout.png) |

### The macro

layout/bursthold.py places the five blocks as instances of their own GDS (the
four leaf cells and the sequencer's routed block) and draws the wires between
them, the supply rails, a ptap1 ring around the sequencer and the pins. It also
writes the macro's LEF abstract. The macro measures 266.08 um by 156.99 um
(41 771 um2). The kit's KLayout DRC finds no error in it, netgen LVS matches it
against spice/bursthold.spice over the leaf netlists and the routed sequencer,
and signoff's lef check accepts its abstract (`signoff run signoff/macro.toml`).

| block | place, lower left to upper right (um) |
|---|---|
| bh_core | (43.44, 1) to (222.64, 79.55) |
| bh_follower on hp, mirrored | (1, 34.40) to (40.44, 75.55) |
| bh_follower on hn | (225.64, 34.40) to (265.08, 75.55) |
| bh_clkgen, above the core's phase entry | (89.10, 96.85) to (156.05, 115.75) |
| bh_bias | (162.05, 96.85) to (253.02, 136.00) |
| bh_seq, inside a ptap1 ring on vss | (5, 99.35) to (55.4, 148.49) |

| pin | edge | metal |
|---|---|---|
| in_p, in_n | bottom | Metal3 |
| out_p | left | Metal3 |
| out_n | right | Metal3 |
| clk, en, bottom_plate, ready | top | Metal3 |
| vdd, vss | rails across the whole width, reachable from above | TopMetal2 |

The halves of the core, the followers, the hold-node routes and the outputs are
mirrored about the core's centre line, the phase lines drop straight from the
clock generator to the core's phase entry (17.9 um each, ph1e with them), and
vbp splits on the centre line into two equal branches. mode runs 154.1 um from
the sequencer to the clock generator, about 10 fF as its estimate. The drawn routes of vbp (73.9 fF) and
bias_on (17.1 fF) are longer than the first estimates, so the fixtures of
signoff/bursthold.toml carry those values; the other routes are shorter than
their estimates (doc/notes/layout-macro-route-loads.md).

signoff/macro.toml simulates the macro extracted whole, wires between the
blocks included, with only the n-well junctions added. Its row is the
function record from enable, and the same run prints the wake-up. `make
macro-bottom` runs the record in the second mode on the same netlist, outside
CI, and prints ph1e's lowest level over it, which must reach vss (at most
0.1 V, -14 mV at fast):

| figure | limit | typical | slow | fast | drawn cells, wires estimated |
|---|---|---|---|---|---|
| function, 32-sample sine fit (mV) | at most 4 | 0.052 | 0.058 | 0.100 | 0.051 / 0.055 / 0.100 |
| function in the second mode, `make macro-bottom` (mV) | at most 4 | 0.052 | 0.056 | 0.094 | 0.051 / 0.056 / 0.093 |
| ready (ns) | printed | 613.0 | 613.2 | 612.9 | 613 at every corner (wakeup) |
| output on its sine within 1 mV (ns) | printed | 579.9 | 579.9 | 579.9 | 579.9 for a 0.3 V DC input (wakeup) |

The planted fault of the assembly script (tests/faults/macro_vbp_one_follower.patch)
leaves vbp off one follower, and LVS refuses it.

![bursthold layout](doc/bursthold_layout.png)

### The sequencer

The wake-up sequencer's RTL (hdl/bh_seq.sv) runs inside the model in a
self-checking testbench in Icarus and Verilator, which checks bias_on, run,
ready and mode against the counts of every wake-up and power-down, and the held
output after ready. mode is a flop that loads bottom_plate on the step from OFF
to REF, after the two-flop synchroniser, so the timing exception on en holds
for it too, and en clears it. The bench checks that mode follows the pin at
each wake-up and that a change or a one-clock pulse of the pin while en is
high changes nothing. A reset test in Icarus counts unknown outputs. Both give zero
(bench seq_sim). `make seq-slips`, outside CI, runs the bench on
copies of the RTL and the model with one-line slips, and
doc/notes/seq-bench.md lists what each gives. The stock OpenROAD flow takes the
RTL through Yosys with read_slang to a routed block of 50.40 um by 49.14 um on
sg13g2_stdcell (flow/seq_flow.sh), its pins placed off the bottom edge
(flow/orfs/pins.tcl), with single-drive cells, no stack taller than
two, fill cells alone and no power ring: Metal1 rails with Metal4 and Metal5
straps, which the macro's supply reaches from above. With the slow and fast
corners and a 5% derate the worst setup slack is 4.40 ns and the worst hold
slack 0.015 ns, and there is no DRC, antenna or unrouted violation (bench
seq_flow, doc/notes/seq-flow.md).

The macro benches simulate that routed block: flow/seq_netlist.sh runs the
flow and writes its final netlist, with the clock-tree buffers, the tie cell
and the fill cells, as the kit's transistor cells (cells/bh_seq.spice, 68 cells
and 96 fill cells, compared with the built one by signoff's rebuilt check). en
drives the eleven flops' resets without a buffer, because a buffer's 0.2 ns edge
kicks their reset stacks further past the rails than the pin's own edge
(doc/notes/seq-routed-netlist.md). The same netlist is the sequencer in the
macro's LVS schematic.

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
fitted on. From `signoff run signoff/bursthold.toml` (doc/notes/model-bench.md
has the fitted parameters):

| figure | limit | typical | slow | fast | status |
|---|---|---|---|---|---|
| model against transistors, 128 samples (dB) | at most 3 | 0.58 | 1.27 | 0.46 | met |
| model SFDR, 4096 samples, bin 1951, noise on (dBc) | at least 60 | 78.38 | 77.79 | 73.35 | met |
| model SNDR, same record (dB) | printed | 65.39 | 66.83 | 63.80 | |

Icarus and Verilator give the same 128 samples. The spectra at each corner,
model and transistors, are in doc/spectrum_typical.png, doc/spectrum_slow.png
and doc/spectrum_fast.png.

The model takes bottom_plate and holds a parameter set for each mode, and uses
the set of the mode that its sequencer registers at wake-up. `make
model-bottom`, outside CI, fits the second set with the same block benches run
in the second mode, whose noise deck adds the second sample on the hold node,
and compares it with the second mode's own 128-sample record; `make
model-bottom-spectra` draws doc/spectrum_bottom_typical.png, _slow and _fast:

| figure, second mode | typical | slow | fast |
|---|---|---|---|
| model against transistors, 128 samples (dB) | 0.30 | 0.84 | 0.07 |
| model SFDR, 4096 samples, bin 1951, noise on (dBc) | 78.18 | 77.69 | 73.56 |
| model SNDR, same record (dB) | 65.36 | 66.79 | 63.79 |

| corner | first mode | second mode |
|---|---|---|
| typical | ![first mode, typical](doc/spectrum_typical.png) | ![second mode, typical](doc/spectrum_bottom_typical.png) |
| fast | ![first mode, fast](doc/spectrum_fast.png) | ![second mode, fast](doc/spectrum_bottom_fast.png) |

### Mismatch and crossings

`make mismatch` runs the dynamic record and the hold step with six mismatch
samples at typical and slow on the drawn cells (doc/mismatch.md). The worst
SFDR is 75.72 dBc at slow and the worst second harmonic -87.8 dBc, and the hold
step stays within 0.189 mV of its line. The mismatch and crossings tables, the
datasheet's plots and the first mode's model spectra were run on the drawn
cells before the macro was drawn and before the second mode, with the
sequencer as Yosys mapped it and the first estimates of vbp (8 fF) and bias_on
(10 fF); the tables above come from the sign-off after both.

`make crossings` runs each block's shortest bench at ss with 1.32 V and -40 C,
ff with 1.14 V and 85 C, ff with 1.32 V and -40 C, and with the passives against
the transistors (doc/crossings.md), on the drawn cells. Every row that those
benches read is met there. The non-overlap stays between 184 ps (ff, 1.32 V,
-40 C) and 403 ps (ss with best-case passives), and the fall of ph1 within
80.1 ps. doc/crossings.md was made before the second mode; the clock
generator's bench has since been run alone at the five crossings with ph1e
(The second mode, above).

Rows that are not met are listed in `signoff/pending`, which CI prints: the
four device-voltage rows, each with its figure and three recorded attempts.

## Running

The main job runs the whole macro at the typical corner:

```
make dynamic
```

It builds the cells, the sequencer, the four layouts and their extracted
netlists, then runs the function record, whose figures come within about
4 minutes of one core, and then the dynamic record (128 held samples of a
full-scale 19.0625 MHz tone at 40 MS/s), which takes about 11 minutes more.

The tests of the measurement code and of the layout rules:

```
make test
```

Both commands install the Python packages that the project imports
(requirements.txt) and make xschem's folder under HOME. `make signoff` runs the
whole sign-off of the macro and of the drawn cells, `make datasheet` writes the
datasheet's results table from those runs, and `.ci/run` does what CI does:
it builds everything, runs the tests and the layout rules, and runs every
configuration in signoff/ together. Outside CI, `make macro-bottom` runs the
macro extracted whole in the second mode, `make model-bottom` fits the model's
second parameter set, and `make crossings`, `make mismatch` and `make plots`
make the tables and plots of doc/.

## Requirements

| tool | use |
|---|---|
| signoff | the project's sign-off; required |
| ngspice 45 | every bench |
| xschem | netlists of the leaf cells |
| Yosys with read_slang | the sequencer, mapped to sg13g2_stdcell |
| KLayout, with its Python module in $PYTHON_EXE | the layout scripts, their pictures, the own layout rules and the flow's GDS merge |
| OpenROAD and OpenROAD-flow-scripts in $FLOW_HOME (platform ihp-sg13g2) | the sequencer's flow (`make seq-flow`, bench seq_flow) |
| Magic and netgen | extraction and LVS, run by signoff (`signoff extract` in the build, for the merged netlists) |
| Icarus Verilog and Verilator | the model and the sequencer's benches |
| Python 3 | measurements and their tests; `make setup` installs NumPy, pytest, Matplotlib and the klayout module from requirements.txt |
| IHP SG13G2 PDK under $PDK_ROOT | models, cells, PCells, xschem symbols and the DRC deck |

signoff judges every row of the specification at every corner. Its last line is
its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all
that failed is on the pending list.

## Simulation time

The benches run one ngspice thread each, and .ci/run starts every
configuration at once on the eight cores. Minutes are the wall time of each
run in a .ci/run on a clean clone of the design as it stands (3082 s in all,
nothing else on the machine), taken from the times at which each run's files
were written. The three configurations shared the eight cores, so a run's wall
time is above its CPU time.

| configuration | bench | circuit | simulated | runs | minutes a run | minutes in all |
|---|---|---|---|---|---|---|
| bursthold | dynamic | macro | 3.96 us | 3 | 15.3 to 15.6 | 46.5 |
| bursthold | function | macro | 1.56 us | 3 | 6.7 to 7.5 | 21.1 |
| bursthold | function_bottom | macro, second mode | 1.56 us | 3 | 6.8 to 7.7 | 22.0 |
| bursthold | wakeup | macro | 1.51 us | 3 | 6.5 to 7.6 | 21.5 |
| bursthold | stress | macro, both modes | 2.5 us | 3 | 11.9 to 12.1 | 36.0 |
| bursthold | pdown | macro | 0.5 us | 1 | 0.7 | 0.7 |
| bursthold | feedthrough | chain | 1.295 us | 18 | 2.3 to 3.9 | 54.6 |
| bursthold | hold_step | chain | 1.85 us | 3 | 3.9 to 5.3 | 14.1 |
| bursthold | hold_step_bottom | chain, second mode | 1.85 us | 3 | 3.5 to 3.6 | 10.6 |
| bursthold | dynamic_bottom | chain, second mode | 3.68 us | 3 | 2.9 to 3.2 | 9.0 |
| bursthold | noise, noise_bottom | chain | operating points and .noise | 6 | 0.3 at most | 1.2 |
| bursthold | clkgen_edges | drawn clock generator and core | 0.26 us | 3 | 1.0 to 1.1 | 3.1 |
| bursthold | startup | bh_bias into bh_follower | 1 us | 3 | seconds | 0.2 |
| bursthold | model | chain, six block decks, then the model | 0.575 to 3.7 us a deck | 3 | 6.8 to 7.6 | 21.8 |
| bursthold | seq_sim | RTL in Icarus and Verilator | | 1 | 0.3 | 0.3 |
| bursthold | seq_flow | the sequencer through OpenROAD | | 1 | 1.4 | 1.4 |
| bursthold | faults | feedthrough (18 runs), model (3), clkgen_edges (3) and seq_sim again on faulted copies | | | | 15.5 of wall time |
| core | core_dynamic | extracted core, followers and bias | 3.4 us | 3 | 7.5 to 8.3 | 23.7 |
| core | follower_step, startup, clkgen_edges | drawn cells | up to 1 us | 9 | 0.1 to 2.4 | 8.9 |
| core | drc, lvs, pex, the layout fault | four cells | | | | under 1 |
| macro | function | the macro extracted whole | 1.56 us | 3 | 13.4 to 14.9 | 42.3 |
| macro | drc, lvs, pex, lef, the assembly fault | the macro | | | | under 1 |

The runs add up to about 339 minutes of wall time on shared cores. bursthold's
spec stage took 33.9 minutes and its faults 15.5 more; the dynamic runs, at
reltol 1e-3 (doc/notes/bench-run-time.md), and the macro's function runs are
the longest. The second mode's SFDR runs on the analog chain, which leaves out
the sequencer's kit cells, so it costs about a fifth of the macro's dynamic
record; the macro extracted whole in the second mode is `make macro-bottom`,
outside CI, at about 10 minutes of one core a corner. The macro decks save
only the vectors that they read, and bound their time step no tighter than
their figures need (doc/notes/bench-run-time.md and
doc/notes/stress-run-time.md). Most of a macro bench's time goes into the
sequencer's kit cells (about 590 of the macro's 700 PSP instances), which is
why the chain benches leave them out. The drawn cells cost little, because
their extracted netlists merge parallel fingers
(doc/notes/extraction-parallel-fingers.md); Magic's netlists, with every finger
a device, made a chain bench over five times slower.

`.ci/run` prints its own wall time at the end.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | xschem leaf cells and symbols, and the generated sequencer netlist |
| layout/ | the leaf cells' and the macro's layout scripts, the extraction's finger merge and the own layout rules |
| spice/ | the macro over the leaf cells |
| hdl/ | the wake-up sequencer, the real-number model and their testbenches |
| model/ | the model bench: block decks, fits and the spectra plots |
| flow/ | synthesis of the sequencer to kit cells, and its OpenROAD flow |
| benches/ | ngspice decks |
| measure/ | FFT, fits, settling and the device-voltage scan |
| signoff/ | sign-off configurations, locked limits and the pending list |
| work/ | design-work configurations and decks outside CI (crossings, trial netlists, block studies) |
| tests/ | tests of the measurements, their cases and the planted faults |
| doc/ | datasheet and its generator, design review, design notes, mismatch and crossings tables, plots and their script |
