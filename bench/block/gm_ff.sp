gm_ff correction phase and quad current against code, quad frozen
.param code=16
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xbias vdd 0 en trim0 trim1 trim2 trim3 trim4 ib_gm ib_err ibp_bleed ibp_cm ib_lo ib_if pre bias

* rf, 1 V differential for the ac runs, 50 ohm a side
vsp sp rf_cm dc 0 ac 0.5
vsn sn rf_cm dc 0 ac -0.5
rsp sp rf_p 50
rsn sn rf_n 50
xgm vdd 0 rf_p rf_n rf_cm out_p out_n ib_gm ib_err ibp_bleed pre gm_ff

* quad gates held at the CML high and low levels
vmp out_p quad_p 0
vmn out_n quad_n 0
vlqp lo_q_p 0 {vdd-0.02}
vlqn lo_q_n 0 {vdd-0.42}
xquad ifx_p ifx_n lo_q_p lo_q_n quad_p quad_n 0 quad
xif vdd 0 ifx_p ifx_n if_p if_n ib_if ibp_cm ibp_bleed pre if_buf
rload if_p if_n 10k
cload if_p if_n 1p

.control
* correction path against the gate-source error of the pair, ideally in phase
op
foreach frequency 1meg 2.45g
  ac lin 1 $frequency $frequency
  let error = (v(rf_p) - v(xgm.a)) - (v(rf_n) - v(xgm.b))
  let ratio = (v(xgm.g6) - v(xgm.g5)) / error
  let ratio_size = mag(ratio)
  let phase_deg = 180 / pi * ph(ratio)
  echo "correction over error at $frequency: $&ratio_size, $&phase_deg degrees"
end
let correction_phase_deg = phase_deg
print correction_phase_deg

* quad current against code
foreach c 0 4 8 12 16 20 24 27 31
  alterparam code = $c
  reset
  op
  let iq = -i(vmp) * 1e6
  echo "quad current at code $c: $&iq uA a side"
  if $c = 16
    let iq_code16_ua = iq
    print iq_code16_ua
  end
end
.endc
.end
