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

* degeneration, about 480 ohm at tt, half of it rhigh
* The correction stops short of its null, so the transconductance follows only about R^-0.4
* while the rppd loads follow R. All rppd, the gain rose 0.6 dB at ss_cold and fell 0.5 dB at
* ff_hot. rhigh moves by +41 % at ss_cold and -31 % at ff_hot, which cancels that.
xrdega a dega vss rppd w=2u l=0.66u
xrdegh dega degb vss rhigh w=4u l=0.58u
xrdegb degb b vss rppd w=2u l=0.66u

* sense cascodes, finger sized so that v_c - v_d follows -e
xm3s vdd vdd c vss sg13_lv_nmos w=8u l=0.13u ng=4
xm4s vdd vdd d vss sg13_lv_nmos w=8u l=0.13u ng=4

* error pair reference, 80 uA at code 16
* the 1 pF takes the charge that the pre switches throw when they open
xm5r ib_err ib_err vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xcerr ib_err vss cap_cmim w=26u l=26u

* coupling to the error pair, bottom plate at the gate
* 2 pF, so that the pre switches recharge the gates from the reference within about 100 ns
xcc5 c g5 cap_cmim w=36u l=36u
xcc6 d g6 cap_cmim w=36u l=36u

* gate bias, 1 Mohm
* M5-M6 gate leakage is about 2 pA, so the bias path must stay well below a gigaohm, and with 2 pF
* the gates follow a 1 ms supply ramp to within a few mV.
xrb5 g5 ib_err vss rhigh w=0.5u l=338u
xrb6 g6 ib_err vss rhigh w=0.5u l=338u

* pre holds the gates at their bias while the sense nodes settle
* The bias sits 0.65 to 0.71 V up, too high for an nmos switch alone at 1.14 V, so the switches
* are transmission gates.
xmpi preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmni preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xms5 g5 pre ib_err vss sg13_lv_nmos w=2u l=0.13u ng=1
xms6 g6 pre ib_err vss sg13_lv_nmos w=2u l=0.13u ng=1
xmsp5 g5 preb ib_err vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmsp6 g6 preb ib_err vdd sg13_lv_pmos w=4u l=0.13u ng=2

* pseudo-differential error pair, 4.2 reference units each, drains crosswise
xm5 out_n g5 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=8
xm6 out_p g6 vss vss sg13_lv_nmos w=8.4u l=0.13u ng=8

* bleed reference diodes
xmpb ibp_bleed ibp_bleed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xmpt ibp_trim ibp_trim vdd vdd sg13_lv_pmos w=2.1u l=0.13u ng=3

* fixed bleed, sets the quad current to about 0.1 mA at code 16
xm9 out_p ibp_bleed vdd vdd sg13_lv_pmos w=14.1u l=0.13u ng=24
xm10 out_n ibp_bleed vdd vdd sg13_lv_pmos w=14.1u l=0.13u ng=24

* code bleed, about a sixth of the error device, so each code step moves the quad current
xm9t out_p ibp_trim vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=2
xm10t out_n ibp_trim vdd vdd sg13_lv_pmos w=1.4u l=0.13u ng=2

* rf_cm replica at the pair's current density
xmpr rf_cm ibp_bleed vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xm1r rf_cm rf_cm ar vss sg13_lv_nmos w=1u l=0.13u ng=1
xrr ar vss vss rppd w=0.5u l=21u
xccm rf_cm vss cap_cmim w=20u l=20u
.ends gm_ff
