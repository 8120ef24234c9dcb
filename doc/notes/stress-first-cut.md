# Device voltages of the first cut

## What failed

The stress bench (wake-up, full-scale tracking, en falling in mid-track and in
mid-hold, power-down, wake-up again) finds devices over 1.32 V at every corner.

| corner | largest (V) | excursions listed |
|---|---|---|
| typical | 1.571 | 417 |
| slow | 1.593 | 397 |
| fast | 1.640 | 374563 |

The switch pair and the followers stay under 1.32 V at typical and slow. At
the fast corner the core's bottom-plate reset and pull-down devices reach
1.35 V through the phase-line overshoot described in the clock generator's
note.

## Causes

Three mechanisms give all but a few of the excursions.

- Start-up of the reference. When en rises, en_b falls and the long pull-up
  MS1 (0.15 um by 10 um) turns on. Its channel couples the edge onto the sense
  node st, which has only a few fF of its own, and st dips to -0.36 V at
  typical. MS3 then sees 1.57 V from gate to drain and MS1 1.56 V from drain to
  source, for about 1 ns at each wake-up.
- Inner nodes of stacked gates. A node between two series devices that are
  both off is charged only through their overlap capacitance. When the gates
  switch, it is kicked past the rail and stays there for tens of ns, because
  only leakage returns it. This happens inside the kit's cells of the
  sequencer (the middle of the PMOS stack of sg13g2_nor3_1 reaches 1.57 V at
  typical, and an inner node of every sg13g2_dfrbpq_1 passes 1.52 V when en
  falls and resets it) and in the NAND stacks of the clock generator's gate
  and latch (1.40 V at typical).
- Overshoot at 1.32 V. At the fast corner every fast edge overshoots the rail
  by 20 to 70 mV through Miller coupling, so any device that already holds the
  full supply passes the limit. This is the case the design review raised for
  logic outputs, and it reaches the phase lines and the core as well.

## Status

The reference and the clock generator have since been changed, and the
sequencer is synthesised without cells taller than two devices. The notes on
the reference's enable timing, on the NAND stacks of the clock generator, on
edge overshoot at 1.32 V and on the stacked inner nodes of the kit cells give
the figures that followed. The bench now prints each block's worst beside
vmax_v.

## Runs

The figures were recorded in revision a263c9e from `signoff run
signoff/bursthold.toml` on the first cut, whose stress measurement wrote one
line for each excursion and which simulated the core from its schematic.
