* akemix model parameters: the loop's error amplifier with its input forced
* The amplifier sees the loads' common mode through 400 kohm and its gate, a 5 ns lowpass, so
* its mean current with the lo running is taken with cm held at the loads' mean instead.
.param cm=0.9

vcm xdut.xif.cm 0 dc {cm}
