Design review
=============

The plan was reviewed before design work by reading and arithmetic on the kit's models. Each
finding below gives the failing case, its severity, the fix or the reason for none, and the test or
run that covers it now. Findings 8 and 12 are covered at ss_cold, which the corner runs of the
models configuration reach. Where the built design departs from the plan's fix, the entry says so.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - An undegenerated error pair compresses more than the residue it cancels, so IM3 rises with
       the code and the search returns code 0.
     - Blocks the trim rows
     - The plan degenerated M5-M6. The built pair is pseudo-differential (no tail, so no tail
       noise and no headroom loss); its own third-order term moves with the code. The case still
       holds at RF: IM3 rises with the code above a minimum below code 0.
     - ``make rf-null`` (runs/rf_null_tt.txt) and the three attempts in runs/; trim_code pending
   * - 2
     - The sense node lags at RF and the correction cancels little.
     - Defeats the technique
     - Held. Sense cascodes sized with the fingers, error pair kept small, gate bias with little
       capacitance, yet the correction lags the error by 30 degrees at 2.45 GHz, against a 14
       degree budget, so little of the RF residue can be cancelled.
     - gm_ff block bench (runs/gm_ff_block_tt.txt); the block run of IM3 against code
   * - 3
     - DC sweeps cannot see an AC-coupled correction.
     - Blocks the trim and model rows
     - IM3 against code is taken from an RF run of gm_ff with its real load. The model that will
       carry it is not built.
     - twotone's block run at every corner
   * - 4
     - An AC-coupled LO input cannot freeze the quad for the noise bench.
     - Blocks noise
     - lo_buf is DC-coupled with its common mode at lo_cm; the bench holds lo_p - lo_n at +300 mV.
     - noise prints frozen_gain_db beside in_nv
   * - 5
     - A 100 kohm gate bias adds about 61 nV/rtHz at the input.
     - Blocks noise
     - Built as 1 Mohm rhigh behind 2 pF, a compromise with enable settling and the supply ramp
       (second review, case 5). pre holds the gates after enable. The case holds for the built
       design: each bias resistor adds about 5 nV/rtHz at the input at tt, within a total of 34
       nV/rtHz that flicker noise of the error pair, the sense cascodes and the bleeds dominates.
     - noise's share list names the bias resistors (xrb5, xrb6); startup covers pre
   * - 6
     - The quad current moves with the code and the corner.
     - Blocks IM3 at low codes and at ss_cold
     - The bleed has a fixed part and a code part equal to one error device, fed from the DAC's
       PMOS copy. At tt the quad current moves from 109 to 104 uA a side over codes 0 to 31. The
       reference resistor is rsil, whose temperature coefficient offsets the thermal voltage, so
       the currents span -15% to +23% over the corners instead of -33% to +42%.
     - gm_ff block bench (runs/gm_ff_block_tt.txt); twotone at each corner
   * - 7
     - The out node's capacitance costs gain.
     - Blocks the gain rows
     - Quad switches 7u/0.13u, error devices kept small, bleeds at L = 0.13 um, loads 3.9 kohm,
       degeneration 450 ohm. About 75% of the RF current reaches the quad at tt, and the gain is
       8.11 dB at ff_hot, 0.11 dB above the limit.
     - mixer at every corner
   * - 8
     - The out node falls near 0.40 V at the LO crossing at ss_cold.
     - Loses margin and IM3 at ss_cold
     - Switch sizing and the LO swing set the crossing level. The operating-point table of the
       stack at the crossing at ss_cold is not yet recorded; IM3 at ss_cold is -45.25 dBc.
     - lo_buf block bench at ss_cold; twotone at ss_cold
   * - 9
     - The sign of the sensed error was stated wrongly.
     - Confusion only
     - V_C - V_D = -e; M5 (sensing C) drains into out_n, M6 into out_p.
     - The block run's gain rises with the code as the correction grows
   * - 10
     - A separate replica adds noise.
     - Blocks noise
     - Sense fingers share gate and source with M1-M2.
     - noise share list (xm1s, xm2s, xm3s, xm4s)
   * - 11
     - The IM3 budget adds coherently to -46 dBc.
     - Loses margin
     - The trim searches the whole chain's minimum.
     - twotone at every corner
   * - 12
     - The follower's sink runs out of V_DS at the IF minimum at ss_cold.
     - Blocks the follower at ss_cold
     - Followers at L = 0.5 um, sinks at low density.
     - if_buf block bench at ss_cold (sink margin 81 mV at the two-tone minimum)

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - A degenerated error pair's transconductance barely moves with its current, so the trim
       cannot null the chain.
     - Blocks the trim rows
     - Held. The built pair is undegenerated, so the code moves its transconductance and its own
       third-order term. No null inside codes 4 to 27 was found at RF in three attempts.
     - runs/rf_null_attempt1.txt to 3; trim_code pending
   * - 2
     - A quad current of 1.3 times the RF peak cannot give both IM3 and gain.
     - Blocks IM3 or gain
     - Held in part. A PMOS source at ifx to let the quad carry more current was built and removed,
       because its noise doubled the IF noise and its headroom failed at ff_hot. More quad current
       at tt made IM3 worse (-44.3 against -44.8 dBc), because the IF minimum then left the on
       switches too little V_DS. The whole circuit now reaches -45.25 to -46.9 dBc with 0.1 to
       0.4 dB of gain margin.
     - twotone; if_buf block bench
   * - 3
     - The quad current is a small difference of large currents, and no row checks it under
       mismatch.
     - Ships clipping parts
     - Not built yet. Gain and IM3 on mismatch samples are listed as pending.
     - pending
   * - 4
     - The noise budget assumes transconductances the headroom rules out.
     - Blocks noise
     - Held. The frozen estimate is 21.8 nV/rtHz at tt, dominated by flicker noise of the error
       pair, the sense cascodes and the bleeds.
     - noise; pending
   * - 5
     - After a slow supply ramp with en high, the error-pair gates stay wrong for tens of
       microseconds.
     - Blocks gain and correction after power-up
     - Held for the plan. The gate bias is now 1 Mohm with 2 pF (about 2 us), pre is held while a
       slew detector sees the supply rising faster than about 25 mV/us, and ramps of 1 us, 20 us
       and 1 ms are run.
     - startup (ramp_settle_ns, the worst of the three ramps)
