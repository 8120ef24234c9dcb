# SFDR at the slow corner

## Sampling instant

The sampling instant is the fall of ph1. Ccomp, from ph1 to the pull node,
draws the pull node and, through the cascode, the switch gate down on that
edge. About 60 ps later ph1_b rises: Ckick lifts the control node over the top
plate, which turns Mboost off, and Mpulldown takes the gate the rest of the way
to the bottom plate. Until ph1_b rises, Mboost still feeds the gate from the
top plate against Ccomp, so the gate pauses at a level set by the ratio of
Ccomp to the gate and pull nodes. After ph1_b the gate falls at a rate set by
Mpulldown, whose drive is vdd less the bottom plate, so it falls more slowly
for a higher input.

If the pause lies above the switch threshold, the switch opens during that
input-dependent fall, and the threshold itself rises with the input through the
body effect. The instant then moves with the input and the third harmonic
grows. If the pause lies at or under the threshold, the switch opens on the ph1
edge, whose slope does not depend on the input.

## What failed

The first cut (switch and dummy 8 um, pull-down and cascode 10 um, Cboost
18 um, Ccomp 3 um, Cbottom 8 um, wire-load estimates on the schematic) gave
61.5 dBc at slow on the schematic and 60.9 to 61.5 dBc over three mismatch
samples, with the third harmonic (bin 55) on top and the second at -80 to
-87 dBc (figures from the design review, review of the first cut).

## Fix

| device | first cut | now | reason |
|---|---|---|---|
| Ccomp | 3 um | 8 um | the gate passes the threshold on the ph1 edge; 8 um also serves the start of track (see the note on the start of track) |
| Cboost | 18 um | 21 um | sized by the measured gate-source voltage in track at vin = 0.4 V at slow, 0.887 vdd with the extracted core |
| Cbottom | 8 um | 16 um | steadies the bottom plate while it floats |
| Mboost | 3 um | 6 um | start of track |
| Ckick | 5 um | 7 um | start of track |
| wire loads | estimates | extraction | the drawn core is simulated extracted in every bench |

The boost n-well's junction to the substrate is an explicit 11.8 fF element on
each top plate (benches/wells.inc), from the drawn well (32.70 um2,
30.20 um of perimeter) and the kit's n-well to substrate junction model.

## Results

All runs simulate the extracted core. The "before" column has Ccomp and Ckick
at 5 um, Mboost at 3 um and the earlier 12 fF well estimate, with the other
sizes as now.

| bench | corner | before | now |
|---|---|---|---|
| dynamic (macro), sfdr_dbc | slow | 76.07 | 76.11 |
| dynamic (macro), hd3_dbc | slow | -76.07 | -76.11 |
| dynamic (macro), hd2_dbc | slow | -109.75 | -117.11 |
| core_dynamic, sfdr_dbc | slow | 76.32 | 75.97 |
| core_dynamic, vgs_track_vdd | slow | 0.883 | 0.887 |

The step from the first cut's 61.5 dBc to the "before" column came with four
changes made together (Ccomp 3 to 5 um, Cboost 18 to 21 um, Cbottom 8 to 16 um,
wire-load estimates replaced by the extraction), which were not run one at a
time, so the share of each is not known. The changes of the "now" column,
made for the start of track, move the SFDR at slow by less than 0.4 dB.

Three mismatch samples of the macro at slow, with the sizes as now:

| sample | sfdr_dbc | hd3_dbc | hd2_dbc |
|---|---|---|---|
| 1 | 76.30 | -76.30 | -87.91 |
| 2 | 76.08 | -76.08 | -93.55 |
| 3 | 76.11 | -76.11 | -94.15 |

Mismatch raises the second harmonic from -117 dBc to -88 to -94 dBc and leaves
the third, the largest spur, within 0.2 dB. The SFDR at slow is 13 dB over the
63 dBc aim and 16 dB over the specification's 60 dBc.

At the other corners, with the sizes as now:

| bench | corner | sfdr_dbc | hd3_dbc | hd2_dbc | vgs_track_vdd |
|---|---|---|---|---|---|
| dynamic (macro) | typical | 77.06 | -77.06 | -116.57 | |
| dynamic (macro) | fast | 72.26 | -72.26 | -123.65 | |
| core_dynamic | typical | 76.90 | -76.90 | -117.87 | 0.850 |
| core_dynamic | fast | 71.91 | -71.91 | -120.53 | 0.815 |

Both stay over the 66 dBc aim. The fast corner is the lowest of the three, with
the third harmonic on top (see "The fast corner" below).

## The slow corner's spur is static

The third harmonic that sets the slow corner (76.1 dBc on the macro) can come
from the sampling instant or from a static curve. The static_curve deck (work/static_curve.sp, the chain with every cell drawn and extracted, a
17-step DC staircase over the full scale) reads the hold nodes and the outputs
at the end of each hold, and work/static_hd3.py fits a cubic to each stage and
gives the third harmonic that it would put on a full-scale sine:

| corner | hold nodes from input (dBc) | outputs from hold nodes (dBc) | outputs from input (dBc) |
|---|---|---|---|
| typical | -126.1 | -77.9 | -77.9 |
| slow | -106.0 | -79.0 | -78.6 |
| fast | -84.1 | -76.0 | -73.1 |

The follower's static transfer curve sets the slow corner's spur, within 2.5 dB
of the dynamic record's third harmonic, and the switch and hold capacitors add
nothing that shows. The follower's curve is the same at every corner to within
3 dB, so the bottom-plate mode, which moves the sampling instant only, will not
remove it. Which part of the follower bends its curve (the follower's own
drain-source voltage, or the current source's headroom at the top of the
range) was not separated.

    signoff sim work/blocks.toml static_curve --corner slow,typical,fast

## The fast corner

At the fast corner the sampling instant moves with the input. The
core_aperture deck (work/core_aperture.sp) holds in_p at 0 V and in_n at
0.4 V, with the phases of benches/core_phases.inc and the drawn cells
extracted, and reads the switch gate against its input after ph1 falls:

| corner | gate over input when ph1_b rises, 0 V / 0.4 V (mV) | switch at 0.3 V, 0 V / 0.4 V (ps after ph1) | shift (ps) | bottom plate over input, 0 V / 0.4 V (mV) |
|---|---|---|---|---|
| typical | 346 / 154 | 59.5 / 45.8 | 13.7 | 104 / 0 |
| slow | 186 / -63 | 42.0 / 36.3 | 5.7 | 56 / 0 |
| fast | 548 / 396 | 78.1 / 59.1 | 19.0 | 171 / 19 |

Ccomp takes the gate down on the ph1 edge, and the gate then pauses until
ph1_b rises, 53 ps later. At slow the pause lies at or under the switch
threshold, so the switch opens on the ph1 edge. At fast the threshold is lower
and the pause lies 0.4 to 0.55 V over the input, so the switch stays on until
Mpulldown takes the gate to the bottom plate. The gate's charge lifts the
bottom plate while Mtrack still conducts, 171 mV over a 0 V input and 19 mV
over a 0.4 V one, because Mtrack's drive falls as the input rises. For a low
input the gate therefore ends nearer its threshold, and the switch opens
19 ps later than for a high one. This shift sets the fast corner's third
harmonic (72.5 dBc on the macro).

It is not mended in the first mode. A larger Ccomp would lower the pause, but
the start of track and the slow corner's figures depend on the same device
(see the notes on the start of track and on clkgen overshoot), and the second
mode, whose instant is set by a switch with its source at vss, removes the
cause itself.

    signoff sim work/blocks.toml core_aperture --corner fast,slow,typical

Later runs (SFDR in the second sampling mode) show that this shift does not set
the fast corner's spur. The core alone gives 73.04 dBc at fast with the input
at bin 3, where a timing error is 20 times smaller, against 72.20 dBc at bin 61,
so the moving instant costs at most 0.84 dB. The follower's static curve
(-76 dBc at fast) and the hold node's static error from the top switch's charge
(-84 dBc) set it, in phase, as the static curve above already gives (-73.1 dBc
from the input at fast). The second mode removes most of the 0.84 dB but
neither static term.

## Runs

    signoff sim signoff/bursthold.toml dynamic --corner slow
    signoff sim signoff/bursthold.toml dynamic --corner typical
    signoff sim signoff/bursthold.toml dynamic --corner fast
    signoff sim signoff/bursthold.toml dynamic --corner slow --samples 3 -j 2
    signoff sim signoff/core.toml core_dynamic --corner slow
    signoff sim signoff/core.toml core_dynamic --corner typical
    signoff sim signoff/core.toml core_dynamic --corner fast

The "before" runs are the same commands with Ccomp and Ckick at 5 um and
Mboost at 3 um in cells/bh_core.sch, after `make all`.
