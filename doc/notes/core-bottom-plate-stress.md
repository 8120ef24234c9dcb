# bh_core: bottom-plate switch over 1.32 V at the start of track

## Design

Mplate_p and Mplate_n (40 um, 16 fingers) tie the hold capacitors' bottom
plates to vss, with ph1e on their gates (see the note on the bottom-plate
switches). In the first mode, and in every track phase of the second, ph1e
sits at vdd and each switch carries the whole current of its hold capacitor.

## What failed

core_stress on the extracted core at the fast corner (1.32 V) reads 1.339 V
in both modes, where it read no core device over 1.3223 V before the change
(Mpulldown, gate to drain). The worst device is now Mplate, gate to drain:

| mode | vmax_core_v | worst device | bottom plate, lowest |
|---|---|---|---|
| first | 1.3390 V | Mplate_p and Mplate_n, vgd | -19.0 mV |
| second | 1.3395 V | Mplate_p and Mplate_n, vgd | |

The gate to drain voltage passes 1.33 V six times in the 430 ns record, for
at most 325 ps each, at the start of the track phases whose hold node falls.

## Cause

When track starts, the hold node moves from the last sample to the input in
a few hundred picoseconds, and its capacitor's current of a few milliamperes
flows through the plate switch. Where the hold node falls, that current pulls
the drain 19 mV below vss, while the gate stays on vdd.

## Fix

None in the circuit. The dip follows the switch's resistance, so a switch
twice as wide would about halve it and still leave the gate to drain voltage
over 1.32 V at a 1.32 V supply, while it doubles the charge that the switch
leaves on the floating plate. The excursion stays under the core's recorded
worst at fast on the macro's stress bench (stress_core, 1.342 V on the reset
devices from phase-line overshoot). No wider switch was simulated, and the
macro's stress bench was not run with the new core.

## Runs

    signoff sim work/stress_blocks.toml core_stress --corner fast
    signoff sim work/stress_blocks.toml core_stress --corner fast --at bottom_plate=1

on the core extracted by `make cells layout`.
