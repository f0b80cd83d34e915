* akemix model parameters: gm_ff's rf currents of the two tones injected at the out nodes
* The rf sources stay at rest, so gm_ff loads the out nodes as in the running chain and the
* quad, lo_buf and if_buf see the currents that gm_ff gives at its held level.
.param amp1=0 phase1=0 amp2=0 phase2=0

iqp1 xdut.out_p 0 sin(0 {amp1/2} 2.45g 0 0 {phase1})
iqp2 xdut.out_p 0 sin(0 {amp2/2} 2.46g 0 0 {phase2})
iqn1 xdut.out_n 0 sin(0 {-amp1/2} 2.45g 0 0 {phase1})
iqn2 xdut.out_n 0 sin(0 {-amp2/2} 2.46g 0 0 {phase2})
