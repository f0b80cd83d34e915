.subckt gm_ff vdd vss rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed pre

* degeneration, 100 ohm a side to vss, 200 ohm between a and b
* Resistors in place of tails keep a and b near 0.1 V without a saturation voltage, which the
* out node needs at the lo crossing at ss_cold.
xrsa a vss vss rppd w=10u l=3.58u
xrsb b vss vss rppd w=10u l=3.58u

* main pair and sense fingers at 20 uA/um, n = 2
xm1 out_p rf_p a vss sg13_lv_nmos w=38.4u l=0.13u ng=20
xm2 out_n rf_n b vss sg13_lv_nmos w=38.4u l=0.13u ng=20
xm1s c rf_p a vss sg13_lv_nmos w=19.2u l=0.13u ng=10
xm2s d rf_n b vss sg13_lv_nmos w=19.2u l=0.13u ng=10

* sense cascodes, finger sized so that v_c - v_d follows -e
xm3s vdd vdd c vss sg13_lv_nmos w=19.2u l=0.13u ng=10
xm4s vdd vdd d vss sg13_lv_nmos w=19.2u l=0.13u ng=10

* error pair reference, 48 uA at code 16
* the 1 pF takes the charge that the pre switches throw when they open
xm5r ib_err ib_err vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1
xcerr ib_err vss cap_cmim w=26u l=26u

* coupling to the error pair, top plate at the gate, so that the bottom plate's substrate
* capacitance loads the sense node
* 2 pF, so that the pre switches recharge the gates from the reference within about 100 ns
xcc5 g5 c cap_cmim w=36u l=36u
xcc6 g6 d cap_cmim w=36u l=36u

* gate bias, 100 kohm
* The gates keep what they held when pre opens and then relax to the bias with this and the 2 pF.
* At ss_cold they held 3 mV more than the settled bias, and with 250 kohm the quad current took
* 662 ns from enable to come within 5 % on the extracted core. A supply ramp also drives the
* capacitors' current through these. Their noise reaches the IF only at the lo's sidebands,
* where the 2 pF shorts it to the sense nodes. Lower values cost IM3, because the gates then lose
* the tones' difference frequency (0.2 to 0.7 dB at 100 kohm against 1 Mohm, over the three
* corners).
xrb5 g5 ib_err vss rhigh w=0.5u l=33.8u
xrb6 g6 ib_err vss rhigh w=0.5u l=33.8u

* pre holds the gates at their bias while the sense nodes settle
* The bias sits 0.65 to 0.71 V up, too high for an nmos switch alone at 1.14 V, so the switches
* are transmission gates.
xmpi preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmni preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms5 g5 pre ib_err vss sg13_lv_nmos w=2u l=0.13u ng=1
xms6 g6 pre ib_err vss sg13_lv_nmos w=2u l=0.13u ng=1
xmsp5 g5 preb ib_err vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmsp6 g6 preb ib_err vdd sg13_lv_pmos w=4u l=0.13u ng=2

* pseudo-differential error pair, 16.8 reference units each, drains crosswise
xm5 out_n g5 vss vss sg13_lv_nmos w=20.16u l=0.13u ng=20
xm6 out_p g6 vss vss sg13_lv_nmos w=20.16u l=0.13u ng=20

* bleed reference, degenerated like the bleeds
xmpb ibp_bleed gb sb vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xrpb vdd sb vss rppd w=1u l=48.97u

* gate follower
* The degenerated reference puts its gate near 0.2 V, below what the sinks on ibp_bleed need, so
* the drain sits one follower v_gs higher.
xmfb vdd ibp_bleed gb vss sg13_lv_nmos w=4u l=0.3u ng=2
xrfb gb vss vss rhigh w=0.5u l=15u

* bleed, 52 reference units a side, set by the common-mode loop in if_buf
* about 0.25 V across each source resistor cuts the bleeds' noise
xm9 out_p gb s9 vdd sg13_lv_pmos w=22.05u l=0.13u ng=42
xm10 out_n gb s10 vdd sg13_lv_pmos w=22.05u l=0.13u ng=42
xrs9 vdd s9 vss rppd w=4.1u l=4.7u
xrs10 vdd s10 vss rppd w=4.1u l=4.7u
xm9t out_p gb s9t vdd sg13_lv_pmos w=9.408u l=0.13u ng=14
xm10t out_n gb s10t vdd sg13_lv_pmos w=9.408u l=0.13u ng=14
xrs9t vdd s9t vss rppd w=1.92u l=4.95u
xrs10t vdd s10t vss rppd w=1.92u l=4.95u

* rf_cm replica at the pair's current density, fed by ib_gm
xm1r ib_gm ib_gm ar vss sg13_lv_nmos w=1.12u l=0.13u ng=1
xrr ar vss vss rppd w=1u l=19.66u
xrcm ib_gm rf_cm vss rppd w=1u l=4u
xccm rf_cm vss cap_cmim w=20u l=20u
.ends gm_ff
