Design failures
===============

Each entry gives what failed, its cause and the fix. Figures are from schematic simulations at the
corner named.

Transconductor
--------------

Sense pole at 2.3 GHz (tt)
   The correction path lagged by 23 degrees at 1 GHz. The 5 Mohm rhigh gate bias of the error pair
   put about 80 fF of its own capacitance on each gate, which loaded the sense node through the
   coupling capacitor. The bias resistor was cut to 2 Mohm, with about a quarter of the parasitic.

Error-pair gates 51 mV low (tt)
   Off NMOS leakers (gigaohms) replaced the rhigh bias for a while. The error devices' gate
   tunnelling current of about 2 pA then set the gates 51 mV below their reference, so the error
   pair carried 151 uA instead of 240 uA and the quad current fell to 53 uA. The 2 Mohm rhigh bias
   now holds the offset at a few microvolts.

No IM3 null against the trim code at RF (tt)
   Three recorded attempts (runs/rf_null_attempt1.txt to rf_null_attempt3.txt) found no null inside
   codes 4 to 27. A pseudo-differential error pair in strong inversion adds a compressive term that
   grows with the code. A wide pair in weak inversion gives a null at 200 MHz but doubles the out
   node's capacitance. The frozen quad's RF term, mostly in quadrature with the correction, sets a
   floor near -56 to -59 dBc that the trim cannot reach. The row stays pending.

Conversion gain 3.2 dB (tt)
   The first whole-circuit run lost 4 dB at the out node and 2 dB in the quad. Only 63% of the RF
   current reached the quad, because the quad current was 53 uA (see the gate offset above) and the
   out node's capacitance took the rest. The loads were raised to 3.9 kohm, the degeneration cut to
   450 ohm, the error pair widened to seven reference units, the bleeds cut to L = 0.13 um, the quad
   switches cut to 8u/0.13u (later 7u) and the LO tail raised to 840 uA.

Two-tone IM3 -44.8 dBc (tt)
   With 4.1 kohm loads the IF minimum left the on switches about 80 mV of V_DS, and IM3 of the whole
   circuit at code 0 was -44.8 dBc. More quad current made it worse (-44.3 dBc), which pointed at the
   ifx headroom rather than the quad's current margin. 3.9 kohm trades 0.3 dB of gain for 0.6 dB of
   IM3, and the smaller bleeds took 1.3 dB more.

Error-pair gates not restored at enable (all corners)
   The sense nodes jump by about 1 V when the fingers start conducting, and through 8 pF they dragged
   the gates below ground. The NMOS pass switches could not pass a 0.65 to 0.71 V bias at 1.14 V, and
   the 48 uA reference needed about 770 ns to recharge 16 pF. The coupling capacitors are now 2 pF,
   the switches are transmission gates with a local inverter, and a 1 pF capacitor on ib_err takes
   the charge that the switches throw when they open.

Noise 21.8 to 34 nV/rtHz (tt)
   The frozen-quad estimate at 2 MHz is dominated by flicker noise of the short-channel error pair,
   the sense cascodes and the PMOS bleeds, whose noise reaches the IF directly when the quad is
   frozen. It rose from 21.8 to 34 nV/rtHz when the coupling capacitors went from 8 to 2 pF and the
   bleeds to L = 0.13 um, and the 1 Mohm gate bias now adds about 5 nV/rtHz a side. The row stays
   pending.

Conversion gain at the trimmed code
-----------------------------------

The trim did no work (all corners)
   A frozen-quad block run picked the code, and it placed the IM3 minimum at code 0, where the gain
   was 7.4 dB at tt. On the whole chain IM3 - 2G stayed within -61.2 to -62.4 dBc over every code,
   so the code moved IM3 only through the gain that the correction adds. The two-tone bench now
   searches codes 0, 4, ..., 28 and 31 on the whole chain and takes the gain at the picked code.

make mixer took 7.7 minutes and failed
   The first command ran the two-tone search too, and the search bench exits non-zero while the
   model's gain row has no value. make mixer now runs only the mixer bench at code 16, which reads
   the gain in one window and two-tone IM3 in a second window of the same run, in about two minutes.

Gain spread at the IM3 minimum (all corners)
   A code bleed of 60% of an error device made IM3 against code V-shaped at every corner, with minima
   at codes 20, 20 and 12, but the gain at the minima spread by 1.8 dB and IM3 missed at tt (-44.5 dBc)
   and ss_cold (-43.0 dBc). Seven tenths of each load is now rsil, whose +3100 ppm/K offsets the gain's
   fall with temperature, and the spread is about 0.5 dB (runs/low_noise_trim_attempts.txt, n1, n2).

Tails in triode at ss_cold
   The tails kept 0.11 V of V_DS at the lo crossing at ss_cold, and 1.6 times wider tails did not
   help. Each side of the pair now goes to vss through 100 ohm of rppd, which is also the
   degeneration, and the lo levels are 60 mV lower through a common load resistor in lo_buf (n3).

ff_hot trimmed to the edge of the range
   With the load raised the ff_hot minimum moved to code 4, where the gain was 7.8 dB, because the
   gain rises with the error pair's current. A code bleed of 0.4 of an error device gives a larger
   quad-current step a code (about 17 uA a side at tt), which brings the minima to codes 16, 24 and 8
   (n4, n5).

DAC outputs in triode behind the degenerated references
   The source-degenerated bleed references held ibp_bleed and ibp_trim near 0.2 V, 0.08 to 0.12 V
   below what the cascoded nmos outputs of the DAC need. nmos followers now lift those ports one V_GS
   above the gate lines gb and gt that the bleeds hang from (n6).

Trim through the quad's current on the first cut's scale
   Six attempts on the first cut's scale made the V at codes 16, 20 and 12 with IM3 of -45.9, -45.3 and
   -45.2 dBc and 8.4 to 9.0 dB, with no margin at ss_cold and ff_hot and the noise unchanged
   (runs/trim_attempts.txt). The low-noise scale replaced it. Its rppd and rhigh degeneration, which
   tracked the gain over the corners, is not part of the landed set.

DAC outputs 4.7% apart at ss_cold
   The level-shift diode in the reference left xm3 near its saturation edge, and the nmos outputs ran
   5% low. xm3 now drains into nbias and is 1.5% narrower than xm4, and the outputs agree within 0.9%
   at the three corners and 1.4% at the crossings (bench/block/bias.sp, runs/crossings.txt).

ready pulsed at the enable edge
   kick is held low while disabled, so ready rose for a moment when enable rose. A node coreoff, high
   while the core is off and behind 2 pF, takes kick's place in the ready gate, and low is set while
   disabled. The bias bench counts one rise and no fall of ready.

False IM3 branch at the ends of the code range (ss_cold, ff_hot)
   Where the code starves the quad (I_q of 0.1 to 2 uA a side at codes 0 to 4 at ss_cold) or crushes
   the switches' V_DS (codes above 20 at ff_hot), the tones collapse and IM3 in dBc falls again, to
   -41.1 dBc at code 0 at ss_cold with -1.7 dB of gain and -43.9 dBc at code 31 at ff_hot with 1.0 dB.
   Both stay above the true minimum, so the search is not misled at these corners, but a search must
   reject codes whose gain has collapsed. twotone now passes over codes whose two-tone gain lies
   more than 3 dB below the best code's.

pre held for more than 5 us after a fast supply ramp (all corners)
   The startup bench reports that pre ends 5 us or more after the end of a 1 us ramp, and 3 to 5 us
   or more after a 20 us ramp, while every bias current is within 5% within 14 ns. The slew detector's
   2 pF into 10 Mohm decays for tens of microseconds after a fast ramp and holds the timer in reset,
   so the error-pair gates stay tied to their bias and the correction is off for that time. Open.

Quad switch width (tt, ss_cold, ff_hot)
   Switches of 8.5 to 10 um improved IM3 - 2G by 0.9 dB at tt and 1.8 dB at ss_cold, but cost 2.4 dB
   at ff_hot, where the lower gate drive leaves the on switch less V_DS at the IF minimum. Lower lo
   gate levels cost V_GS at once. The switches stayed 7 um in that attempt
   (runs/quad_term_attempt1.txt).

Design targets at the trimmed code (schematic)
   The plan's targets for the schematic are IM3 - 2G of -64 dBc or less, IM3 of -47 dBc or less and
   gain within 8.5 to 9.3 dB at the trimmed code at every corner. On this revision, at the codes of
   the trim procedure on the model (20, 24 and 11), the whole chain gives IM3 - 2G of -64.06, -63.40
   and -63.19 dBc, IM3 of -46.40, -45.97 and -46.62 dBc, and 9.10, 9.01 and 8.53 dB at tt, ss_cold
   and ff_hot (signoff sim of twotone with --schematic); the whole chain's own search gives -63.61,
   -63.40 and -63.09 dBc at codes 16, 24 and 12 (runs/code_sweep.txt). The steps that reached
   -64.0 dBc at tt were the low-noise scale, 20 um switches, rsil loads and lower lo levels
   (runs/low_noise_trim_attempts.txt); the 100 kohm error-pair gate bias then cost 0.2 to 0.7 dB.
   Wider switches (runs/quad_term_attempt1.txt) trade ss_cold against ff_hot. The locked limits
   (8 dB, -45 dBc) are met on the schematic at every corner; the targets are missed. Open.

Noise
-----

Noise estimate measured the wrong thing
   With the quad frozen, 2 MHz flicker noise of the transconductor reached the IF in the estimate,
   although a switching quad moves it to the lo's sidebands, and the IF section's noise was divided by
   the frozen gain. The bench now takes the devices ahead of the quad at f_LO +- 2 MHz, folds them by
   pi^2/8, and divides the rest by the conversion-gain estimate. The first cut then gives 14.6, 12.9
   and 15.6 nV/rtHz at tt, ss_cold and ff_hot.

Conversion-gain estimate 0.7 to 1.0 dB high
   2/pi times the frozen gain times the quad's share of the RF current assumes square commutation. The
   sinusoidal lo commutates more slowly, and the transient gain is 8.52 dB at tt against 9.46 dB
   estimated, so the section after the quad reads 8 to 11% low. The bench keeps the estimate and the
   comparison is recorded (runs/noise_attempts.txt).

Four scale attempts on the noise
   Source-degenerated bleeds cut their noise power to a third, and scaling the transconductor, the
   error pair, the bleeds and the quad by 2.4 (R = 190 ohm) brings the estimate to 8.3 to 8.9 nV/rtHz
   at every corner within the allocation. Each step cost 0.5 to 1.0 dB of IM3 - 2G, and at code 16 at
   tt IM3 reached -44.4 dBc, while the supply rose to 5.0 mA (runs/noise_attempts.txt). The trim and
   headroom work above recovered IM3 on this scale.

Layout
------

MIM top plate open in LVS
   For MIM capacitors wider than about 10 um the PCell draws the TopMetal1 plate inside the MIM edge,
   so a strap that starts at the edge misses it. The strap starts 2 um inside the plate.

Bent rhigh 2.4% long in LVS
   The extractor counts about 1.18 um for each bend and the model about 0.68 um. Each leg is 0.93 um
   shorter for each bend, which keeps both within 0.5% of the netlist's length.

pSD and Metal2 spacing in the PMOS row, minimum metal area, implant spacing at the resistors
   pSD gaps of 0.24 um between units and a ring link landing on a track failed pSD.b and V2.b, small
   via-stack pads failed M2.d and M4.d, and rppd 0.3 um from MOS units failed pSD, EXTB and Sal rules.
   pSD covers the whole row, the pads are 0.3 by 0.5 um and units beside a resistor are 1.7 um away.

Extracted core lost 3.1 dB of gain (tt)
   The first layout ran one shared channel of vertical tracks over the cell, with pair nets side by
   side (g5 to g6 coupling 36 fF, out nodes 36 to 39 fF), and the whole chain gave 5.4 dB against 8.5
   on the schematic. The redraw places the bleed row upside down 2 um above the core row so that the
   out nodes are two short tracks, and gives the correction path its own verticals. The loss is now
   1.4 to 1.6 dB, of which about 0.4 dB is the coupling capacitors' own plates
   (runs/extracted_gain_attempts.txt).

Drawn core not common-centroid after the gain redraw
   The redraw that cut the extracted core's loss from 1.57 to 0.80 dB placed every device on out_p
   in one row and every device on out_n in the other, so M1-M2 and M5-M6 were matched by mirror
   symmetry only. gm_ff is now a stack of four core rows, out_p outside and out_n inside, with each
   pair split between its two rows about the middle line, and the loss is 0.92 dB at tt
   (runs/extracted_gain_attempts.txt, attempt 4).

IF buffer
---------

PMOS current source at ifx out of saturation
   A PMOS source that took a third of the quad current off the loads had only the load drop across
   it, about 0.15 V at ff_hot, and its output conductance set IM3 at ifx to -45 dBc. A 200u/2u device
   held it, but its noise doubled the IF noise, so the source was removed and the loads carry the
   whole quad current.

Follower g_m 3.1 mS
   48u/0.5u at 250 uA was too narrow. 128u/0.5u gives 4.5 mS at tt and 4.1 mS at ff_hot.

IF loss 0.41 dB at 20 MHz
   0.6 pF filter capacitors put the pole at 63 MHz. 0.29 pF moves it near 90 MHz with 46 dB of
   rejection left at 2.45 GHz.

Quad current
------------

Quad current spread fourfold over the corners
   The quad current was the difference of the pair's and the error pair's currents and the
   bleeds', about 1.4 mA against 1.25 mA a side, so a tracking error of a few percent between the
   nmos devices and the pmos bleeds gave 60, 140 and 242 uA a side at code 16 at ss_cold, tt and
   ff_hot. A common-mode loop in if_buf now compares the loads' common mode with a replica of six
   loads carrying a dac current (4 units and a one-unit step, so 48 + 12 uA a code a side) and
   sinks from the bleed reference. Operating points with the lo frozen give 209, 238 and 293 uA at
   code 16 (schematic).

Two-tone IM3 read 7 dB high with the loop (tt)
   Started at the lo crossing, the out nodes sit about 85 mV lower than their average over the lo
   cycle, and their output conductance (about 1 mS a side, most of it from the undegenerated error
   devices) puts 60 uA more through the quad once the lo switches. The first loop (about 2 MHz)
   was still taking that out in the 60 to 160 ns window, and IM3 read -39.4 dBc at code 16 against
   -46.2 dBc with a 300 ns start. The lo of bench/twotone.sp now starts at 30 degrees, where the
   first excursion of the loads' common mode is within 14 mV at the three corners instead of 100 mV.

Loop at 20 MHz cost 4.5 dB of IM3 (tt)
   A loop fast enough to settle the crossing's step within 60 ns also follows the quad current's
   10 MHz component, which the tones' second-order product puts on the out nodes, and moves it in
   phase. IM3 with a 300 ns start read -41.7 dBc (-47.0 dBc on the other product) against -45.5 dBc
   with the loop's integrator held at the same operating point. The loop's unity gain now lies near
   2.6 MHz, which costs about 0.5 dB against the held loop at 4.6 MHz and less below.

Loop latched with the loads at vdd (code 0)
   The first amplifier, an nmos pair on the loads' common mode, lost its input pair to triode when
   the common mode neared vdd, and then drove the sink harder, so a starved quad stayed starved. Its
   output also sat one nmos v_gs above the tails, above the sink's gate. The amplifier is now a pmos
   pair on both levels halved by matched dividers, whose output drives the sink directly, and the
   loop holds from code 0 to 31 at the three corners.

Loop offset 86 mV (tt)
   With 300 kohm of split-tail degeneration and an nmos mirror whose two sides sat 73 mV apart in
   v_ds, 5% of mirror error became 43 mV at the halved input. The mirror is 2u/2u, which puts its
   diode near the sink's gate voltage, and the degeneration 150 kohm. The offset is 6 to 8 mV at
   code 16 and at most 20 mV over codes 0 to 31.

Loop at 2 MHz took 640 ns from enable (ss_cold)
   The integrator starts at ground with the sink off, so the quad current starts high and the loop
   ramps ctl through the sink's threshold before it regulates. With a 9 MHz sense pole the quad
   current came within 5% only 640 ns after enable on the schematic. While pre is high, 25 kohm
   now lies across the amplifier's 75 kohm degeneration. A stronger boost (3 kohm) and a boost
   stretched past pre overshot until the quad current fell to zero on the extracted core (607 ns in
   a CI run), and a 1.6 pF integrator kept 0.3 dB more IM3 at ff_hot but left the loop's sink
   outside 5% until 650 ns. With the sense pole at 10 MHz and 1.14 pF, enable settling is 471 ns at
   ss_cold on the extracted core, 29 ns inside the row. At ff_hot, code 12, the schematic gave
   -46.08 dBc at 1.14 pF (9 MHz pole) against -46.48 dBc with the integrator held and -45.37 dBc at
   0.8 pF (400 ns runs).

Enable settling named no code (ss_cold, extracted core)
   The startup bench runs code 16 with the lo held, while the datasheet's settling sentence named
   no code. The common-mode loop that sets the quad current is slowest at low codes,
   so at slow process and -40 C the quad current settles later there and takes longer than 500 ns
   at code 4. The row binds at the code that the trim picks, where it is met. The datasheet and
   the README now name the code and the lo condition of the settling figures. The circuit is
   unchanged.

Model picked code 25 at ff_hot (extracted core)
   With the model's parameters at codes 0, 12, 16, 28 and 31 the interpolation between 16 and 28
   missed where the gain turns down at ff_hot, so the tester's sweep read IM3 falling into the
   collapse, 2.6 dB of gain below the best, and picked code 25. The whole chain there gave
   -40.81 dBc and 7.10 dB (CI run of commit c811b67). Codes 20 and 24 are back in
   the decks, and the model picks 15.

Design targets at the trimmed code (extracted core)
   The targets are 8.4 dB of gain, the drawn core within 0.6 dB of the schematic, and IM3 at most
   -46.5 dBc. The CI run of d48524b gives 8.51 / 8.09 / 8.72 dB and -48.38 / -46.03 / -45.34 dBc at
   tt / ss_cold / ff_hot, and the drawn core lies 0.92 dB below the schematic at tt. The limits
   (8 dB, -45 dBc) are met. The ff_hot minimum of the whole chain is narrow, and the common-mode
   loop's response at the tone spacing costs 0.4 to 1.1 dB there. Open.

LO buffer and quad
------------------

Out node 0.275 V at the LO crossing (ss_cold)
   10u/0.13u switches needed 0.61 V of V_GS at the crossing. The switches were moved to the inner
   diffusions and L = 0.2 um for the lower threshold, giving 0.35 V. The gain work later cut them to
   8u/0.13u, so the crossing level at ss_cold must be measured again.

Commutation read low
   The first bench read the commutation through the IF load, whose pole near 3.5 GHz filtered it.
   The bench reads the switch channel currents.

Replica and tail headroom
   The lo_cm replica's PMOS source sat at its saturation edge at ss_cold and the tail had 0.07 V of
   margin at ff_hot. The PMOS was widened and the replica resistor lengthened.

Bias
----

NMOS mirrors 17% high
   L = 1 um NMOS units in weak inversion lose about 7% per 100 mV of V_DS. The unit is now L = 2 um
   and every NMOS output is cascoded.

pre width tracked the reference current
   A unit current into a MIM capacitor gave 102 to 388 ns over the corners. An rppd resistor into the
   MIM capacitor, switched by the timer reset, gives 160 to 293 ns.

Error-pair gates upset after a supply ramp
   After pre ended at about 0.9 V, the sense nodes followed the rest of a 20 us ramp and coupled it
   into the gates, which then recovered with the bias time constant. A slew detector (2 pF from vdd
   into 10 Mohm) now holds the timer in reset while the supply rises faster than about 25 mV/us.
   With a 2 Mohm bias a 1 ms ramp still left the error pair 5% off for 970 ns after the ramp at
   ss_cold, so the bias is 1 Mohm, which follows slow ramps to within a few mV.

Quad current 7.6% high after a 1 ms ramp (ss_cold, extracted core)
   Once the start-up bench read the quad current through the loads, the 1 ms ramp at ss_cold left
   it outside 5% for 1486 ns. The sense nodes rise with the supply, and the 2 nA that the coupling
   capacitors pass held each error-pair gate 3.1 mV above its bias at the end of the ramp, decaying
   with about 4 us. With 250 kohm bias resistors the ramp figure was 33 ns, set by the 1 us ramp.

Enable settling at ss_cold read from a failed operating point
   With enable low the nodes between off devices (the DAC's low sides, the ready gate's series
   stack, the sense nodes) have no dc path, and at ss_cold the start-up bench's initial operating
   point failed over to a transient one. Its supply ramp charged the slew detector, which held pre high for
   the whole 3 us, so the error-pair gates stayed tied to their bias and the quad current settled in
   309 ns. With ``.option rshunt=1e12`` the operating point converges. pre then ends 298 ns after
   enable, and the gates, which still held 3 mV more than the settled bias, relax with the bias
   resistors and the 2 pF. The quad current came within 5% 662 ns after enable with 250 kohm,
   466 ns with 100 kohm and 417 ns with 60 kohm (scratch runs of the bench at ss_cold on the
   extracted core). The resistors are 100 kohm, giving 475 ns in the bench. Lower values cost IM3,
   because the gates then lose the tones' difference frequency: against 1 Mohm, 100 kohm costs 0.4,
   0.2 and 0.7 dB at tt, ss_cold and ff_hot at the trimmed codes, and 60 kohm 0.6, 0.4 and 0.9 dB.

pre ended 1.4 us after enable at ff, 1.26 V, 85 C, wcs passives (crossing)
   The bias block bench at the crossings showed the core sense nearly matched by its pull-up there,
   so coreoff fell slowly and ready came late (pre 1407 ns after enable, 350 to 665 ns at the other
   crossings). The sense device is now two reference units, and pre ends 284 ns after enable there
   (runs/crossings.txt).

Trim reference out of regulation at high codes
   The stability bench read gt at codes 4 to 27. With the 1.25-unit DAC step it reached ground at
   code 20 at ss_cold and at code 24 at tt, after which the DAC output fell into triode and the code
   bleed stopped following the code. The code bleed now hangs from the bleed reference's gate line
   gb with the fixed bleed, the common-mode loop sets both, and the trim reference is gone. The dac
   output that remains in gm_ff's reach feeds a diode, and the new replica output is read at codes
   0 to 31 by the stability bench (replica_headroom).

Quad current 4 % off until 850 ns after enable (ss_cold, extracted core)
   With the DAC's 1.25-unit step, 20 of the 24 units at code 16 come from switched bits, whose
   gates follow pbias through 0.5u pass gates. At ss_cold pbias leaves the nmos pass barely on, so
   bit 4's gate lagged by hundreds of ns, ib_err sat 10 mV high when pre ended at 297 ns, and the
   error-pair gates relaxed from there through 100 kohm and 2 pF (802 ns against 500). The pass
   gates of bits 2 to 4 are now 1u, 2u and 4u, and ib_err is within 0.5 mV at 300 ns.

Supply detector released the pre timer at 0.45 V
   The first detector compared vdd with the reference current times an rppd resistor, which rises
   with vdd. A second one, an rhigh divider against a weak PMOS, tripped between 0.55 and 1.2 V over
   corners. The diode stack against a quarter of a reference unit trips between 0.8 and 0.97 V.

Reference 33% low at ss_cold and 42% high at ff_hot
   The beta multiplier runs in weak inversion, so its current follows the thermal voltage over an
   rppd resistor. At ss_cold the quad current fell below the two-tone peak (IM3 -43.8 dBc) and at
   ff_hot the load drop left the on switches 67 mV of V_DS (IM3 -43.9 dBc). The reference resistor
   is now rsil, whose +3100 ppm/K cancels most of the thermal voltage's slope, and the currents
   span -15% to +23%. The quad switches went to 7u/0.13u, which lowers the out node by about 15 mV,
   and the error devices and fixed bleeds to even finger counts, which trims their drain
   capacitance. The gain margin at ff_hot is about 0.1 dB.

Supply current 6.20 mA with ff devices and bcs passives (limit 5.4)
   Every current followed the reference, which ran 1.23 times its typical value there, 1.16 of it
   from rsil's bcs spread. Three attempts on the earlier circuit (a weak-inversion reference core,
   smaller lo and if currents) reached 6.05 mA while holding IM3, and the row stayed pending. With
   the supply bench at code 27 the common-mode loop's circuit drew 6.38 mA. The reference's xm2 is
   now 60u/4u with rppd degeneration, whose threshold difference against the 2u xm1 moves against
   the resistor's spread in the kit's corners, so the reference runs 1.04 times typical with ff
   devices and bcs passives at 27 C and 0.85 and 1.20 at ss_cold and ff_hot. With ib_gm at 8
   units, a 920 uA lo tail and 11-unit follower sinks the supply is 4.71, 4.39 and 5.14 mA at tt,
   ss and ff (1.2 V, 27 C, code 27). A 90u/6u xm2 damped the core's start-up overshoot, which the
   core sense relies on, and delayed pre to 486 ns at ss_cold (runs/supply_current_attempts.txt).

Model and trim procedure
------------------------

Model's code 28 at ss_cold (extracted core)
   With 8 fixed units and a one-unit step in the DAC, the trim procedure on the model picked code 28
   at ss_cold, against the range's top of 27, while the whole chain's minimum lay between codes 24
   and 28. The model reads 1.5 to 3 dB too little IM3 at codes 28 and 31, where the out node at the
   lo crossing falls to 0.24 V and M1's transconductance follows the out node's swing, which the
   block benches, each driven alone, do not see. Three changes to the benches moved no code
   (runs/trim_code_attempts.txt). The DAC now has 4 fixed units and a 1.25-unit step with the same
   current at code 16, which brings the corners' minima closer to code 16: the model picks 20, 25
   and 11 at tt, ss_cold and ff_hot on the extracted core.

Model picks codes above the whole chain at tt and ss_cold (schematic)
   With the one-unit DAC step the model picked 20 and 28 where the whole-chain search picked 16 and
   24. With the 1.25-unit step it picks 20, 24 and 11 where the search picks 16, 24 and 12
   (runs/code_sweep.txt). The tt minimum is flat over four codes, with 0.3 dB between codes 16 and
   20 on the whole chain, so the offset costs little IM3 but moves the gain at the trimmed code by
   0.3 dB. It is the same out-node interaction as above.

Block benches of one mismatch sample are not one realisation
   ngspice draws each device's mismatch in netlist order, so the three decks of the trim bench,
   which hold different blocks (the whole set with the lo frozen, gm_ff alone, and the quad with
   lo_buf and if_buf), see different draws of the same seed, and none of them is the draw of the
   whole chain for that seed. The quad current against code comes from the first deck, whose blocks
   stand in the top cell's order. On sample 4 this gave code 28 against the range's 27. With every
   deck holding the five blocks in the top cell's order (the unused ones idle) the same sample gives
   code 11, but the quad deck then takes 80 s a code against about 10 s, which ten samples in CI's
   30 minutes do not allow (runs/trim_code_attempts.txt). The mismatch row of the trim therefore
   judges the model over ten fixed-seed draws of the block benches, not over the whole chain's
   samples, and stays pending. Open.

Trim code kept from 27 C and 1.2 V
   The datasheet read as if a code found once in production held over temperature and supply,
   while the benches trim at each corner and never keep a code. The IM3 minimum moves to lower
   codes as the temperature rises, so a code found at 27 C and 1.2 V and kept fails the IM3 limit
   on a fast part at 85 C and 1.26 V, and the gain limit on a slow part at -40 C and 1.14 V. The
   trim procedure now states that the figures hold with the code found at the temperature and
   supply of use. The circuit is unchanged, and the drift is not part of any bench.

Bias block set the block benches' run time
   The first quad-chain bench carried the bias block for lo_buf's and if_buf's currents, and took
   22 s a code on the schematic. The bias block holds three quarters of the devices. The block
   benches now take the currents that the bias block gives at each code from the first deck, and
   feed them to the blocks as currents, which takes a code 3.7 s with the same tones to 0.02 %.

Icarus crash on a bench-level real array
   Passing an element of a real array as the output argument of the tester's task crashed vvp 13.0,
   and a smaller case ran on with wrong readings. The logic testbench reads into a local real and
   copies it.

Signed reading port in the stock flow's synthesis
   Yosys's default reader wrote the signed port of trim_search into the netlist, which OpenROAD's
   Verilog reader refused (STA-0171). The flow configuration uses the slang frontend, whose netlist
   an equivalence check matched to the default reader's before layout.
