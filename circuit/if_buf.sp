.subckt if_buf vdd vss ifx_p ifx_n if_p if_n ib_if ibp_cm ibp_bleed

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
xmkp if_p ib_if vss vss sg13_lv_nmos w=96u l=1u ng=48  ; 12 x ib_if, low density keeps vdsat at 0.12 to 0.18 V
xmkn if_n ib_if vss vss sg13_lv_nmos w=96u l=1u ng=48

* common-mode loop on the loads
* The bleed in gm_ff takes the difference of the pair's and the error pair's currents and the quad
* current, so the loop sinks from the bleed reference until the loads' common-mode drop equals the
* replica's. The replica is four loads in series carrying ibp_cm, a quarter of the quad current.
xrep1 vdd rep1 vss rppd w=2.53u l=4.57u
xreps1 rep1 rep2 vss rsil w=2u l=330.6u
xrep2 rep2 rep3 vss rppd w=2.53u l=4.57u
xreps2 rep3 rep4 vss rsil w=2u l=330.6u
xrep3 rep4 rep5 vss rppd w=2.53u l=4.57u
xreps3 rep5 rep6 vss rsil w=2u l=330.6u
xrep4 rep6 rep7 vss rppd w=2.53u l=4.57u
xreps4 rep7 ibp_cm vss rsil w=2u l=330.6u

* load common mode, 400 kohm a side
xrcmp ifx_p cm vss rhigh w=0.5u l=147u
xrcmn ifx_n cm vss rhigh w=0.5u l=147u

* error amplifier, split tails with 200 kohm between the sources
* The degeneration widens the linear range to about 0.5 V, so that the integrator slews as fast
* as it settles.
xmta tail_a ib_if vss vss sg13_lv_nmos w=1.6u l=1u ng=1
xmtb tail_b ib_if vss vss sg13_lv_nmos w=1.6u l=1u ng=1
xrdeg tail_a tail_b vss rhigh w=0.5u l=73u
xmia mir cm tail_a vss sg13_lv_nmos w=4u l=0.5u ng=2
xmib ctl ibp_cm tail_b vss sg13_lv_nmos w=4u l=0.5u ng=2
xmma mir mir vdd vdd sg13_lv_pmos w=2u l=1u ng=1
xmmb ctl mir vdd vdd sg13_lv_pmos w=2u l=1u ng=1

* integrator to vdd, so that ctl starts high with the sink off
xcctl vdd ctl cap_cmim w=35u l=35u

* bleed control, sinks from the bleed reference
* The amplifier's output sits one nmos v_gs above its tails, so a pmos takes it down to the sink.
xmsp sdrive ctl sp vdd sg13_lv_pmos w=2u l=1u ng=1
xrsp vdd sp vss rppd w=0.5u l=38u
xmsd sdrive sdrive vss vss sg13_lv_nmos w=1u l=1u ng=1
xmsink ibp_bleed sdrive vss vss sg13_lv_nmos w=4u l=1u ng=4
.ends if_buf
