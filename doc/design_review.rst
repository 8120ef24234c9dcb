Design review
=============

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. They worked concrete cases by hand from the PDK's
models and process specification, and no simulation was run in the review.
Each finding below names the case that breaks the plan, the fix now in the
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
     - pdown bench, once the sequencer is routed (the flow is not run yet)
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
