.subckt if_buf vdd vss ifx_p ifx_n if_p if_n ib_if

* load resistors
xrlp vdd ifx_p vss rppd w=1u l=15u                   ; 3.9k, carries the whole quad current
xrln vdd ifx_n vss rppd w=1u l=15u

* if filter
xcfp ifx_p vss cap_cmim w=14u l=14u                  ; 0.29 pF, pole near 90 MHz with RL and the follower gate
xcfn ifx_n vss cap_cmim w=14u l=14u

* sink reference
xmref ib_if ib_if vss vss sg13_lv_nmos w=8u l=1u ng=4

* source followers
xmfp vdd ifx_p if_p vss sg13_lv_nmos w=128u l=0.5u ng=16 ; gm 4 mS at ff_hot
xmfn vdd ifx_n if_n vss sg13_lv_nmos w=128u l=0.5u ng=16

* follower sinks
xmkp if_p ib_if vss vss sg13_lv_nmos w=96u l=1u ng=48  ; 12 x ib_if, low density keeps vdsat at 0.12 to 0.18 V
xmkn if_n ib_if vss vss sg13_lv_nmos w=96u l=1u ng=48
.ends if_buf
