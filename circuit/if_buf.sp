.subckt if_buf vdd vss ifx_p ifx_n if_p if_n ib_if ibp_cm ibp_bleed pre

* load resistors, 1.65 kohm, carry the whole quad current
* Seven tenths of each load is rsil, whose +3100 ppm/K offsets the gain's fall with temperature
* and holds the gain at the trimmed code within about 0.5 dB over the corners.
xrlp vdd rlp vss rppd w=2.53u l=4.57u
xrln vdd rln vss rppd w=2.53u l=4.57u
xrlsp rlp ifx_p vss rsil w=2u l=330.6u
xrlsn rln ifx_n vss rsil w=2u l=330.6u

* if filter
xcfp ifx_p vss cap_cmim w=22.3u l=22.3u                  ; 0.75 pF, pole near 120 MHz with RL and the follower gate
xcfn ifx_n vss cap_cmim w=22.3u l=22.3u

* sink reference
xmref ib_if ib_if vss vss sg13_lv_nmos w=8u l=1u ng=4

* source followers, each in its own isolbox with the body at the source
* Without body effect the follower's gain rises by about 0.8 dB.
xmfp vdd ifx_p if_p if_p sg13_lv_nmos w=128u l=0.5u ng=16 ; gm 4 mS at ff_hot
xmfn vdd ifx_n if_n if_n sg13_lv_nmos w=128u l=0.5u ng=16
xisop if_p vdd vss isolbox w=22u l=14u
xison if_n vdd vss isolbox w=22u l=14u

* follower sinks
xmkp if_p ib_if vss vss sg13_lv_nmos w=88u l=1u ng=44  ; 11 x ib_if, low density keeps vdsat at 0.12 to 0.18 V
xmkn if_n ib_if vss vss sg13_lv_nmos w=88u l=1u ng=44

* common-mode loop on the loads
* The bleed in gm_ff takes the difference of the pair's and the error pair's currents and the quad
* current, so the loop sinks from the bleed reference until the loads' common-mode drop equals the
* replica's. The replica is six loads in series carrying ibp_cm, a sixth of the quad current.
xrep1 vdd rep1 vss rppd w=2.53u l=4.57u
xreps1 rep1 rep2 vss rsil w=2u l=330.6u
xrep2 rep2 rep3 vss rppd w=2.53u l=4.57u
xreps2 rep3 rep4 vss rsil w=2u l=330.6u
xrep3 rep4 rep5 vss rppd w=2.53u l=4.57u
xreps3 rep5 rep6 vss rsil w=2u l=330.6u
xrep4 rep6 rep7 vss rppd w=2.53u l=4.57u
xreps4 rep7 rep8 vss rsil w=2u l=330.6u
xrep5 rep8 rep9 vss rppd w=2.53u l=4.57u
xreps5 rep9 rep10 vss rsil w=2u l=330.6u
xrep6 rep10 rep11 vss rppd w=2.53u l=4.57u
xreps6 rep11 ibp_cm vss rsil w=2u l=330.6u

* load common mode, halved by the divider so that a pmos pair takes it from the quad starved
* (loads at vdd) to the top code at ff_hot (about 0.43 V)
* The 0.25 pF puts a pole near 10 MHz in the sense, so that the loop moves the quad current less
* at the two-tone test's 10 MHz spacing. At ff_hot the loop's response there cost 1.3 dB of IM3
* against the loop held.
xrcmp ifx_p cm vss rhigh w=0.5u l=73.5u
xrcmn ifx_n cm vss rhigh w=0.5u l=73.5u
xrcmg cm vss vss rhigh w=0.5u l=36.6u
xccmg cm vss cap_cmim w=13u l=13u

* replica level halved alike, at six times the impedance so that it loads the replica as the
* divider above loads the loads
xrrept ibp_cm rhalf vss rhigh w=0.5u l=441u
xrrepg rhalf vss vss rhigh w=0.5u l=441u

* error amplifier, pmos pair with split tails and 75 kohm between the sources
* The degeneration widens the linear range to about 0.3 V, so that the integrator slews as fast
* as it settles.
xmnb pb ib_if vss vss sg13_lv_nmos w=1.6u l=1u ng=1
xmpd pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmta tail_a pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xmtb tail_b pb vdd vdd sg13_lv_pmos w=4u l=1u ng=2
xrdeg tail_a tail_b vss rhigh w=0.5u l=27.5u

* start-up boost
* While pre is high after enable, 25 kohm across the degeneration raises the loop's unity gain
* about 2.5 times. Without it the quad current took 640 ns from enable at ss_cold, and a
* stronger boost overshot on the extracted core until the quad current fell to zero.
xmpri preb pre vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmnri preb pre vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmboost tail_a preb boost vdd sg13_lv_pmos w=4u l=0.13u ng=2
xrboost boost tail_b vss rhigh w=0.5u l=9.2u

xmia mir rhalf tail_a vdd sg13_lv_pmos w=8u l=1u ng=4
xmib ctl cm tail_b vdd sg13_lv_pmos w=8u l=1u ng=4
xmma mir mir vss vss sg13_lv_nmos w=2u l=2u ng=1
xmmb ctl mir vss vss sg13_lv_nmos w=2u l=2u ng=1

* integrator to vss, so that ctl starts low with the sink off
xcctl ctl vss cap_cmim w=27.5u l=27.5u

* bleed control, sinks from the bleed reference
xmsink ibp_bleed ctl ssink vss sg13_lv_nmos w=4u l=1u ng=2
xrsink ssink vss vss rppd w=0.5u l=9.6u
.ends if_buf
