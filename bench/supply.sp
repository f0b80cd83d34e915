akemix supply current, whole circuit enabled at code 27 with the lo running
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 10n 100p 100p 1 2)
* code 27, the highest that the trim may pick
vt0 trim0 0 {vdd}
vt1 trim1 0 {vdd}
vt2 trim2 0 0
vt3 trim3 0 {vdd}
vt4 trim4 0 {vdd}

* rf port terminated, no tone
rrfp rf_cm rf_p 50
rrfn rf_cm rf_n 50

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
save i(vdd)
tran 10p 620n 0 20p

* 243 lo periods, after the 500 ns settling limit
let idd_avg = 1
meas tran idd_avg avg i(vdd) from=520n to=620n
if idd_avg ge 0
  echo "error: supply current window not found"
else
  let idd_ma = -idd_avg*1e3
  echo "idd_ma = $&idd_ma"
end
.endc
.end
