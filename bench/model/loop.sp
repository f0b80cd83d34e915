* akemix model parameters: the common-mode loop's integrator in if_buf, free or held
* With rhold at 1 Tohm the loop sets ctl itself; at 1 ohm the source holds ctl and carries the
* error amplifier's output current, which the integrator capacitor would otherwise take.
.param ctl=0.6 rhold=1e12

vctl hold 0 dc {ctl}
rctl hold xdut.xif.ctl {rhold}
