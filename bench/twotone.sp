* akemix two-tone, whole circuit at one trim code
.param code=16 tone=0.04 pair=1

vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* rf at 2.45 and 2.46 GHz, tone peak differential each, 50 ohm a side
* pair = 0 leaves the 2.45 GHz tone alone for the conversion gain
vsp1 sp1 rf_cm sin(0 {tone/2} 2.45g 0 0 0)
vsp2 sp2 sp1 sin(0 {pair*tone/2} 2.46g 0 0 0)
vsn1 sn1 rf_cm sin(0 {-tone/2} 2.45g 0 0 0)
vsn2 sn2 sn1 sin(0 {-pair*tone/2} 2.46g 0 0 0)
rsp sp2 rf_p 50
rsn sn2 rf_n 50

* lo at 2.43 GHz, 300 mV peak differential, 25 ohm a side
* The lo starts at 30 degrees, where the out nodes' operating point lies near their level averaged
* over the lo cycle. From the crossing the common-mode loop would first have to take out a 60 uA
* step in the quad current, which it settles in about 55 ns.
vlop losp lo_cm sin(0 150m 2.43g 0 0 30)
vlon losn lo_cm sin(0 -150m 2.43g 0 0 30)
rlop losp lo_p 25
rlon losn lo_n 25

xdut vdd 0 rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4 akemix
rload if_p if_n 10k
cload if_p if_n 1p
