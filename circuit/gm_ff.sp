.subckt gm_ff vdd vss rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed ibp_trim pre

* tail reference, 20 uA a unit
xmtd ib_gm ib_gm vss vss sg13_lv_nmos w=1u l=0.3u ng=1

* tails, 25 units each; they sit at about 0.2 V of v_ds, so each carries about 0.45 mA
xm7 a ib_gm vss vss sg13_lv_nmos w=25u l=0.3u ng=10
xm8 b ib_gm vss vss sg13_lv_nmos w=25u l=0.3u ng=10

* main pair and sense fingers at 20 uA/um, n = 2
xm1 out_p rf_p a vss sg13_lv_nmos w=16u l=0.13u ng=8
xm2 out_n rf_n b vss sg13_lv_nmos w=16u l=0.13u ng=8
xm1s c rf_p a vss sg13_lv_nmos w=8u l=0.13u ng=4
xm2s d rf_n b vss sg13_lv_nmos w=8u l=0.13u ng=4

* degeneration, about 450 ohm
xrdeg a b vss rppd w=2u l=3.45u

* sense cascodes, finger sized so that v_c - v_d follows -e
xm3s vdd vdd c vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4s vdd vdd d vss sg13_lv_nmos w=8u l=0.13u ng=4

* error pair reference, 48 uA at code 16
xm5r ib_err ib_err vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1

* coupling to the error pair, bottom plate at the gate
* 8 pF keeps the gate noise of the 2 Mohm bias below 1 nV/rtHz at 2 MHz
xcc5 c g5 cap_cmim w=73u l=73u
xcc6 d g6 cap_cmim w=73u l=73u

* gate bias
* M5-M6 gate leakage is about 2 pA, so the bias path must stay well below a gigaohm.
xrb5 g5 ib_err vss rhigh w=0.5u l=676u
xrb6 g6 ib_err vss rhigh w=0.5u l=676u

* pre holds the gates at their bias while the coupling settles
xms5 g5 pre ib_err vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms6 g6 pre ib_err vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* pseudo-differential error pair, five reference units each, drains crosswise
xm5 out_n g5 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7
xm6 out_p g6 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=7

* bleed reference diodes
xmpb ibp_bleed ibp_bleed vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
xmpt ibp_trim ibp_trim vdd vdd sg13_lv_pmos w=3.6u l=0.3u ng=2

* fixed bleed, 9 units, leaves about 0.1 mA for the quad
xm9 out_p ibp_bleed vdd vdd sg13_lv_pmos w=13.5u l=0.3u ng=9
xm10 out_n ibp_bleed vdd vdd sg13_lv_pmos w=13.5u l=0.3u ng=9

* code bleed, equal to one error device, so the quad current does not move with the code
xm9t out_p ibp_trim vdd vdd sg13_lv_pmos w=25.2u l=0.3u ng=14
xm10t out_n ibp_trim vdd vdd sg13_lv_pmos w=25.2u l=0.3u ng=14

* rf_cm replica at the pair's current density
xmpr rf_cm ibp_bleed vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=1
xm1r rf_cm rf_cm ar vss sg13_lv_nmos w=1u l=0.13u ng=1
xrr ar vss vss rppd w=0.5u l=21u
xccm rf_cm vss cap_cmim w=20u l=20u
.ends gm_ff
