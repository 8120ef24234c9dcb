# bh_core: bottom-plate switches and the second mode

## Design

The bottom plate of each hold capacitor (the Metal5 plate, the second
terminal of cap_cmim) is a node of its own, bottom_hp and bottom_hn. Mplate_p
and Mplate_n tie it to vss. Each is an sg13_lv_nmos of 40 um at 0.13 um in 16
fingers, with its source on vss and its gate on ph1e, the last port of
bh_core.

| port | direction | function |
|---|---|---|
| vdd, vss | supply | |
| in_p, in_n | input | differential input |
| hp, hn | inout | hold nodes (top plates) |
| ph1, ph1_b, ph2, ph2_b | input | phases of bh_clkgen |
| ph1e | input | bottom-plate switches, high in the first mode |

In the first mode ph1e stays at vdd and the bottom plates sit on vss through
the on switches. In the second mode ph1e falls before ph1, so the charge on
each bottom plate is frozen by a switch whose source is at vss, and it rises
again once the top switch is open. The core benches take ph1e from
benches/core_phases.inc, where bottom_plate=1 (`--at bottom_plate=1`) selects
the second mode with ph1e falling 150 ps before ph1 and rising 1 ns after it.
Both delays are estimates until the drawn clock generator gives its own.

## On-resistance

The first mode's tracking time constant is 426.8 ps at slow (Model bench,
Results), and the switch may add at most a tenth of it. The core_plate_ron
deck reads the resistance of a lone switch at 1 mV of drain voltage, and the
real part of the impedance from hp to vss at 100 MHz through the extracted
core in hold.

| corner | Ron, lone switch (ohm) | Ron through the core (ohm) | Chold (pF) | Ron x Chold (ps) | share of 426.8 ps |
|---|---|---|---|---|---|
| typical | 16.28 | 16.00 | 2.004 | 32.6 | 7.6% |
| slow | 17.07 | 16.79 | 2.204 | 37.6 | 8.8% |
| fast | 16.47 | 16.16 | 1.805 | 29.7 | 7.0% |

At slow the lone switch reads 18.5 ohm at 30 mV and 20.7 ohm at 60 mV of
drain voltage. The extraction carries capacitance only, so the resistance of
the vss route and of the vias between the plate and the switch is in none of
these figures.

## Floating bottom plate

The extraction gives 24.9 fF of wiring on each bottom plate (20.6 fF to vss,
mostly the Metal5 plate over the substrate, 3.1 fF to its own hold node and
0.73 fF to ph1e). With the switch's drain junction and overlap, the plate
carries 39.4 fF at slow, 39.3 fF at typical and 44.2 fF at fast (plate_load_ff,
from the change of the capacitance at hp when ph1e falls).

The core_bottom_step deck holds hp at 0.4 V and hn at 0 V through the 100 ohm
source, with bh_follower on each hold node, and reads the fifth hold in the
second mode. All figures are on the extracted core.

| figure | slow | typical | fast |
|---|---|---|---|
| bottom plate when ph1 falls, hp / hn (mV) | -14.0 / -12.8 | -13.8 / -12.9 | -14.3 / -13.8 |
| bottom plate before ph1e returns, hp / hn (mV) | -35.6 / -29.0 | -36.3 / -30.1 | -39.8 / -32.8 |
| hold-node step when ph1e returns, hp / hn (mV) | 31.7 / 26.0 | 32.3 / 26.8 | 35.4 / 29.3 |
| held value at the end of the hold, hp / hn (V) | 0.4025 / 0.0032 | 0.4026 / 0.0033 | 0.4025 / 0.0034 |

The first value is the switch's own charge, and the top switch's opening adds
the rest. The step is 0.89 times the plate's excursion at slow, so the hold
node's own load (the follower's input most of it) is near 0.27 pF while it
steps. In the first mode the same deck at slow holds 0.3975 V and -0.0020 V.
The second mode therefore raises the held values by 4.9 and 5.2 mV, which
comes out of the follower's headroom at slow, and moves the differential held
value by -0.3 mV of 400 mV.

## SFDR of the core alone

core_dynamic on the extracted core, 128 samples at bin 61, phases from
benches/core_phases.inc. The first column is the row's figure before the
bottom-plate switches were added.

| corner | before (dBc) | first mode (dBc) | second mode (dBc) |
|---|---|---|---|
| typical | 77.04 | 76.97 | 77.28 |
| slow | 75.99 | 76.05 | 76.40 |
| fast | 72.16 | 72.20 | 72.58 |

The third harmonic sets every figure. The second mode gains only 0.3 to 0.4 dB,
although it leaves the top switch's opening only the hold node's small share
of the held value. The part that both modes share therefore sets the spur at
every corner. This agrees with the static curves of the SFDR note (SFDR at the
slow corner, The slow corner's spur is static), where the follower's curve
alone gives -79 to -76 dBc and the chain from the input -78.6 to -73.1 dBc.

## Runs

    signoff sim work/core_modes.toml core_plate_ron --corner NAME
    signoff sim work/core_modes.toml core_bottom_step --corner NAME
    signoff sim work/core_modes.toml core_bottom_step --corner slow --at bottom_plate=0
    signoff sim signoff/core.toml core_dynamic --corner NAME
    signoff sim signoff/core.toml core_dynamic --corner NAME --at bottom_plate=1

with NAME typical, slow and fast, after `make cells layout`.
