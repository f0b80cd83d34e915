.subckt if_buf vdd vss ifx_p ifx_n if_p if_n ib_if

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

* source followers
xmfp vdd ifx_p if_p vss sg13_lv_nmos w=128u l=0.5u ng=16 ; gm 4 mS at ff_hot
xmfn vdd ifx_n if_n vss sg13_lv_nmos w=128u l=0.5u ng=16

* follower sinks
xmkp if_p ib_if vss vss sg13_lv_nmos w=96u l=1u ng=48  ; 12 x ib_if, low density keeps vdsat at 0.12 to 0.18 V
xmkn if_n ib_if vss vss sg13_lv_nmos w=96u l=1u ng=48
.ends if_buf
