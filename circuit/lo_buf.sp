.subckt lo_buf vdd vss lo_p lo_n lo_cm lo_q_p lo_q_n ib_lo

* tail mirror
xm0 ib_lo ib_lo vss vss sg13_lv_nmos w=2u l=0.5u ng=1      ; 10 ua/um, long for matching
xm5 tail ib_lo vss vss sg13_lv_nmos w=92u l=0.5u ng=46     ; x46, 920 ua, the lo edges set the quad's IM3 at ff_hot

* cml pair
xm1 lo_q_n lo_p tail vss sg13_lv_nmos w=16u l=0.13u ng=8   ; fully steers with 300 mv peak in
xm2 lo_q_p lo_n tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xr1 lotop lo_q_p vss rppd w=2u l=5u                           ; about 0.7 kohm, 0.53 v swing with the quad at 920 ua
xr2 lotop lo_q_n vss rppd w=2u l=5u

* common load resistor, 71 ohm
* It lowers both lo levels by about 60 mV, so the out node follows and the switches and bleeds keep
* the room that the source resistors freed at the bottom of the stack.
xrc vdd lotop vss rppd w=8u l=1.92u

* input common mode replica
xm6 pbias ib_lo vss vss sg13_lv_nmos w=1u l=0.5u ng=1
xm7 pbias pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4     ; low density, xm8 sits near vdssat at ss
xm8 lo_cm pbias vdd vdd sg13_lv_pmos w=12u l=0.5u ng=4
xm9 lo_cm lo_cm rep vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; pair density at 10 ua
xr3 rep vss vss rppd w=0.5u l=54u                           ; 0.28 v of tail headroom
xc1 lo_cm vss cap_cmim w=26u l=26u                          ; 1 pf

.ends lo_buf
