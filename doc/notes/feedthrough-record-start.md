# Feedthrough bench: start of the record

## What was found

With the extracted core and the reference's delayed enables, the feedthrough
bench failed at slow on mismatch sample 2, at -42.62 dB with a droop ramp of
10.97 mV/us, while the other samples and corners read near -88 dB. The record
then started at 0.2 us.

## Cause

The reference's start at slow had grown from about 180 ns to about 250 ns with
the delayed enables, and sample 2 starts later than the nominal. At 200 ns its
vbp was still falling and both outputs were still rising, so the record began
on a settling transient, which the ramp removal takes out only where it is a
straight line.

## Fix

The record starts at 0.45 us, after the specification's 400 ns limit on the
reference's start, and runs the same 16 tone periods. A bench that begins its
record after the bias may have settled reads the hold-mode path alone, which is
what the row is about. No limit moved.

| corner | feedthrough (dB), 6 mismatch samples | ramp (mV/us) |
|---|---|---|
| typical | -87.955 to -87.951 | -0.024 to -0.019 |
| slow | -88.716 to -88.712 | -0.0046 to -0.0045 |
| fast | -87.127 to -87.053 | -1.216 to -0.889 |

## Runs

- record from 0.2 us: `signoff sim signoff/bursthold.toml feedthrough --corner slow`,
  with `.tran 20p 1.045u` in the deck and `--start 0.2e-6` in the bench's post line
- record from 0.45 us, as kept: `signoff sim signoff/bursthold.toml feedthrough
  --corner typical,slow,fast -j 4`
