akemix loops at code 16: bleed reference in gm_ff, common-mode loop in if_buf, beta multiplier in bias
.param code=16
.param lo_half=150m
vdd vdd 0 {vdd}
ven en 0 {vdd}
vt0 trim0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vt1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt3 trim3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt4 trim4 0 {vdd*(floor(code/16)-2*floor(code/32))}

* rf terminated, lo held at +300 mV differential or at the crossing
rrfp rf_cm rf_p 50
rrfn rf_cm rf_n 50
vlop losp lo_cm {lo_half}
vlon losn lo_cm {-lo_half}
rlop losp lo_p 25
rlon losn lo_n 25

.include circuit/akemix.sp
xdut vdd 0 rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4 akemix
rload if_p if_n 10k
cload if_p if_n 1p

* test currents into the loops' high-impedance nodes
* 2 uA is a tenth of the bleed reference, 10 uA a side is 4 % of the quad current and 1 uA is 5 %
* of a reference branch. Each loop is stepped in its own window, and the reference last because
* every other current follows it.
ibleed 0 xdut.ibp_bleed dc 0 ac 0 pulse(0 2u 10n 100p 100p 40n 1)
icmp 0 xdut.out_p dc 0 ac 0 pulse(0 10u 100n 100p 100p 400n 1)
icmn 0 xdut.out_n dc 0 ac 0 pulse(0 10u 100n 100p 100p 400n 1)
iref 0 xdut.xbias.nbias dc 0 ac 0 pulse(0 1u 900n 100p 100p 200n 1)

* hold for the common-mode loop's integrator
* The bleed reference is stepped with the integrator held at its operating point, so that its own
* loop is judged apart from the common-mode loop around it.
vctlhold ctlhold 0 dc 0
rctlhold ctlhold xdut.xif.ctl 1e12

.control
* results across analyses live in the constant plot, indexed bleed, cm, ref or by lo state
let peaking = 0*vector(3)
let overshoot = 0*vector(3)
let settle = 0*vector(3)
let loop_gain = 0*vector(2)
let failures = 0*vector(2)
let current = 0*vector(2)
let cm_error = 0
let rep_lowest = 10

* step windows: rise, fall and end of each loop's step
* The bleed reference is stepped in the first transient, with the integrator held, and the
* common-mode loop and the reference in the second.
let rise = vector(3)
let fall = vector(3)
let stop = vector(3)
let rise[0] = 10n
let fall[0] = 50n
let stop[0] = 100n
let rise[1] = 100n
let fall[1] = 500n
let stop[1] = 900n
let rise[2] = 900n
let fall[2] = 1100n
let stop[2] = 1300n

set state = 0
foreach lo 150m 0
  alterparam lo_half = $lo
  reset

  * beta multiplier loop gain from two operating points
  * Current pushed into nbias comes back through xm2, xm4 and xm3 as t/(1 - t) of itself.
  alter iref dc = -0.5u
  op
  let current[0] = @n.xdut.xbias.xm3.nsg13_lv_pmos[ids]
  alter iref dc = 0.5u
  op
  let current[1] = @n.xdut.xbias.xm3.nsg13_lv_pmos[ids]
  alter iref dc = 0
  let returned = (current[1] - current[0])/1u
  if returned le 0
    echo "error: no current returned round the reference loop (lo $lo)"
    let failures[$state] = failures[$state] + 1
  else
    let gain = returned/(1 + returned)
    let loop_gain[$state] = gain
  end

  * operating point, the bleed reference and the common-mode loop in regulation
  op
  let vgb = v(xdut.xgm.gb)
  let vbleed = v(xdut.ibp_bleed)
  let vctl = v(xdut.xif.ctl)
  let error_mv = 1000*((v(xdut.ifx_p) + v(xdut.ifx_n))/2 - v(xdut.ibp_cm))
  echo "lo $lo: ibp_bleed $&vbleed V, gb $&vgb V, ctl $&vctl V, loads' common mode $&error_mv mV off the replica"
  if vgb < 20m
    echo "error: gb at $&vgb V, the bleed reference is out of regulation (lo $lo)"
    let failures[$state] = failures[$state] + 1
  end
  if abs(error_mv) > 25
    echo "error: the common-mode loop is out of regulation (lo $lo)"
    let failures[$state] = failures[$state] + 1
  end
  set hold = "$&vctl"

  * closed-loop response to an ac current into each loop
  * The bleed reference's response is taken with the integrator held.
  set k = 0
  foreach source ibleed icmp iref
    if $k = 0
      alter vctlhold dc = $hold
      alter rctlhold = 1
    end
    alter $source acmag = 1
    if $k = 1
      alter icmn acmag = 1
    end
    ac dec 20 10k 10g
    alter $source acmag = 0
    alter icmn acmag = 0
    alter rctlhold = 1e12
    if $k = 0
      let response = mag(v(xdut.xgm.gb))
    end
    if $k = 1
      let response = mag(v(xdut.xif.cm))
    end
    if $k = 2
      let response = mag(v(xdut.xbias.pbias))
      let other = mag(v(xdut.xbias.nbias))
      if vecmax(other)/other[0] > vecmax(response)/response[0]
        let response = other
      end
    end
    let n = length(frequency) - 1
    let top = real(frequency[n])
    let lowest = response[0]
    let highest = vecmax(response)
    if top < 9.9g
      echo "error: ac sweep for $source stopped at $&top Hz"
      let failures[$state] = failures[$state] + 1
    end
    if response[n] ge highest
      echo "error: $source response peaks at the end of the sweep"
      let failures[$state] = failures[$state] + 1
    end
    let half = response lt 0.707*highest
    let above = real(frequency) gt real(frequency[vecmax((response ge highest)*vector(length(response)))])
    let corner = vecmin(real(frequency) + 1e12*(1 - half*above))
    if corner > 1e11
      echo "error: $source response has no -3 dB point below 10 GHz"
      let failures[$state] = failures[$state] + 1
    end
    let peak_db = db(highest/lowest)
    echo "lo $lo, $source: $&lowest V/A at 10 kHz, peaking $&peak_db dB, -3 dB at $&corner Hz"
    if $k ne 1
      if peak_db > peaking[$k]
        let peaking[$k] = peak_db
      end
    end
    let next = $k + 1
    set k = "$&next"
    destroy
  end

  * current steps, the bleed reference first with the integrator held
  save v(xdut.xgm.gb) v(xdut.xif.cm) @n.xdut.xbias.xmgm.nsg13_lv_pmos[ids] v(xdut.ifx_p) v(xdut.ifx_n) v(xdut.ibp_cm) v(xdut.ibp_bleed) v(xdut.xif.ctl)
  option noinit
  set k = 0
  foreach name bleed cm ref
    if $k = 0
      alter vctlhold dc = $hold
      alter rctlhold = 1
      tran 10p 100n 0 50p
      alter rctlhold = 1e12
      let signal = v(xdut.xgm.gb)
    end
    if $k = 1
      * the bleed step stays out of this run, so that the common-mode loop starts from rest
      alter @ibleed[pulse] = [ 0 0 10n 100p 100p 40n 1 ]
      tran 10p 1300n 0 50p
      alter @ibleed[pulse] = [ 0 2u 10n 100p 100p 40n 1 ]
      let signal = v(xdut.xif.cm)
    end
    if $k = 2
      let signal = @n.xdut.xbias.xmgm.nsg13_lv_pmos[ids]
    end
    let n = length(time) - 1
    if time[n] < stop[$k] - 1p
      echo "error: $name step transient stopped at $&time[n] s (lo $lo)"
      let failures[$state] = failures[$state] + 1
    end
    let index = vector(length(time))
    let edges = vector(3)
    let edges[0] = rise[$k]
    let edges[1] = fall[$k]
    let edges[2] = stop[$k]
    foreach edge 0 1
      let start = edges[$edge]
      let finish = edges[$edge + 1]
      let window = (time ge start) * (time lt finish)
      let before = signal[vecmax((time lt start)*index)]
      let final = signal[vecmax((time lt finish - 1n)*index)]
      let step = final - before
      let deviation = signal - before
      let largest = vecmax(window*abs(deviation))
      if mean(window)*length(window) < 100
        echo "error: $name step window from $&start s has too few samples"
        let failures[$state] = failures[$state] + 1
      else
        if largest < 1e-6*abs(before)
          echo "error: $name step from $&start s moved nothing"
          let failures[$state] = failures[$state] + 1
        else
          if $k = 1
            * the loop takes the step back out, so its figure is the swing past the old level
            * against the first excursion
            let first = deviation[vecmax(window*(abs(deviation) ge largest)*index)]
            let excursion = 100*vecmax(window*(-deviation*first/abs(first)))/largest
            let outside = window*(abs(signal - final) gt 0.05*largest)
          else
            let excursion = 100*vecmax(window*(signal - final)/step)
            let outside = window*(abs(signal - final) gt 0.05*abs(step))
          end
          let settled = (vecmax(time*outside) - start)*1e9
          if settled ge (finish - start)*1e9 - 2
            echo "error: $name step from $&start s has not settled in its window"
            let failures[$state] = failures[$state] + 1
          end
          echo "lo $lo, $name step at $&start s: $&step, largest excursion $&largest, overshoot $&excursion %, within 5 % after $&settled ns"
          if excursion > overshoot[$k]
            let overshoot[$k] = excursion
          end
          if settled > settle[$k]
            let settle[$k] = settled
          end
        end
      end
    end
    if $k ne 1
      destroy
    end
    let next = $k + 1
    set k = "$&next"
  end
  destroy
  let next = $state + 1
  set state = "$&next"
end

* the common-mode loop and the dac's replica output over the whole code range
* The replica's bottom is the nmos dac output, whose cascode needs about 0.3 V. The loop is judged
* in regulation at the codes that the trim may pick.
foreach code 0 4 8 12 16 20 24 27 28 31
  alterparam lo_half = 150m
  alterparam code = $code
  reset
  op
  let vrep = v(xdut.ibp_cm)
  let vgb = v(xdut.xgm.gb)
  let error_mv = 1000*((v(xdut.ifx_p) + v(xdut.ifx_n))/2 - vrep)
  let iq_ua = 1e6*(v(vdd) - (v(xdut.ifx_p) + v(xdut.ifx_n))/2)/1650
  echo "code $code: replica $&vrep V, loads' common mode $&error_mv mV off it, quad current about $&iq_ua uA a side, gb $&vgb V"
  if vrep < rep_lowest
    let rep_lowest = vrep
  end
  if $code ge 4
    if $code le 27
      if abs(error_mv) > cm_error
        let cm_error = abs(error_mv)
      end
    end
  end
  if vgb < 20m
    if $code ge 4
      if $code le 27
        echo "error: the bleed reference is out of regulation at code $code"
        let failures[0] = failures[0] + 1
      end
    end
    echo "note: the bleed reference is out of regulation at code $code"
  end
  destroy
end

* phase margin that the worst overshoot implies for a two-pole loop
set k = 0
foreach name bleed cm ref
  let fraction = overshoot[$k]/100
  if fraction > 1e-3
    let damping = -ln(fraction)/sqrt(pi^2 + ln(fraction)^2)
    let margin = 180/pi*atan(2*damping/sqrt(sqrt(1 + 4*damping^4) - 2*damping^2))
    echo "$name phase margin implied by the overshoot: $&margin degrees"
  else
    echo "$name step shows no overshoot, so a two-pole loop has more than 76 degrees of phase margin"
  end
  let next = $k + 1
  set k = "$&next"
end

let bleed_peaking_db = floor(100*peaking[0] + 0.5)/100
let bleed_overshoot_pct = floor(100*overshoot[0] + 0.5)/100
let bleed_settle_ns = floor(100*settle[0] + 0.5)/100
let cm_overshoot_pct = floor(100*overshoot[1] + 0.5)/100
let cm_settle_ns = floor(100*settle[1] + 0.5)/100
let cm_error_mv = floor(100*cm_error + 0.5)/100
let rep_min_v = floor(1000*rep_lowest + 0.5)/1000
let ref_peaking_db = floor(100*peaking[2] + 0.5)/100
let ref_overshoot_pct = floor(100*overshoot[2] + 0.5)/100
let ref_settle_ns = floor(100*settle[2] + 0.5)/100
let ref_loop_gain = floor(1000*vecmax(loop_gain) + 0.5)/1000
if vecmax(failures) > 0
  echo "error: figures withheld after failed checks"
else
  echo "bleed_peaking_db = $&bleed_peaking_db"
  echo "bleed_overshoot_pct = $&bleed_overshoot_pct"
  echo "bleed_settle_ns = $&bleed_settle_ns"
  echo "cm_overshoot_pct = $&cm_overshoot_pct"
  echo "cm_settle_ns = $&cm_settle_ns"
  echo "cm_error_mv = $&cm_error_mv"
  echo "rep_min_v = $&rep_min_v"
  echo "ref_loop_gain = $&ref_loop_gain"
  echo "ref_peaking_db = $&ref_peaking_db"
  echo "ref_overshoot_pct = $&ref_overshoot_pct"
  echo "ref_settle_ns = $&ref_settle_ns"
end
.endc
.end
