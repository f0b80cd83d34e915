* akemix model parameters: quad, lo_buf and if_buf driven by the transconductor's currents
* The drive stands for gm_ff at one code: the quad current of each side with the measured rf
* currents of the two tones, behind the out admittance that gm_ff shows at 2.45 GHz.
.param ib_lo=20u ib_if=20u iq=150u amp1=50u phase1=0 amp2=50u phase2=0 rout=10k cout=100f

vdd vdd 0 {vdd}

* bias currents of the code, as the bias block gives them
iilo vdd ib_lo {ib_lo}
iiif vdd ib_if {ib_if}

* drive, half of the differential current a side
iqp1 out_p 0 sin({iq} {amp1/2} 2.45g 0 0 {phase1})
iqp2 out_p 0 sin(0 {amp2/2} 2.46g 0 0 {phase2})
iqn1 out_n 0 sin({iq} {-amp1/2} 2.45g 0 0 {phase1})
iqn2 out_n 0 sin(0 {-amp2/2} 2.46g 0 0 {phase2})
rop out_p 0 {rout}
ron out_n 0 {rout}
cop out_p 0 {cout}
con out_n 0 {cout}

* lo at 2.43 GHz, 300 mV peak differential, 25 ohm a side
vlop losp lo_cm sin(0 150m 2.43g 0 0 0)
vlon losn lo_cm sin(0 -150m 2.43g 0 0 0)
rlop losp lo_p 25
rlon losn lo_n 25
xquad ifx_p ifx_n lo_q_p lo_q_n out_p out_n 0 quad
xlo vdd 0 lo_p lo_n lo_cm lo_q_p lo_q_n ib_lo lo_buf
xif vdd 0 ifx_p ifx_n if_p if_n ib_if if_buf
rload if_p if_n 10k
cload if_p if_n 1p

* the top cell's estimated wire loads on these blocks
cw_out_p out_p 0 6f
cw_out_n out_n 0 6f
cw_lo_q_p lo_q_p 0 12f
cw_lo_q_n lo_q_n 0 12f
cw_ifx_p ifx_p 0 10f
cw_ifx_n ifx_n 0 10f
cw_if_p if_p 0 15f
cw_if_n if_n 0 15f
cw_ib_lo ib_lo 0 20f
cw_ib_if ib_if 0 20f
