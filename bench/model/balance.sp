* akemix model parameters: the loop's error amplifier with the loads held at a level
* The amplifier sees the loads' common mode through a divider and its gate, a lowpass of several
* ns, so its mean current with the lo running is taken with both loads held at their mean instead.
.param load=0.9

vbp xdut.ifx_p 0 dc {load}
vbn xdut.ifx_n 0 dc {load}
