akemix noise, input-referred at 2 MHz with the quad frozen
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* rf through 50 ohm a side; the source's own noise counts
vrfp rfsp rf_cm dc 0 ac 0.5
vrfn rfsn rf_cm dc 0 ac -0.5
rrfp rfsp rf_p 50
rrfn rfsn rf_n 50

* lo held at +300 mV differential, so one switch of each pair is on
vlop losp lo_cm 0.15
vlon losn lo_cm -0.15
rlop losp lo_p 25
rlon losn lo_n 25

.include circuit/akemix.sp
xdut vdd 0 rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4 akemix
rload if_p if_n 10k
cload if_p if_n 1p

.control
op
ac lin 1 2meg 2meg
let gain = mag(v(if_p) - v(if_n))
let frozen_gain_db = db(gain)
print frozen_gain_db
set frozen_gain = "$&gain"

* one point with a summary, so that every device's share is kept
noise v(if_p,if_n) vrfp lin 1 2meg 2meg 1
let in_nv = onoise_spectrum / $frozen_gain * 1e9
print in_nv
set filetype=ascii
write noise_shares.raw
.endc
.end
