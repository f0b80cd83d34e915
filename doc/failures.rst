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

ib_err and ibp_trim apart by 4.7% (ss_cold)
   The level-shift diode in the reference leaves the PMOS side 0.28 V of V_SD at ss_cold. Open.
