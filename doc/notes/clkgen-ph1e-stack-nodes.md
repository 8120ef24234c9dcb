# bh_clkgen: stack nodes of the ph1e path

## Design

The ph1e path has two nands. In each, one input is static while the other
switches every cycle, and the stack node between the two nmos must neither
float nor be kicked past a rail by the switching gate.

| nand | upper nmos | lower nmos | stack node held by |
|---|---|---|---|
| modegate (1 um) | ph2_b | mode | 0.5 um pmos to vdd on mode |
| drive (32 um) | armed | early | 2 um nmos to vss on armed_b |

In the first mode mode is low, so the modegate's stack node sits at vdd and
armed stays low. drive_mid then sits at vss, and ph1e stays at vdd. In the
second mode drive_mid is at vss through the hold and at about vdd less a
threshold through the track.

## What failed

Each row is the stress_clkgen bench at the fast corner, on the schematic, with
one arrangement of the path.

| arrangement | worst new device | where |
|---|---|---|
| early on the upper nmos of a 6 um nand, armed on the lower, 0.5 um pull-up gated by armed | 1.5817 V (MNpulseb, drain to source) | first mode: the stack node is kicked to 1.58 V by each rise of early |
| drive nand with a 0.5 um pull-up on drive_mid gated by early | 1.4987 V (MParmed, drain to source) | first mode: drive_mid swings every cycle and kicks armed to -0.18 V through the 32 um gates |
| 0.5 um pull-down on drive_mid gated by armed_b, 2 um nmos in early | 1.4319 V (MNdrivem, gate to drain) | both modes: the fall of early kicks drive_mid to -0.11 V |
| 2 um pull-down, 1 um nmos in early | 1.4292 V (MNearly, gate to drain) | second mode: run falling in mid-track discharges drive_mid and kicks early below vss |
| mode on the upper nmos of the modegate | 1.4014 V (MNmodegateb, drain to source) | both modes, and the mode line is kicked 76 mV above vdd (1.3956 V on the bench's mode driver) |

## Cause

A stack node held only by a small device moves by the ratio of the switching
gate's overlap to the node's own capacitance. Where the device that holds it
is tied to the switching input, the node is switched instead of kicked. The
32 um drive nand couples strongly into whatever sits on its gates (armed,
early) when its stack node swings.

## Fix

The static input takes the nmos next to the node that must stay still, and
the stack node of the drive nand is pulled to vss while armed is low, so in the
first mode no node of the path swings except early. The pull-down and the nmos
of early are both 2 um. The armed inverter is 2/4 um, because on the drawn cell
armed_b also picks up ph2_b's edges through the wiring (see the note on the
drawn cell's second-mode stages). The path's devices then stay below the
generator's own worst, which is on the latch stack node as before.

| stress_clkgen | typical | slow | fast |
|---|---|---|---|
| drawn cell, worst new device, first mode | 1.2615 V | 1.2077 V | 1.3858 V (MNdrivem, gate to drain) |
| drawn cell, worst new device, second mode | 1.2660 V | 1.2129 V | 1.3821 V (MPmodegatea, drain to source) |
| drawn cell, block worst, first and second mode | 1.2872, 1.2869 V | 1.2528, 1.2525 V | 1.3910, 1.3910 V (MNlatch1b) |
| drawn cell before ph1e, block worst | 1.2876 V | 1.2525 V | 1.3919 V (MNlatch1b) |
| schematic, worst new device, first mode | 1.2561 V | 1.2252 V | 1.3808 V (MNmodegateb, drain to source) |
| schematic, worst new device, second mode | 1.2616 V | 1.2228 V | 1.3912 V (MPearly, drain to source) |
| schematic, block worst, first and second mode | 1.3148, 1.3144 V | 1.2872, 1.2862 V | 1.4128, 1.4119 V |
| schematic before ph1e, block worst | 1.3150 V | 1.2875 V | 1.4119 V (MNlatch2b) |

The block worst moves by about 2 mV from run to run with changes that do not
touch the latch (1.4122 to 1.4139 V at fast on the schematic with the
modegate's ph2_b inputs tied to vss). The stand-in bottom-plate switches see
ph1e's overshoot, 1.3366 V from gate to source at fast in the second mode on
the drawn cell, and the bench's driver of mode 1.3340 V.

## Runs

- drawn cell: `signoff sim work/stress_blocks.toml stress_clkgen --corner fast --out build/sim/stress_ext_fast` (also `typical`, `slow`), with the new devices picked from the scan of each raw file.
- schematic: the same with `-D clkgen_layout= -D clkgen_extracted=`.
- before ph1e: the previous bh_clkgen netlist, layout and stress deck from git, at the same three corners, with `-D clkgen=FILE -D clkgen_layout=FILE -D clkgen_extracted=FILE`.
- each failed arrangement: the netlist with the devices of the row changed, passed with `-D clkgen=FILE -D clkgen_layout= -D clkgen_extracted=` to the same bench.
