# Device voltages: edge overshoot at 1.32 V

## Mechanism

When the input of a CMOS stage rises, the gate-drain capacitance of both
devices injects charge into the output before the NMOS has pulled it down,
while the PMOS that held the output at vdd is turning off. The output passes
vdd by about Rp Cgd times the input slope, and mirrors this at vss on the
other edge. The excursion falls with a slower input edge or a stiffer output,
but it is never zero for a finite edge. At the fast corner the supply is
1.32 V, the limit of the specification's device voltages, so a device that
already holds the full supply passes the limit on every such edge.

In bh_clkgen the largest excursions at the fast corner are on the smallest
nodes, those driven by 0.5 to 1 um devices from a fast input: the delay
inverters fed by the phase lines (dly1_1, dly2_1), their outputs ph1_fb and
ph2_fb, the latch outputs x1 and x2, and the NAND inner nodes, which switch as
CMOS nodes (see the note on the NAND stacks of the clock generator). Each
excursion lasts 25 to 40 ps. The phase lines overshoot by about 30 mV, which
reaches the switch pair as the note on Miller overshoot on the phase lines
describes, and the sequencer's output edges reach the reference's footer the
same way (see the note on the reference's enable timing).

## Attempts

Each attempt is the clock generator as kept with one change, run with the
stress_clkgen bench. The gap is nonoverlap_ps of the clkgen_edges bench at the
slow corner, which comes out of the track time.

| attempt | aimed at | change | fast | typical | slow | worst at fast | gap at slow |
|---|---|---|---|---|---|---|---|
| none | | the cell as kept | 1.4023 V | 1.2988 V | 1.2657 V | MNlatch1b, drain to source | 414 ps |
| 1 | input edge rate | rhigh 0.5 um by 4 um in series with the input of each delay chain, so the phase-line edge reaches the small inverters slowed | 1.3857 V | 1.2799 V | 1.2514 V | MNlatch2b, drain to source | 500 ps |
| 2 | driver structure | pull-ups of the NAND inner nodes widened from 0.5 to 1 um, to stiffen the nodes that overshoot most | 1.3915 V | 1.2907 V | 1.2583 V | MNdly2_2, gate to source | 423 ps |
| 3 | edge rate at the node | 2 um by 2 um cap_cmim on each of the seven small nodes (the three inner nodes, dly1_1, dly2_1, ph1_fb, ph2_fb) | 1.3729 V | 1.2597 V | 1.2242 V | MNdrv1, drain to source | 557 ps |

No attempt brings the block under 1.32 V at the fast corner. The third removes
the most, 29 mV, and the worst then moves to the phase driver, whose output
overshoot is set by the trade in the note on Miller overshoot on the phase
lines. It also widens the non-overlap gap by 143 ps at the slow corner, which
is taken from the track time. The cell is kept without any of the three, and
stays under 1.32 V at typical and slow.

## Runs

The trial netlists are made from the kept one and passed to the benches with
`-D clkgen=FILE`:

- as kept: `signoff sim work/stress_blocks.toml stress_clkgen --corner fast` (also `typical`, `slow`), and `signoff sim work/stress_blocks.toml clkgen_edges --corner slow`.
- attempt 1: `sed -e 's/^\(XM[NP]dly\([12]\)_1 dly[12]_1 ph[12]_b\) /\1s /' -e 's/^XMNdly\([12]\)_1 .*/&\nXRdly\1 ph\1_b ph\1_bs vss rhigh w=0.5u l=4u m=1 b=0/' build/cells/bh_clkgen.spice > build/work/stress/trial/clkgen_a1.spice`
- attempt 2: `sed 's/^\(XMP\(gatem\|latch1m\|latch2m\) .*\) w=0.5u/\1 w=1.0u/' build/cells/bh_clkgen.spice > build/work/stress/trial/clkgen_a2.spice`
- attempt 3: `sed 's/^XMPlatch2m .*/&\nXCnode1 gate_mid vss cap_cmim w=2u l=2u m=1\nXCnode2 latch1_mid vss cap_cmim w=2u l=2u m=1\nXCnode3 latch2_mid vss cap_cmim w=2u l=2u m=1\nXCnode4 dly1_1 vss cap_cmim w=2u l=2u m=1\nXCnode5 dly2_1 vss cap_cmim w=2u l=2u m=1\nXCnode6 ph1_fb vss cap_cmim w=2u l=2u m=1\nXCnode7 ph2_fb vss cap_cmim w=2u l=2u m=1/' build/cells/bh_clkgen.spice > build/work/stress/trial/clkgen_a3.spice`
- then, for example, `signoff sim work/stress_blocks.toml stress_clkgen -D clkgen=build/work/stress/trial/clkgen_a1.spice --corner fast`
