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

Review of the first cut on transistors
--------------------------------------

The first cut was run again on the whole circuit at several codes and corners, with two-tone
waveforms, operating points over the lo cycle and .noise at the lo's sidebands, and the revised plan
was read once more. The gain row is now taken at the trimmed code, which is stricter.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 13
     - The trim does no work: IM3 - 2G stays within -61.2 to -62.4 dBc over every code at tt, and the
       block run picked code 0.
     - Blocks the trim rows
     - The code bleed carries 0.4 of an error device's current, so the code moves the quad's current,
       and IM3 against code is V-shaped between the quad's depth and the switches' V_DS. The code is
       picked by the trim procedure on the model, and the whole chain's own search is recorded beside
       it.
     - trim and twotone at every corner; ``make sweep`` (runs/code_sweep.txt)
   * - 14
     - Gain and IM3 were met at different codes.
     - Blocks conv_gain or im3_trimmed
     - twotone takes the 10 mV gain at the code of its IM3 minimum.
     - twotone (conv_gain, im3_trimmed)
   * - 15
     - The quad limits the chain, so IM3 tracks the gain.
     - Leaves no margin
     - Resistor degeneration in place of the tails, lower lo levels, 20 um switches and rsil loads
       bring IM3 - 2G at the trimmed code to -63.82, -63.17 and -62.96 dBc at tt, ss_cold and
       ff_hot on the schematic, short of the plan's -64 dBc (open, in the failure notes).
     - twotone prints im3_2g_dbc at every corner
   * - 16
     - The noise bench counted the transconductor's 2 MHz flicker noise and divided by the frozen gain.
     - Blocks noise
     - Split at the quad: devices ahead of it at the lo's sidebands, folded by pi^2/8, devices after it
       at 2 MHz over the conversion-gain estimate. The transconductor is 2.4 times larger with
       source-degenerated bleeds.
     - noise at every corner, with each device's share
   * - 17
     - At ss_cold the tails and M1 had 0.11 and 0.16 V of V_DS at the lo crossing.
     - Loses margin at ss_cold
     - The tails are replaced by 100 ohm rppd a side and the lo levels are 60 mV lower.
     - ``make headroom`` (runs/headroom.txt)
   * - 18
     - make mixer took 7.7 minutes and ended in an error.
     - First use fails
     - make mixer runs only the mixer bench at code 16, with gain and IM3 from one run.
     - ``make mixer``
   * - 19
     - The two DAC outputs differed by 4.7% at ss_cold, and ready glitched at the enable edge.
     - The quad current drifts with the code; a false start is possible
     - The level-shift diode is removed and ready waits for the core through coreoff.
     - bias block bench (ready_rises, DAC mismatch); startup
   * - 20
     - Lighter degeneration cannot make IM3 against code V-shaped.
     - Would spend the trim attempts on a dead end
     - Not taken. The trim works through the quad's current.
     - runs/code_sweep.txt
   * - 21
     - The gain moves 1.7 to 2.6 dB between code 4 and the null.
     - Blocks conv_gain or im3_trimmed
     - conv_gain is judged at the trimmed code.
     - twotone at every corner
   * - 22
     - At ss_cold the follower caps the load drop near 0.43 V.
     - Blocks IM3 margin at ss_cold
     - The follower and its sink are in the headroom table. The AC-coupled follower is not built.
     - runs/headroom.txt
   * - 23
     - The noise allocation missed the row at 85 C.
     - Blocks noise at ff_hot
     - 5.4 nV/rtHz ahead of the quad and 2.6 after it at ff_hot on the schematic.
     - noise at ff_hot (ahead_nv, after_nv)
   * - 24
     - The model, from block benches, reads too little IM3 at high codes at ss_cold and picked code
       28 with the one-unit DAC step.
     - Blocks trim_code at ss_cold
     - The DAC has 4 fixed units and a 1.25-unit step, with the same current at code 16. The block
       benches stay as they are after three attempts (runs/trim_code_attempts.txt).
     - trim at every corner and on 10 samples at tt
   * - 25
     - The block benches of one mismatch seed draw different device mismatch from each other and
       from the whole chain.
     - Weakens trim_code_mismatch as a check of real parts
     - Written down in the failure notes; the quad current against code comes from the deck that
       holds every block in the top cell's order. Decks that all hold the five blocks give the
       whole chain's draws (sample 4: code 11 against 28) at four times the run time, which CI's
       budget does not allow; trim_code_mismatch stays pending.
     - trim on 10 samples at tt; ``make mismatch`` for the whole chain

Review of the drawn core
------------------------

The revision with gm_ff and quad drawn was run again as CI runs it, and its whole chain at the trim
procedure's codes with the extracted core and the schematic, with a split of the supply current by
block. The plan was fixed again and no limit was eased. Findings 30 to 32 concern the power-down
and the quadrature pair, which are not built yet (signoff/pending).

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 24
     - The drawn core lost about 1.5 dB of gain against the schematic, and the followers lost
       0.78 dB to their body effect.
     - Blocked conv_gain and function_tt
     - The followers sit in the kit's isolbox with the body at the source. gm_ff was redrawn as a
       common-centroid stack of four core rows whose out nodes never share a channel; the loss is
       0.92 dB at tt (runs/extracted_gain_attempts.txt, four attempts), against the plan's 0.6 dB.
     - twotone on the extracted core at every corner; runs/extracted_gain_attempts.txt
   * - 25
     - The quad current was the difference of the pair's and the bleeds' currents and spread
       fourfold over the corners at code 16.
     - Left the trim no room in trim_code and trim_code_mismatch
     - A common-mode loop in if_buf holds the loads' drop at a replica's (six loads carrying a dac
       current of 4 units and a one-unit step), so the quad current is 48 + 12 uA a code a side,
       within -12% to +23% of tt over the corners at code 16 with the reference's spread. The loop
       senses through a 9 MHz pole and crosses near 2 MHz, because at the tone spacing it would
       otherwise move the quad current and cost up to 4.5 dB of IM3.
     - stability (cm_loop_overshoot, cm_loop_regulation, replica_headroom); startup reads the quad
       current; make sweep
   * - 26
     - The trim reference left regulation from code 20 at ss_cold.
     - The code stopped moving the quad current where the trim needed it
     - The code bleed hangs from the bleed reference, which the loop sets, and the trim reference
       is gone. The dac's replica output stays above 0.42 V at every code and corner.
     - stability (replica_headroom over codes 0 to 31)
   * - 27
     - The supply row was taken at code 16, and each code added about 1.1% of the supply.
     - Hid a miss at the trimmed code
     - The supply bench runs at code 27. The error dac's span is 18 fixed units and a 0.375-unit
       step, about 0.5% of the supply a code.
     - supply at every process, code 27
   * - 28
     - The model's block decks drew other mismatch than the whole chain.
     - Blocked trim_code_mismatch
     - Every deck of a trim run holds the whole top cell, so it draws the sample's own
       realisation.
     - trim on 10 samples at tt; make mismatch
   * - 29
     - IM3 kept only 0.6 to 1.6 dB of margin on the schematic.
     - Lost margin
     - The targets are IM3 at most -46.5 dBc on both levels at the trimmed code.
     - twotone; make mismatch; make crossings

