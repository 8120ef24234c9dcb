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
typical corner. The figure is vmax_seq_v. These attempts were made on the Yosys
mapping that the benches simulated before the routed block
(doc/notes/seq-synthesis.md).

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

| corner | vmax_seq_v of the Yosys mapping as kept |
|---|---|
| typical | 1.5144 V |
| slow | 1.5672 V |
| fast | 1.5631 V |

## The reset edge in the routed block

The routed block of the OpenROAD flow (doc/notes/seq-routed-netlist.md) first
had a sg13g2_buf_1 on en, because en drives ten RESET_B pins and the Liberty's
default fanout limit is 8. The buffer gave eight flops a 0.20 ns reset edge
against the pin's 0.76 ns, and the kick above grew: vmax_seq_v rose to 1.5947 V
at typical. As the slowed-edge trial above showed, the kick depends on how far
RESET_B turns XN7 off before net4 turns XN6 off. Each attempt below is a flow run and its netlist in
stress_seq.

| attempt | change in flow/orfs/constraint.sdc | buffer on en | setup, hold (ns) | violations | cells, fill | vmax_seq_v typical, slow, fast |
|---|---|---|---|---|---|---|
| none | en driven by sg13g2_buf_1, as clk | yes | 4.2966, 0.0245 | 0 | 61, 95 | 1.5947, 1.6029, 1.6319 V |
| 1 | as none, with set_max_fanout 10 on en | yes | 4.2966, 0.0245 | 0 | 61, 95 | the same netlist byte for byte |
| 2, kept | en with no driving cell: set_drive 4.4 kohm, set_input_transition 0.6 ns, set_max_fanout 10 and set_max_capacitance 0.3 pF on en | no | 4.4213, 0.0184 | 0 | 60, 98 | 1.5223, 1.5672, 1.5547 V |

The first attempt changes nothing. OpenSTA takes a port's fanout limit from its
driving cell as well as from the SDC, and keeps the tighter, so en still reads
fanout 10 against 8 and the placer's repair_design still buffers it. In the
second the port has no driving cell, and its drive stands in for one: buf_1's
resistance at the slow corner, the 20 to 80% time of the benches' 1 ns edge, and
buf_1's capacitance limit. repair_design then finds no fanout violation, and the
final report lists no slew, capacitance or fanout violator, no DRC, antenna or
unrouted net. At the slow corner en reaches the RESET_B pins in 0.281 ns, against
0.398 ns through the buffer, hence the better setup slack.

With en on every RESET_B pin, the reset stacks are back at the Yosys mapping's
figures:

| corner | flop reset stacks (XN5) | vmax_seq_v | worst device |
|---|---|---|---|
| typical | 1.5144 V | 1.5223 V | nand2b_1 x72 XN1, drain to source, while the count runs |
| slow | 1.5672 V | 1.5672 V | dfrbpq_1 XN5 in state[0], en falling in mid-track |
| fast | 1.5257 V | 1.5547 V | nand2b_1 x72 XN1, drain to source |

The block's worst at typical and fast is now the upper NMOS of a two-input
stack in the count's decode, the mechanism of the first section, and no longer
the reset edge. The Yosys mapping's nand2b_1 gates reached 1.514 V at typical
the same way. In the macro's stress bench at fast the sequencer reaches 1.555 V,
on the same device, and its flops' reset stacks 1.5257 V.

## Runs

The trial netlists were written by the synthesis script with two settings for
trial runs, or by swapping pins in the committed netlist, and passed to the
bench with `-D seq=FILE`. flow/seq_netlist.sh now runs the OpenROAD flow with
the same two settings, so the first three lines below give routed netlists, and
the first line runs the routed block:

- as kept: `signoff sim work/stress_blocks.toml stress_seq --corner typical` (also `slow`, `fast`)
- first netlist: `SEQ_TALL_STACKS=1 bash flow/seq_netlist.sh build/work/stress/trial/seq_first.spice`
- attempt 2: `SEQ_DONT_USE='sg13g2_dfrbpq_*' bash flow/seq_netlist.sh build/work/stress/trial/seq_dfrbp.spice`
- attempt 3: `awk '$NF ~ /^sg13g2_(nand2|nor2|and2|or2)_1$/ {t = $3; $3 = $4; $4 = t} 1' cells/bh_seq.spice > build/work/stress/trial/seq_swap.spice`
- then, for example, `signoff sim work/stress_blocks.toml stress_seq -D seq=build/work/stress/trial/seq_first.spice --corner typical`
- slowed en edge: `signoff sim work/stress_blocks.toml stress_seq --corner typical --at enable_r=20k`
- routed block with the buffer on en: `bash flow/seq_netlist.sh build/seq_work/buffered.spice build/seq_work/buffered`
  with en under the SDC's driving cell; attempt 1 is the same with `set_max_fanout 10 [get_ports en]`
  (build/seq_work/port_fanout); attempt 2 is the committed SDC (`make seq`)
- each routed netlist: `signoff sim work/stress_blocks.toml stress_seq -D seq=FILE --corner typical,slow,fast -j 2`,
  the kept one as cells/bh_seq.spice without -D
- macro: `signoff sim signoff/bursthold.toml stress --corner fast`
