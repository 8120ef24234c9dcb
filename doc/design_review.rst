Design review
=============

The findings below are those of the review of the plan, which worked
concrete cases from the kit's models and process specification without
simulation. Each names the case that breaks the plan, the fix now in the
architecture, and the bench or run that covers it. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1 hold droop
     - ff, 1.32 V, 85 C, sample near 0 V: switch and dummy off at Vgs near 0
       leak about 3 nA/um, 0.4 mV in a 12.5 ns hold for 20 um, HD3 near
       -66 to -61 dBc, and a drift of 15 to 30 mV over a 1 us feedthrough
       record.
     - serious
     - Droop is a fourth SFDR share at -75 dBc. Switch and dummy at
       L = 0.13 um and 8 um wide (the plan's 10 um gave 59.5 dBc at the slow
       corner, see the SFDR design note), every sample read at the end of the
       hold, and offset and ramp removed before the feedthrough tone is read.
     - dynamic and hold_step at the fast corner, hold_step prints droop_mv,
       feedthrough removes offset and ramp (measure.feedthrough)
   * - R2 hold entry
     - ff, 1.32 V, in_p at 0.4 V: the top plate at 1.57 V at the end of track,
       so the charging PMOS and the top-plate PMOS see up to 1.57 V, and a
       power-down entry with clk high overlaps ph1 and ph2.
     - serious
     - The fall of ph1 first takes the switch gate to the bottom plate, the
       gate and the bottom plate go to vss together on ph2, the charging
       PMOS gate follows the switch gate, the top-plate PMOS gate is held at
       the bottom plate, run gates clk ahead of the non-overlap latch, and
       the lower pull-down device is no wider than its cascode.
     - stress bench (full-scale hold entry, en falling in mid-track and
       mid-hold) at every corner
   * - R3 overshoot
     - fast corner at 1.32 V: a logic output held at vdd is kicked 15 to
       30 mV above it by Miller coupling on a fast input edge.
     - serious
     - Fast edges only on the ph drivers, which are sized to hold their
       outputs hard, and slow edges elsewhere. The stress bench lists every
       excursion over 1.32 V with device, pins, peak and duration.
     - stress row at the fast corner with its excursion list
       (measure.stress)
   * - R4 follower
     - ss, 1.14 V, -40 C, hold node at 0.4 V: 0.19 V left for the current
       source, and 0.1 to 0.5 uA leakage per current source at ff, 85 C in
       power-down.
     - serious
     - Follower Vsg at most 0.5 V at slow and cold, current-source Vdsat at
       most 0.1 V with 0.1 V margin, follower Cgd counted on the hold node,
       and a stacked current source with no leakage path in power-down.
     - dynamic at the slow corner, source_vsd_mv printed by the dynamic
       bench, pd_current row
   * - R5 CPU time
     - about 40 macro transients and 18 feedthrough runs through a 20-clock
       wake-up with 530 logic PSP instances: 28 to 55 minutes on 8 cores.
     - serious
     - Feedthrough, hold_step, noise and the model run on the analog chain
       with run and bias_on from bench sources, the sequencer stays in the
       macro benches, and faults aim at chain rows.
     - CI prints its wall time, the README lists each bench's simulated and
       CPU time
   * - R6 boost capacitor
     - W = 20 um: boosted node 75 to 95 fF, Cb of 0.4 to 0.6 pF gives Vgs of
       0.81 vdd at vin = 0.4 V, slow.
     - minor
     - Cb at least 8 times the boosted node, Vgs bound stated at
       vin = 0.4 V. With a 0.49 pF Cb the gate keeps 88% of the precharge in
       track at typical, so Cb is about 7.4 times all that shares its charge,
       top-plate wiring included. A smaller Cb raised SFDR further but took
       Vgs under 0.85 vdd, so it was not taken.
     - core sizing notes and the stress and dynamic benches at slow
   * - R7 wake-up count
     - 2 + 12 + 4 + 2 clocks left out the synchroniser and gave the
       reference exactly its 400 ns.
     - minor
     - N_ref = 16, ready at 24 clocks (600 ns).
     - wakeup bench prints ready_ns and settle_ns
   * - R8 decap leakage
     - about 100 decap cells at 2.2 nA each add 0.2 uA in power-down.
     - minor
     - Fill cells only in the logic flow.
     - seq_flow, which routes the sequencer with fill cells and no decap;
       the pdown bench simulates the synthesised sequencer, which has no
       decap either
   * - R9 noise band
     - a band from 1 Hz counts the sampled noise twice, and one ending at
       1 GHz loses 20 to 40 % of the follower noise.
     - minor
     - Both .noise runs integrate from 100 kHz to 20 GHz.
     - noise bench, which states its band
   * - R10 headroom arithmetic
     - 1.14 - 0.4 - 0.55 V is 0.19 V, not 0.2 V.
     - minor
     - Fixed with R4.
     - as R4

Review of the first cut
-----------------------

The findings below came from the first cut's runs at the three corners and
from trying the README's commands in a clean clone with an empty HOME.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1 set-up
     - ``make test`` in a clean clone on a machine without pytest stops at
       "No module named pytest".
     - serious
     - ``make setup`` (a prerequisite of ``all``, ``cells`` and ``test``)
       installs requirements.txt and makes xschem's folder under HOME.
     - ``make test`` in a clean clone with an empty HOME and a fresh venv
       without pytest (27 passed), and .ci/run, which runs ``make all`` and
       ``make test`` with an empty HOME
   * - F2 SFDR at slow
     - 61.5 dBc on the schematic at slow and 60.9 dBc over three mismatch
       samples, HD3 on top. The gate's charge is dumped into the bottom plate
       while Mtrack still conducts, 0.14 V above the input at slow.
     - serious
     - Ccomp (ph1 to the pull node) grown from 3 to 8 um, so the switch opens
       on the ph1 edge and not on the input-dependent pull-down. Cboost 21 um,
       sized by the measured Vgs in track at vin = 0.4 V (0.887 vdd at slow,
       extracted core). The macro's dynamic record on the extracted core gives
       76.1 dBc at slow (76.1 to 76.3 dBc over three mismatch samples), 77.1 at
       typical and 72.3 at fast, HD3 on top.
     - core_dynamic (extracted core, hd3_dbc beside sfdr_dbc), dynamic at
       slow, ``make mismatch``
   * - F3 track start
     - the bottom plate floats until Mtrack conducts, down to -0.155 V at
       fast, with the top plate at 1.37 V.
     - serious
     - Mboost 3 to 6 um, Ckick 5 to 7 um and Ccomp 8 um, so the gate rises
       sooner and the bottom plate is lifted before the gate draws its charge.
       The dip at track start is 1.7, 14.3 and 28.2 mV at slow, typical and
       fast, the gate rises in 458 ps at slow, and the top plate stays within
       1.3221 V of the gate at fast (core_stress in work/stress_blocks.toml).
     - stress bench, vmax_core_v
   * - F4 device voltages
     - the device-voltage row at 1.640 V (fast) and 1.571 V (typical), three
       causes in the project's own circuits.
     - serious
     - delayed enables in the reference, with its footer on en and MS4
       lifting nb during the start-up kick; pull-ups on the clock generator's
       stacked inner nodes; the sequencer mapped without stacks taller than
       two. The project's own blocks stay under 1.32 V at typical and slow. At
       fast, edge overshoot remains in the core, bias and clock generator, and
       the kit cells' inner nodes remain at every corner, each with three
       recorded attempts in the notes and a row in signoff/pending.
     - stress bench with the worst of each block, one own row a block
   * - F5 kept decks
     - design notes gave figures from testbenches that were not kept.
     - minor
     - benches/follower_step.sp, benches/bias_pdown.sp and
       benches/clkgen_edges.sp are kept, run from work/blocks.toml and
       signoff/core.toml, and each note names the command behind its figures.
     - the notes' Runs sections
   * - F6 bench time
     - the macro benches saved every node, and dynamic took 28 minutes of one
       core at slow.
     - serious
     - the macro decks save only the vectors that they read and bound the
       step at 250 ps. At slow, dynamic went from 31.5 to 14.2 minutes and no
       figure moved by more than 0.03 dB or 0.94 % (the comparison is in the
       bench run-time design note).
     - .ci/run prints its wall time, the README lists each bench's time

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1 CI time
     - 193 CPU minutes paced by a 28-minute dynamic run, with core.toml
       started only after bursthold.toml.
     - serious
     - as F6, and .ci/run starts signoff/bursthold.toml and signoff/core.toml
       together.
     - .ci/run's wall time
   * - S2 SFDR against extraction
     - 0.9 dB of margin at slow over three mismatch samples, with gate wiring
       and the boost well junction not yet counted.
     - serious
     - as F2. The well junction is an explicit element
       (spice/bh_core_wells.inc) in the macro and the core bench, and every
       bench runs the extracted core.
     - core_sfdr at slow, dynamic at slow, ``make mismatch``
   * - S3 feedthrough balance
     - 10 um of in_n beside hp at minimum Metal2 space reads -59 dB.
     - serious
     - each switch is interleaved finger by finger with the dummy that shares
       its hold node, and the halves are mirrored. The extracted imbalance is
       0.091 fF (twin 0.082 fF) against an aim of 0.2 fF.
     - core_dynamic prints delta_cds_ff, feedthrough on the extracted core
   * - S4 fitting the model
     - the spur at slow is dynamic, so a staircase or slow ramps cannot fit it.
     - serious
     - the model bench fits a(v) and the droop from a coherent sine at bin
       31 of 64, read 3 ns after each fall and at the end of each hold, and
       compares the model with its own transistor record at bin 61 of 128,
       which it is not fitted on. The model is within 0.77, 1.05 and 0.96 dB
       of the transistors at typical, slow and fast (``make model-bench``).
     - model_agreement, and the boost-capacitor fault, which it catches
   * - S5 device-voltage route
     - kit cells' inner nodes at 1.57 V (nor3) and 1.52 V (dfrbpq_1) at
       typical, and nothing gated the project's own blocks.
     - serious
     - the stress bench prints the worst of each block beside vmax_v, and
       signoff/bursthold.toml holds stress_core, stress_follower, stress_bias
       and stress_clkgen at 1.32 V. The kit-cell attempts are a netlist
       without tall stacks (kept), dfrbp_1 as the flop and swapped gate inputs,
       and the overshoot attempts are edge rates and driver stages.
     - stress bench, one own row a block
   * - m1 LU.b
     - the kit's nmos PCell draws no N+ layer.
     - minor
     - layout/rules.py takes N+ as Activ outside NWell and not under pSD.
     - tests/test_layout_rules.py, drawn with the kit's PCells (an N+ strip
       that straddles 20 um from its tie passes at 19.90 um and fails at
       20.10 um), and ``make layout-rules`` on the drawn core in CI
   * - m2 model noise
     - noise moves a 128-sample model SFDR by up to 2 dB at fast.
     - minor
     - the 128-sample comparison runs the model with its noise off; only the
       4096-sample record has noise on.
     - model_agreement (sfdr_delta_db), model_sfdr_4096
   * - m3 core_dynamic edges
     - ideal phase edges move the slow result.
     - minor
     - core_dynamic takes its phase delays and ramps from
       benches/clkgen_edges.sp at slow.
     - core_sfdr
   * - m4 hold-node wire
     - the core's 20 fF estimate on hp and hn leaves with the drawing.
     - minor
     - 4 fF a side in spice/bursthold.spice for about 60 um of Metal3 from
       the hold capacitors' inner corners to the follower (0.069 fF/um over
       field, from the kit's extraction rules at typical).
     - every macro and chain bench
   * - m5 which circuit
     - the locked SFDR row reads the macro at its pins.
     - minor
     - dynamic stays on the macro, and the README names function as the
       whole-circuit proof.
     - dynamic, function

Review of the drawn core
------------------------

The findings below came from reading the built project after the core had
been drawn, with the runs that each names. D1 to D7 are from that reading,
and T2, T4, T5, n1, n7 and n8 from the review of the whole-macro plan. A
finding of the drawing itself, E1, is added.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1 core_sfdr open
     - core_sfdr was pending with a reason that blamed signoff, while its
       bench held bh_follower and bh_bias, which had no layout.
     - serious
     - bh_follower, bh_bias and bh_clkgen are drawn (layout/bh_follower.py,
       bh_bias.py, bh_clkgen.py), and signoff/core.toml lists all four drawn
       cells. core_sfdr is met on a bench whose cells are all extracted.
     - core_sfdr in signoff/core.toml
   * - D2 (T4) configurations CI skips
     - signoff/blocks.toml and signoff/stress_blocks.toml sat in signoff/,
       where CI did not run them, and failed when run whole.
     - serious
     - both moved to work/ with the make targets that use them (``make
       crossings``), and .ci/run runs every configuration in signoff/ but
       the limits files.
     - .ci/run
   * - D3 (T5) CI time
     - 1963 s on a clean clone, 180 CPU minutes, and drawn cells make every
       bench longer.
     - serious
     - the benches simulate each drawn cell with its parallel fingers merged
       (E1), the configurations start together, and the README tables each
       bench's minutes.
     - .ci/run's wall time, the README's run-time table
   * - D4 fast aperture
     - at fast the switch opens later for a low input than for a high one,
       which sets the fast corner's third harmonic.
     - serious
     - the shift is recorded in the SFDR note (the pause after ph1 lies over
       the threshold at fast, and the bottom plate rises 171 mV over a 0 V
       input). Later runs at a low signal frequency and in the second mode
       show that it costs at most 0.84 dB there; the follower's static curve
       (-76 dBc) and the top switch's charge on the hold node (-82 to
       -84 dBc) set the fast corner's third harmonic in both modes
       (doc/notes/sfdr-second-mode.md).
     - core_aperture (work/core_aperture.sp), sfdr_core and sfdr_static
       (work/sfdr_modes.toml), dynamic at fast
   * - D5 static spur at slow
     - the slow corner's third harmonic is static, not from the sampling
       instant.
     - minor
     - the staircase with every cell drawn puts it in the follower's
       transfer curve (-79.0 dBc at slow, the hold nodes -106.0 dBc), as
       recorded in the SFDR note.
     - static_curve (work/static_curve.sp)
   * - D6 core_stress edges
     - benches/core_stress.sp claimed core_dynamic's phase edges but had
       others.
     - minor
     - both decks include benches/core_phases.inc, taken from the drawn
       clock generator at slow.
     - core_sfdr, core_stress
   * - D7 dynamic step bound
     - at slow, 20 ps steps moved the SFDR by 0.6 dB and the second
       harmonic by 18 dB against 250 ps, so the deck's statement did not
       hold there.
     - minor
     - the deck's comment and doc/notes/bench-run-time.md give what each
       bound gives at each corner (see that note).
     - dynamic with ``--at step_bound=100p``
   * - T2 LVS schematic
     - spice/bursthold.spice carried wire estimates and well junctions,
       which LVS refuses.
     - serious
     - spice/bursthold.spice is connectivity only. benches/analog_loads.inc
       holds the wire estimates and the well junctions, and the fixtures
       place them on the inner nets by hierarchical name.
     - every macro and chain bench
   * - n1 lock
     - the device-voltage row now records its attempts as out of reach, and
       the lock holds macro.limits.toml.
     - minor
     - the lock is copied again, macro.limits.toml with it; no configuration
       includes it until the macro is drawn.
     - signoff's lock check
   * - n7 output routes
     - the 30 fF output-route estimates inside bh_follower's schematic left
       with its drawing.
     - minor
     - benches/analog_loads.inc and the follower's block benches carry them,
       with the follower well's junction (48 fF a side from the drawn
       38.74 um by 6.80 um well, which the kit's junction model gives as 44.8
       to 51.5 fF over the output's range).
     - every macro and chain bench, follower_step
   * - n8 one follower
     - bh_follower held both followers, 143 um apart.
     - minor
     - bh_follower is one follower (vdd vss in out vbp), placed twice.
     - layout/bh_follower.py, LVS in signoff/core.toml
   * - E1 extracted fingers
     - Magic writes each finger as a device. The drawn cells became 431 PSP
       instances for about 100, and a chain bench ran over five times
       longer. Eight separate fingers carry 38% more gate capacitance than
       one eight-finger device, because the kit divides the outer fringe by
       ng.
     - serious
     - layout/reduce.py merges parallel fingers of the extraction into one
       device each, with summed width, fingers, areas and perimeters, and
       the configurations simulate that netlist as each cell's
       ``extracted``.
     - finger_caps (work/finger_caps.sp), tests/test_reduce.py, signoff's
       pex check

Review of the second mode
-------------------------

The findings below are those of the review of the whole-macro plan that bear
on the second mode (T1, T3, T5, n2 to n6 and n9), each with the run that now
covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1 hold-node step
     - when ph1e returns, the isolated hold node steps by nearly the whole
       excursion of the floating bottom plate, in common mode, and a return
       at 3 ns would land in the droop windows and kick vbp from both
       followers at once.
     - serious
     - ph1e rises again 300 ps to 2 ns after ph1 falls. The second-mode
       hold-step bench prints the differential output's change over the last
       4 ns of the hold, with each output's own change beside it, and
       settle_bottom holds the differential one to 0.1 mV.
     - ph1e_return, settle_bottom (hold_step_bottom), core_bottom_step
       (work/core_bottom_step.sp)
   * - T3 ph1e lead window
     - the clock generator's delays spread by about 2 between corners and
       crossings, so a 100 to 200 ps window would not hold everywhere.
     - serious
     - the window is 100 to 250 ps at every corner and crossing. ph1e's
       fall is taken from the clock through fewer like stages than ph1's,
       so the lead is a difference of like delays.
     - ph1e_lead at the three corners, clkgen_edges at the five crossings
       (work/blocks.toml, the clock generator's bench of ``make
       crossings``)
   * - T5 CI time
     - a second-mode SFDR on the macro and the model's second-mode fit in CI
       would add about 80 CPU minutes.
     - serious
     - the second-mode SFDR runs on the analog chain with the mode from a
       source, the macro in the second mode is shown by a 32-sample function
       record, and the model's second-mode fit is ``make model-bottom``,
       outside CI. The README tables each bench's minutes.
     - sfdr_bottom (dynamic_bottom), function_bottom, macro_function_bottom,
       the README's run-time table
   * - n2 bottom-plate parasitic
     - the floating bottom plate's own capacitance raises the share of the
       input's change between the two falls that the held value keeps.
     - minor
     - the switch sits under the inner edge of its hold capacitor with a
       short Metal5 strap. The extraction gives 24.9 fF of wiring on each
       plate, 39 to 44 fF with the switch.
     - core_plate_ron (work/core_plate_ron.sp), noise_bottom's share
   * - n3 headroom
     - the bottom-plate switch's charge raises both held values, out of the
       follower's headroom at slow.
     - minor
     - hold_step_bottom prints the common-mode rise of the held outputs
       (common_step_mv), and dynamic_bottom prints the least source-drain
       voltage of the follower's current source over its record
       (source_vsd_mv), with the rise in it.
     - hold_step_bottom, dynamic_bottom
   * - n4 second-mode noise
     - the second mode takes a second sample on the hold node when the top
       switch opens after the bottom plate.
     - minor
     - noise_bottom adds that sample at the share of it that the held value
       keeps, measured by charge injection with the bottom plate floating
       and grounded.
     - noise_bottom
   * - n5 stress in the second mode
     - ph1e adds edges at 1.32 V.
     - minor
     - the stress bench's second wake-up runs in the second mode, and the
       clock generator's and the sequencer's stress benches scan both modes.
     - stress, stress_clkgen, stress_seq
   * - n6 wire estimates
     - ph1e and the mode line had no wire estimate.
     - minor
     - benches/analog_loads.inc carries ph1e's line and
       benches/macro_fixture.inc the mode line, set to the drawn routes once
       the macro was drawn.
     - every macro and chain bench
   * - n9 mode register
     - a mode flop loaded on en's release would break the timing exception
       on en.
     - minor
     - bh_seq loads mode on its step from OFF to REF, after the
       synchroniser, and en clears it. The sequencer's testbench checks the
       mode at each wake-up and that a change or a one-cycle pulse of the
       pin while en is high does nothing.
     - seq_bench (seq_sim), flow_setup and flow_hold
