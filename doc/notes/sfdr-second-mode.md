# SFDR in the second sampling mode

## Design question

The second mode was expected to lift the fast corner's SFDR, because the first
mode's account (SFDR at the slow corner, The fast corner) put the fast
corner's third harmonic on the sampling instant, which moves by 19 ps between
a 0 V and a 0.4 V input. The second mode fixes the instant with a switch whose
source is at vss, yet the core alone gains only 0.38 dB at fast (72.20 to
72.58 dBc, Core bottom-plate switches, SFDR of the core alone). The runs below
find which mechanism sets the fast corner's third harmonic in each mode.

## Method

The sfdr_core deck is core_dynamic without its ac part. It reads the same
128-point record (bin 61, 40 MS/s, extracted core, follower and bias, phases of
benches/core_phases.inc) at five places: the source, the input pins and the
hold nodes in track 0.4 ns before ph1 falls, and the hold nodes and outputs at
the end of the hold. For each read, work/sfdr_stages.py gives the third
harmonic as a complex ratio to that read's own fundamental, and the
difference between successive reads is the third harmonic added by one step:

| step | from | to |
|---|---|---|
| track | input pins in track | hold nodes in track |
| sampling | hold nodes in track | hold nodes held |
| follower | hold nodes held | outputs held |

The same deck at bin 3 (0.9375 MHz, `--at signal_bin=3`) makes every error of
timing (aperture, droop while the input moves, the lead of ph1e) 20 times
smaller and leaves the static curves as they are. The sfdr_aperture deck holds
the input pins at DC levels (in_p at `level`, in_n at 0.4 V less `level`) and
reads the switch gates, the bottom plates and the held values. The static
curve is the chain deck of SFDR at the slow corner (The slow corner's spur is
static), run in both modes on the stand-in clock generator. All runs are on
the extracted core, follower and bias.

## Fast corner, stage by stage

Third harmonic in dBc, core alone, 128 samples.

| read or step | first mode, bin 61 | second mode, bin 61 | first mode, bin 3 | second mode, bin 3 |
|---|---|---|---|---|
| input pins, in track | -92.36 | -92.37 | -94.97 | -94.98 |
| hold nodes, in track | -99.24 | -99.21 | -94.27 | -94.28 |
| hold nodes, held | -81.16 | -81.57 | -83.99 | -81.95 |
| outputs, in track | -76.14 | -76.13 | -74.99 | -74.99 |
| outputs, held | -72.20 | -72.53 | -73.04 | -72.61 |
| track step | -95.84 | -95.88 | -115.84 | -115.86 |
| sampling step | -81.79 | -82.60 | -87.15 | -84.35 |
| follower step | -75.95 | -76.25 | -75.93 | -76.23 |

    signoff sim work/sfdr_modes.toml sfdr_core --corner fast --at bottom_plate=0
    signoff sim work/sfdr_modes.toml sfdr_core --corner fast --at bottom_plate=1
    signoff sim work/sfdr_modes.toml sfdr_core_low --corner fast --at bottom_plate=0,1 --at signal_bin=3

The held outputs at bin 61 reproduce core_dynamic (72.20 and 72.58 dBc). The
follower step is -76 dBc in both modes and at both frequencies, and it sits in
phase with the sampling step (both near 180 degrees), so the two add. Track-mode
distortion at the hold node, including the bootstrapped switch's on-resistance
at 19 MHz, is -96 dBc and plays no part.

At bin 3 the first mode gives 73.04 dBc, only 0.84 dB better than at bin 61.
Everything that depends on the sampling instant is therefore worth at most
0.84 dB on the output at fast. The second mode removes most of that part
(72.61 at bin 3 against 72.53 at bin 61), but its hold node carries a larger
static error (-81.95 dBc held at bin 3 against -83.99 in the first mode), so
the two modes end within 0.4 dB of each other.

## Static curves

work/static_curve.sp on the chain with the clock generator from its
schematic, cubic fit of work/static_hd3.py:

| fast corner | hold nodes from input (dBc) | outputs from hold nodes (dBc) | outputs from input (dBc) |
|---|---|---|---|
| first mode | -83.87 | -75.98 | -73.04 |
| second mode | -83.41 | -76.29 | -73.12 |

    signoff sim work/sfdr_modes.toml sfdr_static --corner fast --at bottom_plate=0,1

The DC staircase alone gives 73.1 dBc in both modes, against 73.09 dBc of the
second mode's dynamic record on the same chain. The fast corner's spur is
static in both modes.

## Sampling instant at DC

sfdr_aperture at fast, five DC levels. The bottom plate leaves vss (crosses
-2 mV) 200.4 ps before ph1 falls at every level and on both sides, within
0.1 ps, so the second mode's instant does not move with the input. The top
switch still opens at an instant that does (gate 0.3 V over its input):

| input on the pin (V) | 0 | 0.1 | 0.2 | 0.3 | 0.4 |
|---|---|---|---|---|---|
| top switch open, first mode (ps after ph1) | 78.3 | 77.9 | 75.6 | 65.4 | 59.3 |
| top switch open, second mode (ps after ph1) | 77.9 | 77.5 | 75.1 | 64.8 | 58.9 |

A cubic fit of the differential held value against the differential input
over the five levels gives:

| fast corner | gain | third harmonic on a full-scale sine (dBc) |
|---|---|---|
| first mode, held | 0.99916 | -83.75 |
| second mode, before ph1e returns | 0.98182 | -84.58 (opposite sign) |
| second mode, held | 0.99806 | -81.74 |

    signoff sim work/sfdr_modes.toml sfdr_aperture --corner fast --at bottom_plate=0 --at level=0,0.1,0.2,0.3,0.4 -j 2
    signoff sim work/sfdr_modes.toml sfdr_aperture --corner fast --at bottom_plate=1 --at level=0,0.1,0.2,0.3,0.4 -j 2

The first mode's figures come from the run log, because the deck's ph1e
measures find no edge when ph1e stays high. The fits agree with the held hold
nodes at bin 3 above. In the second mode the top switch's charge that reaches
the isolated hold node stays there, since the charge on that node is conserved
when ph1e returns. Before the return the hold node's gain is 0.982, and the
curvature that survives the return is 2 dB larger than in the first mode.

## Lead of ph1e

| ph1e lead (ps) | outputs, held (dBc) | sampling step (dBc) |
|---|---|---|
| 100 | -72.67 | -83.09 |
| 150 | -72.53 | -82.60 |
| 250 | -72.54 | -82.66 |

    signoff sim work/sfdr_modes.toml sfdr_core --corner fast --at bottom_plate=1 --at ph1e_lead=100p
    signoff sim work/sfdr_modes.toml sfdr_core --corner fast --at bottom_plate=1 --at ph1e_lead=250p

The lead's linear term does not reach the third harmonic. The remaining
1.7 dB between the second mode's sampling step at bin 3 and at bin 61 is not
the lead, and droop and the top switch's moving instant were not separated.

## Other corners, second mode

| corner | outputs, held (dBc) | track step (dBc) | sampling step (dBc) | follower step (dBc) |
|---|---|---|---|---|
| typical | -77.23 | -94.42 | -96.06 | -78.04 |
| slow | -76.41 | -89.57 | -98.33 | -77.59 |
| fast | -72.53 | -95.88 | -82.60 | -76.25 |

    signoff sim work/sfdr_modes.toml sfdr_core --corner slow --at bottom_plate=1
    signoff sim work/sfdr_modes.toml sfdr_core --corner typical --at bottom_plate=1 --out build/signoff/sfdr_typical

At typical and slow the follower sets the spur, and the sampling step is
18 to 21 dB under it. The track step grows toward slow (-89.6 dBc), where the
bootstrapped switch tracks 19 MHz less well, but stays 12 dB under the
follower. The first mode was not run stage by stage at these corners.

## Conclusion

At the fast corner the follower's static curve (-76 dBc) sets the third
harmonic in both modes. The hold node's static error from the top switch's
charge (-84 dBc in the first mode, -82 dBc in the second) adds in phase and
takes the figure to 72.2 to 72.6 dBc. The moving sampling instant of the first
mode costs at most 0.84 dB, and the second mode removes most of it, as
intended. The second mode does not remove the top switch's input-dependent
charge, which stays on the isolated hold node through the return of ph1e, and
it removes nothing from the follower. Track-mode distortion, the lead of ph1e
between 100 and 250 ps and the bottom-plate switch's own instant play no part
at fast.

Removing the hold node's term altogether would leave the follower's -76 dBc,
so the larger gain at fast lies in the follower's static curve. Which part of
the follower bends it at fast was not separated, and no circuit change was
tried.

## Configuration

work/sfdr_modes.toml takes bh_core, bh_follower and bh_bias extracted and
bh_clkgen from its schematic, which has ph1e, until the drawn generator does.
Build with `make cells seq layout` first.
