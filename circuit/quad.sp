.subckt quad ifx_p ifx_n lo_q_p lo_q_n out_p out_n vss

* out nodes are on the inner diffusions of the even-finger devices to keep their capacitance low.
* 7 um sets v_gs at the crossing so that the out node leaves the switch enough v_ds at the if
* minimum at ff_hot, with about 20 fF per out node.
xm1 out_p lo_q_p ifx_p vss sg13_lv_nmos w=7u l=0.13u ng=4
xm2 out_p lo_q_n ifx_n vss sg13_lv_nmos w=7u l=0.13u ng=4
xm3 out_n lo_q_p ifx_n vss sg13_lv_nmos w=7u l=0.13u ng=4
xm4 out_n lo_q_n ifx_p vss sg13_lv_nmos w=7u l=0.13u ng=4

.ends quad
