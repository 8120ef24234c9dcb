# Benches: simulation time

## Every transient ran twice

The first function run at typical took 19.5 minutes of CPU for 1.56 us. Its
log showed the transient twice. In batch mode ngspice runs the .control block,
whose `run` does the analysis, and then runs the deck's analyses again. Every
deck with a .control block now ends it with `quit`, which halved the time.

## The dynamic bench passed signoff's limit

The dynamic bench at typical (3.96 us of the whole macro, with the sequencer as
kit-cell transistors) was stopped by signoff after 30 minutes, with seven other
runs on the machine. Both benches were given longer limits until the saved
vectors and the step bound below brought them under 20 minutes, and only the
stress bench keeps one (`minutes = 20`). Most of the time goes into the 34 kit cells of the sequencer,
464 of the macro's 554 PSP instances, which are evaluated at every time point although they
are static once ready has risen. The chain benches, which leave them out, run
five to ten times faster per simulated microsecond.

## Saved vectors and step bound of the macro benches

The macro decks saved every node and bounded each step at their 20 ps print
step, and the dynamic bench took 28 minutes of one core at slow. They now save
only the vectors that they read and bound the step at 250 ps, which is still
ten points in the shortest settling window that a figure reads. Both versions
ran at slow on the same netlists, the earlier decks as they stood in revision
f069b29 and the present ones, each with
`signoff sim CONFIG BENCH --corner slow` on a machine with six other runs.

| bench | figure | every node, 20 ps | read vectors, 250 ps | wall time |
|---|---|---|---|---|
| dynamic | sfdr_dbc | 62.551 | 62.521 | 31.5 to 14.2 min |
| dynamic | power_mw | 0.34082 | 0.34080 | |
| dynamic | hd3_dbc | -62.551 | -62.521 | |
| function | fit_err_mv | 0.14498 | 0.14634 | 11.0 to 4.4 min |
| wakeup | settle_ns | 579.9 | 579.9 | 12.1 to 4.6 min |
| pdown (fast) | idd_ua | 0.881727 | 0.88173 | 1.3 to 0.4 min |

No figure moved by more than 0.03 dB or 0.94 %. The dynamic bench's
source_vsd_mv moved from a .meas expression, which needs a node that is not
saved, into its .control block. It was not part of the comparison.

## The dynamic bench's step bound at each corner

The bound of 250 ps was chosen on the first cut at slow, above, where the third
harmonic was 14 dB larger. The review of the drawn core reported that at slow a 20 ps bound moved the SFDR from
76.20 to 76.82 dBc and the second harmonic from -115.9 to -97.3 dBc, on the
circuit as it stood before the follower, bias and clock generator were drawn.
That run was not repeated here. Runs at other bounds, with `--at step_bound=`
on benches/dynamic.sp:

| circuit | corner | 250 ps | 100 ps | 50 ps |
|---|---|---|---|---|
| before the drawing, SFDR (dBc) | slow | 76.20 | 75.98 | 75.96 |
| before the drawing, second harmonic (dBc) | slow | -115.9 | -107.8 | -115.7 |
| every cell drawn, SFDR (dBc) | typical | 77.15 | 77.23 | |
| every cell drawn, SFDR (dBc) | slow | 76.14 | 76.70 | |
| every cell drawn, SFDR (dBc) | fast | 72.49 | 72.62 | |
| every cell drawn, second harmonic (dBc) | typical | -114.1 | -115.7 | |
| every cell drawn, second harmonic (dBc) | slow | -112.6 | -121.9 | |
| every cell drawn, second harmonic (dBc) | fast | -129.1 | -112.7 | |
| every cell drawn, power (mW) | typical | 0.5647 | 0.5647 | |

At typical and fast the SFDR moves by less than 0.2 dB with the bound. At slow
it moves by up to 0.6 dB between bounds, with no trend from 250 to 20 ps, so
the slow corner's SFDR holds to about 0.6 dB. The second harmonic moves by up
to 18 dB, between -97 and -129 dBc. Without mismatch it is the simulator's, not
the circuit's. With six mismatch samples (doc/mismatch.md) its largest values
are -87.8 dBc at slow and -93.6 dBc at typical, within about 10 dB of that
spread, so those figures hold to a few dB. The 100 ps runs
took about as long as the 250 ps ones (10.6 to 11.9 minutes). The bound stays
at 250 ps, because the rows' figures hold there as well as at 100 ps.

Runs: `signoff sim signoff/bursthold.toml dynamic --corner CORNER --at step_bound=100p`
(and 50p), and the 250 ps figures of `signoff run signoff/bursthold.toml`. The
20 ps runs at typical and fast stopped at signoff's 30-minute limit.

## The dynamic bench passed signoff's limit again

A .ci/run of revision 7a3699f on the CI machine stopped the dynamic run at slow
after signoff's 30 minutes, so the sfdr row had no figure at slow and CI
failed. The same revision in a .ci/run on a clean clone here had taken 23.7
minutes for that run, with the three configurations on the eight cores, and
`signoff sim signoff/bursthold.toml dynamic --corner slow` alone took 21.0
minutes, with six other runs on the machine for its last five. So the run was
over the 20 minutes that a single run may take even with a core to itself.

The time goes into loading the devices. Over the first 1.2 us of the record at
slow, an iteration of the dynamic deck took 4.7 ms, against 0.75 ms for the
dynamic_bottom deck, the same record on the analog chain: the sequencer's kit
cells are evaluated at every iteration, although they are static once ready has
risen. Neither the step bound (above) nor the saved vectors are left to cut.

Cause: the configuration's reltol of 1e-4 sets both the Newton tolerance and
the time step's error bound, and at 1e-4 the record needs about twice the
iterations that it needs at 1e-3 (1.2 us of the dynamic_bottom deck at slow:
37935 iterations at 1e-4, 27074 at 3e-4, 18662 at 1e-3).

Fix: the dynamic deck sets `.option reltol=1e-3`, which follows the
configuration's options in the deck that signoff writes, and so replaces its
1e-4 for this deck alone. The 1e-4 figures are those of the clean-clone
.ci/run of revision 7a3699f. The 3e-4 and 1e-3 figures come from signoff's
run folders of that .ci/run, each with the `.option reltol=` line added where
the deck now has it and run with ngspice alone, six runs at once on the
machine.

| corner | figure | reltol 1e-4 | 3e-4 | 1e-3 |
|---|---|---|---|---|
| typical | sfdr_dbc | 77.21 | 77.31 | 77.27 |
| slow | sfdr_dbc | 76.13 | 76.21 | 76.06 |
| fast | sfdr_dbc | 72.52 | 72.45 | 72.60 |
| typical | power_mw | 0.5748 | 0.5749 | 0.5751 |
| slow | power_mw | 0.3578 | 0.3577 | 0.3576 |
| fast | power_mw | 0.9619 | 0.9623 | 0.9635 |
| typical | hd2_dbc | -121.7 | -111.7 | -111.2 |
| slow | hd2_dbc | -118.8 | -114.5 | -104.6 |
| fast | hd2_dbc | -123.2 | -124.1 | -119.6 |
| slow | wall time (min) | 21.0 in signoff sim, 23.7 in .ci/run | 14.1 | 10.0 |

SFDR moves by at most 0.10 dB and power by at most 0.17 %, within the 0.2 dB
and 2 % by which a macro deck's step bound and saved vectors may move its
figures, and below the 0.6 dB by which the slow corner's SFDR moves with the
step bound. The second harmonic moves by up to 14 dB and stays below -104 dBc;
without mismatch it is the simulator's, as above. Typical and fast took 9.8
and 9.4 minutes at 1e-3. The deck keeps 1e-3, which leaves the run at slow a
third of signoff's limit. `signoff sim signoff/bursthold.toml dynamic --corner
typical` on the changed deck gave the same figures as the 1e-3 column
(77.2717 dBc, 0.575138 mW) in 9.1 minutes, alone on the machine.
