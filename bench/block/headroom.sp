akemix stack headroom over the lo cycle with two 40 mV tones, codes 4, 16 and 27
.param code=16
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* rf at 2.45 and 2.46 GHz, 40 mV peak differential each, 50 ohm a side
vsp1 sp1 rf_cm sin(0 20m 2.45g 0 0 0)
vsp2 sp2 sp1 sin(0 20m 2.46g 0 0 0)
vsn1 sn1 rf_cm sin(0 -20m 2.45g 0 0 0)
vsn2 sn2 sn1 sin(0 -20m 2.46g 0 0 0)
rsp sp2 rf_p 50
rsn sn2 rf_n 50

* lo at 2.43 GHz, 300 mV peak differential, 25 ohm a side, from 30 degrees as in bench/twotone.sp
vlop losp lo_cm sin(0 150m 2.43g 0 0 30)
vlon losn lo_cm sin(0 -150m 2.43g 0 0 30)
rlop losp lo_p 25
rlon losn lo_n 25

.include circuit/akemix.sp
xdut vdd 0 rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4 akemix
rload if_p if_n 10k
cload if_p if_n 1p

.control
save v(vdd) v(rf_p) v(rf_n) v(xdut.lo_q_p) v(xdut.lo_q_n) v(xdut.xgm.a) v(xdut.xgm.b) v(xdut.out_p) v(xdut.out_n) v(xdut.ifx_p) v(xdut.ifx_n) v(if_p) v(if_n)
foreach code 4 16 27
  alterparam code = $code
  reset
  tran 5p 160n 60n 5p
  wrdata headroom_$code v(vdd) v(rf_p) v(rf_n) v(xdut.lo_q_p) v(xdut.lo_q_n) v(xdut.xgm.a) v(xdut.xgm.b) v(xdut.out_p) v(xdut.out_n) v(xdut.ifx_p) v(xdut.ifx_n) v(if_p) v(if_n)
  destroy all
end
.endc
.end
