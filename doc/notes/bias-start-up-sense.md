# bh_bias: start-up circuit left on at the slow corner

## What failed

With the core NMOS moved towards weak inversion (W/L of 4 to 8), the start-up
circuit stayed on at the slow corner (ss, 1.14 V, -40 C). Its sense node st
settled at 0.44 V instead of near vss, so the kick device kept pulling on pb.
The two core branches then carried different currents (13.5 uA and 11.2 uA),
and the reference sat at a point set by the start-up circuit and not by the
resistor.

## Cause

The sense device MS2 (1 um at 0.5 um, gate on nb) was sized against the
pull-up MS1 for a core in moderate inversion. In weak inversion and cold, nb
is only about 0.44 V, and MS2 could not sink the pull-up current of about
0.9 uA.

## Fix

MS2 was widened to 2 um and the pull-up was weakened to 0.15 um at 10 um,
which passes 0.5 to 0.7 uA over the corners. The sense node now settles at 2
to 5 mV at every corner and the two core currents agree within 0.2%. The
pull-up still raises st within about 10 ns of en rising, because it only
drives the gate of the small kick device.

## Runs

The figures above come from a block testbench run while the cell was designed. That testbench is not kept in the repository, so they cannot be reproduced from it; the startup bench (`signoff sim signoff/bursthold.toml startup --corner slow`) shows the reference starting in 180 ns at the slow corner.
