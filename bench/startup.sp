akemix start-up, enable step and supply ramp, code 16
vdd vdd 0 dc {vdd} pwl(0 {vdd} 1 {vdd})
ven en 0 dc {vdd} pwl(0 0 50n 0 50.1n {vdd})
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {vdd}

* rf terminated, lo held at +300 mV differential
rrfp rf_cm rf_p 50
rrfn rf_cm rf_n 50
vlop losp lo_cm 150m
vlon losn lo_cm -150m
rlop losp lo_p 25
rlon losn lo_n 25

.include circuit/akemix.sp

* With enable low the nodes between off devices (the DAC's low sides, the ready gate's series
* stack, the sense nodes) have no dc path, and at ss_cold the initial operating point failed over
* to a transient one, whose supply ramp charged the slew detector and held pre for microseconds.
.option rshunt=1e12
xdut vdd 0 rf_p rf_n rf_cm lo_p lo_n lo_cm if_p if_n en trim0 trim1 trim2 trim3 trim4 akemix
rload if_p if_n 10k
cload if_p if_n 1p

.control
* bias outputs ib_gm, ib_err, ibp_bleed, ibp_cm, ib_lo and ib_if, the common-mode loop's sink, then
* the lo tail and the if follower sinks, by their drain currents
* The drawn core is extracted, where devices are renumbered, so its currents are read from
* resistor drops instead: the pair through its 100 ohm source resistors, the bleeds through theirs,
* and the quad current, which the common-mode loop sets, through the loads.
set probes = ( @n.xdut.xbias.xmgm.nsg13_lv_pmos[ids] @n.xdut.xbias.xmerr.nsg13_lv_pmos[ids] @n.xdut.xbias.xmbleedc.nsg13_lv_nmos[ids] @n.xdut.xbias.xmtrimc.nsg13_lv_nmos[ids] @n.xdut.xbias.xmlo.nsg13_lv_pmos[ids] @n.xdut.xbias.xmif.nsg13_lv_pmos[ids] @n.xdut.xif.xmsink.nsg13_lv_nmos[ids] @n.xdut.xlo.xm5.nsg13_lv_nmos[ids] @n.xdut.xif.xmkp.nsg13_lv_nmos[ids] @n.xdut.xif.xmkn.nsg13_lv_nmos[ids] v(xdut.xgm.a) v(xdut.xgm.b) v(vdd)-v(xdut.xgm.s9) v(vdd)-v(xdut.xgm.s10) v(vdd)-v(xdut.xgm.s9t) v(vdd)-v(xdut.xgm.s10t) v(vdd)-v(xdut.ifx_p) v(vdd)-v(xdut.ifx_n) )
save v(vdd) v(xdut.pre) v(xdut.xgm.a) v(xdut.xgm.b) v(xdut.xgm.s9) v(xdut.xgm.s10) v(xdut.xgm.s9t) v(xdut.xgm.s10t) v(xdut.ifx_p) v(xdut.ifx_n)
save @n.xdut.xbias.xmgm.nsg13_lv_pmos[ids] @n.xdut.xbias.xmerr.nsg13_lv_pmos[ids] @n.xdut.xbias.xmbleedc.nsg13_lv_nmos[ids] @n.xdut.xbias.xmtrimc.nsg13_lv_nmos[ids] @n.xdut.xbias.xmlo.nsg13_lv_pmos[ids] @n.xdut.xbias.xmif.nsg13_lv_pmos[ids] @n.xdut.xif.xmsink.nsg13_lv_nmos[ids] @n.xdut.xlo.xm5.nsg13_lv_nmos[ids] @n.xdut.xif.xmkp.nsg13_lv_nmos[ids] @n.xdut.xif.xmkn.nsg13_lv_nmos[ids]

* final values from the enabled operating point
* The sources carry their dc value here and their waveform in the transients.
op
let vs = v(vdd)
set supply = "$&vs"
let count = 0
foreach d $probes
  let count = count + 1
end
set count = "$&count"
let final = vector(count)
let k = 0
foreach d $probes
  let final[k] = $d
  if abs(final[k]) < 1u
    echo "error: $d is zero at the operating point"
  end
  let k = k + 1
end
set final_currents = ( $&final )

* enable step at 50 ns
tran 0.2n 3u 0 1n
let n = length(time) - 1
if time[n] < 2.999u
  echo "error: enable transient stopped early"
end
let final = vector($count)
let k = 0
foreach value $final_currents
  let final[k] = $value
  let k = k + 1
end
let last = 0
let k = 0
foreach d $probes
  let x = $d
  let bad = abs(x - final[k]) gt 0.05*abs(final[k])
  let t = vecmax(time*bad)
  let end_error = 100*(x[n] - final[k])/final[k]
  echo "$d last outside 5 % at $&t s, $&end_error % off at the end"
  if t > last
    let last = t
  end
  let k = k + 1
end
if last ge time[n]
  echo "note: a current is still outside 5 % at the end of the enable transient"
end
let settle_ns = (last - 50n)*1e9
let high = v(xdut.pre) gt 0.5*v(vdd)
let pre_ns = (vecmax(time*high) - 50n)*1e9
echo "settle_ns = $&settle_ns"
echo "pre_ns = $&pre_ns"

* supply ramps of 1 us, 20 us and 1 ms, en tied to vdd
* The step is coarse on the ramp and fine for 5 us after it, where the figure is taken.
set worst = 0
set worst_pre = -1
foreach ramp 1e-6 2e-5 1e-3
  let ramp_end = $ramp
  let stop = ramp_end + 5e-6
  set stop = "$&stop"
  alter @vdd[pwl] = [ 0 0 $ramp $supply ]
  alter @ven[pwl] = [ 0 0 $ramp $supply ]
  if ramp_end > 100u
    tran 10n $stop 0 20n
  else
    tran 1n $stop 0 5n
  end
  let ramp_end = $ramp
  let stop = $stop
  let n = length(time) - 1
  if time[n] < stop - 1n
    echo "error: ramp transient of $ramp s stopped early"
  end
  let final = vector($count)
  let k = 0
  foreach value $final_currents
    let final[k] = $value
    let k = k + 1
  end
  let last = 0
  let k = 0
  foreach d $probes
    let x = $d
    let bad = abs(x - final[k]) gt 0.05*abs(final[k])
    let t = vecmax(time*bad)
    if t > ramp_end
      let late_ns = (t - ramp_end)*1e9
      echo "$d last outside 5 % $&late_ns ns after the $ramp s ramp"
    end
    if t > last
      let last = t
    end
    let k = k + 1
  end
  if last ge time[n]
    echo "note: a current is still outside 5 % at the end of the $ramp s ramp"
  end
  let settle = (last - ramp_end)*1e9
  if settle < 0
    let settle = 0
  end
  let high = v(xdut.pre) gt 0.5*v(vdd)
  let pre_end = (vecmax(time*high) - ramp_end)*1e9
  echo "ramp of $ramp s: settle $&settle ns, pre ends $&pre_end ns after the ramp"
  let previous = $worst
  if settle > previous
    set worst = "$&settle"
  end
  let previous = $worst_pre
  if pre_end > previous
    set worst_pre = "$&pre_end"
  end
end
echo "ramp_settle_ns = $worst"
echo "ramp_pre_end_ns = $worst_pre"
.endc
.end
