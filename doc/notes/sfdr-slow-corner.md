# SFDR at the slow corner

## What failed

The dynamic bench gives 65.9 dBc at typical and 69.5 dBc at fast, but
59.5 dBc at the slow corner (ss, 1.14 V, -40 C), against 60 dBc.

## Cause so far

The largest spur at the slow corner is the third harmonic (bin 55, -59.5 dBc).
The fifth is at -79.4 dBc, and the even harmonics are below -115 dBc, because
the circuit is symmetric and no mismatch is applied in this bench. Reading the
held samples 2, 5 or 8 ns before the end of the hold changes the third
harmonic by less than 0.1 dB, so it is set at the sampling instant and not by
the follower's settling or by droop during the hold. The function bench, at
8.75 MHz, fits its sine within 0.20 mV at the slow corner, which points at a
distortion that grows with frequency, such as the switch's on-resistance
varying with the input during tracking. The switch and the boost capacitor are
sized for about 0.85 vdd of gate drive at the slow corner, and the slow corner
also gives the follower its least current (111 uA).

## Status

Not fixed in the first cut. The next step is to split the shares of the switch
and of the follower, by driving the follower alone with the held waveform
through the hold node's impedance, and then to widen the switch or raise the
boost, checked against droop at the fast corner.

## Runs

The spectrum is from `signoff sim signoff/bursthold.toml dynamic --corner slow`
on this revision, read from its out.txt. The three SFDR figures are from
`signoff run signoff/bursthold.toml`.
