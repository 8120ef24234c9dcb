# Device voltages: stacked inner nodes of the kit cells

## Mechanism

The sequencer is synthesised to sg13g2_stdcell and simulated as the kit's
transistors. A node between two series devices that are both off is held only
by their capacitances. When one of the gates switches, the node takes a share
of the gate's swing through the gate and overlap capacitances and can pass a
rail. Only leakage brings it back, over tens of ns. This is a charge division,
so the edge rate does not change it.

In the first netlist the worst node was the middle of the PMOS stack of a
sg13g2_nor3_1. With the tall stacks gone, the worst is the reset stack of
sg13g2_dfrbpq_1 (XN5, XN6, XN7 in series from net6 to vss). When en falls in
mid-track, clkpos is low, so XN5 is off. RESET_B turns off XN7 at the foot, and
the flop's own reset then pulls net4 down, which turns off XN6 and carries its
channel charge into net9 and net8. Both nodes go 0.3 to 0.4 V below vss while P7
pulls net6 to vdd, and XN5 sees the full supply plus that dip from drain to
source for several ns. Every flop that holds a one when en falls does this.
When en falls in mid-hold, clkpos is high and net9 follows net6, so the node
does not float.

## Attempts

Each attempt is a netlist of the sequencer run with the stress_seq bench at the
typical corner. The figure is vmax_seq_v.

| attempt | aimed at | change | cells | vmax_seq_v | worst device |
|---|---|---|---|---|---|
| none | | first netlist, with nor3, nand4, o21ai, a21oi, xor2 and xnor2 | 34 | 1.5714 V | nor3 XP2, drain to source |
| 1, kept | cells without tall stacks | dont_use for every cell with three or more devices in series (nor3/4, nand3/4, or3/4, and3/4, a2*, o21ai, mux, xor2, xnor2) | 42 | 1.5144 V | dfrbpq_1 XN5, drain to source, en falling in mid-track |
| 2 | what switches at power-down | as 1, with sg13g2_dfrbp_1 as the flop, which differs from sg13g2_dfrbpq_1 in its output stage only and so shows whether the output load moves the kick | 42 | 1.5162 V | dfrbp_1 XN5, drain to source, en falling in mid-track |
| 3 | which input drives the outer device | as 1, with the two inputs of every nand2, nor2, and2 and or2 swapped | 42 | 1.5144 V | dfrbpq_1 XN5, drain to source |

The first attempt removes the three-high stacks and 57 mV, and is kept in the
synthesis script. What remains is set by the flops, whose reset stack is
kicked when en falls, and both flops with reset that the script allows share
this stack. The architecture resets the sequencer asynchronously from en, so
the power-down event itself cannot be moved off the stack without changing the
sequencer's function. Swapping the inputs of the two-input gates moves their
excursions between instances (the worst nand2 goes from 1.470 V to 1.477 V,
the worst nor2 from 1.494 V to 1.497 V), because each input of those gates
switches while the other is off at some point of the sequence. The
sg13g2_nand2b_1 gates, whose inverted input cannot be swapped, reach 1.514 V.

The reset stack only floats because RESET_B falls faster than the flop's own
net4. With the bench's enable source raised from 200 ohm to 20 kohm, which
slows the en edge, XN7 still conducts while net4 falls, and the
flop's worst drops to 1.460 V. The sequencer's worst then stays at 1.514 V, on
XN1 of a sg13g2_nand2b_1 while the count runs, so a slowed reset alone would
not bring the block under 1.32 V, and it was not built into the macro.

| corner | vmax_seq_v of the netlist as kept |
|---|---|
| typical | 1.5144 V |
| slow | 1.5672 V |
| fast | 1.5631 V |

## Runs

The trial netlists are written by the synthesis script with two settings for
trial runs, or by swapping pins in the committed netlist, and passed to the
bench with `-D seq=FILE`:

- as kept: `signoff sim work/stress_blocks.toml stress_seq --corner typical` (also `slow`, `fast`)
- first netlist: `SEQ_TALL_STACKS=1 bash flow/seq_netlist.sh build/work/stress/trial/seq_first.spice`
- attempt 2: `SEQ_DONT_USE='sg13g2_dfrbpq_*' bash flow/seq_netlist.sh build/work/stress/trial/seq_dfrbp.spice`
- attempt 3: `awk '$NF ~ /^sg13g2_(nand2|nor2|and2|or2)_1$/ {t = $3; $3 = $4; $4 = t} 1' cells/bh_seq.spice > build/work/stress/trial/seq_swap.spice`
- then, for example, `signoff sim work/stress_blocks.toml stress_seq -D seq=build/work/stress/trial/seq_first.spice --corner typical`
- slowed en edge: `signoff sim work/stress_blocks.toml stress_seq --corner typical --at enable_r=20k`
