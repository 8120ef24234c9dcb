# bh_clkgen layout: the second mode's stages

## Design

The drive nand, whose 32 um stack has 16 fingers on each device, sits at the
left end of the lower row. The early inverter and the armed inverter end the
upper left chain, and the modegate sits beside dly2_1, which takes ph2_b as
well. The cell grows to the left, from 46.0 by 18.9 um to 67.0 by 18.9 um
(1265 um2), and the right half and the centre columns stay where they were.

| pin | edge | x from the centre line |
|---|---|---|
| vdd, vss, ph1, ph1_b, ph2, ph2_b, ph1e | bottom, Metal3 | -3, -2, -1, 0, 1, 2, 3 um |
| mode | top, Metal3 | -5.26 um |
| run | top, Metal3 | 3.55 um |
| clk | top, Metal3 | 7.53 um |

The drive nand's stack node runs on a Metal1 bridge over the lower nmos and on
a bar under the upper nmos, which goes on to the pull-down beyond the joiner.
The script routes the first mode's nets before the second mode's, so the
first mode's nets keep their tracks.

## What failed

| step | what was seen | cause | fix |
|---|---|---|---|
| first DRC | M1.e at the bar under the drive nand | the bar stood 0.18 um from the vss rail over a 9 um run, where 0.22 um is needed | the bar is 0.23 um from the rail |
| first DRC | V2.b on two trunks | armed and armed_b each had a pin in both rows 0.2 um apart in x, so two vias stood 0.2 um apart on the trunk | columns of one net closer than 0.5 um are joined on Metal3 and share one via |
| first extraction | nonoverlap 283.2 ps at typical against 278.9 ps before, and 286.4 ps once the first mode's nets had their old tracks back | with the modegate at the far end of the chain, ph2_b gained 6.7 fF, cpre1 2.3 fF and ph1_b 1.8 fF, mostly on ph2_b's long trunk to it and on the new columns beside cpre1's | the modegate sits beside dly2_1, early and armed end the chain, and the second mode's nets are routed last |
| stress on the drawn cell | 1.4068 V (MNdrivem, gate to drain) in the first mode and 1.4080 V (MPmodegatea, drain to source) in the second, at fast | armed_b, loaded by a 1/2 um inverter, passed the rails by 87 mV, with 1.07 fF of wiring to ph2_b from the output column beside the ph2_b joiner | the modegate's output leaves from the inner end of its bar, and the armed inverter is 2/4 um |
| extraction | 1.7 fF between mode and clk | mode's top pin stood 1 um from run and reached the modegate on a trunk beside clk's | mode leaves straight up from its gate, 8.8 um from run, and carries 1.3 fF |

The lead of ph1e on the drawn cell is in the note on the lead of ph1e.

## Result

`signoff run signoff/core.toml --only drc,lvs` passes DRC and matches LVS for
the four drawn cells, and `python3 -m layout.rules build/layout/bh_clkgen.gds`
passes both of the project's rules (farthest N+ 2.6 um from a tie). On the
drawn cell the first mode's figures, with the stand-in ph1e load, are:

| figure | corner | before ph1e | with ph1e |
|---|---|---|---|
| nonoverlap_ps | typical | 278.9 | 279.2 |
| nonoverlap_ps | slow | 383.0 | 383.4 |
| nonoverlap_ps | fast | 198.0 | 198.3 |
| nonoverlap_track_ps | typical | 297.3 | 301.2 |
| nonoverlap_track_ps | slow | 409.0 | 414.2 |
| nonoverlap_track_ps | fast | 210.6 | 213.2 |

The track entry's gap is 3 to 5 ps longer, because ph2_b, which ends the gap
through dly2_1, carries 2.8 fF more wire to the modegate. ph1e stays within
2 mV of vdd through the first mode.

## Runs

- `make layout`, then `signoff run signoff/core.toml --only drc,lvs`, with the net capacitances summed from build/reduced/bh_clkgen.spice and from the previous extraction.
- `signoff sim signoff/core.toml clkgen_edges --corner typical --out build/sim/ext_typical` (also `slow`, `fast`), and the previous cell with the previous deck at the same corners.
- `signoff sim work/stress_blocks.toml stress_clkgen --corner fast --out build/sim/stress_ext_fast`.
