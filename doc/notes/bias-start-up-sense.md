# bh_bias: start-up sense

## Design

The start-up circuit has a weak pull-up MS1 (0.15 um by 10 um) that raises the
sense node st once en_b falls. st drives the kick device MS3, which pulls pb
down, and MS4, which lifts nb, so the constant-gm loop leaves its zero-current
state. Once the core runs, nb turns on the sense device MS2 (2 um by 0.5 um),
which pulls st back to vss and ends the kick. CS (cap_cmim, 5 um by 5 um) on
st makes st rise over tens of ns, so the kick pulls pb down slowly.

| corner | st once running (mV) | reference start (ns) |
|---|---|---|
| typical | 2.7 | 174.2 |
| slow | 4.3 | 249.7 |
| fast | 2.5 | 127.7 |

## What failed

With the core NMOS moved towards weak inversion (W/L of 4 to 8), the sense
device of the first cut (1 um by 0.5 um) could no longer sink the pull-up
current at the slow corner (ss, 1.14 V, -40 C), where nb is lowest. st then
stayed well above vss after start-up, the kick device kept pulling on pb, and
the reference sat at a point set by the start-up circuit instead of the
resistor.

## Fix

MS2 was widened to 2 um and the pull-up weakened to 0.15 um by 10 um. st now
settles within 5 mV of vss at every corner, as the table shows, so MS3 and MS4
are off in normal operation. The pull-up only charges the gates of the kick
devices and CS, so a weak one is enough.

## Runs

- `signoff sim work/blocks.toml startup --corner typical,slow,fast --out build/work/stress/startup`, which prints sense_mv and start_ns.
