quad switches with the lo frozen, rf current share at 2.45 GHz
vdd vdd 0 {vdd}

* lo at the cml high and low levels
vlqp lo_q_p 0 {vdd-0.08}
vlqn lo_q_n 0 {vdd-0.57}

* if side held at the load level, so the ac current is read in the sources
vifp ifx_p 0 {vdd-0.44}
vifn ifx_n 0 {vdd-0.44}

* quad current a side, with the rf current on out_p
iop out_p 0 dc 160u ac 1
ion out_n 0 dc 160u

xquad ifx_p ifx_n lo_q_p lo_q_n out_p out_n 0 quad

.control
op
let on_drop_mv = (v(ifx_p) - v(out_p)) * 1000
print on_drop_mv

ac lin 1 2.45g 2.45g
let rf_share_db = db(i(vifp) - i(vifn))
print rf_share_db
.endc
.end
