.subckt akemix vdd vss rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4

xbias vdd vss en trim0 trim1 trim2 trim3 trim4 ib_gm ib_err ibp_bleed ibp_cm ib_lo ib_if pre bias
xgm vdd vss rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed pre gm_ff
xquad ifx_p ifx_n lo_q_p lo_q_n out_p out_n vss quad
xlo vdd vss lo_p lo_n lo_cm lo_q_p lo_q_n ib_lo lo_buf
xif vdd vss ifx_p ifx_n if_p if_n ib_if ibp_cm ibp_bleed pre if_buf

* estimated wire loads
* Plain capacitors stand for routing until the core is drawn and extracted.
cw_out_p out_p vss 6f
cw_out_n out_n vss 6f
cw_lo_q_p lo_q_p vss 12f
cw_lo_q_n lo_q_n vss 12f
cw_ifx_p ifx_p vss 10f
cw_ifx_n ifx_n vss 10f
cw_if_p if_p vss 15f
cw_if_n if_n vss 15f
cw_rf_p rf_p vss 8f
cw_rf_n rf_n vss 8f
cw_ib_gm ib_gm vss 20f
cw_ib_err ib_err vss 20f
cw_ibp_bleed ibp_bleed vss 20f
cw_ibp_cm ibp_cm vss 20f
cw_ib_lo ib_lo vss 20f
cw_ib_if ib_if vss 20f
cw_pre pre vss 10f
.ends akemix
