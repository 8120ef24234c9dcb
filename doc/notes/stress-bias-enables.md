# bh_bias: enable timing and device voltages

## Design

Every switch in the reference except the footer is driven from a slowed copy
of en, so that no node is left floating while a gate beside it swings by the
full supply.

| net | made from | edge | drives |
|---|---|---|---|
| en | the sequencer's bias_on | cmos | footer MF |
| en_d | en through RE (rhigh, 54 kohm) and CE (cap_cmim 4 x 4 um) | rc, about 2 ns | MI1/MI2, clamps MC1 and MC2 |
| en_b | inverter MI1/MI2 on en_d | cmos, slowed by its input | MS1, MC3, MC5, RD |
| en_bd | en_b through RD (rhigh, 54 kohm) and CD (cap_cmim 4 x 4 um) | rc, 2 ns after en_b | MC4, MI3/MI4 |
| en_dd | inverter MI3/MI4 on en_bd | cmos | switch MSW |

At power-down the footer opens first, while the core still carries its
current, so nf charges up to 60 to 80 mV before MC3 pulls nb to vss and
stops the core. nf therefore ends above vss instead of being pulled below it by
the footer's gate. At wake-up the footer closes first, the clamps release, MC4
lets go of st once MS1 has turned on, and MSW closes last.

During the start-up kick MS3 pulls pb down, and the gate-drain capacitance of
MN2 (16 um by 2 um) couples that fall into nb, which nothing drives until MP1
turns on. MS4 (0.5 um, gate on st, from vdd to nb) lifts nb at the same time,
so nb no longer dips below vss. CS (cap_cmim 5 x 5 um) on st makes st rise over
tens of ns, and CF (cap_cmim 10 x 10 um) holds nf while the footer is open.

## What failed

The first cut drove MC4 from en_b and the footer, the switch and the clamps
from en, with one inverter in between. When en rose, the fast fall of en_b
coupled through the long gate of MS1 onto st, which nothing held, and st dipped
below vss. When en fell, the footer turned off in the same edge that let MC3
pull nb down, and the gate capacitance of MN2 dragged ns and nf below vss. The
stress figures of that cell are in the note on the device voltages of the first
cut.

The slowed enables fixed both at typical and slow. At the fast corner (1.32 V
supply), three mechanisms were left, each a few mV past a rail:

- nf went 11 mV below vss when the footer turned off at power-down, because
  the footer still followed en_dd and opened after the core had stopped (MS3,
  drain to source).
- nb went 8 mV below vss during the start-up kick, through the coupling of MN2
  described above (MP1, drain to source).
- en_dd dipped below vss when en_bd fell, because the weak pull-down of MI3/MI4
  (0.15 um by 1 um) let the inverter's input edge couple into its output (MSW,
  gate to drain).

## Fix

The footer's gate moved from en_dd to en, MS4 was added, and MI4 became a
0.5 um by 0.13 um device. Unlike in the first cut, en_b now follows en
through the 2 ns of en_d, so the footer opens well before MC3 pulls nb down.
MI4 no longer needs to be weak, because the footer no longer hangs on en_dd.

| cell | typical | slow | fast | worst at fast |
|---|---|---|---|---|
| before | 1.2197 V | 1.1661 V | 1.3307 V | MS3, drain to source (nf at power-down) |
| footer on en | 1.2202 V | 1.1670 V | 1.3338 V | MSW, gate to drain (en_dd at wake-up) |
| and MS4 | 1.2123 V | 1.1512 V | 1.3338 V | MSW, gate to drain |
| and MI4 0.5 um by 0.13 um (as kept) | 1.2081 V | 1.1512 V | 1.3256 V | MP1, gate to drain (pb at wake-up) |

The figure is vmax_bias_v of the stress_bias bench. The block stays under
1.32 V at typical and slow with 110 mV of margin or more.

## What remains at the fast corner

At 1.32 V every rail that a node passes by a single mV puts a device over the
limit. What remains in the block at the fast corner is gate-drain coupling of
a switching edge into a node that its driver does not hold at that moment:

| node | event | peak | duration | devices |
|---|---|---|---|---|
| pb | MC1 releases at wake-up, pb rises 6 mV above vdd until the kick pulls it down | 1.3256 V | 2.3 ns | MP1 and MN2, gate to drain |
| en_bd | st falls at the end of the start-up, through the gate-drain capacitance of MC4 | 1.3249 V | 15 ns | MI3, gate to source |
| en | the driver of bias_on overshoots its rail on each edge | 1.3246 V (bench driver), 1.3324 V (sequencer flop in the macro) | 50 to 160 ps | MF, gate to source |

None of these is a floating stack node, and each is an edge coupled through a
gate-drain capacitance. They are listed with the edge overshoot at 1.32 V.

The overshoot of bias_on reaches the footer's gate because the footer now
hangs on en. Three attempts put a filter between en and the footer's gate:

| attempt | change | fast | typical |
|---|---|---|---|
| 1 | RF (rhigh 0.5 um by 4 um) from en to the footer's gate | 1.3256 V, MF 1.3224 V | stopped with 'timestep too small' at 1162.5 ns |
| 2 | RF 0.5 um by 20 um | 1.3256 V, but nf dips 4 mV below vss again at power-down (MS3 1.3242 V) | not run |
| 3 | RF 0.5 um by 4 um and 2 um by 2 um of cap_cmim on the gate | not run | stopped with 'timestep too small' at 1162.5 ns |

Taking the footer's gate from en_d, which is already filtered, turns the footer
off after MC3 has stopped the core, and nf dips 12 mV below vss at power-down
again (1.3320 V at fast, MS3 from drain to source). RF at 3 um and 6 um
stopped at the same instant as attempt 1 at typical. A cell that
breaks the typical run was not kept, so the footer's gate stays on en.

The start-up time and the power-down current did not change (see the notes on
the follower current over the corners and on leakage in power-down).

## Runs

The cell as kept:

- `signoff sim work/stress_blocks.toml stress_bias --corner typical` (also `slow`, `fast`)

The three earlier cells are the kept netlist with the change undone, passed to
the same bench with `-D bias=FILE` at each corner:

- before: `sed -e 's/^XMF nf en /XMF nf en_dd /' -e '/^XMS4 /d' -e 's/^\(XMI4 .*\) w=0.5u l=0.13u/\1 w=0.15u l=1u/' build/cells/bh_bias.spice > build/work/stress/trial/bias_previous.spice`
- footer on en: `sed -e '/^XMS4 /d' -e 's/^\(XMI4 .*\) w=0.5u l=0.13u/\1 w=0.15u l=1u/' build/cells/bh_bias.spice > build/work/stress/trial/bias_footeronly.spice`
- and MS4: `sed -e 's/^\(XMI4 .*\) w=0.5u l=0.13u/\1 w=0.15u l=1u/' build/cells/bh_bias.spice > build/work/stress/trial/bias_weakmi4.spice`
- then, for example, `signoff sim work/stress_blocks.toml stress_bias -D bias=build/work/stress/trial/bias_previous.spice --corner fast`
- the sequencer flop's overshoot on en: `signoff sim signoff/bursthold.toml stress --corner fast`, device xdut.xanalog.xbias.xmf
- filter attempt 1: `sed 's/^XMF nf en vss vss/XMF nf en_f vss vss/; s/^XRE en en_d vss rhigh.*/&\nXRF en en_f vss rhigh w=0.5u l=4u m=1 b=0/' build/cells/bh_bias.spice > build/work/stress/trial/bias_b9.spice`, then stress_bias with `-D bias=build/work/stress/trial/bias_b9.spice` at `fast` and `typical`
- filter attempt 2: the same with `l=20u` into bias_b10.spice, at `fast`
- footer on en_d: `sed 's/^XMF nf en vss vss/XMF nf en_d vss vss/' build/cells/bh_bias.spice > build/work/stress/trial/bias_b11.spice`, at `fast`
- filter attempt 3: attempt 1 followed by `sed 's/^XRF en en_f vss rhigh.*/&\nXCF2 en_f vss cap_cmim w=2u l=2u m=1/'` into bias_rfc.spice, at `typical`
