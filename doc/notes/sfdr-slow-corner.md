# SFDR at the slow corner

## What failed

With a 10 um switch, 6 um gate pull-down and cascode and a 0.49 pF boost
capacitor, the dynamic bench gave 65.9 dBc at typical and 69.5 dBc at fast,
but 59.5 dBc at the slow corner (ss, 1.14 V, -40 C), against 60 dBc.

## Cause

The largest spur at the slow corner is the third harmonic (bin 55). The even
harmonics are below -115 dBc, because the circuit is symmetric and the bench
applies no mismatch. Reading the held samples 2, 5 or 8 ns before the end of
the hold changes the third harmonic by less than 0.1 dB, and the hold nodes
carry the same spur as the outputs, so it is set at the sampling instant and
not by the follower or by droop.

A wider switch made it worse, and so did a larger boost capacitor, while a
stronger gate pull-down made it better. The switch opens when its gate has
fallen to the input plus a threshold, and the threshold moves with the input
through the body effect. The pull-down and its cascode both see a gate drive
of vdd less the input, so they also slow down as the input rises. The sampling
instant therefore moves with the input, and at the slow corner the gate falls
slowly enough for this to reach -60 dBc at 19 MHz. A smaller gate node and a
stronger pull-down shorten the fall and the spread of the instant.

## Attempts

Each attempt ran the analog chain (clock generator, core, follower and
reference, with run and bias_on from bench sources) with the dynamic bench's
input, clock and load, 128 held samples from 0.2 us, by hand with ngspice on
netlists copied from the signoff run. That deck is not kept in the repository.
The chain reproduces the macro's figures within 0.2 dB at all three corners.

| switch (um) | pull-down and cascode (um) | boost capacitor (um side) | other | slow (dBc) | typical (dBc) | fast (dBc) |
|---|---|---|---|---|---|---|
| 10 | 6 | 18 | first cut | 59.5 | 66.1 | 69.6 |
| 14 | 6 | 21.5 | | 56.3 | | |
| 14 | 6 | 18 | | 57.6 | | |
| 10 | 6 | 24 | | 57.5 | | |
| 10 | 10 | 18 | | 60.4 | | |
| 10 | 6 | 18 | Mtrack 12 um | 59.2 | | |
| 10 | 16 | 18 | | 60.4 | | |
| 8 | 10 | 18 | | 61.6 | 68.2 | 70.3 |
| 8 | 16 | 18 | | 61.4 | | |
| 8 | 10 | 18 | Mtrack 3 um | 60.4 | | |
| 6 | 10 | 18 | Mtrack 3 um | 61.1 | | |
| 8 | 10 | 15 | Mtrack 3 um | 62.6 | | |
| 8 | 10 | 15 | | 63.4 | 69.4 | 70.8 |
| 10 | 10 | 15 | | 62.3 | | |
| 10 | 6 | 18 | Ckick 8 um | 59.4 | | |
| 8 | 10 | 18 | Ckick 8 um | 61.5 | | |

## Fix

The switch and dummy are now 8 um and the pull-down and its cascode 10 um, with
the boost capacitor unchanged. A 15 um boost capacitor gave 1.8 dB more, but it
leaves the boosted gate-source voltage at 0.84 vdd, under the 0.85 vdd that the
design review set. With the chosen sizes the boost capacitor keeps 88% of its
precharge on the gate in track at typical (1.057 V of 1.2 V, from the gate and
bottom-plate voltages of a short run at a 0.2 V input), so it is about 7.4
times everything that shares its charge, wire loads on the top plate included.

The macro's figures for these sizes are in the README.
