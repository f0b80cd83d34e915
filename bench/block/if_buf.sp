if_buf with quad current sinks and the if load

vdd vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
iref vdd_bench ib_if 20u

* replica current of a 100 uA quad current; the loop's sink works into a held bleed line, so it
* rails, which the followers do not see
iirep ibp_cm 0 16.7u
vbleedline ibp_bleed 0 0.45
xbuf vdd 0 ifx_p ifx_n if_p if_n ib_if ibp_cm ibp_bleed 0 if_buf

* quad stand-in, 100 uA a side with a differential signal current
.param amp20=0 amp30=0
iqp ifx_p 0 dc 100u ac 0.5 sin(100u {amp20} 20meg 0 0 90)
iqn ifx_n 0 dc 100u ac 0.5 180 sin(100u {-amp20} 20meg 0 0 90)
iqp30 ifx_p 0 dc 0 sin(0 {amp30} 30meg 0 0 90)
iqn30 ifx_n 0 dc 0 sin(0 {-amp30} 30meg 0 0 90)

* next stage
rload if_p if_n 10k
cload if_p if_n 1p

.control
op
let ifx_v = (v(ifx_p) + v(ifx_n)) / 2
let if_v = (v(if_p) + v(if_n)) / 2
let idd_if_ma = (-i(vdd) - 200u) * 1000
let follower_ua = @n.xbuf.xmfp.nsg13_lv_nmos[ids] * 1e6
let follower_gm_ms = @n.xbuf.xmfp.nsg13_lv_nmos[gm] * 1000
let sink_vdsat = @n.xbuf.xmkp.nsg13_lv_nmos[vdss]
print ifx_v if_v idd_if_ma follower_ua follower_gm_ms sink_vdsat
set sink_vdsat = $&sink_vdsat

* transimpedance for 1 A of differential quad current
ac dec 100 1meg 10g
let zifx = mag(v(ifx_p) - v(ifx_n))
let zout = mag(v(if_p) - v(if_n))
meas ac zifx_1m find zifx at=1e6
meas ac zifx_20m find zifx at=20e6
meas ac zt_ohm find zout at=20e6
meas ac zt_2m find zout at=2e6
meas ac zout_2g45 find zout at=2.45e9
meas ac zout_4g9 find zout at=4.9e9
meas ac side_20m find vm(ifx_p) at=20e6
meas ac side_30m find vm(ifx_p) at=30e6
let pole_level = zifx_1m / sqrt(2)
meas ac if_pole_hz when zifx=$&pole_level fall=1
let if_loss_db = 20 * log10(zifx_1m / zifx_20m)
let follower_gain_db = 20 * log10(zt_ohm / zifx_20m)
let rejection_2g45_db = 20 * log10(zt_ohm / zout_2g45)
let rejection_4g9_db = 20 * log10(zt_ohm / zout_4g9)
print follower_gain_db if_loss_db rejection_2g45_db rejection_4g9_db
let amp20_a = 0.035 / side_20m
let amp30_a = 0.035 / side_30m
set amp20_value = $&amp20_a
set amp30_value = $&amp30_a

* output noise at 2 MHz, and referred to the differential quad current
noise v(if_p,if_n) iqp dec 1 2meg 2meg
let out_noise_nv = noise1.onoise_spectrum * 1e9
let in_noise_pa = noise1.onoise_spectrum / ac1.zt_2m * 1e12
print out_noise_nv in_noise_pa

* two tones of 70 mV a side at ifx, in phase at t = 0
alterparam amp20 = $amp20_value
alterparam amp30 = $amp30_value
reset
save v(vdd) v(ifx_p) v(ifx_n) v(if_p) v(if_n) i(vdd)
tran 0.05n 160n 0 0.05n
meas tran ifx_max_v max v(ifx_p) from=60n to=160n
meas tran ifx_min_v min v(ifx_p) from=60n to=160n
meas tran if_min_v min v(if_p) from=60n to=160n
let sink_margin_v = if_min_v - $sink_vdsat
print sink_margin_v
wrdata if_out.txt v(if_p)-v(if_n)
shell python3 $ROOT/tools/im3.py if_out.txt --start 60e-9 || echo error: im3.py failed

* disabled: no reference and no quad current
alter iref dc = 0
alter iirep dc = 0
alter iqp dc = 0
alter iqn dc = 0
op
let idd_off_ua = -i(vdd) * 1e6
print idd_off_ua
.endc
