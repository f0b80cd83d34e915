lo_buf driving the quad

vdd vdd 0 {vdd}
vsense vdd vdd_lo 0
iref vdd ib_lo 20u

xbuf vdd_lo 0 lo_p lo_n lo_cm lo_q_p lo_q_n ib_lo lo_buf
xquad ifx_p ifx_n lo_q_p lo_q_n out_p out_n 0 quad

* lo referred to lo_cm
vlop lo_p_src lo_cm dc 0 ac 0.5 sin(0 0.15 2.43g)
vlon lo_n_src lo_cm dc 0 ac -0.5 sin(0 -0.15 2.43g)
rlop lo_p_src lo_p 25
rlon lo_n_src lo_n 25

* transconductor stand-in
iout_p out_p 0 150u
iout_n out_n 0 150u
iprobe_p 0 out_p dc 0 ac 0
iprobe_n 0 out_n dc 0 ac 0

* if loads
vifp vdd ifx_p_load 0
vifn vdd ifx_n_load 0
rifp ifx_p_load ifx_p 2.3k
rifn ifx_n_load ifx_n 2.3k

.save v(lo_q_p) v(lo_q_n) v(lo_cm) v(out_p) v(out_n) i(vsense) v(xbuf.tail)
.save @n.xquad.xm1.nsg13_lv_nmos[ids] @n.xquad.xm2.nsg13_lv_nmos[ids]
.save @n.xquad.xm3.nsg13_lv_nmos[ids] @n.xquad.xm4.nsg13_lv_nmos[ids]

.control
* buffer bandwidth with the quad as its load
ac dec 40 100meg 30g
let lo_gain = abs(v(lo_q_p) - v(lo_q_n))
meas ac lo_gain_dc find lo_gain at=100meg
let lo_gain_3db = lo_gain_dc / sqrt(2)
meas ac lo_bw when lo_gain=lo_gain_3db
let lo_bw_ghz = lo_bw / 1e9
print lo_bw_ghz

* out node capacitance at the crossing
* the probe is differential, as the rf current is, so the quad gates stay quiet
alter vlop ac = 0
alter vlon ac = 0
alter iprobe_p ac = 1
alter iprobe_n ac = -1
ac lin 1 2.43g 2.43g
let out_cap_ff = imag(1 / v(out_p)) / (2 * pi * 2.43g) * 1e15
print out_cap_ff

* headroom at the static crossing
op
let tail_margin_v = @n.xbuf.xm5.nsg13_lv_nmos[vds] - @n.xbuf.xm5.nsg13_lv_nmos[vdss]
let quad_vgs_v = @n.xquad.xm1.nsg13_lv_nmos[vgs]
print tail_margin_v quad_vgs_v

* running lo
tran 0.5p 6.115n 0 1p
let lo_diff = v(lo_q_p) - v(lo_q_n)
meas tran diff_max max lo_diff from=2n to=6.115n
meas tran diff_min min lo_diff from=2n to=6.115n
let lo_swing_v = (diff_max - diff_min) / 2
meas tran lo_cm_v avg v(lo_cm) from=2n to=6.115n
meas tran out_p_min min v(out_p) from=2n to=6.115n
meas tran out_n_min min v(out_n) from=2n to=6.115n
let out_cross_v = (out_p_min + out_n_min - abs(out_p_min - out_n_min)) / 2
meas tran idd_avg avg i(vsense) from=2n to=6.115n
let idd_lo_ma = idd_avg * 1000
meas tran tail_min_v min v(xbuf.tail) from=2n to=6.115n
print lo_swing_v lo_cm_v out_cross_v idd_lo_ma tail_min_v

* running lo, 75 ua differential current
* switch channel currents are used because the ifx node capacitance filters the load current
alter iout_p dc = 225u
alter iout_n dc = 75u
tran 0.5p 6.115n 0 1p
let sw_diff = @n.xquad.xm1.nsg13_lv_nmos[ids] + @n.xquad.xm4.nsg13_lv_nmos[ids] - @n.xquad.xm2.nsg13_lv_nmos[ids] - @n.xquad.xm3.nsg13_lv_nmos[ids]
meas tran sw_max max sw_diff from=2n to=6.115n
meas tran sw_min min sw_diff from=2n to=6.115n
let commute = (sw_max - sw_min) / 300u
meas tran out_cross_rf_v min v(out_p) from=2n to=6.115n
print commute out_cross_rf_v

* frozen lo
alter iout_p dc = 150u
alter iout_n dc = 150u
alter vlop dc = 0.15
alter vlon dc = -0.15
op
let quad_on_ua = @n.xquad.xm1.nsg13_lv_nmos[ids] * 1e6
let quad_off_na = @n.xquad.xm2.nsg13_lv_nmos[ids] * 1e9
let lo_q_frozen_v = v(lo_q_p) - v(lo_q_n)
let out_frozen_v = v(out_p)
print quad_on_ua quad_off_na lo_q_frozen_v out_frozen_v

* disabled
alter iref dc = 0
op
let idd_off_ua = i(vsense) * 1e6
print idd_off_ua
.endc

.end
