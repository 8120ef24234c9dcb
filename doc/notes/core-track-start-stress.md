# bh_core: the start of track

## What failed

When ph2 falls and ph1 rises, the bottom plate of the boost capacitor floats:
Mreset has opened and Mtrack conducts only once the switch gate is a threshold
above the input. Mboost then charges the switch gate from the top plate, and
the charge comes out of the floating capacitor, so the bottom plate dips under
vss and the top plate and gate settle late. The first cut dipped to -0.145 V at
slow and -0.155 V at fast, its top plate reached 1.37 V at fast, and its gate
took 0.7 ns to rise at slow (figures from the design review, review of the
first cut). The boost, compensation and bottom-plate capacitors were resized
after that review (Cboost 21 um, Ccomp 5 um, Cbottom 16 um), which brought the
dip to about 30 mV but left the gate rising in 1.8 ns at slow.

## Cause of the slow rise

Ckick pulls the control node down from the top plate when ph1_b falls, by
Ckick over the control node's total capacitance. With a 5 um Ckick the control
node stops well above vss, so Mboost starts with little overdrive at -40 C, and
Mrelease, which is on while the gate is low, pulls control back up. The gate
creeps until it passes the bottom plate by a threshold, where Mcontrol takes
control to the bottom plate and the rise finishes regeneratively.

## Fix

| device | before | after | why |
|---|---|---|---|
| Mboost | 3 um, 2 fingers | 6 um, 4 fingers | twice the charging current for the same control level |
| Ckick | 5 um | 7 um | control lower at the start of track |
| Ccomp | 5 um | 8 um | ph1 rises while Mpulldown is still on (ph1_b falls about 60 ps later), so Ccomp lifts the bottom plate through Mpulldown before the gate draws its charge |

Ckick cannot grow much further. At the end of track ph1_b rises and lifts
control by the same ratio from the bottom plate, and the bottom plate is then reset to vss while Mrelease, long and weak,
is still bringing control down to the top plate. With a 10 um Ckick and an
8 um Ccomp, Mcontrol's drain-source voltage reached 1.412 V at fast, so 7 um is
used with the wider Mboost in its place.

## Results

Figures from benches/core_stress.sp (the core alone, phases from bench sources
with the clock generator's edges, a full-scale 19.0625 MHz input over 16
cycles). bottom_dip_mv is the lowest bottom plate in the first 5 ns of every
cycle, top_gate_v the largest top plate to gate voltage (Mboost and Mrelease),
gate_rise_ps the time from ph1 at half vdd to the gate reaching 0.75 vdd over
the input in the first track phase, and vmax_core_v the largest voltage across
any terminal pair of the core's devices.

| corner | bottom_dip_mv | top_gate_v | gate_rise_ps | vmax_core_v |
|---|---|---|---|---|
| slow, before | 27.0 | 1.150 | 1834 | 1.150 |
| slow, after | 1.7 | 1.142 | 458 | 1.142 |
| typical, before | 29.7 | 1.205 | 928 | 1.205 |
| typical, after | 14.3 | 1.202 | 429 | 1.202 |
| fast, before | 35.4 | 1.3217 | 558 | 1.3225 |
| fast, after | 28.2 | 1.3221 | 368 | 1.3223 |
| fast, Ckick 10 um and Ccomp 8 um | 24.1 | 1.3227 | 441 | 1.412 |

The switch gate-source voltage in track at vin = 0.4 V at slow is 0.887 vdd
after the change (core_dynamic, vgs_track_vdd), above the 0.85 vdd budget.

## Remaining excursion at fast

At the fast corner the worst pair of the core is 1.3223 V, 2.3 mV over the
limit, on Mpulldown (gate to drain, ph1_b to the bottom plate). It occurs when
ph2 falls at the end of recharge: Mreset's gate-drain capacitance pulls the
bottom plate 2 mV under vss while ph1_b still holds vdd, and 55 ps later ph2_b
lifts it again through Creset, so the top plate passes vdd by 2 mV over a gate
still at vss (Mboost, 1.3221 V). For the rest of the recharge the bottom plate
sits 0.1 to 0.2 mV under vss, so the listed excursions run for about 3.8 ns at
1.3201 V. This is edge coupling onto a node that a switch holds at a rail, of
the same kind as the Miller overshoot of a CMOS edge, and no device size of the
core removes it (Creset is already the smallest cap_cmim). Slow and typical
stay under 1.32 V with 178 mV and 118 mV of margin.

## In the macro

In the macro's stress bench the core's worst pair is set by the phase lines,
which overshoot vdd at their edges (see the note on edge overshoot). Every
worst pair below is the gate of Mreset against vss or the bottom plate, at the
moment ph2 overshoots.

| corner | vmax_core_v | ph2 at that moment |
|---|---|---|
| slow | 1.209 | 1.209 V on 1.14 V |
| typical | 1.240 | 1.240 V on 1.20 V |
| fast | 1.349 | 1.349 V on 1.32 V |

At fast Mpulldown follows at 1.337 V, with ph1_b at 1.361 V.

## Runs

The block bench runs from work/stress_blocks.toml:

    signoff sim work/stress_blocks.toml core_stress --corner slow
    signoff sim work/stress_blocks.toml core_stress --corner typical
    signoff sim work/stress_blocks.toml core_stress --corner fast

The "before" rows are the same bench with Mboost at 3 um (2 fingers), Ckick
and Ccomp at 5 um, drawn by layout/bh_core.py and extracted. The row with a
10 um Ckick is the same bench with Mboost at 3 um, Ckick at 10 um and Ccomp at
8 um. The macro figures come from the macro's stress bench:

    signoff sim signoff/bursthold.toml stress --corner slow
    signoff sim signoff/bursthold.toml stress --corner typical
    signoff sim signoff/bursthold.toml stress --corner fast
