bias block with user-side diode loads

.subckt harness sup en t0 t1 t2 t3 t4 pre
vblock sup dd 0
xdut dd 0 en t0 t1 t2 t3 t4 gm err bleed rep lo if pre bias

* user-side diodes
vgm gm gm_d 0
xdgm gm_d gm_d 0 0 sg13_lv_nmos w=4u l=1u ng=1
verr err err_d 0
xderr err_d err_d 0 0 sg13_lv_nmos w=4u l=1u ng=1
vlo lo lo_d 0
xdlo lo_d lo_d 0 0 sg13_lv_nmos w=4u l=1u ng=1
vif if if_d 0
xdif if_d if_d 0 0 sg13_lv_nmos w=4u l=1u ng=1
vbleed bleed_d bleed 0
xdbleed bleed_d bleed_d sup sup sg13_lv_pmos w=8u l=1u ng=1
vrep rep_d rep 0
xdrep rep_d rep_d sup sup sg13_lv_pmos w=8u l=1u ng=1
.ends harness

* supply, enable step at 1 us, code 16
vdd vdd 0 {vdd}
ven en 0 pulse(0 {vdd} 1u 100p 100p 1 2)
xstep vdd en 0 0 0 0 vdd pre_step harness

* enabled, trim code from sources
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
xdc vdd vdd t0 t1 t2 t3 t4 pre_dc harness

* supply ramps with en tied to the supply
vr1u r1u 0 pwl(0 0 1u {vdd})
xr1u r1u r1u 0 0 0 0 r1u pre_r1u harness
vr20u r20u 0 pwl(0 0 20u {vdd})
xr20u r20u r20u 0 0 0 0 r20u pre_r20u harness
vr1m r1m 0 pwl(0 0 1m {vdd})
xr1m r1m r1m 0 0 0 0 r1m pre_r1m harness

.control
let vs = 0
let err_code = vector(32)
let rep_code = vector(32)
let monotonic = 1
let code = 0

* operating point, enabled, code 16
op
let vs = v(vdd)
let gm16 = i(v.xdc.vgm)
let lo16 = i(v.xdc.vlo)
let if16 = i(v.xdc.vif)
let bleed16 = i(v.xdc.vbleed)
let err16 = i(v.xdc.verr)
let rep16 = i(v.xdc.vrep)
let out_source = gm16 + lo16 + if16 + err16
let idd_op = i(v.xdc.vblock) - out_source
let leak = i(v.xstep.vblock)
let ib_gm_ua = gm16*1e6
let ib_lo_ua = lo16*1e6
let ib_if_ua = if16*1e6
let ibp_bleed_ua = bleed16*1e6
let ib_err_ua = err16*1e6
let ibp_cm_ua = rep16*1e6
let idd_op_ua = idd_op*1e6
let leak_na = leak*1e9
echo "ib_gm_ua = $&ib_gm_ua"
echo "ib_lo_ua = $&ib_lo_ua"
echo "ib_if_ua = $&ib_if_ua"
echo "ibp_bleed_ua = $&ibp_bleed_ua"
echo "ib_err_ua = $&ib_err_ua"
echo "ibp_cm_ua = $&ibp_cm_ua"
echo "idd_op_ua = $&idd_op_ua"
echo "leak_na = $&leak_na"
let vpbias = v(xdc.xdut.pbias)
let vnbias = v(xdc.xdut.nbias)
let vdegen = v(xdc.xdut.degen)
let vstack = v(xdc.xdut.stack)
let vkick = v(xdc.xdut.kick)
let vnlow = v(xdc.xdut.nlow)
let vncas = v(xdc.xdut.ncas)
echo "v_nlow = $&vnlow"
echo "v_ncas = $&vncas"
let vgm = v(xdc.gm)
let verr = v(xdc.err)
let vrep = v(xdc.rep)
let vbleed = v(xdc.bleed)
echo "v_pbias = $&vpbias"
echo "v_nbias = $&vnbias"
echo "v_degen = $&vdegen"
echo "v_stack = $&vstack"
echo "v_kick = $&vkick"
echo "v_ib_gm = $&vgm"
echo "v_ib_err = $&verr"
echo "v_ibp_cm = $&vrep"
echo "v_ibp_bleed = $&vbleed"

* code sweep
while code < 32
  let b4 = floor(code/16)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v0 = b0*vs
  let v1 = b1*vs
  let v2 = b2*vs
  let v3 = b3*vs
  let v4 = b4*vs
  alter vt0 dc = $&v0
  alter vt1 dc = $&v1
  alter vt2 dc = $&v2
  alter vt3 dc = $&v3
  alter vt4 dc = $&v4
  op
  let e = i(v.xdc.verr)
  let t = i(v.xdc.vrep)
  let err_code[code] = e
  let rep_code[code] = t
  if code > 0
    if e le err_code[code - 1]
      let monotonic = 0
    end
    if t le rep_code[code - 1]
      let monotonic = 0
    end
  end
  let code = code + 1
end
let ib_err0_ua = err_code[0]*1e6
let ibp_cm0_ua = rep_code[0]*1e6
let ib_err31_ua = err_code[31]*1e6
let ibp_cm31_ua = rep_code[31]*1e6
let ib_err_step_pct = 100*(err_code[31] - err_code[0])/31/err_code[16]
let ibp_cm_step_ua = 1e6*(rep_code[31] - rep_code[0])/31
echo "ib_err_code0_ua = $&ib_err0_ua"
echo "ibp_cm_code0_ua = $&ibp_cm0_ua"
echo "ib_err_code31_ua = $&ib_err31_ua"
echo "ibp_cm_code31_ua = $&ibp_cm31_ua"
echo "ib_err_step_pct = $&ib_err_step_pct"
echo "ibp_cm_step_ua = $&ibp_cm_step_ua"
echo "dac_monotonic = $&monotonic"

* enable step and 1 us ramp
save i(v.xstep.vgm) i(v.xstep.vlo) i(v.xstep.vif) i(v.xstep.verr) i(v.xstep.vbleed) i(v.xstep.vrep) i(v.xstep.vblock) v(pre_step) v(xstep.xdut.ready)
save i(v.xr1u.vgm) i(v.xr1u.vlo) i(v.xr1u.vif) i(v.xr1u.verr) i(v.xr1u.vbleed) i(v.xr1u.vrep) v(pre_r1u)
tran 0.2n 4u 0 1n
let n = length(time) - 1
let ten = 1u
let last = 0
foreach out vgm vlo vif verr vbleed vrep
  let x = i(v.xstep.$out)
  let bad = abs(x - x[n]) gt 0.05*abs(x[n])
  let tl = vecmax(time*bad)
  if tl > last
    let last = tl
  end
end
let settle_ns = (last - ten)*1e9
let high = v(pre_step) gt 0.5*vs
let pre_ns = (vecmax(time*high) - ten)*1e9
let xb = i(v.xstep.vblock)
let idd_bias_ua = (xb[n] - i(v.xstep.vgm)[n] - i(v.xstep.vlo)[n] - i(v.xstep.vif)[n] - i(v.xstep.verr)[n])*1e6
let idd_total_ua = xb[n]*1e6
echo "settle_ns = $&settle_ns"
echo "pre_ns = $&pre_ns"

* ready must rise exactly once after enable
let rdy = v(xstep.xdut.ready) gt 0.5*vs
let later = rdy[1,n]
let earlier = rdy[0,n-1]
let rising = (later - earlier) gt 0.5
let ready_rises = mean(rising)*length(rising)
let falling = (earlier - later) gt 0.5
let ready_falls = mean(falling)*length(falling)
echo "ready_rises = $&ready_rises"
echo "ready_falls = $&ready_falls"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_total_ua = $&idd_total_ua"

let tend = 1u
let last = 0
foreach out vgm vlo vif verr vbleed vrep
  let x = i(v.xr1u.$out)
  let bad = abs(x - x[n]) gt 0.05*abs(x[n])
  let tl = vecmax(time*bad)
  if tl > last
    let last = tl
  end
end
let ramp1u_settle_ns = (last - tend)*1e9
let high = v(pre_r1u) gt 0.5*vs
let ramp1u_pre_end_ns = (vecmax(time*high) - tend)*1e9
if ramp1u_settle_ns < 0
  let ramp1u_settle_ns = 0
end
echo "ramp1u_settle_ns = $&ramp1u_settle_ns"
echo "ramp1u_pre_end_ns = $&ramp1u_pre_end_ns"

* 20 us and 1 ms ramps
save i(v.xr20u.vgm) i(v.xr20u.vlo) i(v.xr20u.vif) i(v.xr20u.verr) i(v.xr20u.vbleed) i(v.xr20u.vrep) v(pre_r20u)
save i(v.xr1m.vgm) i(v.xr1m.vlo) i(v.xr1m.vif) i(v.xr1m.verr) i(v.xr1m.vbleed) i(v.xr1m.vrep) v(pre_r1m)
* a 100 ns step stopped with 'timestep too small' on the 20 us ramp's enable inverter at tt
tran 10n 1.004m 0 20n
let n = length(time) - 1
let last = 0
foreach out vgm vlo vif verr vbleed vrep
  let x = i(v.xr20u.$out)
  let bad = abs(x - x[n]) gt 0.05*abs(x[n])
  let tl = vecmax(time*bad)
  if tl > last
    let last = tl
  end
end
let ramp20u_settle_ns = (last - 20u)*1e9
let high = v(pre_r20u) gt 0.5*vs
let ramp20u_pre_end_ns = (vecmax(time*high) - 20u)*1e9
if ramp20u_settle_ns < 0
  let ramp20u_settle_ns = 0
end
echo "ramp20u_settle_ns = $&ramp20u_settle_ns"
echo "ramp20u_pre_end_ns = $&ramp20u_pre_end_ns"

let last = 0
foreach out vgm vlo vif verr vbleed vrep
  let x = i(v.xr1m.$out)
  let bad = abs(x - x[n]) gt 0.05*abs(x[n])
  let tl = vecmax(time*bad)
  if tl > last
    let last = tl
  end
end
let ramp1m_settle_ns = (last - 1m)*1e9
let high = v(pre_r1m) gt 0.5*vs
let ramp1m_pre_end_ns = (vecmax(time*high) - 1m)*1e9
if ramp1m_settle_ns < 0
  let ramp1m_settle_ns = 0
end
echo "ramp1m_settle_ns = $&ramp1m_settle_ns"
echo "ramp1m_pre_end_ns = $&ramp1m_pre_end_ns"
.endc

.end
