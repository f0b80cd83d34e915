* akemix model parameters: out levels of the transconductor at one trim code, quad frozen
.param code=16

vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 bias_gm bias_err bias_bleed bias_trim bias_lo bias_if pre bias

* meters on the bias lines
vmgm bias_gm ib_gm 0
vmerr bias_err ib_err 0
vmbleed bias_bleed ibp_bleed 0
vmtrim bias_trim ibp_trim 0
vmlo bias_lo ib_lo 0
vmif bias_if ib_if 0

* rf source at rest, 50 ohm a side
rsp rf_cm rf_p 50
rsn rf_cm rf_n 50
xgm vdd 0 rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed ibp_trim pre gm_ff

* meters into the quad
vmp out_p quad_p 0
vmn out_n quad_n 0

* lo held at +300 mV differential through lo_buf, so one switch of each pair carries the side
vlop losp lo_cm 0.15
vlon losn lo_cm -0.15
rlop losp lo_p 25
rlon losn lo_n 25
xquad ifx_p ifx_n lo_q_p lo_q_n quad_p quad_n 0 quad
xlo vdd 0 lo_p lo_n lo_cm lo_q_p lo_q_n ib_lo lo_buf
xif vdd 0 ifx_p ifx_n if_p if_n ib_if if_buf
rload if_p if_n 10k
cload if_p if_n 1p

* the top cell's estimated wire loads
cw_out_p out_p 0 6f
cw_out_n out_n 0 6f
cw_lo_q_p lo_q_p 0 12f
cw_lo_q_n lo_q_n 0 12f
cw_ifx_p ifx_p 0 10f
cw_ifx_n ifx_n 0 10f
cw_if_p if_p 0 15f
cw_if_n if_n 0 15f
cw_rf_p rf_p 0 8f
cw_rf_n rf_n 0 8f
cw_ib_gm ib_gm 0 20f
cw_ib_err ib_err 0 20f
cw_ibp_bleed ibp_bleed 0 20f
cw_ibp_trim ibp_trim 0 20f
cw_ib_lo ib_lo 0 20f
cw_ib_if ib_if 0 20f
cw_pre pre 0 10f
