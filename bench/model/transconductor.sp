* akemix model parameters: gm_ff in the whole chain with its out nodes held at a level
* The quad's far side sits at the same level, so the switches carry no current and the out
* sources take gm_ff's own currents. The loop's integrator is held as well (bench/model/loop.sp),
* so the bleed stays where the running chain puts it.
.param level=0.45

vhp xdut.out_p 0 dc {level} ac 0
vhn xdut.out_n 0 dc {level} ac 0
vxp xdut.ifx_p 0 dc {level}
vxn xdut.ifx_n 0 dc {level}
