* akemix model parameters: transconductor at one trim code, out nodes held at a level
* The level is the mean of the out node's levels with the lo frozen and at the lo crossing, so
* the currents are gm_ff's Norton currents where the quad keeps it on average. The bias lines
* carry the currents that the bias block gives at the code, because the bias block, three
* quarters of the devices, would otherwise set the run time.
.param tone=0.04 pair=1 level=0.4 ib_gm=50u ib_err=48u ibp_bleed=20u ibp_trim=20u

vdd vdd 0 {vdd}

* bias currents of the code, as the bias block gives them
iigm vdd ib_gm {ib_gm}
iierr vdd ib_err {ib_err}
iibleed ibp_bleed 0 {ibp_bleed}
iitrim ibp_trim 0 {ibp_trim}
vpre pre 0 0

* rf at 2.45 and 2.46 GHz, tone peak differential each, 50 ohm a side
vsp1 sp1 rf_cm sin(0 {tone/2} 2.45g 0 0 0) ac 0
vsp2 sp2 sp1 sin(0 {pair*tone/2} 2.46g 0 0 0)
vsn1 sn1 rf_cm sin(0 {-tone/2} 2.45g 0 0 0) ac 0
vsn2 sn2 sn1 sin(0 {-pair*tone/2} 2.46g 0 0 0)
rsp sp2 rf_p 50
rsn sn2 rf_n 50
xgm vdd 0 rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed ibp_trim pre gm_ff

* out nodes held, which also drive the out admittance in the ac run
vhp out_p 0 dc {level} ac 0
vhn out_n 0 dc {level} ac 0

* the top cell's estimated wire loads on these blocks
cw_rf_p rf_p 0 8f
cw_rf_n rf_n 0 8f
cw_ib_gm ib_gm 0 20f
cw_ib_err ib_err 0 20f
cw_ibp_bleed ibp_bleed 0 20f
cw_ibp_trim ibp_trim 0 20f
cw_pre pre 0 10f
