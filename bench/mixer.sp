akemix mixer, conversion gain and two-tone IM3 from enable at code 16
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 10n 100p 100p 1 2)
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* rf, a 10 mV peak differential tone at 2.45 GHz for the gain, then from 400 ns two 40 mV tones
* at 2.45 and 2.46 GHz for IM3, through 50 ohm a side
* Both tones pass zero at 400 ns, so the step in level leaves the source continuous.
brfp rfsp rf_cm v = (time < 400n ? 5m : 20m)*sin(2*pi*2.45g*time) + (time < 400n ? 0 : 20m)*sin(2*pi*2.46g*time)
brfn rfsn rf_cm v = -((time < 400n ? 5m : 20m)*sin(2*pi*2.45g*time) + (time < 400n ? 0 : 20m)*sin(2*pi*2.46g*time))
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* lo, 300 mV peak differential at 2.43 GHz through 25 ohm a side
vlop losp lo_cm sin(0 150m 2.43g 0 0 0)
vlon losn lo_cm sin(0 -150m 2.43g 0 0 0)
rlop losp lo_p 25
rlon losn lo_n 25

.include circuit/akemix.sp
xdut vdd 0 rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4 akemix
rload if_p if_n 10k
cload if_p if_n 1p

.control
save v(if_p) v(if_n)
tran 5p 560n 0 10p
let if_diff = v(if_p) - v(if_n)
wrdata if_mixer if_diff
.endc
.end
