gm_ff transconductance at 2.45 GHz into held out nodes
vdd vdd 0 {vdd}

* bias currents of code 16, as the bias block delivers them at tt
iibgm vdd ib_gm 19.9u
iiberr vdd ib_err 47.9u
iibleed ibp_bleed 0 20.1u
vpre pre 0 0

* rf, 1 V differential, 50 ohm a side, centred on the replica
vsp sp rf_cm dc 0 ac 0.5
vsn sn rf_cm dc 0 ac -0.5
rsp sp rf_p 50
rsn sn rf_n 50

* out nodes held near the quad's level at the lo crossing
vop out_p 0 {vdd-0.82}
von out_n 0 {vdd-0.82}

xgm vdd 0 rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed pre gm_ff

.control
op
let out_ma = -i(vop) * 1000
let rf_cm_v = v(rf_cm)
print out_ma rf_cm_v

ac lin 1 2.45g 2.45g
let gm_ms = mag((i(vop) - i(von)) / (v(rf_p) - v(rf_n))) * 1000
print gm_ms
.endc
.end
