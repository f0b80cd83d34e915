* akemix model parameters: the common-mode loop's integrator in if_buf held at a value
* The source takes the error amplifier's output current, so the bleed stays where ctl puts it.
.param ctl=0.6

vctl xdut.xif.ctl 0 dc {ctl}
