akemix noise, an estimate from .noise with the quad frozen
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* rf through 50 ohm a side, 1 V differential for .ac; the source's own noise counts
vrfp rfsp rf_cm dc 0 ac 0.5
vrfn rfsn rf_cm dc 0 ac 0.5 180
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

* test current into the quad's outputs, on only for the transimpedance runs
iifx xdut.ifx_n xdut.ifx_p dc 0 ac 0

.control
op
let lo_q_diff = v(xdut.lo_q_p) - v(xdut.lo_q_n)
print lo_q_diff

* frozen gain at the if and at the lo's sidebands
ac lin 1 2meg 2meg
let frozen_gain = mag(v(if_p) - v(if_n))
set frozen_gain = "$&frozen_gain"
ac lin 1 2.428g 2.428g
let lsb_gain = mag(v(if_p) - v(if_n))
set lsb_gain = "$&lsb_gain"
ac lin 1 2.432g 2.432g
let usb_gain = mag(v(if_p) - v(if_n))
set usb_gain = "$&usb_gain"

* share of the rf current that reaches the quad
* The output over the transimpedance from the quad's outputs is the current that the on switches
* deliver, so the if filter, which a switching quad would not put in the rf path, drops out.
alter vrfp acmag = 0
alter vrfn acmag = 0
alter iifx acmag = 1
ac lin 1 2meg 2meg
let if_transimpedance = mag(v(if_p) - v(if_n))
set if_transimpedance = "$&if_transimpedance"
ac lin 1 2.432g 2.432g
let usb_transimpedance = mag(v(if_p) - v(if_n))
set usb_transimpedance = "$&usb_transimpedance"
alter iifx acmag = 0
alter vrfp acmag = 0.5
alter vrfn acmag = 0.5

* conversion gain estimate
let frozen_gain = $frozen_gain
let frozen_gain_db = db(frozen_gain)
let lsb_gain = $lsb_gain
let usb_gain = $usb_gain
let quad_share = ($usb_gain / $usb_transimpedance) / ($frozen_gain / $if_transimpedance)
let conv_gain = 2 / pi * frozen_gain * quad_share
let conv_gain_db = db(conv_gain)
print frozen_gain frozen_gain_db lsb_gain usb_gain quad_share conv_gain conv_gain_db

* The quad moves the noise ahead of it from the lo's sidebands to the if, and passes the noise after
* it at the if. The lo buffer's noise and the switches' own noise during the transitions are left out.
set filetype=ascii
noise v(if_p,if_n) vrfp lin 1 2.432g 2.432g 1
write noise_usb.raw
noise v(if_p,if_n) vrfp lin 1 2.428g 2.428g 1
write noise_lsb.raw
noise v(if_p,if_n) vrfp lin 1 2meg 2meg 1
write noise_if.raw
.endc
.end
