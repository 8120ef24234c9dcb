# bh_seq: a failing bench exit turns the planted fault into a crash

## Design

hdl/seq_sim.sh runs the sequencer's bench in Icarus and Verilator and the reset
test, and prints `failures = N` and `unknown_outputs = N`. signoff runs it as
the command bench seq_sim, whose rows seq_bench and seq_reset must read 0, and
the planted fault tests/faults/seq_pre_count_short.patch must make seq_bench
fail.

## What failed

With the script changed to exit 1 after printing the counts whenever a check
failed, the patched copy gave in signoff:

    seq_sim typical: the command of bench seq_sim exited with 1: seq_sim: 18 failed checks and 0 unknown outputs
    row seq_bench, not measured: 1 of 1 runs gave no value

## Cause

signoff takes no figure from a command that exits non-zero, so both rows were
left without a value. A fault must turn a passing item into a failing one, and
a crash is no catch, so the planted fault would no longer count.

## Fix

The script exits non-zero on a failed check or an unknown output only when it
runs on its own. Under signoff ($SIGNOFF_DIR set) it exits 0 once both counts
are printed and the rows judge them. A missing tool, a failed build or run,
and a run that prints no count still exit non-zero in both cases.

## Runs

In a copy of the project with the patch applied,
`signoff sim signoff/bursthold.toml seq_sim --out build/sim/seq_sim` then gave
`failures=18` and "row seq_bench, missed: 18", and `bash hdl/seq_sim.sh` exited
with status 1. Without the patch both give failures = 0, and the script exits 0.
